#!/usr/bin/env python3
"""Divider testbench: block runs, the model's code, then the whole divider in transient."""
import argparse
import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from slate import blocks, measure, model, spice  # noqa: E402

# The output's .noise density falls by less than 7 dB from 1 to 120 GHz, so no circuit bandwidth sets
# the noise step. An 8 ps hold, scaled to the .noise density at f_out, stays within 1 dB of it from
# DC to 31 GHz (twice the highest output frequency) with half the breakpoints of a 4 ps one.
NOISE_STEP = 8e-12

# The quiet figure is a peak that includes the injected noise itself, so its run keeps the wider band
# of a 4 ps hold.
QUIET_NOISE_STEP = 4e-12

# Once the input is on, the error control holds the step near 0.25 ps, so a coarser maximum step
# saves nothing there. At 2 and 3 ps the 0 dBm run at tt stopped with "timestep too small".
MAX_STEP = 1e-12
BENCH_FREQUENCIES = (25e9, 28e9, 31e9)

# the band bench's transients run this many at a time, one ngspice thread each
BAND_WORKERS = 7

# the input's envelope opens here and ramps up over 100 ps
INPUT_START = 0.5e-9

# level searches: 14 ns runs, 0.25 dB, and the model's bracket
SEARCH_STOP = 14e-9
SEARCH_RESOLUTION_DB = 0.25
MODEL_BRACKET_DB = 3.0

# npn13G2 terminals (collector, base, emitter) for the stress figures; instances that share all three count once
MIXER = "xdut.xmix."
BIAS = "xdut.xbias."
DEVICES = {}
for cell in (1, 2):
    inside = MIXER + "x%d." % cell
    DEVICES["rf%d" % cell] = (inside + "p", MIXER + "rf%d" % cell, inside + "e")
    DEVICES["dump%d" % cell] = ("xdut.v_dump", "xdut.v_off", inside + "e")
    DEVICES["switch%dp" % cell] = (MIXER + "ip%d" % cell, MIXER + "lp%d" % cell, inside + "p")
    DEVICES["switch%dn" % cell] = (MIXER + "in%d" % cell, MIXER + "ln%d" % cell, inside + "p")
for side in "pn":
    DEVICES["follower_" + side] = ("vcc_buf", "xdut.f_" + side, "out_" + side)
    DEVICES["sink_" + side] = ("xdut.xbuf.s" + side, "xdut.v_sink", "xdut.xbuf.e" + side)
DEVICES.update({
    "reference": (BIAS + "xref", "xdut.v_off", BIAS + "eref"),
    "helper": (BIAS + "hc", "iref", "xdut.v_off"),
    "delta_sink": (BIAS + "xs", "xdut.v_off", BIAS + "es1"),
    "delta_mirror_drop": (BIAS + "pg", BIAS + "pg", BIAS + "xs"),
    "delta_diode": (BIAS + "n", BIAS + "n", "xdut.v_off"),
    "delta_follower": (BIAS + "ct", BIAS + "nt", "xdut.v_tail"),
    "delta_drop": (BIAS + "nt", BIAS + "nt", BIAS + "ys"),
    "delta_offset_sink": (BIAS + "ys", "xdut.v_off", BIAS + "es3"),
    "delta_follower_sink": ("xdut.v_tail", "xdut.v_off", BIAS + "es2"),
    "dump_rail": ("vcc_mix", BIAS + "vb", "xdut.v_dump"),
    "lo_replica": ("xdut.v_lo", "xdut.v_lo", BIAS + "c"),
})

# The IF line's sections (slate_inductor instances in slate_mixer), p and n, from the back
# termination to if_p and if_n. Cell k hangs on the taps between sections k - 1 and k.
IF_SECTIONS = [("xlip0", "xlin0"), ("xlip1", "xlin1"), ("xlip2", "xlin2")]
IF_TAP_PAIRS = [(MIXER + "ip%d" % cell, MIXER + "in%d" % cell) for cell in (1, 2)]
IF_TAPS = [tap for pair in IF_TAP_PAIRS for tap in pair]
LO_TAPS = [MIXER + "%s%d" % (side, cell) for cell in (1, 2) for side in ("lp", "ln")]


