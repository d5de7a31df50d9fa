"""Frequency, lock and swing figures from ngspice wrdata waveforms."""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

WINDOW = 3e-9
RATIO_TOLERANCE = 200e-6
MIN_PEAK = 0.150
MIN_SHARE = 1 / 6
SAMPLES_PER_CYCLE = 16
MIN_FUNDAMENTAL = 1e-6

# ngspice hits tstop exactly, but linearize may end a hair short of it
END_TOLERANCE = 1e-12

# float() also takes "nan", "inf" and "1_0", none of which ngspice writes
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class MeasureError(ValueError):
    pass


@dataclass
class Lock:
    locked: bool
    reason: str = ""
    ratio: float | None = None
    window_ratios: tuple[float, float] | None = None
    swing_mv: float | None = None


@dataclass
class Extreme:
    value: float
    device: str
    time: float


def read_wrdata(path, names):
    """Read a wrdata file saved without wr_vecnames or wr_singlescale.

    Every vector in names is a (time, value) column pair in file order. The
    result maps each name, and "time", to a numpy array.
    """
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise MeasureError(f"bad vector names {names}")

    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file")

    # ngspice ends every line with a newline, so a missing one means a cut file
    lines = text.split("\n")
    if lines[-1]:
        raise MeasureError(f"{path} line {len(lines)}: cut short (no newline)")

    # parse
    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(lines[:-1], 1):
        tokens = line.split()
        if len(tokens) != columns:
            raise MeasureError(
                f"{path} line {number}: {len(tokens)} columns, expected {columns}")
        for token in tokens:
            if not NUMBER.fullmatch(token):
                raise MeasureError(f"{path} line {number}: not a number: {token!r}")
        rows.append([float(token) for token in tokens])
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} sample, need at least 2")
    data = np.array(rows)

    # sanity of values and time
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise MeasureError(f"{path} line {np.argmax(bad) + 1}: value out of range")
    time = data[:, 0]
    bad = (data[:, 2::2] != time[:, None]).any(axis=1)
    if bad.any():
        raise MeasureError(f"{path} line {np.argmax(bad) + 1}: time columns differ")
    bad = np.diff(time) <= 0
    if bad.any():
        raise MeasureError(f"{path} line {np.argmax(bad) + 2}: time does not increase")

    waveforms = {"time": time}
    for index, name in enumerate(names):
        waveforms[name] = data[:, 2 * index + 1]
    return waveforms


