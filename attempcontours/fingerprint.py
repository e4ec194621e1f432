"""Transistor fingerprint fits."""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import least_squares
from scipy.special import wrightomega

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# Currents at or below this are cut, since ngspice's default abstol is 1 pA
CURRENT_FLOOR = 1e-12

WINDOW = 5
Z_LIMIT = 3.0
MAD_SCALE = 1.4826
SCALE_FLOOR = 0.02

# The points at each end that are judged against a line through the next WINDOW - 1 points inward,
# rather than by a window: the point beside the two end points shares every window with both of them
END_POINTS = WINDOW // 2 + 1

# Leakage plateau at the low end: the current there rises by at most the noise (the filter's
# scale floor, in decades a point), and the cut goes on to where the plateau's current makes up
# no more than the noise of a point's log current, 4.5 % of it
PLATEAU_NOISE = SCALE_FLOOR
PLATEAU_FACTOR = 1 / (1 - 10**-PLATEAU_NOISE)

# Above about 11 % outliers start to hide each other in the five-point windows, so a filter
# that wants to remove more than this share raises instead of trusting its own z-scores
FILTER_SHARE_LIMIT = 0.10

STRONG_POINTS = 20
STRONG_MARGIN = 0.2
WEAK_MARGIN = 0.1

N_BOUNDS = (1.0, 3.0)
N_START_BOUNDS = (1.05, 3.0)
LAMBDA_BOUNDS = (0.0, 2.0)
LAMBDA_START = 0.3

# Starts of a fit besides the gm and swing estimate, as (VT0 shift in V, lambda_c): where the model
# cannot follow a device, the fit has more than one minimum and VT0 takes up the misfit
START_OFFSETS = ((0.0, LAMBDA_START), (0.0, 0.05), (-0.15, 0.05), (-0.15, LAMBDA_START), (0.15, 1.0))

# Starts whose cost lies within this share of the least must agree on VT0 within RIVAL_SPREAD
RIVAL_COST = 0.01
RIVAL_SPREAD = 0.005
PARAMETERS = ("vt0", "n", "ispec", "lambda_c")


class FingerprintError(Exception):
    pass


def thermal_voltage(temperature: float) -> float:
    """kT/q in volts at `temperature` in degrees C."""
    return BOLTZMANN * (temperature + ZERO_CELSIUS) / CHARGE


# Model

def normalised_charge(drive):
    """Charge q and ln q at a channel end, the root of 2 q + ln q = drive."""
    drive = np.asarray(drive, dtype=float)
    charge = np.real(wrightomega(drive + math.log(2.0))) / 2
    # Take ln q from the defining equation, so deep weak inversion never takes the log of an underflow
    return charge, drive - 2 * charge


def saturation_charge(source_charge, lambda_c):
    """Least drain charge that velocity saturation allows, zero at lambda_c = 0."""
    source_charge = np.asarray(source_charge, dtype=float)
    root = np.sqrt(1 + lambda_c + 2 * lambda_c * source_charge)
    # Rationalise (1 + lc qs - root) / lc, which cancels badly for small lambda_c
    value = (lambda_c * source_charge**2 - 1) / (1 + lambda_c * source_charge + root)
    return np.maximum(value, 0.0)


def _log_one_minus_exp(value):
    value = np.asarray(value, dtype=float)
    near = value > -math.log(2.0)
    with np.errstate(divide="ignore"):
        return np.where(near, np.log(-np.expm1(np.where(near, value, -1.0))),
                        np.log1p(-np.exp(np.where(near, -1.0, value))))


def log_normalised_current(pinch, drain, lambda_c):
    """ln i for normalised pinch-off voltage `pinch` and drain voltage `drain` (both over n UT or UT)."""
    source, log_source = normalised_charge(pinch)
    drain_charge, log_drain = normalised_charge(np.asarray(pinch, dtype=float) - drain)

    # Clamp drain charge at saturation
    saturated_charge = saturation_charge(source, lambda_c)
    saturated = saturated_charge > drain_charge
    with np.errstate(divide="ignore"):
        log_saturated = np.log(np.where(saturated, saturated_charge, 1.0))
    effective = np.where(saturated, saturated_charge, drain_charge)
    log_effective = np.where(saturated, log_saturated, log_drain)

    # Sum the current in log space
    log_difference = log_source + _log_one_minus_exp(log_effective - log_source)
    difference = source - effective
    return log_difference + np.log1p(source + effective) - np.log1p(lambda_c * difference)