def section_current(section):
    """ngspice's vector for the branch current of a section's inductor, positive towards if_p and if_n."""
    return "l.%s%s.l1#branch" % (MIXER, section)


def top(code, source, iref="200u"):
    """The divider, its supplies, trim pins, input source and latch load."""
    return f"""VMIX vcc_mix 0 {{vdd}}
VBUF vcc_buf 0 {{vdd}}
VBIAS vcc_bias 0 {{vdd}}
VLATCH vcc_latch 0 {{vdd}}
IREF 0 iref {iref}
{source}
RS src rf_in 50
{blocks.trim_sources(code)}
XDUT rf_in out_p out_n trim0 trim1 trim2 trim3 iref vcc_mix vcc_buf vcc_bias 0 slate
XL out_p out_n vcc_latch 0 latch_input
"""


def noise_current(where, code, f_out):
    """Current noise at each output that makes the transient's output noise equal the .noise density."""
    deck = f"""* output noise and impedance, no input
{spice.preamble(where)}
{top(code, "VS src 0 dc 0 ac 0")}
IZ 0 out_p dc 0 ac 1
.control
ac lin 1 {f_out} {f_out}
let zout = mag(v(out_p))
print zout
alter IZ ac = 0
noise v(out_p) VS lin 1 {f_out} {f_out}
setplot noise1
let vn = onoise_spectrum
print vn
.endc
.end
"""
    found = spice.values(spice.run(deck, "noise", where["dir"]), "zout", "vn")
    return found["vn"] / found["zout"], found


def resistor_noise(where):
    """Ratio of an rppd's .noise density to 4kTR, so a silent resistor model shows."""
    deck = f"""* rppd noise
{spice.preamble(where)}
VB top 0 dc 0
XR top mid 0 rppd w=0.5u l=20u
IS 0 mid dc 1u ac 1
.control
op
let r = v(mid)/1u
print r
noise v(mid) IS lin 1 1e9 1e9
setplot noise1
let vn = onoise_spectrum
print vn
.endc
.end
"""
    found = spice.values(spice.run(deck, "rppd_noise", where["dir"]), "r", "vn")
    kelvin = float(_temperature(where)) + 273.15
    return found["vn"] / math.sqrt(4 * 1.380649e-23 * kelvin * found["r"])


def _temperature(where):
    for line in Path(where["header"]).read_text().splitlines():
        if line.lower().startswith(".temp"):
            return line.split()[1]
    raise spice.SimulationError("no .temp in the corner header")


def noise_sigma(current, f_out, step=NOISE_STEP):
    """Deviation of a trrandom source held for step whose density at f_out is current (A/rtHz).

    A value held for step has a density of 2 sigma^2 step sinc^2(f step).
    """
    hold = math.sin(math.pi * f_out * step) / (math.pi * f_out * step)
    return current / math.sqrt(2 * step) / hold


