"""Transistor fingerprint tests."""

import math

import numpy as np
import pytest

from attempcontours.fingerprint import (
    CURRENT_FLOOR,
    FILTER_SHARE_LIMIT,
    SCALE_FLOOR,
    Z_LIMIT,
    FingerprintError,
    NoiseModel,
    Sweep,
    drain_current,
    extrapolated_threshold,
    fit_sweep,
    least_swing,
    log_normalised_current,
    noise_study,
    saturation_charge,
    start_values,
    thermal_voltage,
    z_filter,
)

TRUE = {"vt0": 0.45, "n": 1.3, "ispec": 1e-6, "lambda_c": 0.3}
ROOM = 27.0
HIGH = 1.8
LOW = 0.05
GATE = np.arange(181) * 0.01


def synthetic(drain=HIGH, gate=GATE, temperature=ROOM, **changes):
    parameters = {**TRUE, **changes}
    return Sweep(gate, drain_current(gate, drain, temperature, **parameters), drain, temperature)


def planted(factors, sweep=None):
    sweep = sweep or synthetic()
    current = sweep.current.copy()
    for index, factor in factors.items():
        current[index] *= factor
    return current


def report(fit):
    return (f"VT0 {fit.vt0:.6f} V, n {fit.n:.6f}, Ispec {fit.ispec:.6e} A, lambda_c {fit.lambda_c:.6f}, "
            f"strong error {fit.strong_error:.2e} %, weak error {fit.weak_error:.2e} %")


# Model

def test_weak_inversion_follows_exp_pinch():
    thermal = thermal_voltage(ROOM)
    gate = np.linspace(-0.6, -0.3, 7)
    pinch = (gate - TRUE["vt0"]) / (TRUE["n"] * thermal)
    current = drain_current(gate, HIGH, ROOM, **TRUE)
    ratio = current / np.exp(pinch)
    print(f"ID / exp(vp) over vp {pinch[0]:.1f} to {pinch[-1]:.1f}: {ratio.min():.9e} to {ratio.max():.9e}")
    assert np.ptp(ratio) / ratio.mean() < 1e-6
    assert ratio.mean() == pytest.approx(TRUE["ispec"] * -math.expm1(-HIGH / thermal), rel=1e-6)


def test_strong_inversion_tends_to_square_law():
    misses = []
    for pinch in (1e2, 1e3, 1e4, 1e5, 1e6):
        ratio = math.exp(float(log_normalised_current(pinch, 1e9, 0.0))) / (pinch / 2) ** 2
        misses.append(abs(ratio - 1))
        print(f"vp {pinch:.0e}: i / (vp/2)^2 = {ratio:.6f}")
        assert abs(ratio - 1) < 2 * math.log(pinch) / pinch
    assert all(later < earlier for earlier, later in zip(misses, misses[1:]))


def test_deep_weak_inversion_stays_finite():
    # At 4 K the pinch-off voltage reaches -1000 normalised units, past exp's range
    level = log_normalised_current(np.array([-1000.0, -2000.0]), 100.0, 0.3)
    print(f"ln i at vp -1000 and -2000: {level}")
    assert np.allclose(level, [-1000.0, -2000.0], atol=1e-9)


def test_small_lambda_joins_long_channel():
    pinch = np.linspace(-20, 200, 45)
    long_channel = log_normalised_current(pinch, 70.0, 0.0)
    for lambda_c in (1e-6, 1e-9, 1e-12):
        gap = np.max(np.abs(log_normalised_current(pinch, 70.0, lambda_c) - long_channel))
        print(f"lambda_c {lambda_c:.0e}: largest ln i gap to lambda_c 0 is {gap:.2e}")
        assert gap < 1e3 * lambda_c


def test_saturation_charge_matches_textbook_form():
    source = np.array([0.5, 5.0, 50.0, 500.0])
    for lambda_c in (0.05, 0.3, 2.0):
        textbook = np.maximum(0, (1 + lambda_c * source - np.sqrt(1 + lambda_c + 2 * lambda_c * source)) / lambda_c)
        found = saturation_charge(source, lambda_c)
        print(f"lambda_c {lambda_c}: qdsat {found}")
        assert np.allclose(found, textbook, rtol=1e-12, atol=1e-12)


# Fits of clean curves