def drain_current(gate, drain, temperature, vt0, n, ispec, lambda_c):
    """S-EKV drain current at gate voltages `gate`, source and bulk at 0 V."""
    thermal = thermal_voltage(temperature)
    pinch = (np.asarray(gate, dtype=float) - vt0) / (n * thermal)
    return ispec * np.exp(log_normalised_current(pinch, drain / thermal, lambda_c))


# Sweep checks

@dataclass(frozen=True)
class Sweep:
    """ID-VG sweep at one drain voltage, currents already signed for the device's polarity."""

    gate: np.ndarray
    current: np.ndarray
    drain: float
    temperature: float

    def __post_init__(self):
        gate, current = _check_arrays(self.gate, self.current)
        for name, low in (("drain", 0.0), ("temperature", -ZERO_CELSIUS)):
            value = getattr(self, name)
            if not isinstance(value, (int, float, np.floating, np.integer)) or isinstance(value, bool) \
                    or not math.isfinite(value) or value <= low:
                raise FingerprintError(f"sweep {name} is {value!r}, expected a finite number above {low:g}")
        object.__setattr__(self, "gate", gate)
        object.__setattr__(self, "current", current)
        object.__setattr__(self, "drain", float(self.drain))
        object.__setattr__(self, "temperature", float(self.temperature))


def _check_arrays(gate, current):
    for name, values in (("gate voltages", gate), ("currents", current)):
        if values is None:
            raise FingerprintError(f"sweep {name} are missing, expected an array")
    gate, current = np.array(gate), np.array(current)
    for name, values in (("gate voltages", gate), ("currents", current)):
        if values.dtype.kind not in "iuf":
            raise FingerprintError(f"sweep {name} have type {values.dtype}, expected numbers")
    gate, current = gate.astype(float), current.astype(float)
    if gate.ndim != 1 or current.ndim != 1:
        raise FingerprintError(f"sweep arrays have shapes {gate.shape} and {current.shape}, expected one dimension")
    if len(gate) != len(current):
        raise FingerprintError(f"sweep has {len(gate)} gate voltages and {len(current)} currents, expected equal")
    if len(gate) < STRONG_POINTS:
        raise FingerprintError(f"sweep has {len(gate)} points, expected at least {STRONG_POINTS}")
    for name, values in (("gate voltage", gate), ("current", current)):
        bad = np.flatnonzero(~np.isfinite(values))
        if len(bad):
            raise FingerprintError(f"sweep {name} {values[bad[0]]} at point {bad[0]}, expected finite values")
    steps = np.diff(gate)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise FingerprintError(f"gate voltage {gate[index + 1]:g} V at point {index + 1} follows {gate[index]:g} V, "
                               f"expected rising gate voltages")
    return gate, current


# Outlier filter

@dataclass
class FilterResult:
    """Points kept, points cut by the current floor and points removed as outliers, by index."""

    kept: np.ndarray
    floor_dropped: np.ndarray
    filter_dropped: np.ndarray
    z: np.ndarray
    plateau: float = math.nan


def floor_cut(current, floor: float = CURRENT_FLOOR) -> int:
    """Number of leading points to cut so that no kept point lies at or below `floor`."""
    low = np.flatnonzero(np.asarray(current) <= floor)
    return int(low[-1]) + 1 if len(low) else 0


def plateau_level(current, floor: float = CURRENT_FLOOR) -> float:
    """Current of a leakage plateau at the low end, NaN when there is none.

    The low end is a plateau when the median of the pairwise slopes of log10 ID over the first
    2 WINDOW points above `floor` is at most PLATEAU_NOISE a point, so that the current there does
    not rise by more than the noise; its level is the median current of the first WINDOW of them.
    Three outliers among them leave most pairs between clean points or between outliers of the
    same size, so they make or hide a plateau in only 2 of the 960 ways they can be placed (design
    review R-P4), and an outlier that falls below the floor is passed over rather than taken for
    the start.
    """
    current = np.asarray(current, dtype=float)
    index = np.flatnonzero(current > max(floor, 0.0))[:2 * WINDOW]
    if len(index) < 2 * WINDOW:
        return math.nan
    first, second = np.triu_indices(len(index), 1)
    level = np.log10(current[index])
    if np.median((level[second] - level[first]) / (index[second] - index[first])) > PLATEAU_NOISE:
        return math.nan
    return float(np.median(current[index[:WINDOW]]))