def transient(where, code, f_in, level_dbm, stop, current, name, stress=False, mixer=False, step=NOISE_STEP,
              iref="200u", extra=(), max_step=MAX_STEP):
    """The whole divider with its noise current, from rest, no initial condition.

    current is the noise density at each output at f_in/2 (A/rtHz). stress saves
    every npn13G2 terminal and all three supplies, mixer only the mixer's supply
    current, extra the named nodes too. iref is the reference source's value.
    max_step is the largest time step; below 1 ps the record is also written at it.
    """
    sigma = noise_sigma(current, f_in / 2, step)
    if level_dbm is None:
        source = "VS src 0 0"
    else:
        peak = blocks.source_peak(level_dbm)
        source = (f"BS src 0 V={{{peak}*sin({2 * math.pi * f_in}*time)"
                  f"*min(max((time-{INPUT_START * 1e9:g}n)/100p,0),1)}}")
    nodes = ["out_p", "out_n"] + list(extra)
    if stress:
        for collector, base, emitter in DEVICES.values():
            nodes += [collector, base, emitter]
        nodes = list(dict.fromkeys(nodes))
    vectors = " ".join("v(%s)" % node for node in nodes)
    supplies = {}
    if stress:
        supplies = {"i(VMIX)": "i_mix", "i(VBUF)": "i_buf", "i(VBIAS)": "i_bias", "v(iref)": "v_iref"}
        supplies.update({section_current(section): section for pair in IF_SECTIONS for section in pair})
    elif mixer:
        supplies = {"i(VMIX)": "i_mix"}
    currents = " ".join(supplies)
    deck = f"""* divider transient
{spice.preamble(where)}
{top(code, source, iref)}
INP 0 out_p dc 0 trrandom(2 {step} 0 {sigma} 0)
INN 0 out_n dc 0 trrandom(2 {step} 0 {sigma} 0)
.options method=gear reltol=1e-4
.control
save {vectors} {currents}
tran {"1p" if max_step >= 1e-12 else "%g" % max_step} {stop} 0 {max_step}
linearize
wrdata {name}.txt {vectors}
{"wrdata %s_supply.txt %s" % (name, currents) if supplies else ""}
.endc
.end
"""
    try:
        spice.run(deck, name, where["dir"])
    finally:
        if name in spice.CPU_SECONDS:
            print("%s transient: %.1f s CPU" % (name, spice.CPU_SECONDS[name]))
    wave = measure.read_wrdata(where["dir"] / (name + ".txt"), nodes)
    supply = None
    if supplies:
        supply = measure.read_wrdata(where["dir"] / (name + "_supply.txt"), list(supplies.values()))
    return wave, supply


def stop_reason(error, name):
    """Where a run stopped, in words that do not repeat ngspice's error line.

    signoff reads a printed ngspice error as the bench's own failure, so the rows
    of a stopped run, which are data, keep only its time and the log's name.
    """
    stopped = re.search(r"time = (%s)" % spice.NUMBER, str(error))
    at = " at %.2f ns" % (float(stopped.group(1)) * 1e9) if stopped else ""
    return "stopped%s on its time step (%s.log)" % (at, name)


def locks(where, code, f_in, level_dbm, stop, current, name):
    """Whether the divider locks at one level; a run that stops on its time step counts as no lock."""
    try:
        wave, _ = transient(where, code, f_in, level_dbm, stop, current, name)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print("%.2f GHz, %+.2f dBm: no lock, %s" % (f_in / 1e9, level_dbm, stop_reason(error, name)))
        return False
    result = measure.lock(wave["time"], wave["out_p"], wave["out_n"], f_in, stop)
    state = "locked, ratio %.6f" % result.ratio if result.locked else result.reason
    print("%.2f GHz, %+.2f dBm: %s" % (f_in / 1e9, level_dbm, state))
    return result.locked


def run_levels(where, code, f_in, current, levels, stop):
    """Verdicts of one round of concurrent runs, by level."""
    with ThreadPoolExecutor(max_workers=len(levels)) as pool:
        verdicts = list(pool.map(
            lambda level: locks(where, code, f_in, level, stop, current, "level_%+.2f" % level), levels))
    return dict(zip(levels, verdicts))


def bisect_levels(where, code, f_in, current, tried, low, high, widths, stop):
    """Narrow the bracket (low, high] on the lowest locking level, in rounds of concurrent runs.

    tried holds the verdicts so far and gains every new one. Each round runs as
    many levels as its width, splitting the bracket into equal parts. Returns
    the bracket: the highest level below it that did not lock, and the lowest
    that did (run once more at the end if it was never run).
    """
    for width in tuple(widths) + (None,):
        high = min([level for level, locked in tried.items() if locked and low < level <= high], default=high)
        low = max([level for level, locked in tried.items() if not locked and low <= level < high], default=low)
        if width is None:
            break
        tried.update(run_levels(where, code, f_in, current, [low + (high - low) * k / (width + 1)
                                                             for k in range(1, width + 1)], stop))
    if high not in tried:
        tried.update(run_levels(where, code, f_in, current, [high], stop))
    return low, high


