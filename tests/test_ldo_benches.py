"""The regulator's DC benches, run in ngspice on behavioural stand-ins for ldo."""

import math
import re

import pytest

from deckrun import ROOT, run_deck

# VOUT = gain * (1.2 V + I / 1000 * R_low) - droop * I, so R_low adds 2.75e-3 Ohm of lift per Ohm.
# With R_low = 400 + 40 * code a code adds 0.11 Ohm, 2.2 mV at 20 mA, and a droop of 1.672 Ohm cancels at code 5.2.
STANDIN = dict(iq="40u", drift=0, gain=2.75, droop=1.672, droop_tc=0, droop_vc=0, droop_sqrt=0, droop_ref=0,
               refgnd_gain=1, ron=10, vsg=1.5, clamp=1, rlow=400, step=40, weight0=1, weight1=2, weight2=4,
               pm_level=4.0, pmf_offset=0, held=0, kick=1, unbiased_level=3.3, unbiased_pm_level=4.0, unbiased_pmf_offset=0)
LIFT = 2.75e-3
# The benches draw up to 1 uA of the reference's ground current into REFGND, which lifts VOUT by
# gain * 1 uA * R_low.
IREF = 1e-6
# The stand-in's lift passes a 20 us filter, which lags the load ramp of 1 mA per ms by 20 uA of load.
LAG = 20e-6


def lowest(level, net, lift):
    """Least VOUT over the ramp to 20 mA of a stand-in with net Ohm of lift less droop and lift Ohm of lift.

    VOUT = level + net * I - lift * LAG * (1 - exp(-I / LAG)), whose least is at no load, at 20 mA, or where
    its slope net - lift * exp(-I / LAG) is zero.
    """
    def vout(load):
        return level + net * load - lift * LAG * (1 - math.exp(-load / LAG))
    inside = [-LAG * math.log(net / lift)] if 0 < net < lift else []
    return min(vout(load) for load in [0, 0.02, *inside])


def run(tmp_path, deck, fixture="ldo_floating_reference.sp", vdd=5.0, temp=None, edits=(), **changes):
    return run_deck(tmp_path, f"{deck}.sp", fixture, vdd=vdd, temp=temp, edits=edits, **(STANDIN | changes))


def measured(tmp_path, deck, names, **changes):
    code, figures, output = run(tmp_path, deck, **changes)
    assert code == 0, output
    missing = [name for name in names if name not in figures]
    assert not missing, f"no figure for {missing}\n{output}"
    return figures


def voided(output):
    """Whether sign-off would drop the run: an ngspice error or a failed measure."""
    return bool(re.search(r"(?im)^\s*(error|fatal)\b|failed!?\s*$|too (few|many) parameters", output))


REGULATION = ("vout_min_v", "vout_max_v", "load_reg_pct", "bow_pct", "trim_code", "ignd_fl_ua", "temp_c")


# The droop of 1.672 Ohm cancels at R_low = 608 Ohm. Each table of R_low by code, ascending or descending,
# comes nearest to 608 Ohm at the best code (600 Ohm at codes 5 and 2, 610 Ohm at codes 7 and 0).
@pytest.mark.parametrize("rlow, step, best", [(400, 40, 5), (680, -40, 2), (330, 40, 7), (890, -40, 7),
                                              (610, 40, 0), (610, -40, 0)])
def test_search_picks_least_droop(tmp_path, rlow, step, best):
    figures = measured(tmp_path, "regulation", REGULATION, rlow=rlow, step=step)
    chosen = rlow + step * best
    residual = 0.02 * (LIFT * chosen - 1.672)
    assert figures["trim_code"] == best
    assert figures["vout_max_v"] == pytest.approx(3.3 + max(residual, 0) + 2.75 * IREF * chosen, abs=1e-6)
    # In the sweep's steps of up to 200 us the trapezoidal rule rings about the lift filter's lag of 20 us, so the
    # least is read to 2 uV
    assert figures["vout_min_v"] == pytest.approx(lowest(3.3, residual / 0.02, LIFT * chosen), abs=2e-6)
    assert figures["load_reg_pct"] == pytest.approx(abs(residual) / 3.3 * 100, abs=1e-5)
    # The bow is the difference of two readings, each good to 1 uV
    highest = 3.3 + max(residual, 0)
    assert figures["bow_pct"] == pytest.approx((highest - lowest(3.3, residual / 0.02, LIFT * chosen)) / 3.3 * 100,
                                               abs=2e-6 / 3.3 * 100)
    # 40 uA of its own, 1 uA of IBIAS and 20 uA of sense current. In the steps of up to 200 us the trapezoidal
    # rule alternates the current of 1 uF by some 0.1 uA, and the end of the hold reads one of the two.
    assert figures["ignd_fl_ua"] == pytest.approx(61, abs=0.2)
    assert figures["temp_c"] == 27