@dataclass(frozen=True)
class LowCut:
    """Leading points cut by the floor, raised over a leakage plateau, as one range."""

    count: int
    floor: float
    plateau: float = math.nan

    def describe(self) -> str:
        if math.isnan(self.plateau):
            return f"the {self.floor:g} A floor"
        return f"the {self.floor:.3g} A floor ({PLATEAU_FACTOR:.3g} times the {self.plateau:.3g} A plateau)"


def low_cut(current, floor: float = CURRENT_FLOOR) -> LowCut:
    """The floor cut, and where the current above the floor starts on a plateau, the cut raised to
    PLATEAU_FACTOR times the plateau, so that no kept point carries more of the plateau's current
    than the noise."""
    cut = floor_cut(current, floor)
    plateau = plateau_level(current, floor)
    if math.isnan(plateau):
        return LowCut(cut, floor)
    raised = max(floor, plateau * PLATEAU_FACTOR)
    return LowCut(floor_cut(current, raised), raised, plateau)


def _robust_slope(x, y):
    slopes = np.diff(y) / np.diff(x)
    return float(np.median(slopes))


def _residuals(gate, level):
    count = len(gate)
    half = WINDOW // 2
    residuals = np.empty(count)

    # Judge inner points by median
    # The window's local slope is taken out first, since one weak-inversion step can exceed the
    # z limit and an outlier would otherwise shift its neighbours' plain median by a step
    for index in range(END_POINTS, count - END_POINTS):
        window = slice(index - half, index + half + 1)
        slope = _robust_slope(gate[window], level[window])
        detrended = level[window] - slope * (gate[window] - gate[index])
        residuals[index] = level[index] - np.median(detrended)

    # Judge ends by a line
    # Four neighbours with a median slope and level keep one outlier among them from spoiling the line
    for index in list(range(END_POINTS)) + list(range(count - END_POINTS, count)):
        step = 1 if index < END_POINTS else -1
        start = END_POINTS if step == 1 else count - END_POINTS - 1
        neighbours = np.arange(start, start + step * (WINDOW - 1), step)
        order = np.sort(neighbours)
        slope = _robust_slope(gate[order], level[order])
        predicted = np.median(level[order] + slope * (gate[index] - gate[order]))
        residuals[index] = level[index] - predicted
    return residuals


def z_filter(gate, current, floor: float = CURRENT_FLOOR) -> FilterResult:
    """Cut the leading points at or below `floor` and a leakage plateau above it (low_cut), then
    remove log-current outliers in one pass."""
    gate, current = _check_arrays(gate, current)

    # Cut the low end
    cut = low_cut(current, floor)
    floor_dropped = np.arange(cut.count)
    judged = np.arange(cut.count, len(current))
    if len(judged) < 2 * WINDOW - 1:
        raise FingerprintError(f"{len(judged)} points lie above {cut.describe()}, expected at least "
                               f"{2 * WINDOW - 1} for the filter")

    # Score the rest
    residuals = _residuals(gate[judged], np.log10(current[judged]))
    centre = np.median(residuals)
    scale = max(MAD_SCALE * np.median(np.abs(residuals - centre)), SCALE_FLOOR)
    z = np.full(len(current), np.nan)
    z[judged] = (residuals - centre) / scale

    # Remove in one pass
    outlying = judged[np.abs(z[judged]) > Z_LIMIT]
    if len(outlying) > FILTER_SHARE_LIMIT * len(judged):
        raise FingerprintError(f"filter would remove {len(outlying)} of {len(judged)} points, expected at most "
                               f"{FILTER_SHARE_LIMIT:.0%}")
    kept = np.setdiff1d(judged, outlying)
    return FilterResult(kept, floor_dropped, outlying, z, cut.plateau)


# Start values

