"""Parameters of the real-number model from its block benches, and the figures of its own runs."""

import math

import numpy as np

from .codes import crossings
from .table import MeasureError

STAGES = 4
BITS = 5
SLICES = 7
LSB = 0.025


# PREAMPLIFIER

def corner_time_constant(frequency, magnitude):
    """Time constant of a single pole with the same -3 dB frequency as the magnitude response."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
        raise MeasureError("the response is not a rising sweep of positive magnitudes")
    level = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the response does not fall through -3 dB within the sweep")
    i = below[0]
    log_f = np.interp(math.log(level), np.log(magnitude[[i, i - 1]]), np.log(frequency[[i, i - 1]]))
    return 1.0 / (2 * math.pi * math.exp(log_f))


def limit(inputs, outputs, gain):
    """Output limit L of v = L tanh(gain u / L) that fits a large-signal transfer best."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    peak = np.max(np.abs(outputs))
    if not (peak > 0 and peak < 0.97 * np.max(np.abs(gain * inputs))):
        raise MeasureError("the transfer is not compressed within the sweep")
    candidates = np.linspace(peak, 10 * peak, 1801)
    errors = [np.sum((outputs - level * np.tanh(gain * inputs / level)) ** 2) for level in candidates]
    best = candidates[int(np.argmin(errors))]
    if best in (candidates[0], candidates[-1]):
        raise MeasureError("the limit of a stage lies outside the range searched")
    return float(best)


def preamp(ac, dc, equalised, vdd, suffix):
    """Gain, time constant, limit and equalised share of each stage, from the preamplifier deck's
    small-signal, large-signal and equaliser tables."""
    values = {f"input_tau{suffix}": corner_time_constant(ac["frequency"], ac["gain0"])}
    for k in range(1, STAGES + 1):
        gain = float(ac[f"gain{k}"][0])
        if not gain > 1:
            raise MeasureError(f"stage {k} has a gain of {gain}")
        values[f"stage{k}_gain{suffix}"] = gain
        values[f"stage{k}_tau{suffix}"] = corner_time_constant(ac["frequency"], ac[f"gain{k}"])
        values[f"stage{k}_swing{suffix}"] = limit(dc["in0" if k == 1 else f"out{k - 1}"], dc[f"out{k}"], gain)
    if equalised["eqb"][-1] > vdd / 2:
        raise MeasureError("the equalisers were off at the end of the equaliser transient")
    for k in range(1, STAGES + 1):
        before = equalised["in0" if k == 1 else f"out{k - 1}"][-1]
        share = equalised[f"out{k}"][-1] / before / values[f"stage{k}_gain{suffix}"]
        if not 0 < share < 1:
            raise MeasureError(f"stage {k} keeps {share:.3g} of its gain with the equaliser on")
        values[f"stage{k}_equalised{suffix}"] = float(share)
    return values


# LATCH AND SR LATCH

def latch_edges(table, vdd):
    """Rising and falling crossings of the slices' latch clock, and the clock driver's delays."""
    time = table["time"]
    rising = crossings(time, table["clock"], vdd / 2, True)
    falling = crossings(time, table["clock"], vdd / 2, False)
    source_rising = crossings(time, table["source"], vdd / 2, True)
    source_falling = crossings(time, table["source"], vdd / 2, False)
    if rising.size != 3 or falling.size != 2 or source_rising.size != 3 or source_falling.size != 2:
        raise MeasureError("the latch record does not hold three latch edges and two track edges")
    return rising, falling, float(np.mean(rising - source_rising)), float(np.mean(falling - source_falling))


def decision(table, slice_number, edge, vdd, window, balanced=False):
    """(time after the edge, positive) of the latch's decision: QN falls for a positive one and QP
    for a negative one. None when neither falls within the window, or when both do and the input
    may lie on the latch's threshold (balanced), where the latch hung before it decided."""
    time = table["time"]
    found = []
    for name, positive in ((f"qn_{slice_number}", True), (f"qp_{slice_number}", False)):
        for crossing in crossings(time, table[name], vdd / 2, False):
            if edge < crossing < edge + window:
                found.append((crossing - edge, positive))
    if len(found) > 1 and balanced:
        return None
    if len(found) > 1:
        raise MeasureError(f"both latch outputs of slice {slice_number} fell after the edge at {edge:.4g} s")
    return found[0] if found else None