def test_clean_curve_comes_back():
    fit = fit_sweep(synthetic())
    print(report(fit))
    assert fit.ok and all(fit.identified.values())
    for name, value in TRUE.items():
        assert getattr(fit, name) == pytest.approx(value, rel=1e-3), name
    assert len(fit.used) == len(GATE) and len(fit.floor_dropped) == 0 and len(fit.filter_dropped) == 0


def test_low_drain_fit_with_lambda_fixed():
    high = fit_sweep(synthetic())
    low = fit_sweep(synthetic(LOW), lambda_c=high.lambda_c)
    print(f"50 mV with lambda_c fixed at {high.lambda_c:.6f}: {report(low)}")
    assert low.ok and low.lambda_fixed
    assert set(low.identified) == {"vt0", "n", "ispec"} and all(low.identified.values())
    for name in ("vt0", "n", "ispec"):
        assert getattr(low, name) == pytest.approx(TRUE[name], rel=1e-3), name


@pytest.mark.parametrize("lambda_c, side", [(0.0, "lower bound 0"), (3.0, "upper bound 2")])
def test_lambda_on_its_bound_leaves_the_fit_not_identified(lambda_c, side):
    # A long-channel curve runs lambda_c to 0, and a curve made with lambda_c 3 runs it to 2
    fit = fit_sweep(synthetic(lambda_c=lambda_c))
    print(f"curve made with lambda_c {lambda_c}: {report(fit)}, identified {fit.identified}, reason {fit.reason}")
    assert not fit.ok and f"lambda_c {fit.lambda_c:.4g} on its {side}" in fit.reason
    assert fit.identified == {"vt0": True, "n": True, "ispec": True, "lambda_c": False}


@pytest.mark.parametrize("last, strong, identified", [(0.835, 19, False), (0.845, 20, True)])
def test_strong_inversion_count(last, strong, identified):
    # Half-step gate voltages keep every point clear of VT0 + 0.2 V
    gate = np.arange(0.005, last + 1e-9, 0.01)
    fit = fit_sweep(synthetic(gate=gate))
    print(f"sweep to {last} V: {np.count_nonzero(gate[fit.used] > fit.vt0 + 0.2)} strong points, reason {fit.reason}")
    assert np.count_nonzero(gate > TRUE["vt0"] + 0.2) == strong
    assert fit.ok == identified
    if not identified:
        assert "expected at least 20" in fit.reason and not any(fit.identified.values())


def test_swing_under_thermal_limit_is_not_identified():
    # A curve made at 27 C with n 1.05, labelled 77 C where the thermal limit is 69 mV/decade
    made = synthetic(n=1.05)
    fit = fit_sweep(Sweep(made.gate, made.current, HIGH, 77.0))
    print(fit.reason)
    assert not fit.ok and "thermal limit" in fit.reason
    assert fit.swing == pytest.approx(1.05 * thermal_voltage(ROOM) * math.log(10), rel=1e-3)


# Start values against closed-form figures

def test_n_from_least_swing():
    thermal = thermal_voltage(ROOM)
    current = 1e-11 * 10 ** (GATE / 0.08)
    start = start_values(GATE, current, HIGH, ROOM)
    print(f"80 mV/decade exponential: swing {start.swing * 1e3:.4f} mV/decade, n {start.n:.6f}")
    assert start.swing == pytest.approx(0.08, rel=1e-9)
    assert start.n == pytest.approx(0.08 / (thermal * math.log(10)), rel=1e-9)

    on_model = start_values(GATE, synthetic().current, HIGH, ROOM)
    print(f"S-EKV curve: swing {on_model.swing * 1e3:.3f} mV/decade, n {on_model.n:.5f}")
    assert on_model.n == pytest.approx(TRUE["n"], rel=1e-3)


def test_vt0_from_largest_gm():
    # ID = x^2 / (1 + theta x)^2 has its largest gm at x = 1/(2 theta), and the tangent there
    # meets zero current at x = 1/(8 theta)
    onset, theta = 0.4, 2.0
    overdrive = np.maximum(GATE - onset, 0.0)
    current = 1e-4 * overdrive**2 / (1 + theta * overdrive) ** 2
    threshold, peak = extrapolated_threshold(GATE, current)
    print(f"largest gm at {GATE[peak]:.3f} V, extrapolated threshold {threshold:.5f} V")
    assert GATE[peak] == pytest.approx(onset + 1 / (2 * theta), abs=1e-9)
    assert threshold == pytest.approx(onset + 1 / (8 * theta), abs=1e-3)