def print_unordered(tried):
    unordered = [level for level, locked in tried.items() if locked and any(
        not other_locked and other > level for other, other_locked in tried.items())]
    if unordered:
        print("not monotonic: %s locked below a level that did not" %
              ", ".join("%+.2f dBm" % level for level in sorted(unordered)))


def sensitivity(where, code, f_in, current, start=-5.0, floor=-14.0, top=0.0, widths=(2, 2, 1), stop=SEARCH_STOP):
    """Smallest level that locks, with the one code the model picked.

    The search is the longest serial path in CI, so it runs its levels in
    rounds of concurrent transients. The first round runs -5 dBm and, in case
    that locks, the middle of -14 to -5 dBm; each later round runs as many
    levels as widths gives, splitting the bracket into equal parts. Four
    rounds of 2, 2, 2 and 1 runs leave the bracket 0.25 dB wide below -5 dBm
    and 0.28 dB above it. Each run is
    14 ns, 8 ns of build-up before the two 3 ns windows that judge it: the 24
    runs of a whole run at 20 ns gave the same verdict at every level when
    judged at 14 and at 12 ns (design notes, CPU time).
    """
    tried = run_levels(where, code, f_in, current, [start, (floor + start) / 2], stop)
    low, high = (floor, start) if tried[start] else (start, top)
    low, high = bisect_levels(where, code, f_in, current, tried, low, high, widths, stop)

    print("code = %d" % code)
    print("transients = %d" % len(tried))
    print("bracket_low_dbm = %.2f" % low)
    print("bracket_high_dbm = %.2f" % high)
    print("min_input_dbm = %.2f" % high)
    if not tried[high]:
        print("no lock at %+.2f dBm, the top of the range: min_input_dbm is the top, not a lock" % high)
    if low == floor and low not in tried:
        print("floor reached: every level down to %+.2f dBm locked, so the true minimum may be lower" % high)
    else:
        print("floor not reached: no lock at %+.2f dBm" % low)
    print_unordered(tried)
    return 0


def model_minimum(where, f_in, code, residual, found):
    """The model's minimum input at f_in with the picked code, from the cell at every level and LO amplitude."""
    nominal = spice.nominal(where)
    transfer = blocks.output_transfer(nominal, f_in / 2, code)
    rows = []
    for row in blocks.mixer_levels(nominal, f_in):
        harmonics = row.pop("if_harmonics")
        rows.append(dict(row, crest=model.crest_factor(harmonics, transfer)))
    tables = model.level_tables(rows)
    scale = blocks.loop_scale(nominal, f_in / 2, code, found["cell_idle"])
    amplitudes = sorted(tables)
    print("loop scale at code %d: %.3f" % (code, scale))
    print("level (dBm)  loop gain at LO %s mV  crest at %.0f mV  held peak (mV)"
          % (", ".join("%.0f" % (amplitude * 1e3) for amplitude in amplitudes), amplitudes[-1] * 1e3))
    for index, level in enumerate(tables[amplitudes[0]]["level_dbm"]):
        gains = []
        for amplitude in amplitudes:
            gain, locked = model.driven_gain(tables[amplitude], level, scale, residual, found["mixer_deg"])
            gains.append("%.3f" % gain if locked else "none")
        peak = model.held_peak(tables, level, scale, residual, found["mixer_deg"])
        print("%+9.1f  %s  %.2f  %.1f" % (level, " ".join("%6s" % gain for gain in gains),
                                         tables[amplitudes[-1]]["crest"][index], peak * 1e3))
    return model.min_input_dbm(tables, scale, residual, found["mixer_deg"], measure.MIN_PEAK)


