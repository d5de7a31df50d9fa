"""Block runs that feed the loop model, at the bench's own corner."""
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from slate import spice
from slate.measure import harmonics, read_wrdata

# One stated input level for the code, whatever level the bench then runs at
MODEL_LEVEL_DBM = -5.0

# slate_mixer's delay line: two 630 pH / 28 fF sections
DELAY_SECTIONS = 2
DELAY_SECTION_S = 4.2e-12

TEST_LO = 0.01

# the bias nodes of a lone cell, held at f_in and f_in/2 by ideal capacitors
DECOUPLING = "CT v_tail 0 20p\nCO v_off 0 20p\nCD v_dump 0 20p\nCL v_lo 0 20p\n"

# drive levels and LO amplitudes of the cell runs behind the model's minimum input, from start-up
# up to the lock criterion's peak, and the harmonics of the output's crest
LEVELS_DBM = tuple(range(-20, 1, 2))
LO_AMPLITUDES = (TEST_LO, 0.05, 0.1, 0.15)
ORDERS = (1, 3, 5)
CODES = range(16)


def bias(second=False):
    """Supply, bench reference current and bias block; a second copy for a dummy load."""
    text = "VCC vcc 0 {vdd}\nIREF 0 iref 200u\nXBIAS iref v_tail v_off v_dump v_sink v_lo vcc vcc 0 slate_bias\n"
    if second:
        text += ("IREF2 0 iref2 200u\n"
                 "XBIAS2 iref2 v_tail2 v_off2 v_dump2 v_sink2 v_lo2 vcc vcc 0 slate_bias\n")
    return text