@pytest.mark.parametrize("heights", [(1.0, 2.0), (2.0, 1.0)])
def test_largest_gm_in_either_order(heights):
    bumps = heights[0] * np.exp(-((GATE - 0.5) / 0.05) ** 2) + heights[1] * np.exp(-((GATE - 1.2) / 0.05) ** 2)
    transconductance = 1e-6 * (0.01 + bumps)
    current = 1e-9 + np.concatenate([[0.0], np.cumsum((transconductance[1:] + transconductance[:-1]) / 2 * 0.01)])
    _, peak = extrapolated_threshold(GATE, current)
    print(f"bump heights {heights}: largest gm at {GATE[peak]:.2f} V")
    assert GATE[peak] == pytest.approx(0.5 if heights[0] > heights[1] else 1.2)


@pytest.mark.parametrize("curvature, below, centre", [
    (5.0, 40, 37),     # swing falls with the gate: the last window wholly below `below` wins
    (5.0, 41, 38),     # one point more admits one more window
    (-5.0, 40, 2),     # swing rises with the gate: the first window wins
])
def test_least_swing_window_edge_and_centre(curvature, below, centre):
    # log10 ID = a VG + b VG^2: the median of a five-point window's pairwise slopes is the slope
    # a + 2 b VG at its centre, so each window's swing is known in closed form
    slope = 10.0
    swing, found = least_swing(GATE, 1e-12 * 10 ** (slope * GATE + curvature * GATE**2), GATE[below])
    print(f"curvature {curvature}, below {GATE[below]:.2f} V: least swing {swing * 1e3:.4f} mV/decade "
          f"at point {found}")
    assert found == centre
    assert swing == pytest.approx(1 / (slope + 2 * curvature * GATE[centre]), rel=1e-9)


@pytest.mark.parametrize("swings", [(0.07, 0.09), (0.09, 0.07)])
def test_least_swing_in_either_order(swings):
    level = np.where(GATE < 0.5, GATE / swings[0], 0.5 / swings[0] + (GATE - 0.5) / swings[1])
    swing, centre = least_swing(GATE, 1e-12 * 10**level, 1.0)
    print(f"swings {swings}: least {swing * 1e3:.4f} mV/decade at {GATE[centre]:.2f} V")
    assert swing == pytest.approx(0.07, rel=1e-9)
    assert (GATE[centre] < 0.5) == (swings[0] < swings[1])


# Filter

def test_planted_outliers_are_removed():
    factors = {30: 10.0, 45: 0.1, 90: 3.0, 120: 0.2, 160: 10.0}
    result = z_filter(GATE, planted(factors))
    print(f"planted at {sorted(factors)}, removed {result.filter_dropped.tolist()}")
    assert result.filter_dropped.tolist() == sorted(factors)


def test_single_outlier_spares_its_neighbours():
    # One weak-inversion step is 0.13 decade, more than the 0.06 decade z limit
    result = z_filter(GATE, planted({20: 10.0}))
    print(f"neighbour z-scores {np.round(result.z[17:24], 3).tolist()}")
    assert result.filter_dropped.tolist() == [20]


@pytest.mark.parametrize("target, removed", [(2.95, False), (3.05, True)])
def test_z_limit_edge(target, removed):
    # Residuals of a clean curve are near zero, so the scale floor sets the z-score
    index = 15
    result = z_filter(GATE, planted({index: 10 ** (target * SCALE_FLOOR)}))
    print(f"point raised {target * SCALE_FLOOR:.4f} decade: z {result.z[index]:.4f}, "
          f"removed {result.filter_dropped.tolist()}")
    assert result.z[index] == pytest.approx(target, abs=0.01)
    assert result.filter_dropped.tolist() == ([index] if removed else [])


@pytest.mark.parametrize("count, raises", [(18, False), (19, True)])
def test_share_limit(count, raises):
    factors = {12 + 9 * number: 10.0 if number % 2 == 0 else 0.1 for number in range(count)}
    current = planted(factors)
    print(f"{count} outliers in {len(current)} points, limit {FILTER_SHARE_LIMIT:.0%} "
          f"({FILTER_SHARE_LIMIT * len(current):.1f} points)")
    if raises:
        with pytest.raises(FingerprintError, match=f"remove {count} of {len(current)}") as caught:
            z_filter(GATE, current)
        print(caught.value)
    else:
        assert z_filter(GATE, current).filter_dropped.tolist() == sorted(factors)


