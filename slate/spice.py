"""ngspice runs for the benches and the block characterisation."""
import os
import re
import subprocess
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff hands a command bench."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


LEAVES = ["slate_mixer_cell", "slate_trim_bank", "slate_buffer", "slate_bias", "slate_inductor"]
PARENTS = ["slate_mixer", "slate_filter", "slate"]


def nominal(where):
    """The same corner without mismatch, for the block runs that pick the code.

    One code must serve every part at a corner and frequency, so a mismatch
    sample takes the code of the nominal blocks, not one fitted to its own draw.
    """
    header = Path(where["header"]).read_text()
    plain = re.sub(r"^(\.lib\s+\S+\s+\S+?)_(mismatch|stat)\s*$", r"\1", header, flags=re.M | re.I)
    if plain == header:
        return where
    path = Path(where["dir"]) / "header_nominal.spice"
    path.write_text(plain)
    return dict(where, header=str(path))


# drawn cells, simulated as extracted
DRAWN = ["slate_mixer_cell", "slate_trim_bank"]
EXTRACTED = ROOT / "build" / "extracted"
_views_printed = set()


def drawn_view(name, given, netlist_text, netlist_path):
    """The netlist that a drawn cell is simulated from, and the view it holds.

    signoff hands over the bench's own cell only. Every other drawn cell comes
    from build/extracted, which `make extract` writes from the built layout. A
    missing extraction is an error, never a fall-back to the schematic.
    """
    if name in given:
        extracted = re.search(r"^\*\s*%s, extracted" % re.escape(name), netlist_text, re.M | re.I)
        return None, "extracted" if extracted else "schematic", netlist_path
    path = EXTRACTED / (name + ".spice")
    if not path.is_file():
        raise SimulationError("no extracted %s: %s is missing (make extract)" % (name, path))
    if not re.search(r"^\s*\.subckt\s+%s\s" % re.escape(name), path.read_text(), re.M | re.I):
        raise SimulationError("%s holds no subcircuit %s" % (path, name))
    return path, "extracted", path


def preamble(where):
    """Header, leaf cells, parents and the latch load, in that order.

    signoff's netlist holds the bench's own cell in the view it judges; the other
    drawn cells come extracted from build/extracted, and the rest from circuits/.
    """
    text = Path(where["netlist"]).read_text()
    given = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
    lines = [".include %s" % where["header"], ".include %s" % where["netlist"]]
    # The helper loop's operating point can need more than the default 100 Newton steps
    # from rest; when they run out, gmin stepping can send an npn13G2's self-heating
    # node to NaN (seen in the filter deck at slow_hot). The limit moves no solution.
    lines.append(".options itl1=500")
    for name in DRAWN:
        path, view, source = drawn_view(name, given, text, where["netlist"])
        if path:
            lines.append(".include %s" % path)
        if (name, view, str(source)) not in _views_printed:
            _views_printed.add((name, view, str(source)))
            print("view %s: %s (%s)" % (name, view, source), flush=True)
    circuits = Path(where.get("circuits", ROOT / "circuits"))
    lines += [".include %s" % (circuits / (name + ".sp")) for name in LEAVES
              if name not in given and name not in DRAWN]
    lines += [".include %s" % (circuits / (name + ".sp")) for name in PARENTS]
    lines.append(".include %s" % (ROOT / "benches" / "latch_input.sp"))
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    text = ["set num_threads=1", "set ng_nomodcheck"]
    text += ["osdi %s" % (pdk / name) for name in ("psp103.osdi", "r3_cmc.osdi")]
    text = "\n".join(text) + "\n"

    # Runs of one bench start side by side in one folder, and an ngspice that read the file while
    # another thread rewrote it lost the resistor model. The file is replaced whole, and only when it differs.
    path = Path(folder) / ".spiceinit"
    if path.is_file() and path.read_text() == text:
        return
    spare = path.with_name(".spiceinit.%d.%d" % (os.getpid(), threading.get_ident()))
    spare.write_text(text)
    os.replace(spare, path)


# CPU seconds of each finished run, by its name; runs of one bench may overlap
CPU_SECONDS = {}


def run(deck, name, folder):
    """Run one deck in batch mode; any ngspice error is fatal."""
    folder = Path(folder)
    write_spiceinit(folder)
    path = folder / (name + ".sp")
    path.write_text(deck)
    log_path = folder / (name + ".log")
    with open(log_path, "w") as log_file:
        child = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log_file,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        # wait4 gives this child's own CPU time, which overlapping runs would mix in RUSAGE_CHILDREN
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    CPU_SECONDS[name] = usage.ru_utime
    log = log_path.read_text()
    # a singular-matrix warning is recovered by gmin stepping, so only its abort counts
    bad = re.search(r"^.*(Error|error:|aborted|Timestep too small|simulation\(s\) aborted).*$", log, re.M)
    if child.returncode != 0 or bad:
        raise SimulationError("%s failed: %s (see %s)" % (name, bad.group(0) if bad else "exit %d" % child.returncode, log_path))
    return log


def values(log, *names):
    """Values printed as 'name = number' by print or echo."""
    found = {}
    for name in names:
        hits = re.findall(r"^\s*%s\s*=\s*(%s)" % (re.escape(name), NUMBER), log, re.M | re.I)
        if not hits:
            raise SimulationError("no value for %s in the log" % name)
        found[name] = float(hits[-1])
    return found