def output_change(table, slice_number, edge, vdd, window):
    """Time after the edge at which the slice's output crosses mid-rail, or None."""
    time, wave = table["time"], table[f"out_{slice_number}"]
    times = np.concatenate([crossings(time, wave, vdd / 2, True), crossings(time, wave, vdd / 2, False)])
    times = times[(times > edge) & (times < edge + window)]
    return float(times.min() - edge) if times.size else None


def regeneration(levels, times, positive):
    """(offset, tau, intercept) of t = intercept - tau ln|v - offset| through decisions at stage-4
    levels v, with the offset between the levels decided negative and those decided positive."""
    levels, times, positive = np.asarray(levels, float), np.asarray(times, float), np.asarray(positive, bool)
    if positive.all() or not positive.any():
        raise MeasureError("the latch decided every small input the same way, so its threshold is not bracketed")
    low, high = levels[~positive].max(), levels[positive].min()
    if not low < high:
        raise MeasureError("the latch's decisions do not change sign once across the stage-4 levels")
    best = None
    for offset in np.linspace(low, high, 2001)[1:-1]:
        design = np.column_stack([np.ones(levels.size), -np.log(np.abs(levels - offset))])
        solution, *_ = np.linalg.lstsq(design, times, rcond=None)
        error = float(np.sum((design @ solution - times) ** 2))
        if best is None or error < best[0]:
            best = (error, offset, solution)
    _, offset, (intercept, tau) = best
    if not tau > 0:
        raise MeasureError("the decisions do not slow down as the latch input falls")
    return float(offset), float(tau), float(intercept)


def latch(table, vdd):
    """Latch, SR latch and equaliser parameters from the latch deck's record.

    The record holds eight slices: 1 to 4 step from -20 mV to a small positive input and back, 5 to
    8 from +20 mV to a small negative one and back, at the second and third latch edges. The first
    edge gives the large-input decision time and the releases, the second the regeneration law
    (a slice that it leaves undecided or hung sits on the latch's threshold and is left out), and
    every change of an output the SR latch's delays."""
    rising, falling, rise_delay, fall_delay = latch_edges(table, vdd)
    half = float(falling[0] - rising[0])
    t0, levels, times, signs = [], [], [], []
    sr = {True: [], False: []}
    release = {True: [], False: []}
    for n in range(1, 9):
        first = decision(table, n, rising[0], vdd, half)
        if first is None or first[1] != (n > 4):
            raise MeasureError(f"slice {n} did not decide its first 20 mV input right")
        t0.append(first[0])
        state = first[1]
        for index, edge in enumerate(rising):
            found = decision(table, n, edge, vdd, half, balanced=index == 1)
            if found is None and index == 1:
                continue
            if found is None:
                raise MeasureError(f"slice {n} did not decide at the edge at {edge:.4g} s")
            if index == 1:
                levels.append(float(np.interp(edge, table["time"], table[f"stage4_{n}"])))
                times.append(found[0])
                signs.append(found[1])
            if index > 0 and found[1] != state:
                change = output_change(table, n, edge, vdd, half)
                if change is None:
                    raise MeasureError(f"the SR latch of slice {n} did not follow its latch")
                sr[found[1]].append(change - found[0])
            if index == 0:
                up = crossings(table["time"], table[f"eqb_{n}"], vdd / 2, True)
                up = up[(up > falling[0]) & (up < rising[1])]
                if up.size != 1:
                    raise MeasureError(f"the equalisers of slice {n} were not released once in the long track half")
                release[found[1]].append(float(up[0] - falling[index]))
            state = found[1]
    if not (sr[True] and sr[False] and release[True] and release[False]):
        raise MeasureError("the latch record lacks a rising or a falling SR latch change, or a release")
    offset, tau, intercept = regeneration(levels, times, signs)
    large = float(np.mean(t0))
    values = {
        "latch_t0": large,
        "latch_tau": tau,
        "latch_swing": math.exp((intercept - large) / tau),
        "latch_offset": offset,
        "srlatch_rise": float(np.median(sr[True])),
        "srlatch_fall": float(np.median(sr[False])),
        "equaliser_release_low": float(np.mean(release[False])),
        "equaliser_release_high": float(np.mean(release[True])),
    }
    return values, {"clock_rise": rise_delay, "clock_fall": fall_delay}