def extrapolated_threshold(gate, current) -> tuple[float, int]:
    """Gate voltage where the tangent at the largest gm reaches zero current, and that point's index."""
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    transconductance = np.gradient(current, gate)
    index = int(np.argmax(transconductance))
    if not transconductance[index] > 0:
        raise FingerprintError(f"largest gm is {transconductance[index]:g} S, expected a rising current")
    return float(gate[index] - current[index] / transconductance[index]), index


def least_swing(gate, current, below: float) -> tuple[float, int]:
    """Least subthreshold swing (V/decade) over five-point windows below `below`, and its window centre.

    Each window's slope is the median of its pairwise slopes, so one stray point does not make a
    steep window. Returns NaN and -1 when no window lies below `below`.
    """
    gate = np.asarray(gate, dtype=float)
    level = np.log10(np.asarray(current, dtype=float))
    first, second = np.triu_indices(WINDOW, 1)
    least, centre = math.nan, -1
    for start in range(len(gate) - WINDOW + 1):
        window = slice(start, start + WINDOW)
        if gate[start + WINDOW - 1] >= below:
            break
        x, y = gate[window], level[window]
        slope = np.median((y[second] - y[first]) / (x[second] - x[first]))
        if slope > 0 and not 1 / slope >= least:
            least, centre = float(1 / slope), start + WINDOW // 2
    return least, centre


@dataclass(frozen=True)
class Start:
    vt0: float
    n: float
    log_ispec: float
    lambda_c: float
    swing: float
    peak_index: int


def start_values(gate, current, drain: float, temperature: float) -> Start:
    """Start values from the maximum-gm tangent and the least subthreshold swing."""
    thermal = thermal_voltage(temperature)
    vt0, peak = extrapolated_threshold(gate, current)
    swing, centre = least_swing(gate, current, vt0)
    if centre < 0:
        return Start(vt0, math.nan, math.nan, LAMBDA_START, math.nan, peak)
    n = float(np.clip(swing / (thermal * math.log(10)), *N_START_BOUNDS))

    # Match weak-inversion current
    drive = (gate[centre] - vt0) / (n * thermal)
    log_ispec = math.log(current[centre]) - drive - float(_log_one_minus_exp(-drain / thermal))
    return Start(vt0, n, log_ispec / math.log(10), LAMBDA_START, swing, peak)


# Fit

@dataclass
class Fit:
    """S-EKV parameters of one sweep.

    `identified` covers the free parameters only; lambda_c is absent when it was fixed. `reason`
    says why the sweep as a whole is not identified, and is None when it is: a fit with any
    parameter on its bound is not identified. Errors are median relative errors of ID in percent.
    `plateau` is the current of a leakage plateau cut at the low end, NaN when there was none.
    """

    vt0: float
    n: float
    ispec: float
    lambda_c: float
    identified: dict[str, bool]
    used: np.ndarray
    floor_dropped: np.ndarray
    filter_dropped: np.ndarray
    strong_error: float
    weak_error: float
    swing: float
    lambda_fixed: bool = False
    reason: str | None = None
    plateau: float = math.nan

    @property
    def ok(self) -> bool:
        return self.reason is None


def _model(parameters, gate, drain, temperature, lambda_c):
    vt0, n, log_ispec = parameters[:3]
    lambda_c = parameters[3] if lambda_c is None else lambda_c
    thermal = thermal_voltage(temperature)
    pinch = (gate - vt0) / (n * thermal)
    return log_ispec * math.log(10) + log_normalised_current(pinch, drain / thermal, lambda_c)


def _median_error(relative, mask):
    return float(np.median(relative[mask]) * 100) if np.any(mask) else math.nan


