import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from slate.measure import MeasureError  # noqa: E402
from slate.spice import SimulationError  # noqa: E402
from divider import stop_reason  # noqa: E402
from sweeps import band_row, guarded, last_period, millivolts, power_row  # noqa: E402

F_IN = 28e9
STOP = 12e-9
TIME = np.arange(24001) * 0.5e-12
COMMON = 1.5


def wave(half):
    return {"time": TIME, "out_p": COMMON + half, "out_n": COMMON - half}


# output against level

def test_power_row_of_a_locked_tone_with_offset():
    half = 0.2 * np.sin(2 * np.pi * 14e9 * TIME + 0.3) + 0.005
    row = power_row(wave(half), F_IN, STOP)
    assert row["status"] == "locked"
    # v = 0.4 sin + 0.01: peak 400 mV less the 10 mV offset on the low side
    assert float(row["swing_mv"]) == pytest.approx(390.0, abs=0.5)
    assert float(row["swing_fundamental_mv"]) == pytest.approx(400.0, abs=0.5)
    assert float(row["out_mean_mv"]) == pytest.approx(10.0, abs=0.2)
    assert row["reason"].startswith("ratio 2.0000")


def test_power_row_of_a_negative_offset_keeps_its_sign():
    half = 0.2 * np.sin(2 * np.pi * 14e9 * TIME) - 0.02
    row = power_row(wave(half), F_IN, STOP)
    assert float(row["out_mean_mv"]) == pytest.approx(-40.0, abs=0.2)


def test_power_row_without_lock_has_no_swing_but_a_fundamental():
    half = 0.05 * np.sin(2 * np.pi * 14e9 * TIME)
    row = power_row(wave(half), F_IN, STOP)
    assert row["status"] == "no lock"
    assert row["swing_mv"] == ""
    assert "under 150 mV" in row["reason"]
    assert float(row["swing_fundamental_mv"]) == pytest.approx(100.0, abs=0.5)


def test_power_row_at_the_input_frequency_is_no_lock():
    half = 0.2 * np.sin(2 * np.pi * 28e9 * TIME)
    row = power_row(wave(half), F_IN, STOP)
    assert row["status"] == "no lock"
    assert float(row["swing_fundamental_mv"]) < 5


def test_power_row_of_a_short_record_raises():
    half = 0.2 * np.sin(2 * np.pi * 14e9 * TIME)
    short = {name: values[:-2000] for name, values in wave(half).items()}
    with pytest.raises(MeasureError, match="not at the"):
        power_row(short, F_IN, STOP)


# lock and stress over the band

DEVICES = {"switch": ("c1", "b1", "e1"), "follower": ("vcc", "b2", "out_p")}


def stress_wave(half):
    waves = wave(half)
    bump = 0.4 * np.exp(-((TIME - 3e-9) / 50e-12) ** 2)
    waves.update(c1=np.full_like(TIME, 2.5), b1=np.full_like(TIME, 1.0) + bump, e1=np.full_like(TIME, 0.8) - bump,
                 vcc=np.full_like(TIME, 2.5), b2=waves["out_p"] + 0.9)
    return waves


def test_band_row_of_a_locked_tone_names_the_worst_devices():
    row = band_row(stress_wave(0.2 * np.sin(2 * np.pi * 14e9 * TIME)), F_IN, STOP, DEVICES)
    assert row["status"] == "locked" and row["reason"] == ""
    assert float(row["ratio"]) == pytest.approx(2.0, abs=1e-5)
    # V_CE 2.5 - (0.8 - 0.4) at the bump, and V_BC 1.5 + 0.2 + 0.9 - 2.5 at the follower's crest
    assert (row["vce_max_v"], row["vce_device"]) == ("2.100", "switch at 3.000 ns")
    assert row["vbc_max_v"] == "0.100" and row["vbc_device"].startswith("follower at ")


def test_band_row_without_lock_keeps_the_stress():
    row = band_row(stress_wave(0.05 * np.sin(2 * np.pi * 14e9 * TIME)), F_IN, STOP, DEVICES)
    assert row["status"] == "no lock" and row["ratio"] == ""
    assert "under 150 mV" in row["reason"]
    assert row["vce_max_v"] == "2.100"


