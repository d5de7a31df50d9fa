#!/usr/bin/env python3
"""Datasheet sweeps: output against input level and one output period at 28 GHz, and 0 dBm lock over the band."""
import argparse
import csv
import io
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

import divider  # noqa: E402
from slate import measure, spice  # noqa: E402

F_IN = 28e9
STOP = 12e-9
LEVELS = tuple(float(level) for level in range(-14, 1, 2))
PERIOD_LEVEL = -5.0
WORKERS = 2

POWER_FIELDS = ["corner", "level_dbm", "status", "swing_mv", "swing_fundamental_mv", "out_mean_mv", "reason"]
PERIOD_FIELDS = ["corner", "time_ps", "out_p_mv", "out_n_mv", "out_diff_mv", "status"]
CURVE_FIELDS = ["corner", "f_in_ghz", "view", "min_input_dbm", "status"]
BAND_FIELDS = ["corner", "f_in_ghz", "code", "status", "ratio", "vce_max_v", "vce_device", "vbc_max_v", "vbc_device",
               "reason"]

# the model's curve: five frequencies over the band
CURVE_FREQUENCIES = (25e9, 26.5e9, 28e9, 29.5e9, 31e9)

# the 0 dBm stress runs: 25 to 31 GHz in 0.5 GHz steps, four at a time
BAND_FREQUENCIES = tuple(25e9 + 0.5e9 * step for step in range(13))
BAND_LEVEL = 0.0
BAND_WORKERS = 4


def level_name(level):
    return "power_%s%d" % ("m" if level < 0 else "p", abs(level))


def millivolts(volts):
    text = "%.1f" % (volts * 1e3)
    return "0.0" if text == "-0.0" else text


def power_row(wave, f_in, stop):
    """Lock, smallest cycle peak, and the output fundamental and mean over the last 3 ns, as a CSV row."""
    result = measure.lock(wave["time"], wave["out_p"], wave["out_n"], f_in, stop)
    fundamental, mean = measure.tone_amplitude(wave["time"], wave["out_p"] - wave["out_n"], f_in / 2, stop)
    return {
        "status": "locked" if result.locked else "no lock",
        "swing_mv": "%.1f" % result.swing_mv if result.locked else "",
        "swing_fundamental_mv": millivolts(fundamental),
        "out_mean_mv": millivolts(mean),
        "reason": "ratio %.6f" % result.ratio if result.locked else result.reason,
    }


def blank_row(status, reason):
    return {"status": status, "swing_mv": "", "swing_fundamental_mv": "", "out_mean_mv": "", "reason": reason}


def band_row(wave, f_in, stop, devices):
    """Lock and the largest V_CE and V_BC of one stress run, as a CSV row; each device carries its time."""
    result = measure.lock(wave["time"], wave["out_p"], wave["out_n"], f_in, stop)
    vce, vbc = measure.junction_extremes(wave, devices)
    return {
        "status": "locked" if result.locked else "no lock",
        "ratio": "%.6f" % result.ratio if result.locked else "",
        "vce_max_v": "%.3f" % vce.value,
        "vce_device": "%s at %.3f ns" % (vce.device, vce.time * 1e9),
        "vbc_max_v": "%.3f" % vbc.value,
        "vbc_device": "%s at %.3f ns" % (vbc.device, vbc.time * 1e9),
        "reason": "" if result.locked else result.reason,
    }


def band_blank(status, reason):
    row = dict.fromkeys(BAND_FIELDS[3:], "")
    row.update(status=status, reason=reason)
    return row


def guarded(name, simulate, blank):
    """simulate()'s row, or blank(status, reason) where the run stopped or its figures failed."""
    try:
        return simulate()
    except spice.SimulationError as error:
        if "timestep too small" in str(error).lower():
            return blank("stopped", divider.stop_reason(error, name))
        # the log's path names this run folder, which the CSV outlives
        return blank("failed", str(error).split(" (see ")[0])
    except measure.MeasureError as error:
        return blank("failed", "%s: %s" % (name, error))


def last_period(time, out_p, out_n):
    """The last whole period of out_p - out_n, from rising crossing to rising crossing.

    Returns (time from the period's start, out_p, out_n, out_p - out_n) over it, both
    crossings included as interpolated end points.
    """
    time, out_p = measure.record(time, out_p)
    _, out_n = measure.record(time, out_n)
    difference = out_p - out_n
    crossings = measure.rising_crossings(time, difference, time[0], time[-1])
    if len(crossings) < 2:
        raise measure.MeasureError("%d rising crossings of out_p - out_n, need 2 for a period" % len(crossings))
    start, end = crossings[-2], crossings[-1]
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    p = np.interp(t, time, out_p)
    n = np.interp(t, time, out_n)
    return t - start, p, n, p - n