def fit_sweep(sweep: Sweep, lambda_c: float | None = None, use_filter: bool = True,
              floor: float = CURRENT_FLOOR) -> Fit:
    """Fit VT0, n, Ispec and lambda_c to ln ID, or VT0, n and Ispec with `lambda_c` fixed."""
    if not isinstance(sweep, Sweep):
        raise FingerprintError(f"sweep is {sweep!r}, expected a Sweep")
    if lambda_c is not None and not (isinstance(lambda_c, (int, float, np.floating)) and math.isfinite(lambda_c)
                                     and LAMBDA_BOUNDS[0] <= lambda_c <= LAMBDA_BOUNDS[1]):
        raise FingerprintError(f"fixed lambda_c is {lambda_c!r}, expected a number in {LAMBDA_BOUNDS}")
    gate, current = sweep.gate, sweep.current
    thermal = thermal_voltage(sweep.temperature)
    free = PARAMETERS if lambda_c is None else PARAMETERS[:3]

    def not_identified(reason, floor_dropped, filter_dropped, used, swing=math.nan):
        return Fit(math.nan, math.nan, math.nan, math.nan if lambda_c is None else lambda_c,
                   {name: False for name in free}, used, floor_dropped, filter_dropped, math.nan, math.nan,
                   swing, lambda_c is not None, reason, cut.plateau)

    # Cut and filter
    cut = low_cut(current, floor)
    if len(current) - cut.count < STRONG_POINTS:
        return not_identified(f"{len(current) - cut.count} points lie above {cut.describe()}, expected at least "
                              f"{STRONG_POINTS}", np.arange(cut.count), np.arange(0),
                              np.arange(cut.count, len(current)))
    if use_filter:
        screened = z_filter(gate, current, floor)
    else:
        screened = FilterResult(np.arange(cut.count, len(current)), np.arange(cut.count), np.arange(0),
                                np.full(len(current), math.nan), cut.plateau)
    used = screened.kept
    gate_used, current_used = gate[used], current[used]

    # Start from gm and swing
    start = start_values(gate_used, current_used, sweep.drain, sweep.temperature)
    if math.isnan(start.swing):
        return not_identified(f"no weak-inversion window below the extrapolated {start.vt0:.3f} V threshold",
                              screened.floor_dropped, screened.filter_dropped, used)
    limit = thermal * math.log(10)
    if start.swing < limit:
        return not_identified(f"least swing {start.swing * 1e3:.2f} mV/decade is below the thermal limit "
                              f"{limit * 1e3:.2f} mV/decade", screened.floor_dropped, screened.filter_dropped,
                              used, start.swing)

    # Fit ln ID from several starts
    lower = [gate[0], N_BOUNDS[0], -np.inf, LAMBDA_BOUNDS[0]][:len(free)]
    upper = [gate[-1], N_BOUNDS[1], np.inf, LAMBDA_BOUNDS[1]][:len(free)]
    target = np.log(current_used)
    solutions = []
    for shift, start_lambda in START_OFFSETS:
        initial = [float(np.clip(start.vt0 + shift, gate[0], gate[-1])), start.n,
                   start.log_ispec - shift / (start.n * thermal * math.log(10)), start_lambda][:len(free)]
        solutions.append(least_squares(
            lambda parameters: _model(parameters, gate_used, sweep.drain, sweep.temperature, lambda_c) - target,
            initial, bounds=(lower, upper), x_scale="jac", ftol=1e-14, xtol=1e-14, gtol=1e-14))
    solution = min(solutions, key=lambda found: found.cost)
    values = solution.x

    # A VT0 that starts of nearly the least cost do not agree on is not the model's
    rivals = [found.x[0] for found in solutions if found.cost <= solution.cost * (1 + RIVAL_COST) + 1e-300]
    spread = max(rivals) - min(rivals)
    vt0, n, log_ispec = (float(value) for value in values[:3])
    fitted_lambda = float(values[3]) if lambda_c is None else float(lambda_c)

    # Flag parameters on bounds
    identified, bounded = {}, []
    for name, value, low, high in zip(free, values, lower, upper):
        tolerance = 1e-6 * (high - low) if math.isfinite(high - low) else 0.0
        identified[name] = bool(value - low > tolerance and high - value > tolerance)
        if not identified[name]:
            side, bound = ("lower", low) if value - low <= tolerance else ("upper", high)
            bounded.append(f"{name} {value:.4g} on its {side} bound {bound:g}")

    # Measure errors by region
    relative = np.abs(np.expm1(solution.fun))
    strong = gate_used > vt0 + STRONG_MARGIN
    weak = gate_used < vt0 - WEAK_MARGIN
    reason = None
    if spread > RIVAL_SPREAD:
        reason = (f"starts within {RIVAL_COST:.0%} of the least cost end {spread * 1e3:.1f} mV apart in VT0, "
                  f"expected at most {RIVAL_SPREAD * 1e3:g} mV")
        identified = {name: False for name in free}
    elif bounded:
        reason = f"{', '.join(bounded)}, expected every parameter inside its bounds"
    elif np.count_nonzero(strong) < STRONG_POINTS:
        reason = (f"{np.count_nonzero(strong)} points lie above VT0 + {STRONG_MARGIN} V = "
                  f"{vt0 + STRONG_MARGIN:.3f} V, expected at least {STRONG_POINTS}")
        identified = {name: False for name in free}
    return Fit(vt0, n, 10**log_ispec, fitted_lambda, identified, used, screened.floor_dropped,
               screened.filter_dropped, _median_error(relative, strong), _median_error(relative, weak),
               start.swing, lambda_c is not None, reason, screened.plateau)


