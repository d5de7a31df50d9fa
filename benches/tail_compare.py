#!/usr/bin/env python3
"""Tail candidates side by side: the first cut and the passive mean limit, at -8, -5 and 0 dBm."""
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

import divider  # noqa: E402
from slate import measure, spice  # noqa: E402

LEVELS = (-8.0, -5.0, 0.0)
F_IN = 28e9
STOP = 12e-9

# The first cut's tail (0.1 mA idle, 5 ohm in the emitter), mirror and 50 ohm RF line, as they landed
CANDIDATES = {
    "first_cut": HERE / "first_cut",
    "passive": None,
}


def candidate_corner(where, name, overlay):
    """The bench's corner with this candidate's circuits, every cell as a schematic."""
    folder = Path(where["dir"]) / name
    circuits = folder / "circuits"
    circuits.mkdir(parents=True, exist_ok=True)
    for source in (HERE.parent / "circuits").glob("*.sp"):
        shutil.copy(source, circuits)
    if overlay:
        for source in overlay.glob("*.sp"):
            shutil.copy(source, circuits)
    netlist = folder / "cells.spice"
    netlist.write_text("".join((circuits / (cell + ".sp")).read_text() for cell in spice.DRAWN))
    return dict(where, dir=folder, circuits=str(circuits), netlist=str(netlist))


def main():
    where = spice.corner()
    for name, overlay in CANDIDATES.items():
        corner = candidate_corner(where, name, overlay)
        code, residual, _ = divider.choose_code(corner, F_IN)
        current, _ = divider.noise_current(corner, code, F_IN / 2)
        print("%s: code %d, residual %.1f deg" % (name, code, residual))
        for level in LEVELS:
            tag = "%s_%s" % (name, ("m%d" % -level) if level < 0 else "p%d" % level)
            try:
                wave, supply = divider.transient(corner, code, F_IN, level, STOP, current, tag, stress=True)
            except spice.SimulationError:
                # the reason is in the run's own log, which signoff would read as this bench's
                print("%s: the run stopped early, see %s.log" % (tag, tag))
                print("%s_completed = 0" % tag)
                continue
            result = measure.lock(wave["time"], wave["out_p"], wave["out_n"], F_IN, STOP)
            vce, vbc = measure.junction_extremes(wave, divider.DEVICES)
            print("%s_completed = 1" % tag)
            print("%s_locked = %d" % (tag, result.locked))
            if result.locked:
                print("%s_swing_mv = %.1f" % (tag, result.swing_mv))
            else:
                print("%s: %s" % (tag, result.reason))
            print("%s_mixer_ma = %.3f" % (tag, -measure.window_mean(supply["time"], supply["i_mix"], STOP) * 1e3))
            print("%s_vbc_max_v = %.3f" % (tag, vbc.value))
            print("%s_vce_max_v = %.3f" % (tag, vce.value))
            print("%s: worst V_BC in %s, worst V_CE in %s" % (tag, vbc.device, vce.device))
    return 0


if __name__ == "__main__":
    sys.exit(main())