def write_csv(path, fields, rows):
    text = io.StringIO()
    writer = csv.DictWriter(text, fieldnames=fields, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    Path(path).write_text(text.getvalue())
    print(text.getvalue(), end="")


def setup(where):
    code, residual, found = divider.choose_code(where, F_IN)
    print("model at %.0f GHz: code %d, residual %.1f deg" % (F_IN / 1e9, code, residual))
    current, _ = divider.noise_current(where, code, F_IN / 2)
    return code, current


def power(where, corner):
    code, current = setup(where)

    def run(level):
        name = level_name(level)

        def simulate():
            wave, _ = divider.transient(where, code, F_IN, level, STOP, current, name)
            return power_row(wave, F_IN, STOP)

        return guarded(name, simulate, blank_row)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(run, LEVELS))
    rows = [dict(corner=corner, level_dbm="%g" % level, **row) for level, row in zip(LEVELS, found)]
    write_csv(where["dir"] / "output_power.csv", POWER_FIELDS, rows)

    print("code = %d" % code)
    print("levels_locked = %d" % sum(row["status"] == "locked" for row in rows))
    failed = [row for row in rows if row["status"] == "failed"]
    for row in failed:
        print("error: %s dBm: %s" % (row["level_dbm"], row["reason"]), file=sys.stderr)
    return 1 if failed else 0


def period(where, corner):
    code, current = setup(where)
    wave, _ = divider.transient(where, code, F_IN, PERIOD_LEVEL, STOP, current, "period")
    result = measure.lock(wave["time"], wave["out_p"], wave["out_n"], F_IN, STOP)
    status = "locked (ratio %.6f)" % result.ratio if result.locked else "no lock: " + result.reason
    print("code = %d" % code)
    print("locked = %d" % result.locked)
    time, p, n, difference = last_period(wave["time"], wave["out_p"], wave["out_n"])
    print("period_ps = %.2f" % (time[-1] * 1e12))
    rows = [{"corner": corner, "time_ps": "%.2f" % (t * 1e12), "out_p_mv": millivolts(vp),
             "out_n_mv": millivolts(vn), "out_diff_mv": millivolts(vd), "status": status}
            for t, vp, vn, vd in zip(time, p, n, difference)]
    write_csv(where["dir"] / "output_period.csv", PERIOD_FIELDS, rows)
    return 0


def model_curve(where, corner):
    """The model's minimum input over the band, each frequency with its own code, and no transistor run."""
    rows = []
    for f_in in CURVE_FREQUENCIES:
        code, residual, found = divider.choose_code(where, f_in)
        level, bound = divider.model_minimum(where, f_in, code, residual, found)
        status = {"below": "bound: at or below the table's lowest level",
                  "none": "bound: no hold up to the table's highest level"}.get(bound, "")
        figure = "" if level is None else "%.2f" % level
        print("%.1f GHz: code %d, residual %.1f deg, model %s dBm %s" % (f_in / 1e9, code, residual, figure, status))
        rows.append({"corner": corner, "f_in_ghz": "%g" % (f_in / 1e9), "view": "model", "min_input_dbm": figure,
                     "status": status})
    write_csv(where["dir"] / "min_input_model.csv", CURVE_FIELDS, rows)

    # signoff takes a bench that prints no figure as failed
    print("frequencies = %d" % len(rows))
    print("frequencies_held = %d" % sum(bool(row["min_input_dbm"]) for row in rows))
    return 0


def band(where, corner):
    """0 dBm lock and junction stress over the band, each frequency with its own code."""
    # the block runs and the noise deck reuse their file names, so they go one frequency at a time
    setups = []
    for f_in in BAND_FREQUENCIES:
        code, residual, _ = divider.choose_code(where, f_in)
        current, _ = divider.noise_current(where, code, f_in / 2)
        print("model at %.1f GHz: code %d, residual %.1f deg" % (f_in / 1e9, code, residual))
        setups.append((f_in, code, current))

    def run(setup):
        f_in, code, current = setup
        name = "band_%s" % ("%g" % (f_in / 1e9)).replace(".", "p")

        def simulate():
            wave, _ = divider.transient(where, code, f_in, BAND_LEVEL, STOP, current, name, stress=True)
            return band_row(wave, f_in, STOP, divider.DEVICES)

        return guarded(name, simulate, band_blank)

    with ThreadPoolExecutor(max_workers=BAND_WORKERS) as pool:
        found = list(pool.map(run, setups))
    rows = [dict(corner=corner, f_in_ghz="%g" % (f_in / 1e9), code=str(code), **row)
            for (f_in, code, _), row in zip(setups, found)]
    write_csv(where["dir"] / "band_lock.csv", BAND_FIELDS, rows)

    print("frequencies = %d" % len(rows))
    print("frequencies_locked = %d" % sum(row["status"] == "locked" for row in rows))
    failed = [row for row in rows if row["status"] == "failed"]
    for row in failed:
        print("error: %s GHz: %s" % (row["f_in_ghz"], row["reason"]), file=sys.stderr)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["power", "period", "model_curve", "band"])
    args = parser.parse_args(argv)
    where = spice.corner()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise spice.SimulationError("not run by signoff: SIGNOFF_CORNER unset")
    return {"power": power, "period": period, "model_curve": model_curve, "band": band}[args.mode](where, corner)


if __name__ == "__main__":
    sys.exit(main())