def rising_crossings(time, v, t0, t1):
    """Times in [t0, t1] where v rises through zero, linearly interpolated."""
    index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    fraction = -v[index] / (v[index + 1] - v[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    return crossings[(crossings >= t0) & (crossings <= t1)]


def frequency(time, v, t0, t1):
    """Frequency of v in [t0, t1] from a line fit to its rising crossings."""
    crossings = rising_crossings(time, v, t0, t1)
    if len(crossings) < 3:
        raise MeasureError(
            f"{len(crossings)} rising crossings in {t0 * 1e9:g}-{t1 * 1e9:g} ns, need 3")
    period = np.polyfit(np.arange(len(crossings)), crossings, 1)[0]
    return 1 / period


def cycle_peaks(time, v, t0, t1):
    """Peak of every cycle of v between consecutive rising crossings in [t0, t1].

    A cycle's peak is the smaller of its positive peak max(v) and its negative
    peak -min(v), so an output pushed to one side by an offset does not count.
    """
    bounds = np.searchsorted(time, rising_crossings(time, v, t0, t1))
    return np.array([min(v[start:end].max(), -v[start:end].min())
                     for start, end in zip(bounds[:-1], bounds[1:])])


def lock(time, out_p, out_n, f_in, stop):
    """Judge divide-by-two lock on the last two 3 ns windows before stop.

    Each window must give f_in over the output frequency within 200 ppm of 2,
    and every cycle there a peak (as in cycle_peaks) of 150 mV or more.
    out_p and out_n must also be complementary in each window: projected onto
    v = out_p - out_n, out_p carries at least a sixth of v and out_n at least a
    sixth of -v (the two shares add up to one). Two columns carrying the
    same-phase signal therefore fail, while exchanging out_p and out_n gives the
    same result because the polarity of a divider's output is arbitrary.

    A record that does not end at stop, starts too late or is sampled too
    coarsely cannot be judged and raises MeasureError.
    """
    if abs(time[-1] - stop) > END_TOLERANCE:
        raise MeasureError(
            f"record ends at {time[-1] * 1e9:.4f} ns, not at the {stop * 1e9:.4f} ns stop")
    if time[0] > stop - 2 * WINDOW:
        raise MeasureError(f"record starts at {time[0] * 1e9:.4f} ns, too late for two windows")

    v = out_p - out_n
    ratios = []
    for t0 in (stop - 2 * WINDOW, stop - WINDOW):
        t1 = t0 + WINDOW
        span = f"{t0 * 1e9:g}-{t1 * 1e9:g} ns"
        inside = (time >= t0) & (time <= t1)

        step = np.diff(time[inside])
        if len(step) == 0 or step.max() > 2 / f_in / SAMPLES_PER_CYCLE:
            raise MeasureError(f"fewer than {SAMPLES_PER_CYCLE} samples per output cycle in {span}")

        # output frequency
        crossings = rising_crossings(time, v, t0, t1)
        if len(crossings) < 3:
            return Lock(False, f"output does not toggle in {span}")
        f_out = frequency(time, v, t0, t1)
        ratio = f_in / f_out
        if abs(ratio / 2 - 1) > RATIO_TOLERANCE:
            return Lock(False, f"output at {f_out / 1e9:.4f} GHz, not f_in/2 within 200 ppm, in {span}")
        ratios.append(ratio)

        # swing
        peaks = cycle_peaks(time, v, t0, t1)
        if peaks.min() < MIN_PEAK:
            return Lock(False, f"smallest cycle peak {peaks.min() * 1e3:.1f} mV, under 150 mV, in {span}")

        # complementary outputs
        # Each output is projected onto v, so common-mode ripple at f_in drops out.
        ac_v = v[inside] - v[inside].mean()
        for name, single, sign in (("out_p", out_p[inside], 1), ("out_n", out_n[inside], -1)):
            share = sign * np.sum((single - single.mean()) * ac_v) / np.sum(ac_v ** 2)
            if share <= 0:
                return Lock(False, f"out_p and out_n not complementary ({name} in phase with the "
                                   f"other) in {span}")
            if share < MIN_SHARE:
                return Lock(False, f"{name} swings only {share * 100:.0f}% of the differential "
                                   f"signal, under {MIN_SHARE * 100:.0f}%, in {span}")

    return Lock(True, ratio=ratios[-1], window_ratios=tuple(ratios), swing_mv=peaks.min() * 1e3)


def vector(waveforms, name):
    """A saved vector by name; node "0" is ground."""
    if name == "0":
        return np.zeros_like(waveforms["time"])
    if name not in waveforms:
        raise MeasureError(f"node {name} is not among the saved vectors")
    return waveforms[name]


def junction_extremes(waveforms, devices):
    """Largest V_CE and V_BC over the record, as (vce, vbc) Extremes.

    devices maps a device name to its (collector, base, emitter) node names in
    waveforms. Node "0" is ground.
    """
    time = waveforms["time"]
    worst = {}
    for device, (collector, base, emitter) in devices.items():
        v_c, v_b, v_e = (vector(waveforms, name) for name in (collector, base, emitter))
        for key, difference in (("vce", v_c - v_e), ("vbc", v_b - v_c)):
            index = int(np.argmax(difference))
            if key not in worst or difference[index] > worst[key].value:
                worst[key] = Extreme(float(difference[index]), device, float(time[index]))
    if not worst:
        raise MeasureError("no devices given")
    return worst["vce"], worst["vbc"]


def record(time, values, stop=None):
    """time and values as equal, finite 1-D arrays, ending at stop if one is given."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError(f"time and values must be equal 1-D records, got {time.shape} and {values.shape}")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("record holds a value out of range")
    if stop is not None and abs(time[-1] - stop) > END_TOLERANCE:
        raise MeasureError(
            f"record ends at {time[-1] * 1e9:.4f} ns, not at the {stop * 1e9:.4f} ns stop")
    return time, values


def window_mean(time, values, stop, window=WINDOW):
    """Time average of values over the last window before stop (trapezoidal)."""
    time, values = record(time, values, stop)
    start = stop - window
    if time[0] > start:
        raise MeasureError(f"record starts at {time[0] * 1e9:.4f} ns, after the window opens")

    return interval_mean(time, values, start, time[-1])


def interval_mean(time, values, t0, t1):
    """Time average of values from t0 to t1, ends interpolated (trapezoidal)."""
    inside = (time > t0) & (time < t1)
    t = np.concatenate([[t0], time[inside], [t1]])
    v = np.concatenate([[np.interp(t0, time, values)], values[inside], [np.interp(t1, time, values)]])
    return float(np.trapezoid(v, t) / (t1 - t0))


def last_window(time, values, frequency, stop, window=WINDOW, highest=1):
    """Check a record for a fit at frequency over the last window before stop, as (time, values, start).

    The window must hold two cycles at frequency and enough samples for the
    highest harmonic order fitted.
    """
    time, values = record(time, values, stop)
    start = stop - window
    if time[0] > start:
        raise MeasureError(f"record starts at {time[0] * 1e9:.4f} ns, after the window opens")
    if not frequency > 0 or frequency * window < 2:
        raise MeasureError(f"a {window * 1e9:g} ns window holds under two cycles at {frequency:g} Hz")
    if np.count_nonzero(time >= start) < SAMPLES_PER_CYCLE * highest * frequency * window:
        raise MeasureError(f"too few samples for {highest * frequency / 1e9:g} GHz in the last window")
    return time, values, start


def harmonics(time, signal, frequency, orders, start):
    """Phasors of the given harmonics of signal after start, fitted together with an offset and a slope."""
    keep = time >= start
    t = time[keep]
    columns = []
    for order in orders:
        columns += [np.cos(2 * np.pi * order * frequency * t), np.sin(2 * np.pi * order * frequency * t)]
    # the slope term keeps a settling bias out of the tones
    columns += [np.ones_like(t), t - t.mean()]
    fit = np.linalg.lstsq(np.column_stack(columns), signal[keep], rcond=None)[0]
    return {order: complex(fit[2 * k], -fit[2 * k + 1]) for k, order in enumerate(orders)}


def tone_amplitude(time, values, frequency, stop, window=WINDOW):
    """Amplitude of the tone at frequency over the last window before stop, and the mean there.

    A least-squares fit of a cosine, a sine and a constant to the samples in
    the window, so that other tones average out over the whole cycles it holds.
    Returns (amplitude, mean) in the units of values.
    """
    time, values, start = last_window(time, values, frequency, stop, window)
    inside = time >= start
    t, v = time[inside], values[inside]
    angle = 2 * np.pi * frequency * t
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(t)])
    a, b, _ = np.linalg.lstsq(basis, v, rcond=None)[0]
    return float(math.hypot(a, b)), interval_mean(time, values, start, time[-1])


def third_harmonic(time, values, frequency, stop, window=WINDOW):
    """Third harmonic of the tone at frequency over the last window before stop, as (amplitude, phase).

    The first three harmonics are fitted together (harmonics), and the amplitude
    is the peak, as in tone_amplitude. The phase is arg H3 - 3 arg H1 in degrees
    from -180 to 180, which holds whatever the time origin and polarity: at 0
    the third's crest stands on the fundamental's (a peaked wave), at 180 it
    flattens it.
    """
    time, values, start = last_window(time, values, frequency, stop, window, highest=3)
    found = harmonics(time, values, frequency, (1, 2, 3), start)
    if not abs(found[1]) >= MIN_FUNDAMENTAL:
        raise MeasureError(f"fundamental of {abs(found[1]) * 1e6:.3g} uV, too small to refer the third's phase to")
    phase = math.degrees(np.angle(found[3]) - 3 * np.angle(found[1]))
    return abs(found[3]), math.remainder(phase, 360)


def largest_common_mode(waveforms, pairs, frequency, stop):
    """Largest amplitude at frequency of (p + n) / 2 over the node pairs, as (amplitude, pair)."""
    worst = None
    for p, n in pairs:
        amplitude, _ = tone_amplitude(waveforms["time"], (vector(waveforms, p) + vector(waveforms, n)) / 2,
                                      frequency, stop)
        if worst is None or amplitude > worst[0]:
            worst = (amplitude, (p, n))
    if worst is None:
        raise MeasureError("no node pairs given")
    return worst


def span(time, t0, t1):
    """Mask of the samples from t0 to t1, which the record must cover with two samples or more."""
    if not t0 < t1:
        raise MeasureError(f"empty span {t0 * 1e9:g} to {t1 * 1e9:g} ns")
    if time[0] > t0 or time[-1] < t1 - END_TOLERANCE:
        raise MeasureError(f"record of {time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns does not cover "
                           f"{t0 * 1e9:g} to {t1 * 1e9:g} ns")
    inside = (time >= t0) & (time <= t1)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"under two samples in {t0 * 1e9:g} to {t1 * 1e9:g} ns")
    return inside


def largest_peak_to_peak(waveforms, nodes, t0, t1):
    """Largest peak-to-peak of any one node from t0 to t1, as (value, node)."""
    worst = None
    for name in nodes:
        time, values = record(waveforms["time"], vector(waveforms, name))
        inside = values[span(time, t0, t1)]
        swing = float(inside.max() - inside.min())
        if worst is None or swing > worst[0]:
            worst = (swing, name)
    if worst is None:
        raise MeasureError("no nodes given")
    return worst


def largest_excursion(waveforms, nodes, reference, t0, t1):
    """Largest excursion of any node above reference at the same instant from t0 to t1, as an Extreme."""
    worst = None
    for name in nodes:
        time, difference = record(waveforms["time"], vector(waveforms, name) - vector(waveforms, reference))
        inside = np.flatnonzero(span(time, t0, t1))
        index = inside[np.argmax(difference[inside])]
        if worst is None or difference[index] > worst.value:
            worst = Extreme(float(difference[index]), name, float(time[index]))
    if worst is None:
        raise MeasureError("no nodes given")
    return worst


def tap_currents(waveforms, sections, t0, t1):
    """Mean current drawn at each tap of a ladder from t0 to t1, from the branch currents of its sections.

    sections lists the sections in order along the line, each as its branch
    current vectors, one a side (p and n), positive towards the next tap. A
    tap draws what the section before it brings in less what the section after
    it carries on, and the sides add, so the result has one value a tap between
    two sections. The shunt capacitors at the taps carry no mean current.
    """
    if len(sections) < 2 or len({len(section) for section in sections}) != 1 or not sections[0]:
        raise MeasureError(f"need two sections or more with the same sides, got {sections}")
    means = []
    for section in sections:
        total = 0.0
        for name in section:
            time, current = record(waveforms["time"], vector(waveforms, name))
            span(time, t0, t1)
            total += interval_mean(time, current, t0, t1)
        means.append(total)
    return [before - after for before, after in zip(means, means[1:])]


def largest_shift(time, values, window=1e-9):
    """Largest shift of a node's running mean from its value at rest, as (shift, time).

    The mean is taken over windows of the given length, stepped by half a
    window from the start of the record, so ripple at f_in averages out; the
    value at rest is the first sample (the operating point). The shift keeps
    its sign, and time is the middle of its window.
    """
    time, values = record(time, values)
    if time[-1] - time[0] < window:
        raise MeasureError(f"record of {(time[-1] - time[0]) * 1e9:.3f} ns is shorter than one window")
    worst = None
    for start in np.arange(time[0], time[-1] - window + 1e-15, window / 2):
        shift = interval_mean(time, values, start, start + window) - values[0]
        if worst is None or abs(shift) > abs(worst[0]):
            worst = (shift, start + window / 2)
    return float(worst[0]), float(worst[1])


def step_overshoot(time, response, step_at, period, stop):
    """Overshoot of a step response as a share of the step, and the step, as (overshoot, step).

    The response is averaged over each period from step_at on, so ripple at
    that period drops out. The level before is the mean over the 1 ns before
    step_at and the level after the mean over the last 2 ns before stop.
    """
    time, response = record(time, response, stop)
    if time[0] > step_at - 1e-9 or step_at + 2e-9 > stop - 2e-9:
        raise MeasureError("the record does not hold 1 ns before the step and 4 ns after it")
    before = interval_mean(time, response, step_at - 1e-9, step_at)
    after = interval_mean(time, response, stop - 2e-9, stop)
    step = after - before
    if abs(step) < 1e-6:
        raise MeasureError(f"the response moved by {step * 1e6:.2f} uV, too little to judge")
    means = [interval_mean(time, response, start, start + period)
             for start in np.arange(step_at, stop - period + 1e-15, period)]
    overshoot = (max(means) - after) / step if step > 0 else (after - min(means)) / -step
    return float(overshoot), float(step)


def margin_from_overshoot(overshoot):
    """Phase margin in degrees of a second-order loop whose step response overshoots by this share."""
    overshoot = max(overshoot, 1e-6)
    zeta = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def additive_phase_noise(density, amplitude):
    """Phase noise in dBc/Hz from additive noise on a tone.

    density is the single-sided density of the additive noise in V^2/Hz and
    amplitude the tone's peak in V. Half of the noise is counted as phase
    noise, against the carrier power amplitude^2 / 2.
    """
    for name, value in (("density", density), ("amplitude", amplitude)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise MeasureError(f"{name} {value!r} is not a number")
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} {value!r} must be finite and above zero")
    return 10 * math.log10((density / 2) / (amplitude ** 2 / 2))


def code_margin(code, codes=16):
    """Distance of a trim code to the nearer end of 0 .. codes - 1."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < codes:
        raise MeasureError(f"code {code!r} is not one of 0 to {codes - 1}")
    return int(min(code, codes - 1 - code))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m slate.measure", description="Judge divide-by-two lock from a wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--fin", type=float, required=True, help="input frequency (Hz)")
    parser.add_argument("--stop", type=float, required=True, help="transient stop time (s)")
    parser.add_argument("--names", nargs="+", required=True,
                        help="saved vectors in file order, out_p and out_n among them")
    args = parser.parse_args(argv)

    try:
        waveforms = read_wrdata(args.file, args.names)
        for name in ("out_p", "out_n"):
            if name not in waveforms:
                raise MeasureError(f"{name} is not among --names")
        result = lock(waveforms["time"], waveforms["out_p"], waveforms["out_n"], args.fin, args.stop)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if result.locked:
        print(f"ratio = {result.ratio:.6f}")
        print(f"swing_mv = {result.swing_mv:.1f}")
    else:
        print(f"locked = 0 ({result.reason})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