# The best code would be 7 at 125 C and 4 at 4.5 V, so code 5 shows the search ran at 27 C and 5.0 V
@pytest.mark.parametrize("temp, vdd", [(125, 4.5), (-40, 5.5)])
def test_search_at_27c_and_5v_then_sweep_at_corner(tmp_path, temp, vdd):
    figures = measured(tmp_path, "regulation", REGULATION, temp=temp, vdd=vdd, droop_tc=0.002, droop_vc=0.1)
    droop = 1.672 * (1 + 0.002 * (temp - 27)) * (1 + 0.1 * (vdd - 5))
    residual = 0.02 * (LIFT * 600 - droop)
    assert figures["trim_code"] == 5
    assert figures["temp_c"] == temp
    assert figures["load_reg_pct"] == pytest.approx(abs(residual) / 3.3 * 100, abs=1e-4)
    assert figures["vout_min_v"] == pytest.approx(lowest(3.3, residual / 0.02, LIFT * 600), abs=2e-6)
    assert figures["vout_max_v"] == pytest.approx(3.3 + max(residual, 0) + 2.75 * IREF * 600, abs=2e-6)


# With 1 Ohm of lift, 0.1 V/sqrt(A) of droop and the sense clamped at 16 mA, VOUT has its least near 2.5 mA
# and its most at 16 mA; no code has any effect, so code 0 wins the tie.
# The stand-in's square root is sqrt(hypot(I, 10 uA)) - sqrt(10 uA), and its least is found by bisection.
def test_bow_inside_the_sweep(tmp_path):
    figures = measured(tmp_path, "regulation", REGULATION, droop=0, droop_sqrt=0.1, clamp="16m",
                       rlow=repr(1 / LIFT), step=0)
    def root(load):
        return math.sqrt(math.hypot(load, 1e-5)) - math.sqrt(1e-5)

    def slope(load):
        return 1 - 0.1 * 0.5 * load * (load * load + 1e-10) ** -0.75

    low, high = 1e-3, 5e-3
    for _ in range(60):
        low, high = (low, (low + high) / 2) if slope((low + high) / 2) > 0 else ((low + high) / 2, high)
    least = 3.3 + low - 0.1 * root(low)
    highest = 3.3 + 0.016 - 0.1 * root(0.016 + LAG)
    end = 3.3 + 0.016 - 0.1 * root(0.02)
    assert figures["trim_code"] == 0
    assert figures["vout_min_v"] == pytest.approx(least - LAG, abs=5e-6)
    # Past the clamp VOUT falls by 0.4 Ohm, and the transient's steps of up to 200 us (200 uA of load)
    # may step over its peak, so the most is read up to 40 uV low.
    assert figures["vout_max_v"] == pytest.approx(highest - 2e-5 + 2.75 * IREF / LIFT, abs=2e-5)
    # With the reference's current the stand-in's lift loop, barely damped at no load, still moves VOUT by
    # some 7 uV when the ramp starts, so that sweep reads up to 2e-4 % more.
    assert figures["load_reg_pct"] == pytest.approx((end - 3.3) / 3.3 * 100, abs=5e-4)
    assert figures["bow_pct"] == pytest.approx((highest - 2e-5 - least + LAG) / 3.3 * 100, abs=5e-4)
    assert figures["ignd_fl_ua"] == pytest.approx(57, abs=0.1)


# Untrimmed stand-ins whose residual droop or whose level sits just either side of a limit
@pytest.mark.parametrize("level, load_reg", [(3.3, 0.2001), (3.3, 0.1999), (3.2339, 0.0), (3.3661, 0.0)])
def test_levels_near_the_limits(tmp_path, level, load_reg):
    gain = level / 1.2
    droop = gain / 1000 * 400 + load_reg / 100 * 3.3 / 0.02
    figures = measured(tmp_path, "regulation", REGULATION, gain=repr(gain), droop=repr(droop), step=0)
    assert figures["load_reg_pct"] == pytest.approx(load_reg, abs=2e-5)
    net = -load_reg / 100 * 3.3 / 0.02
    assert figures["vout_min_v"] == pytest.approx(lowest(level, net, gain / 1000 * 400), abs=1e-6)
    assert figures["vout_max_v"] == pytest.approx(level + gain * IREF * 400, abs=1e-6)