def test_band_row_of_an_unsaved_node_raises():
    waves = stress_wave(0.2 * np.sin(2 * np.pi * 14e9 * TIME))
    del waves["e1"]
    with pytest.raises(MeasureError, match="e1"):
        band_row(waves, F_IN, STOP, DEVICES)


# last output period

def test_last_period_of_a_known_tone():
    half = 0.2 * np.sin(2 * np.pi * 14e9 * TIME)
    time, p, n, difference = last_period(TIME, COMMON + half, COMMON - half)
    assert time[0] == 0
    assert time[-1] == pytest.approx(1 / 14e9, rel=1e-4)
    # the period starts on a rising crossing: out_p rises above out_n in its first half
    quarter = np.argmin(abs(time - time[-1] / 4))
    assert difference[quarter] == pytest.approx(0.4, abs=0.002)
    assert p[quarter] == pytest.approx(COMMON + 0.2, abs=0.001)
    assert n[quarter] == pytest.approx(COMMON - 0.2, abs=0.001)
    assert np.allclose(difference, p - n)


def test_last_period_of_exchanged_outputs_starts_on_the_other_edge():
    half = 0.2 * np.sin(2 * np.pi * 14e9 * TIME)
    time, p, n, difference = last_period(TIME, COMMON - half, COMMON + half)
    quarter = np.argmin(abs(time - time[-1] / 4))
    assert difference[quarter] == pytest.approx(0.4, abs=0.002)
    assert p[quarter] == pytest.approx(COMMON + 0.2, abs=0.001)


def test_last_period_of_a_flat_output_raises():
    with pytest.raises(MeasureError, match="need 2"):
        last_period(TIME, np.full_like(TIME, COMMON), np.full_like(TIME, COMMON))


def test_last_period_of_a_garbled_record_raises():
    half = 0.2 * np.sin(2 * np.pi * 14e9 * TIME)
    bad = COMMON + half
    bad[100] = np.nan
    with pytest.raises(MeasureError, match="out of range"):
        last_period(TIME, bad, COMMON - half)


# a stopped run's reason

def test_stop_reason_keeps_the_time_and_drops_the_error_line():
    error = ("power_m2 failed: doAnalyses: TRAN:  Timestep too small; time = 1.1816e-08, timestep = 1.25e-24: "
             "trouble with xdut.xmix.x2.xqp (see /tmp/run/power_m2.log)")
    reason = stop_reason(error, "power_m2")
    assert reason == "stopped at 11.82 ns on its time step (power_m2.log)"
    assert "too small" not in reason and "failed" not in reason


def test_stop_reason_without_a_time():
    assert stop_reason("power_p0 failed: Timestep too small", "power_p0") == "stopped on its time step (power_p0.log)"


def test_millivolts_has_no_negative_zero():
    assert millivolts(-0.00004) == "0.0"
    assert millivolts(-0.0004) == "-0.4"
    assert millivolts(0.25) == "250.0"


# a run that stops or fails becomes a row that says so

def test_guarded_rows_of_a_stop_a_failure_and_a_bad_record():
    def raising(error):
        def simulate():
            raise error
        return simulate

    def blank(status, reason):
        return (status, reason)

    stop = SimulationError("lock failed: doAnalyses: TRAN:  Timestep too small; time = 8.35e-09 (see x.log)")
    assert guarded("band_30", raising(stop), blank) == ("stopped", "stopped at 8.35 ns on its time step (band_30.log)")
    crash = SimulationError("band_30 failed: exit 1 (see /tmp/run/band_30.log)")
    assert guarded("band_30", raising(crash), blank) == ("failed", "band_30 failed: exit 1")
    assert guarded("band_30", raising(MeasureError("no out_p")), blank) == ("failed", "band_30: no out_p")
    assert guarded("band_30", lambda: {"status": "locked"}, blank) == {"status": "locked"}