def model_against_transistors(where, code, f_in, current, model_dbm, stop=SEARCH_STOP):
    """The transistors' minimum input in the model's figure plus or minus 3 dB, and the error.

    The bracket's ends are one step of the resolution beyond 3 dB, so a figure
    at either end is a bound outside the row's limit: a lock at both ends prints
    the error as at least +3.25 dB, a lock at neither as below -3.25 dB, so the
    row fails rather than the bench.
    """
    reach = MODEL_BRACKET_DB + SEARCH_RESOLUTION_DB
    low, high = model_dbm - reach, model_dbm + reach
    tried = run_levels(where, code, f_in, current, [low, high], stop)
    if tried[low]:
        transistors = low
        print("bound: the transistors lock at %+.2f dBm, the bracket's bottom, so error_db is at least %.2f"
              % (low, reach))
    elif not tried[high]:
        transistors = high
        print("bound: no lock at %+.2f dBm, the bracket's top, so error_db is below %.2f" % (high, -reach))
    else:
        low, high = bisect_levels(where, code, f_in, current, tried, low, high, (2, 2, 2), stop)
        transistors = high
        print("bracket_low_dbm = %.2f" % low)
        print("bracket_high_dbm = %.2f" % high)
    print("transients = %d" % len(tried))
    print_unordered(tried)
    print("transistors_dbm = %.2f" % transistors)
    print("error_db = %.2f" % (model_dbm - transistors))
    return 0


def lock_range(where, code, f_centre, level_dbm, stop, current, span=8e9, resolution=0.25e9):
    """Lock edges at one code, by bisection on each side of f_centre.

    The bench ran its eleven transients one after another, the longest serial
    path of a whole run. The two sides' bisections do not depend on each other,
    so they run side by side, and the centre runs beside their first steps:
    the same eleven frequencies in five steps rather than eleven. A centre that
    does not lock ends the bench with no figure, as before, and a centre that
    does not lock or whose run fails stops each side before its next step.
    """
    centre_failed = threading.Event()

    def at(f_in):
        return locks(where, code, f_in, level_dbm, stop, current, "range_%.2f" % (f_in / 1e9))

    def edge(outside):
        inside = f_centre
        while abs(outside - inside) > resolution:
            if centre_failed.is_set():
                return None
            middle = (inside + outside) / 2
            if at(middle):
                inside = middle
            else:
                outside = middle
        return inside

    with ThreadPoolExecutor(max_workers=3) as pool:
        centre = pool.submit(at, f_centre)
        sides = [pool.submit(edge, outside) for outside in (f_centre - span, f_centre + span)]
        try:
            centre_locks = centre.result()
        except BaseException:
            centre_failed.set()
            raise
        if not centre_locks:
            centre_failed.set()
            print("no lock at the centre, %.2f GHz" % (f_centre / 1e9))
            return 0
        low, high = [side.result() for side in sides]
    print("lock from %.2f to %.2f GHz at code %d" % (low / 1e9, high / 1e9, code))
    print("range_pct = %.2f" % (200 * (high - low) / (high + low)))
    return 0


def band_point(where, code, f_in, level_dbm, stop, current, max_step=MAX_STEP):
    """Lock at one frequency and level, with the output's third harmonic and zero crossings.

    A run that stops on its time step counts as no lock, as in locks(). The
    crossings are those of out_p - out_n per output period over the last two
    windows, 2 for a clean half-rate wave.
    """
    name = "band_%.2f_%+.0f" % (f_in / 1e9, level_dbm)
    head = "%.2f GHz, %+.0f dBm, code %d:" % (f_in / 1e9, level_dbm, code)
    try:
        wave, _ = transient(where, code, f_in, level_dbm, stop, current, name, max_step=max_step)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(head, "no lock,", stop_reason(error, name))
        return False
    time, v = wave["time"], wave["out_p"] - wave["out_n"]
    result = measure.lock(time, wave["out_p"], wave["out_n"], f_in, stop)
    start = stop - 2 * measure.WINDOW
    crossings = len(measure.rising_crossings(time, v, start, stop)) + len(
        measure.rising_crossings(time, -v, start, stop))
    fundamental, _ = measure.tone_amplitude(time, v, f_in / 2, stop)
    third, phase = measure.third_harmonic(time, v, f_in / 2, stop)
    state = "locked, ratio %.6f" % result.ratio if result.locked else "no lock, " + result.reason
    print(head, state + "; %.2f crossings a period, fundamental %.1f mV, third %.1f mV at %.1f deg"
          % (crossings / (f_in / 2 * 2 * measure.WINDOW), fundamental * 1e3, third * 1e3, phase))
    return result.locked