# Untrimmed stand-ins whose bow sits just either side of 0.2 %. The lift's 20 us lag deepens the dip at 20 mA
# by lift * LAG, so the residual droop is set that much below the bow.
@pytest.mark.parametrize("bow", [0.2001, 0.1999])
def test_bow_near_the_limit(tmp_path, bow):
    gain = 2.75
    lift = gain / 1000 * 400
    residual = bow / 100 * 3.3 - lift * LAG
    figures = measured(tmp_path, "regulation", REGULATION, droop=repr(lift + residual / 0.02), step=0)
    assert figures["bow_pct"] == pytest.approx(bow, abs=2e-5)
    assert figures["load_reg_pct"] == pytest.approx(residual / 3.3 * 100, abs=2e-5)


# A step of s Ohm in R_low moves the 20 mA droop by 2.75e-3 * 0.02 * s; the droop is over-cancelled at 800 Ohm
@pytest.mark.parametrize("lsb, weights, rlow, sign", [
    (2.2, (2, 4), 400, 1),
    (0.659, (2.5, 3.5), 400, 1),
    (6.601, (1.599, 4.801), 800, 1),
    (2.2, (2.401, 3.199), 800, -1),
])
def test_trim_steps(tmp_path, lsb, weights, rlow, sign):
    step = sign * lsb / 1000 / (LIFT * 0.02)
    figures = measured(tmp_path, "trim", ("lsb_mv", "bit1_weight", "bit2_weight"),
                       rlow=rlow, step=repr(step), weight1=weights[0], weight2=weights[1])
    assert figures["lsb_mv"] == pytest.approx(lsb, abs=1e-3)
    assert figures["bit1_weight"] == pytest.approx(weights[0], abs=1e-3)
    assert figures["bit2_weight"] == pytest.approx(weights[1], abs=1e-3)


# The stand-in draws iq from VIN besides the 1 uA of IBIAS and the 1 uA of the reference, and its gate sits 1.5 V below VIN,
# so the bench reads 99.9 and 100.1 uA, either side of the 100 uA limit
@pytest.mark.parametrize("own, vdd", [("97.9u", 4.5), ("98.1u", 5.5)])
def test_iq(tmp_path, own, vdd):
    figures = measured(tmp_path, "iq", ("iq_ua", "vgate_v"), iq=own, vdd=vdd)
    assert figures["iq_ua"] == pytest.approx(float(own[:-1]) + 2, abs=1e-4)
    assert figures["vgate_v"] == pytest.approx(vdd - 1.5, abs=1e-6)


# At code 4 a droop of 1.54 Ohm is cancelled, so VOUT is 3.3 V, and 1.54 mV more with the reference's current,
# until VIN - 20 mA * ron reaches 1 % below that.
# VIN falls from vdd to 3.0 V in 100 ms, and in dropout VOUT follows it, so 1 uF draws
# (vdd - 3) * 10 uA back into the load, and the pass device carries that much less than 20 mA.
# The cases are the figures that the bench reads, either side of the 300 mV limit, and ron is solved for each.
@pytest.mark.parametrize("ramp, vdd", [(299.9, 4.5), (300.1, 5.5), (120.0, 5.0)])
def test_dropout(tmp_path, ramp, vdd):
    dropout = ramp / (1 - (vdd - 3) * 10e-6 / 0.02)
    ron = dropout / 1000 / 0.02
    figures = measured(tmp_path, "dropout", ("dropout_mv", "vgate_floor_v"),
                       vdd=vdd, droop=LIFT * 560, ron=repr(ron))
    assert dropout - ron * (vdd - 3) * 10e-6 * 1000 == pytest.approx(ramp, abs=1e-9)
    assert figures["dropout_mv"] == pytest.approx(ramp, abs=2e-3)
    assert figures["vgate_floor_v"] == pytest.approx(0.99 * (3.3 + 2.75 * IREF * 560) + ramp / 1000 - 1.5, abs=1e-5)