def release(table, vdd):
    """(peak, time) of k (s/2tau)^2 exp(2 - s/tau), the transient that the equalisers' release
    leaves on stage 4, s after the release, with its peak k at 2 tau. It is fitted to the mean of
    the two slices of the release deck, each taken from its own release, whose inputs are too
    small and of opposite signs, so that their signals cancel."""
    time = table["time"]
    falling = crossings(time, table["clock"], vdd / 2, False)
    if falling.size != 1:
        raise MeasureError("the release record does not hold one track edge")
    step = 5e-12
    responses = []
    for n in (1, 2):
        up = crossings(time, table[f"eqb_{n}"], vdd / 2, True)
        up = up[up > falling[0]]
        if up.size != 1:
            raise MeasureError(f"the equalisers of slice {n} were not released once")
        grid = np.arange(0.0, time[-1] - up[0] - step, step)
        base = np.interp(up[0] - 100e-12, time, table[f"stage4_{n}"])
        responses.append((grid, np.interp(up[0] + grid, time, table[f"stage4_{n}"]) - base))
    count = min(grid.size for grid, _ in responses)
    if count * step < 1e-9:
        raise MeasureError("the release record ends within 1 ns of the release")
    grid = responses[0][0][:count]
    mean = 0.5 * (responses[0][1][:count] + responses[1][1][:count])
    best = None
    for tau in np.geomspace(10e-12, 2e-9, 400):
        shape = (grid / (2 * tau)) ** 2 * np.exp(2 - grid / tau)
        peak = float(shape @ mean / (shape @ shape))
        error = float(np.sum((mean - peak * shape) ** 2))
        if best is None or error < best[0]:
            best = (error, peak, tau)
    _, peak, tau = best
    if 4 * tau > grid[-1]:
        raise MeasureError("the release's transient lasts beyond its record")
    return peak, float(tau)


# TRIM AND OFFSET

def trim(dc, tran, slope, tau_first, suffix, start=1e-9):
    """Input-referred weight of each magnitude bit, from the first stage's output over its codes,
    and the trim's settling as a dead time and a time constant, from the 10 % and 63 % points of
    the step from code 0 to 31, less the first stage's own time constant. The unit sources' drains
    slew before their current arrives, most of all in LP, where the step waits about 18 ns."""
    codes = np.round(dc["code"]).astype(int)
    if not np.array_equal(codes, np.arange(32)):
        raise MeasureError("the trim sweep does not hold the codes 0 to 31 in order")
    if not slope > 0:
        raise MeasureError("the first stage's slope is not positive")
    shift = (dc["out1"][0] - dc["out1"]) / slope
    values = {f"trim_weight{b}{suffix}": float(shift[1 << b]) for b in range(BITS)}
    if not all(values[f"trim_weight{b}{suffix}"] > 0 for b in range(BITS)):
        raise MeasureError("a trim bit does not move the threshold the way SIGN says")
    time, out = tran["time"], tran["out1"]
    initial, final = out[0], dc["out1"][31]
    moved = (out - initial) / (final - initial)
    if not (abs(moved[-1] - 1) < 0.02 and np.abs(moved[time < start]).max() < 0.02):
        raise MeasureError("the trim step had not settled on code 31's operating point by the end of its transient")
    points = []
    for level in (0.1, 1 - math.exp(-1)):
        reached = crossings(time, moved, level, True)
        reached = reached[reached > start]
        if reached.size == 0:
            raise MeasureError(f"the trim step never reached {level:.0%}")
        points.append(float(reached[0]))
    # r(t) = 1 - exp(-(t - start - delay) / tau) passes 10 % at delay + tau ln(1/0.9)
    tau = (points[1] - points[0]) / (1 - math.log(1 / 0.9))
    values[f"trim_tau{suffix}"] = max(tau - tau_first, tau_first)
    values[f"trim_delay{suffix}"] = max(points[0] - start - tau * math.log(1 / 0.9), 0.0)
    return values