def band(where, frequencies, levels, stop, max_step=MAX_STEP):
    """Lock over frequencies and levels, each frequency at the model's code, side by side.

    The block runs and the noise deck reuse their file names, so the codes are
    found one frequency at a time before the transients start.
    """
    jobs = []
    for f_in in frequencies:
        code, residual, found = choose_code(where, f_in)
        current, _ = noise_current(where, code, f_in / 2)
        print("model at %.2f GHz: code %d, residual %.1f deg, window %.1f deg, %s"
              % (f_in / 1e9, code, residual, model.lock_window_deg(found["S"], found["P"]), third_text(found, code)))
        jobs += [(code, f_in, level, current) for level in levels]
    with ThreadPoolExecutor(max_workers=BAND_WORKERS) as pool:
        locked = list(pool.map(lambda job: band_point(where, job[0], job[1], job[2], stop, job[3], max_step), jobs))
    print("points = %d" % len(jobs))
    print("unlocked = %d" % locked.count(False))
    return 0


def bias_drive(where, code, f_in, level_dbm, stop, current):
    """Phase margin of the helper loop while dividing, from a 5% step of iref (design review T10).

    Two runs with the same noise differ only in the step, so their difference
    is the step response of v_off, the helper's output, under drive. Its mean over each output
    period takes out f_in and f_in/2, and its overshoot is read as in
    bias_loop, as that of a second-order loop. The step comes halfway through
    the record.
    """
    step_at = stop / 2
    runs = {}
    stepped = "pwl(0 200u %g 200u %g 210u)" % (step_at, step_at + 0.1e-9)
    for name, iref in (("drive_rest", "200u"), ("drive_step", stepped)):
        runs[name], _ = transient(where, code, f_in, level_dbm, stop, current, name, iref=iref,
                                  extra=["xdut.v_off"])
    rest = runs["drive_rest"]
    result = measure.lock(rest["time"], rest["out_p"], rest["out_n"], f_in, stop)
    print("without the step: %s" % ("locked, ratio %.6f" % result.ratio if result.locked else result.reason))
    if not np.array_equal(runs["drive_step"]["time"], rest["time"]):
        raise measure.MeasureError("the two runs do not share their time points after linearize")
    response = runs["drive_step"]["xdut.v_off"] - rest["xdut.v_off"]
    overshoot, size = measure.step_overshoot(rest["time"], response, step_at, 2 / f_in, stop)
    print("v_off_step_mv = %.3f" % (size * 1e3))
    print("overshoot_pct = %.2f" % (overshoot * 100))
    print("phase_margin_deg = %.1f" % measure.margin_from_overshoot(overshoot))
    return 0


def choose_code(where, f_in):
    found = blocks.characterise(spice.nominal(where), f_in)
    code, residual = model.pick_code(f_in / 2, found["f_filter"], found["wiring_deg"], found["delay_s"],
                                     found["mixer_deg"], found["follower_deg"], found["S"], found["P"],
                                     found["third_return"])
    return code, residual, found


def third_text(found, code):
    """The loop's return at 3 f_out at code, and how many codes the model left out for it."""
    third = found["third_return"][code]
    skipped = sum(model.third_regenerates(value) for value in found["third_return"])
    return "return at 3 f_out %.3f at %.1f deg (%d codes regenerate the third)" % (
        abs(third), math.degrees(np.angle(third)), skipped)