def source_peak(level_dbm):
    """Open-circuit peak of a 50 ohm source delivering level_dbm into a match."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def trim_sources(code):
    bits = [(code >> bit) & 1 for bit in range(4)]
    return "\n".join("VT%d trim%d 0 {%d*vlogic}" % (bit, bit, value) for bit, value in enumerate(bits))


def phasor(time, signal, frequency, start):
    """Phasor of the tone at frequency after start (harmonics at one order)."""
    return harmonics(time, signal, frequency, (1,), start)[1]


def mixer_cell(where, f_in, level_dbm=MODEL_LEVEL_DBM, tag="", amplitude=TEST_LO, phases=2):
    """Self term S, injected term P, LO-to-IF phase, I0 and I1 of one cell at drive.

    The cell sees its taps as the lines do: the RF tap as the incident wave behind
    25 ohm, the LO taps behind 75 ohm and the IF taps as 100 ohm to the supply.
    S and P are referred to the LO source, as is the quiescent cell in lines().
    The LO test tone has the given amplitude (differential, at the source) and
    runs at 0 and 90 degrees, or at phases equal steps round the circle. With
    five phases or more the third term R of a hard-switched pair is fitted too,
    and third_deg is arg P + arg R - 2 arg S (slate.model.loop_gain).
    """
    f_out = f_in / 2
    if phases == 2:
        thetas = (0.0, math.pi / 2)
    elif phases >= 5:
        thetas = tuple(2 * math.pi * k / phases for k in range(phases))
    else:
        raise ValueError("the cell runs at 2 phases, or at 5 or more for the third term")

    replies, waveforms = [], []
    for index, theta in enumerate(thetas):
        run = "cell_%d%s" % (index, tag)
        deck = f"""* mixer cell at drive
{spice.preamble(where)}
{bias()}{DECOUPLING}BRF rfs v_tail V={{{source_peak(level_dbm) / 2}*sin({2 * math.pi * f_in}*time)*min(time/100p,1)}}
RRF rfs rf 25
BLP lps v_lo V={{{amplitude / 2}*cos({2 * math.pi * f_out}*time+{theta})}}
BLN lns v_lo V={{{-amplitude / 2}*cos({2 * math.pi * f_out}*time+{theta})}}
RLP lps lo_p 75
RLN lns lo_n 75
RIP vcc if_p 100
RIN vcc if_n 100
XCELL rf v_off v_dump lo_p lo_n if_p if_n 0 slate_mixer_cell
.options method=gear reltol=1e-4
.control
save v(if_p) v(if_n) v(vcc)
tran 0.25p 2n 0 0.5p
linearize
wrdata {run}.txt v(if_p) v(if_n) v(vcc)
.endc
.end
"""
        spice.run(deck, run, where["dir"])
        wave = read_wrdata(where["dir"] / (run + ".txt"), ["if_p", "if_n", "vcc"])
        t = wave["time"]
        replies.append(phasor(t, wave["if_p"] - wave["if_n"], f_out, 1.0e-9) / amplitude)
        waveforms.append(harmonics(t, wave["if_p"] - wave["if_n"], f_out, ORDERS, 1.0e-9))
        if index == 0:
            tail = (2 * wave["vcc"] - wave["if_p"] - wave["if_n"]) / 100
            keep = t >= 1.0e-9
            i0 = float(np.mean(tail[keep]))
            i1 = abs(phasor(t, tail, f_in, 1.0e-9))

    # y(theta) = S e^{j theta} + P e^{-j theta} (+ R e^{j 3 theta}), referred to the 75 ohm LO source
    theta = np.array(thetas)
    basis = [np.exp(1j * theta), np.exp(-1j * theta)] + ([np.exp(3j * theta)] if phases >= 5 else [])
    terms = np.linalg.lstsq(np.column_stack(basis), np.array(replies), rcond=None)[0]
    s_term, p_term = terms[0], terms[1]
    r_term = terms[2] if phases >= 5 else 0j

    # the pair inverts, which the wiring term carries
    mixer_deg = math.degrees(np.angle(-s_term))
    third_deg = math.degrees(np.angle(p_term) + np.angle(r_term) - 2 * np.angle(s_term))
    # the IF waveform of the phase with the largest fundamental, nearest the locked one
    strongest = max(waveforms, key=lambda found: abs(found[1]))
    return {"S": abs(s_term), "P": abs(p_term), "R": abs(r_term), "mixer_deg": mixer_deg, "third_deg": third_deg,
            "i0": i0, "i1": i1, "if_harmonics": strongest}


def lines(where, f_out):
    """Phase of the delay line, LO line and IF line at f_out.

    It is the quiescent LO-to-IF phase of the whole mixer, less the wiring
    inversion and the quiescent phase of one cell on its own.
    """
    common = f"""{spice.preamble(where)}
{bias()}"""
    mixer_deck = f"""* mixer, quiescent
{common}
RS rf_in 0 50
VCM lo_cm 0 {{vdd-0.9}}
VLP lo_p lo_cm dc 0 ac 0.5
VLN lo_n lo_cm dc 0 ac -0.5
XMIX rf_in lo_p lo_n if_p if_n v_tail v_off v_dump v_lo vcc 0 slate_mixer
.control
ac lin 1 {f_out} {f_out}
let g = v(if_p)-v(if_n)
print cph(g)
.endc
.end
"""
    cell_deck = f"""* cell, quiescent
{common}
{DECOUPLING}RRF v_tail rf 25
VLP lps v_lo dc 0 ac 0.5
VLN lns v_lo dc 0 ac -0.5
RLP lps lo_p 75
RLN lns lo_n 75
RIP vcc if_p 100
RIN vcc if_n 100
XCELL rf v_off v_dump lo_p lo_n if_p if_n 0 slate_mixer_cell
.control
ac lin 1 {f_out} {f_out}
let g = -(v(if_p)-v(if_n))
print cph(g) mag(g)
.endc
.end
"""
    whole = spice.values(spice.run(mixer_deck, "lines_mixer", where["dir"]), "cph(g)")["cph(g)"]
    cell = spice.values(spice.run(cell_deck, "lines_cell", where["dir"]), "cph(g)", "mag(g)")
    phase = math.remainder(whole - math.pi - cell["cph(g)"], 2 * math.pi)
    return {"delay_s": -phase / (2 * math.pi * f_out), "cell_idle": cell["mag(g)"]}


def mixer_levels(where, f_in, levels=LEVELS_DBM, amplitudes=LO_AMPLITUDES):
    """The cell's terms and IF harmonics at each drive level and LO amplitude, for the model's minimum input.

    The smallest amplitude stands for start-up from noise. The larger ones give
    the pair's compression at the output swings around the lock criterion.
    Each runs at six phases for the third term. Returns rows for
    slate.model.level_tables, each with its amplitude.
    """
    def one(job):
        amplitude, level = job
        cell = mixer_cell(where, f_in, level, tag="_%.0fmv_%+.0f" % (amplitude * 1e3, level), amplitude=amplitude,
                          phases=6)
        row = {key: cell[key] for key in ("S", "P", "R", "mixer_deg", "third_deg", "if_harmonics")}
        return dict(row, level_dbm=level, amplitude=amplitude)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, [(amplitude, level) for amplitude in amplitudes for level in levels]))


def output_transfer(where, f_out, code, orders=ORDERS):
    """Complex transfer from the IF end's 100 ohm to out_p - out_n at each harmonic of f_out."""
    transfer = {}
    for order in orders:
        deck = f"""* filter and follower at code {code}, harmonic {order}
{filter_fixture(where, code)}.control
ac lin 1 {order * f_out} {order * f_out}
let h = v(out_p)-v(out_n)
print mag(h) cph(h)
.endc
.end
"""
        found = spice.values(spice.run(deck, "transfer_%d_%d" % (code, order), where["dir"]), "mag(h)", "cph(h)")
        transfer[order] = found["mag(h)"] * np.exp(1j * found["cph(h)"])
    return transfer


