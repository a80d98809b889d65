"""Load regulation of the floating-reference LDO, by equation (3) and by the full closed loop."""

import math


def _finite(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value}")


def _positive(name, value):
    _finite(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")


def _non_negative(name, value):
    _finite(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value}")


def _feedback_factor(name, value):
    _finite(name, value)
    if not 0 < value <= 1:
        raise ValueError(f"{name} must lie in (0, 1], got {value}")


def droop_resistance(gain, beta, ro):
    """Output resistance R_o/(1 + A·beta) of the uncancelled loop, equation (1)."""
    _positive("gain", gain)
    _feedback_factor("beta", beta)
    _positive("ro", ro)
    return ro / (1 + gain * beta)


def eq3_lift_resistance(rlow, ratio):
    """Lift per ampere R_low/C as equation (3) prints it, with the reference gain taken as one."""
    _non_negative("rlow", rlow)
    _positive("ratio", ratio)
    return rlow / ratio


def full_lift_resistance(gain, beta, rlow, ratio):
    """Lift per ampere A/(1 + A·beta)·R_low/C seen at VOUT."""
    _positive("gain", gain)
    _feedback_factor("beta", beta)
    _non_negative("rlow", rlow)
    _positive("ratio", ratio)
    # Same operation order as droop_resistance, so an exact sizing gives a residual of exactly 0
    return gain * rlow / ratio / (1 + gain * beta)


def eq3_exact_rlow(gain, beta, ro, ratio):
    """R_low that zeroes the residual of equation (3), C·R_o/(1 + A·beta)."""
    return ratio * droop_resistance(gain, beta, ro)


def full_exact_rlow(gain, ro, ratio):
    """R_low that zeroes the droop of the full expression, C·R_o/A."""
    _positive("gain", gain)
    _positive("ro", ro)
    _positive("ratio", ratio)
    return ratio * ro / gain


def rlow_error_factor(gain, beta):
    """How many times too large equation (3) sizes R_low, A/(1 + A·beta)."""
    return eq3_exact_rlow(gain, beta, 1.0, 1.0) / full_exact_rlow(gain, 1.0, 1.0)


def rlow_error_factor_large_gain(beta):
    """Limit of rlow_error_factor for large A, 1/beta."""
    _feedback_factor("beta", beta)
    return 1 / beta


def worked_example(gain, beta, ro, ratio, rlow, our_beta):
    """Both forms worked on one set of values, as (name, value) pairs in print order.

    A negative residual means over-cancellation. The error factors use our_beta
    in place of beta: eq3_rlow_error_factor is the large-gain limit 1/beta,
    and the _at_gain line takes the example's own A.
    """
    _feedback_factor("our_beta", our_beta)
    droop = droop_resistance(gain, beta, ro)
    lift = eq3_lift_resistance(rlow, ratio)
    return [
        ("eq3_droop_ohm", droop),
        ("eq3_lift_ohm", lift),
        ("eq3_residual_ohm", droop - lift),
        ("eq3_overcancel_pct", (lift - droop) / droop * 100),
        ("eq3_exact_rlow_ohm", eq3_exact_rlow(gain, beta, ro, ratio)),
        ("full_residual_ohm", droop - full_lift_resistance(gain, beta, rlow, ratio)),
        ("full_exact_rlow_ohm", full_exact_rlow(gain, ro, ratio)),
        ("eq3_rlow_error_factor", rlow_error_factor_large_gain(our_beta)),
        ("eq3_rlow_error_factor_at_gain", rlow_error_factor(gain, our_beta)),
    ]
