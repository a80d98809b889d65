"""Helpers for the generators' bad-input tests."""

import pytest

from wadrel.layout.params import ParameterError


def changed(good, **changes):
    """A copy of good with values replaced, and keys given KeyError removed."""
    bad = dict(good)
    for key, value in changes.items():
        if value is KeyError:
            del bad[key]
        else:
            bad[key] = value
    return bad


def refused(call, parameters, name):
    with pytest.raises(ParameterError) as caught:
        call(parameters)
    assert str(caught.value).startswith(f"{name}:"), str(caught.value)
    return str(caught.value)