def offsets(dc):
    """Input-referred offset of each slice at zero trim, from a sweep of the input about each
    slice's ideal threshold, (k - 3) LSB: the distance of its threshold below the ideal one, so
    that the model adds it to the input."""
    found = []
    for k in range(SLICES):
        crossing = crossings(dc["in0"], dc[f"out_{k}"], 0.0, True)
        if crossing.size != 1:
            raise MeasureError(f"slice {k}'s output crosses zero {crossing.size} times over the sweep")
        found.append(float(-crossing[0]))
    return found


# PARAMETER FILE

def write_parameters(path, values, comment):
    lines = [f"# {line}" for line in comment.splitlines()]
    lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


# FIGURES OF THE MODEL'S RUNS

DELAY_NAMES = ("delay_centre_up_ns", "delay_centre_down_ns", "delay_outer_up_ns", "delay_outer_down_ns")
UP_NAMES = ("delay_centre_up_ns", "delay_outer_up_ns")


def worst_delay(values, names, whose):
    """The largest of the named step delays, which must all have been decided."""
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{whose} did not decide " + ", ".join(missing))
    return max(values[name] for name in names)


def delay_error_pct(model, extracted):
    """Distance of the model's delay from the extracted slice's, as a share of the latter."""
    if not (model > 0 and extracted > 0):
        raise MeasureError("a delay is not positive")
    return abs(model - extracted) / extracted * 100


def spectrum(codes, cycles):
    """(SINAD in dB, effective bits, SFDR in dB) of a coherently sampled sine: the signal's bin
    against every bin but DC, and against the largest of them."""
    codes = np.asarray(codes, float)
    count = codes.size
    if count < 64 or not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise MeasureError("the record is not a coherent sine record")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = np.delete(power[1:], cycles - 1)
    if not signal > 0 or signal < rest.max():
        raise MeasureError("the record's largest tone is not its signal")
    sinad = 10 * math.log10(signal / rest.sum())
    return sinad, (sinad - 1.76) / 6.02, 10 * math.log10(signal / rest.max())


def enob(codes, cycles):
    """Effective bits of a coherently sampled sine."""
    return spectrum(codes, cycles)[1]


def linearity(codes, amplitude):
    """(DNL of codes 1 to 6, INL of transitions 1 to 7), in LSB, from a ramp record that rises
    2 amplitude/len(codes) a sample from -amplitude: a code's width is its share of the ramp, and a
    transition's level is where the codes below it end, against its ideal (k - 4) LSB."""
    codes = np.asarray(codes, int)
    step = 2 * amplitude / codes.size
    if amplitude < 4 * LSB or codes.size < 2 or np.any(np.diff(codes) < -1):
        raise MeasureError("the record is not a ramp beyond full scale")
    if codes[0] != 0 or codes[-1] != SLICES:
        raise MeasureError("the ramp does not start on code 0 and end on code 7")
    hits = np.bincount(codes, minlength=SLICES + 1)
    dnl = hits[1:SLICES] * step / LSB - 1
    levels = -amplitude + np.cumsum(hits)[:SLICES] * step
    inl = (levels - (np.arange(1, SLICES + 1) - 4) * LSB) / LSB
    return dnl, inl


def read_codes(path, samples):
    """Codes (the number of ones) of a record of 7-bit words, T6 first, and how many of the words
    are not thermometer words."""
    try:
        words = [line.strip() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasureError(f"the model's record is missing: {error}") from None
    if len(words) != samples or any(len(word) != SLICES or set(word) - {"0", "1"} for word in words):
        raise MeasureError(f"{path} does not hold {samples} words of {SLICES} bits")
    codes = np.array([word.count("1") for word in words])
    bubbles = sum(word != "0" * (SLICES - code) + "1" * code for word, code in zip(words, codes))
    return codes, int(bubbles)