def return_fixture(where, code):
    """The loop broken at the LO input, a second mixer and the latch as the follower's load."""
    return f"""{spice.preamble(where)}
{bias(second=True)}{trim_sources(code)}
RS rf_in 0 50
RS2 rf_in2 0 50
VCM lo_cm 0 {{vdd-0.9}}
VLP lo_p lo_cm dc 0 ac 0.5
VLN lo_n lo_cm dc 0 ac -0.5
XMIX rf_in lo_p lo_n if_p if_n v_tail v_off v_dump v_lo vcc 0 slate_mixer
XFIL if_p if_n f_p f_n trim0 trim1 trim2 trim3 0 slate_filter
XBUF f_p f_n out_p out_n v_sink vcc 0 slate_buffer
XLOAD rf_in2 out_p out_n if2_p if2_n v_tail2 v_off2 v_dump2 v_lo2 vcc 0 slate_mixer
XL out_p out_n vcc 0 latch_input
"""


def return_ratio(where, code, frequency, name):
    """Quiescent return ratio of the loop at code and frequency, complex (return_fixture)."""
    deck = f"""* return ratio at code {code}, {frequency / 1e9:g} GHz
{return_fixture(where, code)}.control
ac lin 1 {frequency} {frequency}
let t = v(out_p)-v(out_n)
print mag(t) cph(t)
.endc
.end
"""
    found = spice.values(spice.run(deck, name, where["dir"]), "mag(t)", "cph(t)")
    return complex(found["mag(t)"] * np.exp(1j * found["cph(t)"]))


def loop_scale(where, f_out, code, cell_idle):
    """Quiescent return ratio at f_out and code over the lone cell's quiescent gain.

    This carries the cell's S and P round the loop: the delay and LO lines, both
    cells on the IF line, the filter and the follower with its loads.
    """
    return abs(return_ratio(where, code, f_out, "scale_%d" % code)) / cell_idle


def third_returns(where, f_out, codes=CODES):
    """Quiescent return ratio of the loop at 3 f_out for each code, complex."""
    return [return_ratio(where, code, 3 * f_out, "third_%d" % code) for code in codes]


def filter_fixture(where, code):
    """The filter at one code, driven from the IF end's 100 ohm and loaded by the follower and latch."""
    return f"""{spice.preamble(where)}
{bias()}{trim_sources(code)}
VCM in_cm 0 {{vdd-0.1}}
VIP sp in_cm dc 0 ac 0.5
VIN sn in_cm dc 0 ac -0.5
RIP sp in_p 100
RIN sn in_n 100
XFIL in_p in_n f_p f_n trim0 trim1 trim2 trim3 0 slate_filter
XBUF f_p f_n out_p out_n v_sink vcc 0 slate_buffer
XL out_p out_n vcc 0 latch_input
"""


def filter_poles(where, codes=CODES):
    """f_F of every code: the -45 degree point, driven from the IF end's 100 ohm."""
    poles = []
    for code in codes:
        deck = f"""* filter at code {code}
{filter_fixture(where, code)}.control
ac dec 200 1e9 200e9
let h = v(f_p)-v(f_n)
let lag = -cph(h)*180/pi
meas ac f_pole when lag=45 cross=1
.endc
.end
"""
        log = spice.run(deck, "filter_%d" % code, where["dir"])
        poles.append(spice.values(log, "f_pole")["f_pole"])
    return poles


def follower(where, f_out):
    """Follower phase into the LO line and the latch."""
    deck = f"""* follower
{spice.preamble(where)}
{bias(second=True)}VCM in_cm 0 {{vdd-0.1}}
VIP in_p in_cm dc 0 ac 0.5
VIN in_n in_cm dc 0 ac -0.5
XBUF in_p in_n out_p out_n v_sink vcc 0 slate_buffer
RS rf_in 0 50
XLOAD rf_in out_p out_n if_p if_n v_tail2 v_off2 v_dump2 v_lo2 vcc 0 slate_mixer
XL out_p out_n vcc 0 latch_input
.control
ac lin 1 {f_out} {f_out}
let g = v(out_p)-v(out_n)
print cph(g) mag(g)
.endc
.end
"""
    found = spice.values(spice.run(deck, "follower", where["dir"]), "cph(g)", "mag(g)")
    return {"follower_deg": math.degrees(found["cph(g)"]), "gain": found["mag(g)"]}


def characterise(where, f_in):
    f_out = f_in / 2
    cell = mixer_cell(where, f_in)
    blocks = {"f_in": f_in, "wiring_deg": 180.0}
    blocks.update(lines(where, f_out))
    blocks["mixer_deg"] = cell["mixer_deg"]
    blocks["f_filter"] = filter_poles(where)
    blocks.update(follower(where, f_out))
    blocks.update({"S": cell["S"], "P": cell["P"], "i0": cell["i0"], "i1": cell["i1"]})
    blocks["third_return"] = third_returns(where, f_out)
    return blocks
