#!/usr/bin/env python3
"""Impedances at the IF taps and the quiescent return ratio, from AC runs at the quiescent point."""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from slate import blocks, spice  # noqa: E402

FREQUENCIES = (25e9, 28e9, 31e9)
CODE = 0
WORKERS = 2

# Tap pairs by their flattened names. ngspice joins a top-level node named xmix.ip2 to the
# mixer's own node, so the test currents reach the taps without new ports on slate_mixer.
PAIRS = {"tap1": ("xmix.ip1", "xmix.in1"), "tap2": ("xmix.ip2", "xmix.in2"), "if": ("if_p", "if_n")}

# column, kind, harmonic of f_out
COLUMNS = (("diff_f_out", "diff", 1), ("diff_3f_out", "diff", 3), ("cm_f_in", "cm", 2), ("cm_2f_in", "cm", 4))

# the trap on cell 2's taps in slate_mixer.sp
TRAP = ("XCTP2", "XCTN2", "XLT2")


def polar(name, expression):
    """Control lines that print the magnitude and the phase in degrees of a complex expression."""
    return (f"let {name}_mag = mag({expression})\nlet {name}_deg = ph({expression})*180/pi\n"
            f"print {name}_mag {name}_deg\n")


def polar_values(log, names):
    """(magnitude, degrees) of each name that polar printed; a missing value fails."""
    names = list(names)
    found = spice.values(log, *[name + suffix for name in names for suffix in ("_mag", "_deg")])
    return {name: (found[name + "_mag"], found[name + "_deg"]) for name in names}


def sources(pairs):
    """Test currents at every pair, all off until the control lines turn one on."""
    text = ""
    for pair, (p, n) in pairs.items():
        text += f"ID_{pair} {n} {p} dc 0 ac 0\nICP_{pair} 0 {p} dc 0 ac 0\nICN_{pair} 0 {n} dc 0 ac 0\n"
    return text


def alter(settings):
    return "".join("alter @%s[acmag]=%g\n" % item for item in settings.items())


def control(pairs, f_in):
    """The return ratio with the LO source on, then each pair's impedances with the LO source off.

    Differential: +1 A into p and -1 A out of n, Z = v(p) - v(n).
    Common mode: 0.5 A into each, Z = (v(p) + v(n))/2, per amp of the pair's total.
    """
    f_out = f_in / 2
    text = f"ac lin 1 {f_out:g} {f_out:g}\n" + polar("return", "v(out_p)-v(out_n)")
    text += alter({"vlp": 0, "vln": 0})
    for pair, (p, n) in pairs.items():
        for kind in ("diff", "cm"):
            on = {"id_" + pair: 1} if kind == "diff" else {"icp_" + pair: 0.5, "icn_" + pair: 0.5}
            voltage = f"v({p})-v({n})" if kind == "diff" else f"(v({p})+v({n}))/2"
            text += alter(on)
            for column, column_kind, harmonic in COLUMNS:
                if column_kind == kind:
                    text += f"ac lin 1 {harmonic * f_out:g} {harmonic * f_out:g}\n" + polar(f"{pair}_{column}", voltage)
            text += alter(dict.fromkeys(on, 0))
    return text


def read(log, pairs):
    names = ["return"] + ["%s_%s" % (pair, column) for pair in pairs for column, _, _ in COLUMNS]
    return polar_values(log, names)


def measure(where, f_in):
    deck = f"""* IF tap impedances and return ratio at code {CODE}, f_in {f_in / 1e9:g} GHz
{blocks.return_fixture(where, CODE)}{sources(PAIRS)}.control
{control(PAIRS, f_in)}.endc
.end
"""
    return read(spice.run(deck, "taps_%.0fg" % (f_in / 1e9), where["dir"]), PAIRS)


def trap_lines(text):
    """Cell 2's trap as slate_mixer.sp has it."""
    lines = []
    for name in TRAP:
        found = re.search(r"^%s\s.*$" % name, text, re.M)
        if not found:
            raise spice.SimulationError("no %s in slate_mixer.sp" % name)
        lines.append(found.group(0))
    return "\n".join(lines)


def trap_impedance(where):
    """Common-mode impedance of cell 2's trap alone, per amp into both taps together, at each f_in."""
    trap = trap_lines((Path(where.get("circuits", spice.ROOT / "circuits")) / "slate_mixer.sp").read_text())

    names = {f_in: "trap_%.0fg" % (f_in / 1e9) for f_in in FREQUENCIES}
    lines = "".join(f"ac lin 1 {f_in:g} {f_in:g}\n" + polar(name, "v(tap)") for f_in, name in names.items())
    log = spice.run(f"""* cell 2's trap, common mode
{spice.preamble(where)}
.subckt trap ip2 in2 gnd
{trap}
.ends trap
XTRAP tap tap 0 trap
RDC tap 0 1g
ITAP 0 tap dc 0 ac 1
.control
{lines}.endc
.end
""", "trap", where["dir"])
    found = polar_values(log, names.values())
    return {f_in: found[name] for f_in, name in names.items()}


def main():
    where = spice.corner()
    trap = trap_impedance(where)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(FREQUENCIES, pool.map(lambda f_in: measure(where, f_in), FREQUENCIES)))

    print("Quiescent AC at code %d, LO input held, no input. Differential: +1 A into p, -1 A out of n, "
          "Z = v(p) - v(n). Common mode: 0.5 A into each, Z = (v(p) + v(n))/2." % CODE)
    for f_in, found in results.items():
        magnitude, phase = found["return"]
        print("\nf_in %.0f GHz: return ratio %.4f at %.2f deg (%.1f GHz), trap %.1f ohm at %.1f deg"
              % (f_in / 1e9, magnitude, phase, f_in / 2e9, *trap[f_in]))
        print("%-5s" % "pair" + "".join("%20s" % column for column, _, _ in COLUMNS) + "   (ohm, deg)")
        for pair in PAIRS:
            print("%-5s" % pair + "".join("%12.1f %7.1f" % found["%s_%s" % (pair, column)] for column, _, _ in COLUMNS))

    for f_in, found in results.items():
        tag = "%.0fg" % (f_in / 1e9)
        print("return_ratio_%s = %.4f" % (tag, found["return"][0]))
        print("return_phase_%s_deg = %.2f" % (tag, found["return"][1]))
        print("z_diff_3f_out_tap2_%s_ohm = %.1f" % (tag, found["tap2_diff_3f_out"][0]))
        print("z_cm_2f_in_tap2_%s_ohm = %.1f" % (tag, found["tap2_cm_2f_in"][0]))
        print("trap_cm_%s_ohm = %.1f" % (tag, trap[f_in][0]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
