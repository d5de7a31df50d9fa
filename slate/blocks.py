"""Block runs that feed the loop model, at the bench's own corner."""
import math

import numpy as np

from slate import spice
from slate.measure import read_wrdata

# One stated input level for the code, whatever level the bench then runs at
MODEL_LEVEL_DBM = -5.0
CODES = range(16)
TEST_LO = 0.01


def bias(second=False):
    """Supply, bench reference current and bias block; a second copy for a dummy load."""
    text = "VCC vcc 0 {vdd}\nIREF 0 iref 200u\nXBIAS iref v_tail v_sink v_lo vcc 0 slate_bias\n"
    if second:
        text += "IREF2 0 iref2 200u\nXBIAS2 iref2 v_tail2 v_sink2 v_lo2 vcc 0 slate_bias\n"
    return text


def source_peak(level_dbm):
    """Open-circuit peak of a 50 ohm source delivering level_dbm into a match."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def trim_sources(code):
    bits = [(code >> bit) & 1 for bit in range(4)]
    return "\n".join("VT%d trim%d 0 {%d*vlogic}" % (bit, bit, value) for bit, value in enumerate(bits))


def phasor(time, signal, frequency, start):
    keep = time >= start
    t = time[keep]
    # the slope term keeps a settling bias out of the tone
    basis = np.column_stack([np.cos(2 * np.pi * frequency * t), np.sin(2 * np.pi * frequency * t), np.ones_like(t), t - t.mean()])
    a, b, _, _ = np.linalg.lstsq(basis, signal[keep], rcond=None)[0]
    return complex(a, -b)


def mixer_cell(where, f_in, level_dbm=MODEL_LEVEL_DBM):
    """Self term S, injected term P, LO-to-IF phase, I0 and I1 of one cell at drive.

    The cell sees its taps as the lines do: the RF tap as the incident wave behind
    25 ohm, the LO taps behind 75 ohm and the IF taps as 100 ohm to the supply.
    S and P are referred to the LO source, as is the quiescent cell in lines().
    """
    f_out = f_in / 2
    results = {}
    for name, theta in (("cos", 0.0), ("sin", math.pi / 2)):
        deck = f"""* mixer cell at drive
{spice.preamble(where)}
{bias()}CT v_tail 0 20p
CL v_lo 0 20p
BRF rfs v_tail V={{{source_peak(level_dbm) / 2}*sin({2 * math.pi * f_in}*time)*min(time/100p,1)}}
RRF rfs rf 25
BLP lps v_lo V={{{TEST_LO / 2}*cos({2 * math.pi * f_out}*time+{theta})}}
BLN lns v_lo V={{{-TEST_LO / 2}*cos({2 * math.pi * f_out}*time+{theta})}}
RLP lps lo_p 75
RLN lns lo_n 75
RIP vcc if_p 100
RIN vcc if_n 100
XCELL rf lo_p lo_n if_p if_n 0 slate_mixer_cell
.options method=gear reltol=1e-4
.control
save v(if_p) v(if_n) v(vcc)
tran 0.25p 2n 0 0.5p
linearize
wrdata cell_{name}.txt v(if_p) v(if_n) v(vcc)
.endc
.end
"""
        spice.run(deck, "cell_" + name, where["dir"])
        wave = read_wrdata(where["dir"] / ("cell_%s.txt" % name), ["if_p", "if_n", "vcc"])
        t = wave["time"]
        out = phasor(t, wave["if_p"] - wave["if_n"], f_out, 1.0e-9)
        tail = (2 * wave["vcc"] - wave["if_p"] - wave["if_n"]) / 100
        results[name] = (out / TEST_LO, tail, t)

    # y(theta) = S e^{j theta} + P e^{-j theta}, referred to the 75 ohm LO source
    y_cos, tail, t = results["cos"]
    y_sin, _, _ = results["sin"]
    s_term = (y_cos - 1j * y_sin) / 2
    p_term = (y_cos + 1j * y_sin) / 2
    keep = t >= 1.0e-9
    i0 = float(np.mean(tail[keep]))
    i1 = abs(phasor(t, tail, f_in, 1.0e-9))

    # the pair inverts, which the wiring term carries
    mixer_deg = math.degrees(np.angle(-s_term))
    return {"S": abs(s_term), "P": abs(p_term), "mixer_deg": mixer_deg, "i0": i0, "i1": i1}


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
XMIX rf_in lo_p lo_n if_p if_n v_tail v_lo vcc 0 slate_mixer
.control
ac lin 1 {f_out} {f_out}
let g = v(if_p)-v(if_n)
print cph(g)
.endc
.end
"""
    cell_deck = f"""* cell, quiescent
{common}
CT v_tail 0 20p
CL v_lo 0 20p
RRF v_tail rf 25
VLP lps v_lo dc 0 ac 0.5
VLN lns v_lo dc 0 ac -0.5
RLP lps lo_p 75
RLN lns lo_n 75
RIP vcc if_p 100
RIN vcc if_n 100
XCELL rf lo_p lo_n if_p if_n 0 slate_mixer_cell
.control
ac lin 1 {f_out} {f_out}
let g = -(v(if_p)-v(if_n))
print cph(g)
.endc
.end
"""
    whole = spice.values(spice.run(mixer_deck, "lines_mixer", where["dir"]), "cph(g)")["cph(g)"]
    cell = spice.values(spice.run(cell_deck, "lines_cell", where["dir"]), "cph(g)")["cph(g)"]
    phase = math.remainder(whole - math.pi - cell, 2 * math.pi)
    return {"delay_s": -phase / (2 * math.pi * f_out)}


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
XLOAD rf_in out_p out_n if_p if_n v_tail2 v_lo2 vcc 0 slate_mixer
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
    return blocks