# The iq bench gives iq only where VOUT moved by under 10 uV in the last millisecond of its hold
@pytest.mark.parametrize("drift, settled", [(9.9e-3, True), (10.1e-3, False)])
def test_iq_only_when_settled(tmp_path, drift, settled):
    code, figures, output = run(tmp_path, "iq", iq="40u", drift=drift)
    assert code == 0, output
    assert figures["drift_uv"] == pytest.approx(drift * 1e-3 * 1e6, abs=0.02)
    assert ("iq_ua" in figures) == settled, output
    assert ("vgate_v" in figures) == settled, output


# A 2.88 V output with 1 Ohm of pass resistance is still regulating at VIN = 3.0 V
def test_dropout_point_out_of_reach_gives_no_figure(tmp_path):
    code, figures, output = run(tmp_path, "dropout", gain=2.4, ron=1)
    assert "dropout_mv" not in figures, output
    assert "vgate_floor_v" not in figures, output
    assert "failed" in output, output


# Without the lift (clamp 0) only the reference's current moves REFGND, by 600 uV at code 5. With
# refgnd_gain of 1 it raises VOUT, so the most comes from the sweep with it and the least from the
# sweep without; with -1 it lowers VOUT and the two swap. droop_ref of +-500 Ohm/V changes the droop
# of the sweep with the current by +-0.3 Ohm, so the larger load_reg and bow come from either sweep.
@pytest.mark.parametrize("sign, droop_ref", [(1, 500), (-1, -500), (1, -500), (-1, 500)])
def test_worse_of_the_two_sweeps(tmp_path, sign, droop_ref):
    figures = measured(tmp_path, "regulation", REGULATION, clamp=0, droop=0.5, refgnd_gain=sign,
                       droop_ref=droop_ref, step=0, rlow=600)
    shift = sign * 2.75 * IREF * 600
    droops = [0.5, 0.5 + droop_ref * IREF * 600]
    ends = [3.3 - 0.02 * droops[0], 3.3 + shift - 0.02 * droops[1]]
    assert figures["vout_max_v"] == pytest.approx(max(3.3, 3.3 + shift), abs=1e-6)
    assert figures["vout_min_v"] == pytest.approx(min(ends), abs=1e-6)
    assert figures["load_reg_pct"] == pytest.approx(max(droops) * 0.02 / 3.3 * 100, abs=1e-5)
    assert figures["bow_pct"] == pytest.approx(max(droops) * 0.02 / 3.3 * 100, abs=1e-5)


RELEASE = ("short_ma", "refgnd_short_mv", "release_peak_v", "vout_end_v", "refgnd_unbiased_mv")


# A target that jumps by bump at release and decays with 1 ms has its most just after the release; one
# that rises by bump with 1 ms has it at the end, 4 ms. R_low is 2 * rlow with IBIAS on and rlow without.
@pytest.mark.parametrize("bump, rising", [(0.3301, 0), (0.3299, 0), (0.3301, 1), (0.05, 1)])
def test_release(tmp_path, bump, rising):
    figures = measured(tmp_path, "release", RELEASE, fixture="ldo_release_step.sp", bump=bump, rising=rising,
                       rlow=5000)
    settled = math.exp(-(4e-3 - 1.001e-3) / 1e-3)
    end = 3.3 + bump * (1 - settled if rising else settled)
    assert figures["release_peak_v"] == pytest.approx(end if rising else 3.3 + bump, abs=bump * 1e-3)
    assert figures["vout_end_v"] == pytest.approx(end, abs=bump * 1e-3)
    assert figures["short_ma"] == pytest.approx(3.3 / 0.1 * 1000, rel=1e-4)
    assert figures["refgnd_short_mv"] == pytest.approx(2 * 5000 * IREF * 1000, rel=1e-4)
    assert figures["refgnd_unbiased_mv"] == pytest.approx(5000 * IREF * 1000, rel=1e-4)

# vout_low of the specification, the floor of the project's row release_vout_end
VOUT_LOW = 3.234


def test_release_floor_row_is_vout_low():
    config = (ROOT / "signoff" / "ldo.toml").read_text()
    rows = re.findall(r'(?ms)^\[\[spec\]\]\s*\nname = "(\w+)"\s*\nfigure = "([\w.]+)"\s*\nmin = ([\d.]+)', config)
    assert ("release_vout_end", "release.vout_end_v", str(VOUT_LOW)) in rows