# Noise study

@dataclass(frozen=True)
class NoiseModel:
    """Log-normal noise on every point plus a share of outliers scaled up or down by `outlier_factor`."""

    sigma: float = 0.02
    outlier_share: float = 0.05
    outlier_factor: float = 10.0
    seeds: int = 20

    def __str__(self):
        return (f"log-normal sigma {self.sigma:.1%}, {self.outlier_share:.0%} outliers multiplied or divided by "
                f"{self.outlier_factor:g}, seeds 0 to {self.seeds - 1}")

    def apply(self, current, seed: int) -> np.ndarray:
        generator = np.random.default_rng(seed)
        current = np.asarray(current, dtype=float)
        noisy = current * np.exp(self.sigma * generator.standard_normal(len(current)))
        count = round(self.outlier_share * len(current))
        chosen = generator.choice(len(current), size=count, replace=False)
        signs = generator.choice([-1.0, 1.0], size=count)
        noisy[chosen] *= self.outlier_factor**signs
        return noisy


@dataclass
class ErrorFigures:
    """Extraction errors in percent over the seeds, NaN where a seed gave no fit.

    Medians and worst cases cover only the seeds that gave a fit, and `failures` lists the rest.
    """

    vt0: np.ndarray
    n: np.ndarray
    strong: np.ndarray
    failures: dict[int, str] = field(default_factory=dict)

    def median(self, name: str) -> float:
        values = getattr(self, name)
        return float(np.nanmedian(values)) if np.any(np.isfinite(values)) else math.nan

    def worst(self, name: str) -> float:
        values = getattr(self, name)
        return float(np.nanmax(values)) if np.any(np.isfinite(values)) else math.nan


@dataclass
class NoiseStudy:
    noise: NoiseModel
    filtered: ErrorFigures
    unfiltered: ErrorFigures

    def lines(self) -> list[str]:
        lines = [f"noise: {self.noise}"]
        for label, figures in (("with filter", self.filtered), ("without filter", self.unfiltered)):
            lines.append(f"{label}: VT0 error median {figures.median('vt0'):.3f} % worst {figures.worst('vt0'):.3f} %, "
                         f"n error median {figures.median('n'):.3f} % worst {figures.worst('n'):.3f} %, "
                         f"strong-inversion ID error median {figures.median('strong'):.3f} %, "
                         f"{len(figures.failures)} seeds without a fit")
        return lines


def noise_study(sweep: Sweep, clean: Fit, noise: NoiseModel = NoiseModel(),
                floor: float = CURRENT_FLOOR) -> NoiseStudy:
    """Fit noisy copies of `sweep` with and without the filter, against the clean fit `clean`."""
    if not clean.ok:
        raise FingerprintError(f"clean fit is not identified ({clean.reason}), expected an identified fit")
    lambda_c = clean.lambda_c if clean.lambda_fixed else None
    figures = {}
    for use_filter in (True, False):
        errors = np.full((3, noise.seeds), np.nan)
        failures = {}
        for seed in range(noise.seeds):
            noisy = replace(sweep, current=noise.apply(sweep.current, seed))
            try:
                fit = fit_sweep(noisy, lambda_c, use_filter, floor)
            except FingerprintError as error:
                failures[seed] = str(error)
                continue
            if not fit.ok:
                failures[seed] = fit.reason
                continue
            errors[:, seed] = (abs(fit.vt0 - clean.vt0) / abs(clean.vt0) * 100, abs(fit.n - clean.n) / clean.n * 100,
                               fit.strong_error)
        figures[use_filter] = ErrorFigures(*errors, failures)
    return NoiseStudy(noise, figures[True], figures[False])
