#!/usr/bin/env python3
"""Additive noise testbench: an estimate of the divider's additive phase noise near its output tone.

ngspice has no periodic noise analysis, so the output density comes from .noise
around the DC operating point with no input, not around the running carrier.
Noise that the switching folds in from the harmonics is missing from it, so the
figure is an estimate. The carrier it is taken against comes from a transient
at the divide bench's code, level and noise.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import divider  # noqa: E402
from slate import measure, model, spice  # noqa: E402

OFFSET = 1e6


def output_noise(where, code, f_out, offset=OFFSET):
    """Density of out_p - out_n in V/rtHz at f_out and at f_out + offset, closed loop, no input."""
    deck = f"""* differential output noise, no input
{spice.preamble(where)}
{divider.top(code, "VS src 0 dc 0 ac 0")}
.control
noise v(out_p, out_n) VS lin 2 {f_out} {f_out + offset}
setplot noise1
let vn_fout = onoise_spectrum[0]
let vn_offset = onoise_spectrum[1]
let f_offset = frequency[1]
print vn_fout
print vn_offset
print f_offset
.endc
.end
"""
    found = spice.values(spice.run(deck, "output_noise", where["dir"]), "vn_fout", "vn_offset", "f_offset")
    if abs(found["f_offset"] - (f_out + offset)) > 1e-3 * offset:
        raise spice.SimulationError("the second noise point is at %.6g Hz, not at %.6g Hz"
                                    % (found["f_offset"], f_out + offset))
    return found["vn_fout"], found["vn_offset"]


def cpu(name):
    return "%s: %.1f s CPU" % (name, spice.CPU_SECONDS[name])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--fin", type=float, default=28e9)
    parser.add_argument("--dbm", type=float, default=-5.0)
    parser.add_argument("--stop", type=float, default=12e-9)
    args = parser.parse_args(argv)
    where = spice.corner()
    f_out = args.fin / 2

    # code and resistor noise
    code, residual, found = divider.choose_code(where, args.fin)
    block_runs = dict(spice.CPU_SECONDS)
    print("model at %.0f GHz: code %d, residual %.1f deg, S %.3f, P %.3f, window %.1f deg"
          % (args.fin / 1e9, code, residual, found["S"], found["P"], model.lock_window_deg(found["S"], found["P"])))
    print("block runs: %d, %.1f s CPU" % (len(block_runs), sum(block_runs.values())))
    print("rppd_noise_ratio = %.3f" % divider.resistor_noise(where))
    print(cpu("rppd_noise"))

    # output density, no input
    at_carrier, at_offset = output_noise(where, code, f_out)
    print(cpu("output_noise"))
    print("estimate: .noise around the DC operating point with no input, not a periodic noise analysis "
          "around the carrier, so noise folded in by the switching is missing")
    print("out_noise_fout_v_rthz = %.4g" % at_carrier)
    print("out_noise_offset_v_rthz = %.4g" % at_offset)
    print("out_noise_offset_v2_hz = %.4g" % at_offset ** 2)

    # carrier, as in the divide bench
    current, noise = divider.noise_current(where, code, f_out)
    print(cpu("noise"))
    print("noise: %.3g V/rtHz over %.1f ohm, %.3g A/rtHz, sigma %.3g A"
          % (noise["vn"], noise["zout"], current, divider.noise_sigma(current, f_out)))
    wave, _ = divider.transient(where, code, args.fin, args.dbm, args.stop, current, "carrier")
    result = measure.lock(wave["time"], wave["out_p"], wave["out_n"], args.fin, args.stop)
    if not result.locked:
        print("not locked: %s" % result.reason)
        print("no additive_dbc_hz: the carrier did not lock, so there is nothing to refer the noise to")
        return 1
    print("ratio = %.6f" % result.ratio)
    amplitude, _ = measure.tone_amplitude(wave["time"], wave["out_p"] - wave["out_n"], f_out, args.stop)

    print("code = %d" % code)
    print("carrier_mv = %.1f" % (amplitude * 1e3))
    print("additive_dbc_hz = %.1f" % measure.additive_phase_noise(at_offset ** 2, amplitude))
    return 0


if __name__ == "__main__":
    sys.exit(main())