def test_end_point_outliers_are_caught():
    factors = {0: 10.0, 1: 10.0, 179: 0.1, 180: 10.0}
    result = z_filter(GATE, planted(factors))
    print(f"end z-scores {np.round(result.z[[0, 1, 2, 178, 179, 180]], 2).tolist()}")
    assert result.filter_dropped.tolist() == sorted(factors)

    clean = z_filter(GATE, synthetic().current)
    print(f"clean end z-scores {np.round(clean.z[[0, 1, 179, 180]], 4).tolist()}")
    assert len(clean.filter_dropped) == 0 and np.max(np.abs(clean.z)) < 0.5


@pytest.mark.parametrize("end", ["low", "high"])
def test_three_outliers_at_an_end_are_removed(end):
    # The point beside the two end points shares every window with them, so the end line judges it too
    indices = [0, 1, 2] if end == "low" else [len(GATE) - 3, len(GATE) - 2, len(GATE) - 1]
    result = z_filter(GATE, planted({index: 10.0 for index in indices}))
    print(f"x10 on points {indices}: z {np.round(result.z[indices], 2).tolist()}, "
          f"removed {result.filter_dropped.tolist()}")
    assert result.filter_dropped.tolist() == indices
    assert np.all(result.z[indices] > Z_LIMIT)


def leaky(drain, leakage):
    return Sweep(GATE, synthetic(drain).current + leakage, drain, ROOM)


def test_leakage_plateau_is_cut_with_the_floor(monkeypatch):
    # A 0.3 nA plateau from 0 V, well above the 100 pA floor of the bench
    leakage, floor = 3e-10, 1e-10
    clean = fit_sweep(leaky(HIGH, 0.0), floor=floor)
    fit = fit_sweep(leaky(HIGH, leakage), floor=floor)
    print(f"without leakage: {report(clean)}")
    print(f"with {leakage:g} A: {report(fit)}, plateau {fit.plateau:.4e} A, first point used {fit.used[0]}, "
          f"filtered {fit.filter_dropped.tolist()}")

    # Keeping the points from where the current has doubled over the plateau, or the whole plateau,
    # is far off (zeros below a point cut the sweep there, and above them it rises too fast for a plateau)
    doubled = leaky(HIGH, leakage).current.copy()
    start = int(np.flatnonzero(doubled >= 2 * leakage)[0])
    doubled[:start] = 0.0
    from_double = fit_sweep(Sweep(GATE, doubled, HIGH, ROOM), floor=floor)
    monkeypatch.setattr("attempcontours.fingerprint.plateau_level", lambda current, start: math.nan)
    uncut = fit_sweep(leaky(HIGH, leakage), floor=floor)
    monkeypatch.undo()
    for label, other in (("from the doubled current", from_double), ("without the plateau cut", uncut)):
        print(f"{label}: VT0 {(other.vt0 - clean.vt0) * 1e3:+.1f} mV, n {(other.n / clean.n - 1) * 100:+.1f}%, "
              f"lambda_c {other.lambda_c:.3f}, weak error {other.weak_error:.1f}%")
        assert abs(other.vt0 - clean.vt0) > 0.02
    assert fit.ok and all(fit.identified.values())
    assert abs(fit.vt0 - clean.vt0) < 0.005 and abs(fit.n / clean.n - 1) < 0.02
    assert fit.plateau == pytest.approx(leakage, rel=0.05)

    # The first point whose current carries at most the noise (0.02 decade, 4.5%) of leakage is the
    # first point kept, and the filter leaves it and every point after it
    share = leakage / leaky(HIGH, leakage).current
    bend = int(np.flatnonzero(share <= 1 - 10**-SCALE_FLOOR)[0])
    assert fit.floor_dropped.tolist() == list(range(bend))
    assert fit.used.tolist() == list(range(bend, len(GATE))) and len(fit.filter_dropped) == 0

    # The 50 mV sweep with lambda_c fixed comes back too, with no reversed DIBL
    low = fit_sweep(leaky(LOW, leakage), lambda_c=fit.lambda_c, floor=floor)
    low_clean = fit_sweep(leaky(LOW, 0.0), lambda_c=clean.lambda_c, floor=floor)
    print(f"50 mV with leakage: {report(low)}")
    assert low.ok and abs(low.vt0 - low_clean.vt0) < 0.005 and abs(low.n / low_clean.n - 1) < 0.02


