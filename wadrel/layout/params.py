"""Checks on generator parameters, with messages that name the parameter."""

import math
import re

# Magic's internal unit for sky130A with magscale 1 2
GRID_UM = 0.005


class ParameterError(ValueError):
    pass


def require(params, name):
    if name not in params or params[name] is None:
        raise ParameterError(f"{name}: missing parameter")
    return params[name]


def number(params, name):
    value = require(params, name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name}: must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name}: must be finite, got {value!r}")
    return value


def integer(params, name, least):
    value = require(params, name)
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name}: must be a whole number, got {value!r}")
    if value < least:
        raise ParameterError(f"{name}: must be at least {least}, got {value}")
    return value


def even(params, name, least):
    value = integer(params, name, least)
    if value % 2:
        raise ParameterError(f"{name}: must be even, got {value}")
    return value


def on_grid(params, name, least):
    """A length in um that is at least least and on the 5 nm grid, returned in grid units."""
    value = number(params, name)
    if value < least - 1e-9:
        raise ParameterError(f"{name}: {value} um is under the minimum of {least} um")
    units = round(value / GRID_UM)
    if abs(units * GRID_UM - value) > 1e-9:
        raise ParameterError(f"{name}: {value} um is off the {GRID_UM * 1000:.0f} nm grid")
    return units


def choice(params, name, allowed):
    value = require(params, name)
    if value not in allowed:
        raise ParameterError(f"{name}: unknown value {value!r}, expected one of {', '.join(sorted(allowed))}")
    return value


def no_extra(params, known):
    extra = sorted(set(params) - set(known))
    if extra:
        raise ParameterError(f"{extra[0]}: unknown parameter")


def um(units):
    """Grid units as a um string for SPICE."""
    return f"{units * GRID_UM:.3f}".rstrip("0").rstrip(".")


def cell_name(params, key="name"):
    value = require(params, key)
    if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", value):
        raise ParameterError(f"{key}: must be a plain name, got {value!r}")
    return value


def flag(params, name):
    value = require(params, name)
    if not isinstance(value, bool):
        raise ParameterError(f"{name}: must be true or false, got {value!r}")
    return value