# A regulator that stays off after the short: the peak row passes and the floor row must not
def test_release_latched_off_fails_the_floor(tmp_path):
    figures = measured(tmp_path, "release", RELEASE, fixture="ldo_latched_off.sp", rlow=5000)
    assert figures["release_peak_v"] < 3.63
    assert figures["vout_end_v"] == pytest.approx(0, abs=1e-6)
    assert figures["vout_end_v"] < VOUT_LOW
    assert figures["short_ma"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("deck, names", [
    ("regulation", REGULATION),
    ("trim", ("lsb_mv", "bit1_weight", "bit2_weight")),
    ("iq", ("iq_ua", "vgate_v")),
    ("dropout", ("dropout_mv", "vgate_floor_v")),
    ("release", RELEASE),
])
def test_wrong_port_count_gives_no_figure(tmp_path, deck, names):
    code, figures, output = run(tmp_path, deck, fixture="ldo_nine_ports.sp")
    assert not set(names) & set(figures), output
    assert voided(output), output


# A transient that starts from a false operating point runs again from transient operating points in 50 us
# and then 10 us steps, and where the last is false too the bench prints no figure. The stand-in's supply current
# at no load is iq with 1 uA of IBIAS and up to 1 uA of the reference, so iq of -2.5 and -0.5 uA put it
# either side of zero, and 1.0 and 0.997 mA either side of 1 mA. An output that is a source of 5.001 or
# 4.999 V lies either side of VIN at 5.0 V, and one of -1 or 1 mV either side of GND. The lift filter's nodes
# may lie up to 1 mV outside the supplies: pm at 5.0015 or 5.0005 V and at -1.5 or -0.5 mV, and pmf 1.0015 or
# 1.0005 V above pm at 4.0 V or 1.5 or 0.5 mV below it at GND, lie either side of those bounds. The pass
# array's gate must lie at least 100 mV below VIN at no load: 99 and 101 mV lie either side.
FILTER_CASES = [
    ({"pm_level": "5.0015"}, False), ({"pm_level": "5.0005"}, True),
    ({"pm_level": "-1.5m"}, False), ({"pm_level": "-0.5m"}, True),
    ({"pmf_offset": "1.0015"}, False), ({"pmf_offset": "1.0005"}, True),
    ({"pm_level": "0", "pmf_offset": "-1.5m"}, False), ({"pm_level": "0", "pmf_offset": "-0.5m"}, True),
]
NO_LOAD_CASES = [
    ("ldo_floating_reference.sp", {"iq": "-2.5u"}, False), ("ldo_floating_reference.sp", {"iq": "-0.5u"}, True),
    ("ldo_floating_reference.sp", {"iq": "1.0m"}, False), ("ldo_floating_reference.sp", {"iq": "0.997m"}, True),
    ("ldo_output_source.sp", {"iq": "40u", "level": "5.001"}, False),
    ("ldo_output_source.sp", {"iq": "40u", "level": "4.999"}, True),
    ("ldo_output_source.sp", {"iq": "40u", "level": "-1m"}, False),
    ("ldo_output_source.sp", {"iq": "40u", "level": "1m"}, True),
    *[("ldo_output_source.sp", {"iq": "40u", "level": "3.3"} | changes, sane) for changes, sane in FILTER_CASES],
    ("ldo_floating_reference.sp", {"vsg": "99m"}, False), ("ldo_floating_reference.sp", {"vsg": "101m"}, True),
]
NO_LOAD_BENCHES = [("regulation", REGULATION, 10), ("trim", ("lsb_mv", "bit1_weight", "bit2_weight"), 4),
                   ("iq", ("iq_ua", "vgate_v"), 1)]


@pytest.mark.parametrize("deck, names, points", NO_LOAD_BENCHES)
@pytest.mark.parametrize("fixture, changes, sane", NO_LOAD_CASES)
def test_false_operating_point_gives_no_figure(tmp_path, deck, names, points, fixture, changes, sane):
    code, figures, output = run(tmp_path, deck, fixture=fixture, **changes)
    assert code == 0, output
    assert not voided(output), output
    printed = set(names) & set(figures)
    assert printed == (set(names) if sane else set()), output
    assert ("false operating point" in output) == (not sane), output
    # every transient starts from a transient operating point, and one that starts from a false point is tried
    # three times
    tries = len(re.findall(r"Transient op started", output))
    assert tries == (points if sane else 3 * points), output


# At 20 mA the supply current is the load, its 20 uA sense copy, 1 uA of IBIAS, 1 uA of the reference and iq
@pytest.mark.parametrize("own, sane", [("-22.5u", False), ("-21.5u", True), ("0.9785m", False), ("0.9775m", True)])
def test_dropout_false_operating_point(tmp_path, own, sane):
    code, figures, output = run(tmp_path, "dropout", iq=own, droop=LIFT * 560, ron=1)
    assert code == 0, output
    assert ("dropout_mv" in figures) == sane, output
    assert ("false operating point" in output) == (not sane), output


# The dropout bench starts at 20 mA. Near VIN the stand-in's target sets VOUT (gain * 1.2 V less 10 Ohm times
# 20 mA, without the lift), and its pass device would put VOUT 2 mV above VIN. A pass device of 50 mOhm would
# place VOUT as well, but it leaves 1 uF ringing through the operating point's 200 us steps, and that fails the
# supply current. Near GND the pass device sets VOUT, at VIN less ron times 20 mA, so VOUT falls with VIN and the
# sane case gives its figures. VOUT at 5.001 or 4.999 V and at -1 or 1 mV lies either side of its bounds, and the
# filter's nodes are placed as at no load.
def dropout_target(vout):
    return {"gain": repr((vout + 0.2) / 1.2), "droop": "10", "refgnd_gain": "0", "ron": "-0.1"}


def dropout_pass(vout):
    return {"ron": repr((5.0 - vout) / 0.02)}


DROPOUT_CASES = [(dropout_target(5.001), False), (dropout_target(4.999), True),
                 (dropout_pass(-1e-3), False), (dropout_pass(1e-3), True),
                 *[({"ron": "1"} | changes, sane) for changes, sane in FILTER_CASES]]


@pytest.mark.parametrize("changes, sane", DROPOUT_CASES)
def test_dropout_false_output_or_filter(tmp_path, changes, sane):
    code, figures, output = run(tmp_path, "dropout", **({"droop": repr(LIFT * 560)} | changes))
    assert code == 0, output
    assert ("dropout_mv" in figures) == sane, output
    assert ("vgate_floor_v" in figures) == sane, output
    assert ("false operating point" in output) == (not sane), output
    assert len(re.findall(r"Transient op started", output)) == (1 if sane else 3), output


# The release bench holds VOUT at ground at its first operating point, where the stand-in gives 495 mA into
# the short, its sense copy 0.5 mA, and IBIAS and the reference 1 uA each, so iq of -496 and -495 mA put the
# supply current either side of zero
@pytest.mark.parametrize("own, sane", [("-0.496", False), ("-0.495", True)])
def test_release_false_operating_point(tmp_path, own, sane):
    code, figures, output = run(tmp_path, "release", rlow=5000, iq=own)
    assert code == 0, output
    assert ("release_peak_v" in figures) == sane, output
    assert ("refgnd_unbiased_mv" in figures) == sane, output
    assert ("false operating point" in output) == (not sane), output


RELEASE_TRANSIENT = ("release_peak_v", "vout_end_v", "short_ma", "refgnd_short_mv")

# The 0.1 Ohm short against the source's 8 Ohm at code 7 puts VOUT at level / 81. VOUT may lie from 1 mV below
# GND to VIN at both of the release bench's points, so -1.5 and -0.5 mV and 5.001 and 4.999 V lie either side.
# With IBIAS off the stand-in takes the unbiased_ values, so each case is placed at one point and the other
# stays sane.
RELEASE_CASES = [({"level": repr(vout * 81)}, sane) for vout, sane in [(-1.5e-3, False), (-0.5e-3, True),
                                                                     (5.001, False), (4.999, True)]] + FILTER_CASES


@pytest.mark.parametrize("unbiased", [False, True])
@pytest.mark.parametrize("changes, sane", RELEASE_CASES)
def test_release_false_output_or_filter(tmp_path, changes, sane, unbiased):
    if unbiased:
        changes = {f"unbiased_{name}": value for name, value in changes.items()}
    settings = {"iq": "40u", "level": "3.3"} | changes
    code, figures, output = run(tmp_path, "release", fixture="ldo_output_source.sp", **settings)
    assert code == 0, output
    assert not voided(output), output
    first_sane = sane or unbiased
    unbiased_sane = sane or not unbiased
    assert set(RELEASE_TRANSIENT) & set(figures) == (set(RELEASE_TRANSIENT) if first_sane else set()), output
    assert ("refgnd_unbiased_mv" in figures) == unbiased_sane, output
    assert ("false operating point" in output) == (not first_sane), output
    assert ("without IBIAS is false" in output) == (not unbiased_sane), output


# The stand-in's VIN carries iq, 1 uA of IBIAS and 1 uA of the reference, and with IBIAS off only the last, so iq of
# -2.5, -1.5 and -0.5 uA puts the supply current either side of zero at the first point and at the point without IBIAS
@pytest.mark.parametrize("own, transient, unbiased", [("-2.5u", False, False), ("-1.5u", True, False),
                                                      ("-0.5u", True, True)])
def test_release_supply_without_ibias(tmp_path, own, transient, unbiased):
    code, figures, output = run(tmp_path, "release", fixture="ldo_output_source.sp", iq=own, level="3.3")
    assert code == 0, output
    assert not voided(output), output
    assert set(RELEASE_TRANSIENT) & set(figures) == (set(RELEASE_TRANSIENT) if transient else set()), output
    assert ("refgnd_unbiased_mv" in figures) == unbiased, output


TRIM = ("lsb_mv", "bit1_weight", "bit2_weight")
# bench, its figures, the stand-in's settings and its transients
LATCH_BENCHES = [("regulation", REGULATION, {}, 10), ("trim", TRIM, {}, 4), ("iq", ("iq_ua", "vgate_v"), {}, 1),
                 ("dropout", ("dropout_mv", "vgate_floor_v"), {"droop": repr(LIFT * 560), "ron": "1"}, 1),
                 ("release", RELEASE, {"rlow": "5000"}, 2)]


# With held at 1 the stand-in's latch sits at 0 V where Newton's method starts, which puts pm 2 V above VIN. A
# transient operating point sets the latch at 1 V where kick is 1, and the bench gives the figures of the stand-in
# without the latch. Where kick is 0 every point is false, each transient is tried three times and no figure is
# given.
@pytest.mark.parametrize("deck, names, changes, transients", LATCH_BENCHES)
def test_latch_set_by_transient_operating_point(tmp_path, deck, names, changes, transients):
    runs = {}
    for held, kick in [(0, 1), (1, 1), (1, 0)]:
        folder = tmp_path / f"held{held}_kick{kick}"
        folder.mkdir()
        code, figures, output = run(folder, deck, held=held, kick=kick, **changes)
        assert code == 0, output
        assert not voided(output), output
        runs[held, kick] = figures, len(re.findall(r"Transient op started", output)), output
    free, latched, stuck = runs[0, 1], runs[1, 1], runs[1, 0]
    assert free[1] == transients and set(names) <= set(free[0]), free[2]
    assert latched[1] == transients, latched[2]
    assert {name: latched[0][name] for name in names} == pytest.approx({name: free[0][name] for name in names},
                                                                      rel=1e-6, abs=1e-9), latched[2]
    assert stuck[1] == 3 * transients, stuck[2]
    assert not set(names) & set(stuck[0]), stuck[2]
    assert "false" in stuck[2], stuck[2]


# Each bound of the shared check is a variable that the bench sets. One that is not a number stops ngspice with an
# error, and so does a missing tran_args, supply_low or vout_low, and none of them leaves a figure.
@pytest.mark.parametrize("line, value", [("set tran_args = ( 10u 5m 0 100u )", "( ten )"), ("set supply_low = 0", "ten"),
                                         ("set supply_high = 1m", "ten"), ("set vout_low = 0", "ten"),
                                         ("set gate_headroom = 100m", "ten"), ("set tran_args = ( 10u 5m 0 100u )", None),
                                         ("set supply_low = 0", None), ("set vout_low = 0", None)])
def test_check_bound_garbled_or_missing(tmp_path, line, value):
    name = line.split()[1]
    replacement = "" if value is None else f"set {name} = {value}"
    code, figures, output = run(tmp_path, "iq", edits=[(line, replacement)])
    assert voided(output), output
    assert not {"iq_ua", "vgate_v"} & set(figures), output


# The dropout bench at 20 mA and the release bench with the output shorted set no gate_headroom, so a gate 99 mV
# below VIN, which fails the check at no load, leaves their figures
@pytest.mark.parametrize("deck, names, changes", [d[:3] for d in LATCH_BENCHES if d[0] in ("dropout", "release")])
def test_gate_unbounded_at_load_and_short(tmp_path, deck, names, changes):
    figures = measured(tmp_path, deck, names, vsg="99m", **changes)
    assert set(names) <= set(figures)