def test_plateau_outlier_below_the_floor_does_not_hide_the_plateau():
    # Divided by 10, a point of the 0.3 nA plateau falls below the 100 pA floor; the floor alone
    # would cut up to it, and the rest would start on the bend
    sweep = leaky(HIGH, 3e-10)
    current = sweep.current.copy()
    current[12] /= 10
    fit = fit_sweep(Sweep(GATE, current, HIGH, ROOM), floor=1e-10)
    clean = fit_sweep(sweep, floor=1e-10)
    print(f"plateau {fit.plateau:.4e} A, first point used {fit.used[0]}, {report(fit)}")
    assert fit.plateau == pytest.approx(clean.plateau, rel=0.05) and fit.used[0] == clean.used[0]


def test_a_sweep_that_rises_from_its_first_point_has_no_plateau():
    # 0.125 decade per point in weak inversion, far above the 0.02 decade of noise
    result = z_filter(GATE, synthetic().current)
    assert math.isnan(result.plateau) and len(result.floor_dropped) == 0


def test_two_outliers_at_the_low_end_make_no_plateau():
    # Outliers on the first and third points make the median of the first four steps fall, but
    # not the median of the pairwise slopes over the first ten points
    result = z_filter(GATE, planted({0: 10.0, 2: 10.0}))
    print(f"plateau {result.plateau}, floor dropped {result.floor_dropped.tolist()}, "
          f"filtered {result.filter_dropped.tolist()}")
    assert math.isnan(result.plateau) and len(result.floor_dropped) == 0
    assert result.filter_dropped.tolist() == [0, 2]


def test_floor_drops_non_positive_currents_without_holes():
    current = synthetic().current.copy()
    current[[0, 2]] = 0.0
    current[1] = -1e-6
    result = z_filter(GATE, current)
    print(f"zero and negative currents: floor dropped {result.floor_dropped.tolist()}")
    assert result.floor_dropped.tolist() == [0, 1, 2]

    # A zero inside the sweep cuts everything below it too
    current[30] = 0.0
    fit = fit_sweep(Sweep(GATE, current, HIGH, ROOM))
    print(f"zero at point 30: floor dropped {len(fit.floor_dropped)} points, first used {fit.used[0]}, {report(fit)}")
    assert fit.floor_dropped.tolist() == list(range(31))
    assert fit.used[0] == 31 and np.all(np.diff(fit.used) == 1)
    assert fit.vt0 == pytest.approx(TRUE["vt0"], rel=1e-3)


def test_floor_below_the_default():
    current = synthetic().current.copy()
    current[:5] = CURRENT_FLOOR
    result = z_filter(GATE, current)
    print(f"currents at the {CURRENT_FLOOR:g} A floor: dropped {result.floor_dropped.tolist()}")
    assert result.floor_dropped.tolist() == [0, 1, 2, 3, 4]


# Garbled sweeps

@pytest.mark.parametrize(
    "garble",
    [
        lambda gate, current: (None, current),
        lambda gate, current: (gate, None),
        lambda gate, current: (gate, np.where(np.arange(len(current)) == 40, np.nan, current)),
        lambda gate, current: (np.where(np.arange(len(gate)) == 7, np.inf, gate), current),
        lambda gate, current: (gate, current[:-1]),
        lambda gate, current: (gate[::-1], current),
        lambda gate, current: (np.where(np.arange(len(gate)) == 50, gate[49], gate), current),
        lambda gate, current: (gate[:19], current[:19]),
        lambda gate, current: (gate, ["1e-6"] * len(gate)),
        lambda gate, current: (np.stack([gate, gate]), np.stack([current, current])),
    ],
    ids=["no_gate", "no_current", "nan_current", "infinite_gate", "unequal", "falling", "repeated_gate",
         "too_few", "text", "two_dimensional"],
)
def test_garbled_sweep_raises(garble):
    clean = synthetic()
    gate, current = garble(clean.gate, clean.current)
    with pytest.raises(FingerprintError) as caught:
        Sweep(gate, current, HIGH, ROOM)
    print(caught.value)
    assert "expected" in str(caught.value)


