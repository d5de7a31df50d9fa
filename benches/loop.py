#!/usr/bin/env python3
"""Filter poles and the quiescent loop gain over every trim code."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from slate import blocks, measure, spice  # noqa: E402

SWITCH_DRAINS = ["xfil.xbank.d%d%s" % (bit, side) for bit in range(4) for side in "pn"]


SPAN_FREQUENCY = 14e9


def min_step_share(poles):
    """Smallest rise of the time constant 1/(2 pi f_F) from one code to the next, over the mean rise.

    A fall (a code that raises f_F) gives a negative share, so a trim that is
    not monotonic can never pass.
    """
    poles = np.asarray(poles, dtype=float)
    if poles.shape != (len(blocks.CODES),):
        raise ValueError("need f_F for %d codes, got %d" % (len(blocks.CODES), poles.size))
    if not np.all(np.isfinite(poles) & (poles > 0)):
        raise ValueError("f_F must be finite and positive, got %s" % poles.tolist())
    steps = np.diff(1 / (2 * math.pi * poles))
    if steps.mean() <= 0:
        raise ValueError("the time constant does not rise over the codes")
    return float(steps.min() / steps.mean())


def filter_lag(where, code, frequency):
    """Measured lag of the filter at one frequency, in the pole run's own drive and load."""
    deck = f"""* filter lag at code {code}
{blocks.filter_fixture(where, code)}.control
ac lin 1 {frequency} {frequency}
let h = v(f_p)-v(f_n)
let lag = -cph(h)*180/pi
let gain = mag(h)
print lag gain
.endc
.end
"""
    found = spice.values(spice.run(deck, "lag_%d" % code, where["dir"]), "lag", "gain")
    return found["lag"], found["gain"]


def filter_bench(where):
    poles = blocks.filter_poles(where)
    model_lag = []
    print("code  f_F (GHz)  tau (ps)  lag at %.0f GHz: model  measured  |H|" % (SPAN_FREQUENCY / 1e9))
    for code, pole in enumerate(poles):
        lag, gain = filter_lag(where, code, SPAN_FREQUENCY)
        model_lag.append(math.degrees(math.atan(SPAN_FREQUENCY / pole)))
        print("%4d  %9.3f  %8.3f  %19.1f  %8.1f  %.3f" % (code, pole / 1e9, 1e12 / (2 * math.pi * pole), model_lag[-1], lag, gain))
    for code, pole in enumerate(poles):
        print("f_f_ghz_code%d = %.3f" % (code, pole / 1e9))
    print("span_deg = %.2f" % (model_lag[-1] - model_lag[0]))
    print("min_step_lsb = %.4f" % min_step_share(poles))

    worst = 0.0
    for code in (0, 15):
        deck = f"""* switch drains at code {code}
{spice.preamble(where)}
{blocks.bias()}{blocks.trim_sources(code)}
RIP vcc in_p 100
RIN vcc in_n 100
XFIL in_p in_n f_p f_n trim0 trim1 trim2 trim3 0 slate_filter
XBUF f_p f_n out_p out_n v_sink vcc 0 slate_buffer
.control
op
let drain = vecmax(abs(v({"),v(".join(SWITCH_DRAINS)})))
print drain
.endc
.end
"""
        worst = max(worst, spice.values(spice.run(deck, "drains_%d" % code, where["dir"]), "drain")["drain"])
    print("switch_vds_max_v = %.4f" % worst)


def return_ratio(where, code):
    """Return ratio with the loop broken at the LO input, a second mixer as the follower's load."""
    deck = f"""* return ratio at code {code}
{blocks.return_fixture(where, code)}.control
ac lin 351 5e9 40e9
let t = v(out_p)-v(out_n)
wrdata return_{code}.txt mag(t) cph(t)
.endc
.end
"""
    spice.run(deck, "return_%d" % code, where["dir"])
    data = measure.read_wrdata(where["dir"] / ("return_%d.txt" % code), ["magnitude", "phase"])
    frequency, magnitude, phase = data["time"], data["magnitude"], data["phase"]
    if len(frequency) != 351:
        raise spice.SimulationError("return ratio at code %d: %d points, expected 351" % (code, len(frequency)))
    # the loop can start where its phase passes through zero
    wrapped = np.angle(np.exp(1j * phase))
    crossing = np.where(np.diff(np.sign(wrapped)) != 0)[0]
    crossing = [k for k in crossing if abs(wrapped[k]) < math.pi / 2]
    if not crossing:
        return float(magnitude.max()), None
    k = max(crossing, key=lambda k: magnitude[k])
    return float(magnitude[k]), float(frequency[k])


def loop_gain_bench(where):
    worst = 0.0
    for code in blocks.CODES:
        a0, f_zero = return_ratio(where, code)
        where_text = "at %.2f GHz" % (f_zero / 1e9) if f_zero else "no zero-phase point, largest in band"
        print("code %d: a0 %.3f %s" % (code, a0, where_text))
        worst = max(worst, a0)
    print("a0_max = %.4f" % worst)


def bias_loop_bench(where):
    """Phase margin of the beta-helper loop, estimated from its closed-loop step response.

    The loop runs through nodes inside slate_bias only, so it is not broken. A 2.5%
    step of iref is applied and the overshoot of v_off, the helper's output, is read as that of a
    second-order loop, whose damping gives the phase margin.
    """
    deck = f"""* helper loop step
{spice.preamble(where)}
VCC vcc 0 {{vdd}}
IREF 0 iref pwl(0 200u 10n 200u 10.1n 205u)
RS rf_in 0 50
VLP lo_p 0 {{vdd-0.9}}
VLN lo_n 0 {{vdd-0.9}}
XMIX rf_in lo_p lo_n if_p if_n v_tail v_off v_dump v_lo vcc 0 slate_mixer
XBUF vcc vcc out_p out_n v_sink vcc 0 slate_buffer
XBIAS iref v_tail v_off v_dump v_sink v_lo vcc vcc 0 slate_bias
.options reltol=1e-5
.control
tran 0.05n 200n 0 0.05n
linearize
wrdata bias_step.txt v(v_off)
.endc
.end
"""
    spice.run(deck, "bias_step", where["dir"])
    wave = measure.read_wrdata(where["dir"] / "bias_step.txt", ["v_off"])
    t, v = wave["time"], wave["v_off"]
    before = v[(t > 8e-9) & (t < 10e-9)].mean()
    after = v[t > 150e-9].mean()
    if abs(after - before) < 1e-5:
        raise spice.SimulationError("v_off did not move with the iref step")
    overshoot = max((v[t > 10e-9].max() - after) / (after - before), 1e-6)
    print("overshoot_pct = %.2f" % (overshoot * 100))
    print("phase_margin_deg = %.1f" % measure.margin_from_overshoot(overshoot))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["filter", "loop_gain", "bias_loop"])
    args = parser.parse_args(argv)
    where = spice.corner()
    benches = {"filter": filter_bench, "loop_gain": loop_gain_bench, "bias_loop": bias_loop_bench}
    benches[args.mode](where)
    return 0


if __name__ == "__main__":
    sys.exit(main())