def cell_currents(currents):
    return ", ".join("cell %d %.3f mA" % (cell, current * 1e3) for cell, current in enumerate(currents, 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["divide", "lock", "quiet", "sensitivity", "lock_range", "bias_drive", "model",
                                           "band"])
    parser.add_argument("--fin", type=float, default=28e9)
    parser.add_argument("--dbm", type=float, default=-5.0)
    parser.add_argument("--stop", type=float, default=12e-9)
    parser.add_argument("--stress", action="store_true", help="print power, V_CE and V_BC too")
    parser.add_argument("--fstop", type=float, help="band: the last frequency, from --fin")
    parser.add_argument("--fstep", type=float, default=0.25e9, help="band: the frequency step")
    parser.add_argument("--levels", default="-5,0", help="band: the input levels in dBm, comma-separated")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="band: the largest time step")
    args = parser.parse_args(argv)
    where = spice.corner()
    if args.mode == "band":
        if args.fstop is None or args.fstop < args.fin or args.fstep <= 0:
            parser.error("band needs --fstop at or above --fin and a positive --fstep")
        steps = int(round((args.fstop - args.fin) / args.fstep))
        levels = [float(level) for level in args.levels.split(",")]
        if not 0 < args.max_step <= MAX_STEP:
            parser.error("band needs a --max-step above zero and at most %g s" % MAX_STEP)
        return band(where, [args.fin + args.fstep * step for step in range(steps + 1)], levels, args.stop,
                    args.max_step)

    # quiet runs every code the model picks in the band
    frequencies = BENCH_FREQUENCIES if args.mode == "quiet" else (args.fin,)
    codes = {}
    for f_in in frequencies:
        code, residual, found = choose_code(where, f_in)
        codes.setdefault(code, (f_in, residual))
        print("model at %.0f GHz: code %d, residual %.1f deg, S %.3f, P %.3f, window %.1f deg, %s"
              % (f_in / 1e9, code, residual, found["S"], found["P"], model.lock_window_deg(found["S"], found["P"]),
                 third_text(found, code)))
    print("rppd_noise_ratio = %.3f" % resistor_noise(where))

    if args.mode == "quiet":
        worst = 0.0
        for code, (f_in, _) in sorted(codes.items()):
            current, _ = noise_current(where, code, f_in / 2)
            wave, _ = transient(where, code, f_in, None, 5e-9, current, "quiet_%d" % code, step=QUIET_NOISE_STEP)
            peak = float(abs(wave["out_p"] - wave["out_n"]).max())
            print("code %d: peak %.3f mV" % (code, peak * 1e3))
            worst = max(worst, peak)
        print("out_peak_mv = %.4f" % (worst * 1e3))
        return 0

    code, (_, residual) = next(iter(codes.items()))
    if args.mode == "model":
        model_dbm, bound = model_minimum(where, args.fin, code, residual, found)
        if model_dbm is None:
            model_dbm = blocks.LEVELS_DBM[-1]
            print("the model does not lock up to %+.1f dBm, which stands as its figure" % model_dbm)
        elif bound:
            print("the model locks already at %+.1f dBm, the lowest level of its table" % model_dbm)
        print("model_dbm = %.2f" % model_dbm)

    current, noise = noise_current(where, code, args.fin / 2)
    sigma = noise_sigma(current, args.fin / 2)
    print("noise: %.3g V/rtHz over %.1f ohm, %.3g A/rtHz, sigma %.3g A" % (noise["vn"], noise["zout"], current, sigma))

    if args.mode == "sensitivity":
        return sensitivity(where, code, args.fin, current)
    if args.mode == "model":
        return model_against_transistors(where, code, args.fin, current, model_dbm)
    if args.mode == "lock_range":
        return lock_range(where, code, args.fin, args.dbm, args.stop, current)
    if args.mode == "bias_drive":
        return bias_drive(where, code, args.fin, args.dbm, args.stop, current)

    print("code = %d" % code)
    print("code_margin = %d" % measure.code_margin(code))
    print("residual_deg = %.2f" % residual)
    if args.mode == "divide":
        slow, fast = model.delay_error_codes(code, found["f_filter"], args.fin, blocks.DELAY_SECTIONS,
                                             blocks.DELAY_SECTION_S)
        print("delay line 5%% slow: code %d, 5%% fast: code %d (equation 13)" % (code + slow, code + fast))
        print("delay_error_codes = %d" % max(abs(slow), abs(fast)))
    wave, supply = transient(where, code, args.fin, args.dbm, args.stop, current, args.mode, args.stress,
                             mixer=args.mode == "divide")
    result = measure.lock(wave["time"], wave["out_p"], wave["out_n"], args.fin, args.stop)
    if result.locked:
        print("ratio = %.6f" % result.ratio)
        if args.mode == "divide":
            print("swing_mv = %.1f" % result.swing_mv)
    else:
        print("not locked: %s" % result.reason)

    # the fundamental beside the smallest cycle peak, whose crest spike can stand well above it
    fundamental, mean = measure.tone_amplitude(wave["time"], wave["out_p"] - wave["out_n"], args.fin / 2, args.stop)
    print("swing_fundamental_mv = %.1f" % (fundamental * 1e3))
    print("output mean %+.1f mV" % (mean * 1e3))
    print("out_mean_mv = %.1f" % abs(mean * 1e3))
    if args.mode == "divide":
        third, phase = measure.third_harmonic(wave["time"], wave["out_p"] - wave["out_n"], args.fin / 2, args.stop)
        print("third_harmonic_mv = %.1f" % (third * 1e3))
        print("third_phase_deg = %.1f" % phase)
    if args.stress:
        common, (tap, _) = measure.largest_common_mode(wave, IF_TAP_PAIRS, args.fin, args.stop)
        print("if_cm_mv = %.1f" % (common * 1e3))
        print("if_cm worst: %s" % tap)

        # IF and LO taps from the input's start
        swing, tap = measure.largest_peak_to_peak(wave, IF_TAPS, INPUT_START, args.stop)
        print("if_tap_pp_mv = %.1f" % (swing * 1e3))
        print("if_tap_pp worst: %s" % tap)
        swing, tap = measure.largest_peak_to_peak(wave, IF_TAPS, args.stop - 6e-9, args.stop)
        print("if_tap_pp over the last 6 ns: %.1f mV at %s" % (swing * 1e3, tap))
        excursion = measure.largest_excursion(wave, LO_TAPS, "xdut.v_lo", INPUT_START, args.stop)
        print("lo_over_v_lo_mv = %.1f" % (excursion.value * 1e3))
        print("lo_over_v_lo worst: %s at %.3f ns" % (excursion.device, excursion.time * 1e9))
    if supply is None:
        return 0

    mean = {name: measure.window_mean(supply["time"], supply[name], args.stop) for name in supply if name != "time"}
    print("mixer_ma = %.3f" % (-mean["i_mix"] * 1e3))
    if args.stress:
        vce, vbc = measure.junction_extremes(wave, DEVICES)
        milliamps = -(mean["i_mix"] + mean["i_buf"] + mean["i_bias"]) * 1e3
        power = milliamps * where["vdd"] + 0.2 * mean["v_iref"]
        print("vce_max_v = %.3f" % vce.value)
        print("vce worst: %s at %.3f ns" % (vce.device, vce.time * 1e9))
        print("vbc_max_v = %.3f" % vbc.value)
        print("vbc worst: %s at %.3f ns" % (vbc.device, vbc.time * 1e9))
        print("power_mw = %.2f" % power)
        # the tails' base current under drive against the helper loop (design review T10)
        shift, when = measure.largest_shift(wave["time"], wave["xdut.v_tail"])
        end = measure.window_mean(wave["time"], wave["xdut.v_tail"], args.stop) - wave["xdut.v_tail"][0]
        print("v_tail: largest 1 ns mean %+.2f mV from rest at %.2f ns, last 3 ns %+.2f mV"
              % (shift * 1e3, when * 1e9, end * 1e3))
        print("v_tail_shift_mv = %.2f" % (abs(shift) * 1e3))

        # Q_R's mean in each cell, from the IF line's DC
        late = measure.tap_currents(supply, IF_SECTIONS, args.stop - measure.WINDOW, args.stop)
        early = measure.tap_currents(supply, IF_SECTIONS, INPUT_START + 1e-9, INPUT_START + 2e-9)
        print("Q_R mean, last 3 ns: %s" % cell_currents(late))
        print("qr_mean_ma = %.3f" % (max(late) * 1e3))
        print("Q_R mean, 1 to 2 ns after the input's start: %s" % cell_currents(early))
    return 0


if __name__ == "__main__":
    sys.exit(main())