@pytest.mark.parametrize("drain, temperature", [(0.0, ROOM), (math.nan, ROOM), (HIGH, -300.0), (HIGH, None)])
def test_garbled_bias_raises(drain, temperature):
    with pytest.raises(FingerprintError, match="expected a finite number") as caught:
        Sweep(GATE, synthetic().current, drain, temperature)
    print(caught.value)


def test_missing_sweep_raises():
    with pytest.raises(FingerprintError, match="expected a Sweep") as caught:
        fit_sweep(None)
    print(caught.value)


@pytest.mark.parametrize("lambda_c", [-0.1, 2.5, math.nan])
def test_fixed_lambda_out_of_range_raises(lambda_c):
    with pytest.raises(FingerprintError, match="expected a number in") as caught:
        fit_sweep(synthetic(LOW), lambda_c=lambda_c)
    print(caught.value)


# Noise study

def test_noise_study_with_and_without_filter():
    sweep = synthetic()
    clean = fit_sweep(sweep)
    noise = NoiseModel(sigma=0.02, outlier_share=0.05, outlier_factor=10.0, seeds=20)
    study = noise_study(sweep, clean, noise)
    for line in study.lines():
        print(line)
    for seed, reason in study.unfiltered.failures.items():
        print(f"without filter, seed {seed}: {reason}")
    assert not study.filtered.failures
    for name in ("vt0", "n", "strong"):
        assert study.filtered.median(name) <= study.unfiltered.median(name), name
    assert study.filtered.median("strong") < 5.0


def test_noise_model_is_seeded():
    noise = NoiseModel()
    current = synthetic().current
    first, again, other = noise.apply(current, 3), noise.apply(current, 3), noise.apply(current, 4)
    outliers = np.count_nonzero(np.abs(np.log10(first / current)) > 0.5)
    print(f"{noise}: {outliers} outliers in {len(current)} points")
    assert np.array_equal(first, again) and not np.array_equal(first, other)
    assert outliers == round(noise.outlier_share * len(current))


# Rival minima

class FakeSolution:
    def __init__(self, vt0, cost, size):
        self.x = np.array([vt0, TRUE["n"], math.log10(TRUE["ispec"]), TRUE["lambda_c"]])
        self.cost = cost
        self.fun = np.zeros(size)


@pytest.mark.parametrize("costs, vt0s, identified", [
    ((1.0, 1.009), (0.450, 0.456), False),   # 6 mV apart within 1% of the least cost
    ((1.009, 1.0), (0.456, 0.450), False),   # the same in the other order
    ((1.0, 1.011), (0.450, 0.456), True),    # the rival costs just past 1% more
    ((1.0, 1.009), (0.450, 0.4549), True),   # the rival lies just inside 5 mV
])
def test_rival_minima_leave_vt0_not_identified(monkeypatch, costs, vt0s, identified):
    from attempcontours import fingerprint

    sweep = synthetic()
    ends = list(zip(vt0s, costs)) + [(0.7, 50.0)] * (len(fingerprint.START_OFFSETS) - len(costs))
    calls = iter(ends)

    def fake_least_squares(function, initial, **options):
        vt0, cost = next(calls)
        return FakeSolution(vt0, cost, len(function(np.array(initial))))

    monkeypatch.setattr(fingerprint, "least_squares", fake_least_squares)
    fit = fit_sweep(sweep)
    print(f"costs {costs}, VT0 {vt0s}: {fit.reason or 'identified'}")
    assert fit.ok == identified
    assert fit.vt0 == pytest.approx(vt0s[int(np.argmin(costs))])


@pytest.mark.parametrize("rise, plateau", [(0.0199, True), (0.0201, False)])
def test_plateau_slope_just_inside_and_just_past_the_noise(rise, plateau):
    # Every pairwise slope of a pure exponential equals its rise a point
    from attempcontours.fingerprint import plateau_level

    current = 2e-10 * 10 ** (rise * np.arange(30))
    level = plateau_level(current, 1e-10)
    print(f"rise {rise} decade a point: plateau {level}")
    assert math.isnan(level) != plateau
    if plateau:
        assert level == pytest.approx(float(np.median(current[:5])))
