import numpy as np
import pytest

from slate.measure import (MeasureError, additive_phase_noise, code_margin, cycle_peaks, frequency, junction_extremes,
                           largest_common_mode, largest_excursion, largest_peak_to_peak, largest_shift, lock, main,
                           margin_from_overshoot, read_wrdata, step_overshoot, tap_currents, third_harmonic,
                           tone_amplitude, window_mean)

F_IN = 28e9
STOP = 12e-9
TIME = np.arange(24001) * 0.5e-12
COMMON = 1.5


def tone(freq, peak, envelope=1.0):
    return 0.5 * peak * envelope * np.sin(2 * np.pi * freq * TIME + 0.3)


def write(path, out_p, out_n, time=TIME):
    np.savetxt(path, np.column_stack([time, out_p, time, out_n]), fmt="%.15e")
    return path


def write_pair(path, half):
    return write(path, COMMON + half, COMMON - half)


def judge(path):
    waveforms = read_wrdata(path, ["out_p", "out_n"])
    return lock(waveforms["time"], waveforms["out_p"], waveforms["out_n"], F_IN, STOP)


def assert_unlocked(result, words):
    assert not result.locked
    assert result.ratio is None and result.window_ratios is None and result.swing_mv is None
    assert words in result.reason


# known answers

def test_known_tone_locks(tmp_path):
    # common-mode ripple at f_in and a little noise, as a real follower output has
    rng = np.random.default_rng(1)
    half = tone(F_IN / 2, 0.340)
    ripple = 0.010 * np.sin(2 * np.pi * F_IN * TIME)
    out_p = COMMON + ripple + half + rng.normal(0, 0.2e-3, TIME.size)
    out_n = COMMON + ripple - half + rng.normal(0, 0.2e-3, TIME.size)
    result = judge(write(tmp_path / "tone.txt", out_p, out_n))
    assert result.locked and result.reason == ""
    assert abs(result.ratio - 2) < 1e-5
    assert all(abs(ratio - 2) < 1e-5 for ratio in result.window_ratios)
    assert result.swing_mv == pytest.approx(340, abs=2)


def test_large_common_mode_ripple_still_locks(tmp_path):
    # the divider's outputs carry about 85 mV of ripple at f_in on 170 mV each
    half = tone(F_IN / 2, 0.340)
    ripple = 0.085 * np.sin(2 * np.pi * F_IN * TIME + 1.0)
    result = judge(write(tmp_path / "ripple.txt", COMMON + ripple + half, COMMON + ripple - half))
    assert result.locked
    assert result.swing_mv == pytest.approx(340, abs=2)


def test_frequency_and_cycle_peaks_of_known_tone():
    v = 2 * tone(F_IN / 2, 0.340)
    assert frequency(TIME, v, 0, STOP) == pytest.approx(14e9, rel=1e-7)
    peaks = cycle_peaks(TIME, v, 6e-9, 9e-9)
    assert len(peaks) == 41
    assert peaks == pytest.approx(0.340, abs=0.5e-3)


def test_exchanged_outputs_give_the_same_ratio_because_polarity_is_arbitrary(tmp_path):
    half = tone(F_IN / 2, 0.340)
    straight = judge(write_pair(tmp_path / "straight.txt", half))
    exchanged = judge(write_pair(tmp_path / "exchanged.txt", -half))
    assert straight.locked and exchanged.locked
    assert exchanged.ratio == pytest.approx(straight.ratio, abs=1e-6)
    assert exchanged.swing_mv == pytest.approx(straight.swing_mv, abs=0.5)


# must fail

@pytest.mark.parametrize("divisor", [4, 1])
def test_wrong_factor_of_two_fails(tmp_path, divisor):
    result = judge(write_pair(tmp_path / "wrong.txt", tone(F_IN / divisor, 0.340)))
    assert_unlocked(result, "not f_in/2")


def test_tone_5_mhz_off_fails(tmp_path):
    result = judge(write_pair(tmp_path / "off.txt", tone(14.005e9, 0.340)))
    assert_unlocked(result, "within 200 ppm")


def test_5_mv_tone_fails(tmp_path):
    result = judge(write_pair(tmp_path / "small.txt", tone(F_IN / 2, 0.005)))
    assert_unlocked(result, "under 150 mV")


def test_growing_tone_fails(tmp_path):
    envelope = 300 ** (TIME / STOP) / 300
    result = judge(write_pair(tmp_path / "growing.txt", tone(F_IN / 2, 0.300, envelope)))
    assert_unlocked(result, "under 150 mV")


def test_one_sided_offset_fails(tmp_path):
    result = judge(write_pair(tmp_path / "offset.txt", tone(F_IN / 2, 0.340) + 0.125))
    assert_unlocked(result, "under 150 mV")


def test_same_outputs_fail(tmp_path):
    out_p = COMMON + tone(F_IN / 2, 0.340)
    result = judge(write(tmp_path / "same.txt", out_p, out_p))
    assert_unlocked(result, "does not toggle")


def test_same_phase_outputs_fail(tmp_path):
    wave = tone(F_IN / 2, 2.0)
    result = judge(write(tmp_path / "phase.txt", COMMON + 0.340 * wave, COMMON + 0.100 * wave))
    assert_unlocked(result, "not complementary")


def test_weak_single_ended_output_fails(tmp_path):
    wave = tone(F_IN / 2, 2.0)
    result = judge(write(tmp_path / "weak.txt", COMMON + 0.300 * wave, COMMON - 0.040 * wave))
    assert_unlocked(result, "out_n swings")


# bad input

@pytest.mark.parametrize("cut, tail", [(7, ""), (30, "\n")])
def test_cut_last_line_raises(tmp_path, cut, tail):
    path = write_pair(tmp_path / "cut.txt", tone(F_IN / 2, 0.340))
    path.write_text(path.read_text()[:-cut] + tail)
    with pytest.raises(MeasureError, match="line 24001"):
        judge(path)


def test_record_missing_last_30_percent_raises(tmp_path):
    path = write_pair(tmp_path / "short.txt", tone(F_IN / 2, 0.340))
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:int(0.7 * len(lines))]))
    with pytest.raises(MeasureError, match="not at the 12.0000 ns stop"):
        judge(path)


def test_garbled_token_raises(tmp_path):
    path = write_pair(tmp_path / "garbled.txt", tone(F_IN / 2, 0.340))
    lines = path.read_text().splitlines(keepends=True)
    tokens = lines[4999].split()
    lines[4999] = " ".join(tokens[:1] + ["1.5x2e+00"] + tokens[2:]) + "\n"
    path.write_text("".join(lines))
    with pytest.raises(MeasureError, match=r"garbled\.txt line 5000: not a number"):
        judge(path)


@pytest.mark.parametrize("text, words", [
    ("", "empty file"),
    ("0 1.0 0 1.0\n", "need at least 2"),
    ("0 1.0 0 1.0\n1e-12 nan 1e-12 1.0\n", "line 2: not a number"),
    ("0 1.0 0 1.0\n1e-12 1e999 1e-12 1.0\n", "line 2: value out of range"),
    ("0 1.0 0 1.0\n1e-12 1.0 2e-12 1.0\n", "line 2: time columns differ"),
    ("0 1.0 0 1.0\n1e-12 1.0 1e-12 1.0\n1e-12 1.0 1e-12 1.0\n", "line 3: time does not increase"),
    ("0 1.0 0 1.0\n\n1e-12 1.0 1e-12 1.0\n", "line 2: 0 columns"),
])
def test_bad_file_raises(tmp_path, text, words):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        read_wrdata(path, ["out_p", "out_n"])


def test_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["out_p", "out_n"])


def test_coarse_sampling_raises(tmp_path):
    time = TIME[::20]
    path = write(tmp_path / "coarse.txt", COMMON + tone(F_IN / 2, 0.340)[::20],
                 COMMON - tone(F_IN / 2, 0.340)[::20], time)
    with pytest.raises(MeasureError, match="samples per output cycle"):
        judge(path)


# worst junction

@pytest.mark.parametrize("worst_vce, worst_vbc", [("qa", "qb"), ("qb", "qa")])
def test_junction_extremes_pick_the_worst(worst_vce, worst_vbc):
    time = np.linspace(0, 1e-9, 11)
    pulse = {name: np.zeros(11) for name in ("qa", "qb")}
    waveforms = {"time": time}
    for device, at in (("qa", 3), ("qb", 7)):
        collector = np.full(11, 1.2)
        collector[at] = 1.5 if device == worst_vce else 1.4
        base = np.full(11, 0.9)
        base[at + 1] = collector[at + 1] + (0.3 if device == worst_vbc else 0.2)
        waveforms |= {f"{device}_c": collector, f"{device}_b": base, f"{device}_e": pulse[device]}
    devices = {"qa": ("qa_c", "qa_b", "qa_e"), "qb": ("qb_c", "qb_b", "0")}

    vce, vbc = junction_extremes(waveforms, devices)
    at = {"qa": 3, "qb": 7}
    assert (vce.device, vce.value, vce.time) == (worst_vce, pytest.approx(1.5), time[at[worst_vce]])
    assert (vbc.device, vbc.value, vbc.time) == (worst_vbc, pytest.approx(0.3), time[at[worst_vbc] + 1])


def test_junction_extremes_missing_node_raises():
    with pytest.raises(MeasureError, match="q1_c"):
        junction_extremes({"time": np.zeros(2)}, {"q1": ("q1_c", "q1_b", "0")})


# supply current and code margin

def test_window_mean_of_known_current():
    # 4.2 mA drawn with 1 mA of ripple at f_in, a whole number of cycles in the window
    current = -4.2e-3 + 1e-3 * np.sin(2 * np.pi * F_IN * TIME)
    assert window_mean(TIME, current, STOP) == pytest.approx(-4.2e-3, abs=1e-8)


@pytest.mark.parametrize("before_stop, expected", [(1.5e-9, 0.5), (5e-9, 1.0)])
def test_window_mean_takes_the_last_window_only(before_stop, expected):
    step = np.where(TIME >= STOP - before_stop, 1.0, 0.0)
    assert window_mean(TIME, step, STOP) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("time, values, words", [
    (TIME[:20000], np.zeros(20000), "not at the 12.0000 ns stop"),
    (TIME[-1000:], np.zeros(1000), "after the window opens"),
    (TIME, np.zeros(100), "equal 1-D records"),
    (TIME, np.where(TIME > 10e-9, np.nan, 0.0), "out of range"),
    (TIME[:1], np.zeros(1), "equal 1-D records"),
])
def test_window_mean_bad_record_raises(time, values, words):
    with pytest.raises(MeasureError, match=words):
        window_mean(time, values, STOP)


# v_tail under drive

def test_largest_shift_of_a_known_dip():
    # 0.75 V at rest with 30 mV of ripple at f_in, a 4 mV dip from 2 to 6 ns
    dip = np.where((TIME >= 2e-9) & (TIME < 6e-9), -4e-3, 0.0)
    v = 0.75 + dip + 30e-3 * np.sin(2 * np.pi * F_IN * TIME)
    shift, when = largest_shift(TIME, v)
    assert shift == pytest.approx(-4e-3, abs=2e-5)
    assert 2e-9 <= when <= 6e-9


def test_largest_shift_of_ripple_alone_is_small():
    v = 0.75 + 30e-3 * np.sin(2 * np.pi * F_IN * TIME)
    assert abs(largest_shift(TIME, v)[0]) < 1e-4


@pytest.mark.parametrize("time, values, words", [
    (TIME, np.zeros(100), "equal 1-D records"),
    (TIME, np.where(TIME > 10e-9, np.inf, 0.0), "out of range"),
    (TIME[:1000], np.zeros(1000), "shorter than one window"),
])
def test_largest_shift_bad_record_raises(time, values, words):
    with pytest.raises(MeasureError, match=words):
        largest_shift(time, values)


# helper loop step under drive

def second_order_step(zeta, f_n, start, size):
    """Step response of a second-order loop, with ripple at f_in and f_in/2 on top."""
    t = np.clip(TIME - start, 0, None)
    w_d = 2 * np.pi * f_n * np.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * 2 * np.pi * f_n * t)
    rise = 1 - decay * (np.cos(w_d * t) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(w_d * t))
    ripple = 2e-3 * np.sin(2 * np.pi * F_IN * TIME) + 1e-3 * np.sin(np.pi * F_IN * TIME)
    return size * rise + ripple


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_step_overshoot_of_a_known_loop(zeta):
    response = second_order_step(zeta, 1e9, 6e-9, 1.8e-3)
    overshoot, step = step_overshoot(TIME, response, 6e-9, 2 / F_IN, STOP)
    expected = np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    assert overshoot == pytest.approx(expected, abs=0.01)
    assert step == pytest.approx(1.8e-3, rel=0.01)


@pytest.mark.parametrize("zeta, margin", [(0.3, 33.3), (0.5, 51.8), (0.7, 65.2)])
def test_margin_from_overshoot_of_known_damping(zeta, margin):
    overshoot = np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    assert margin_from_overshoot(overshoot) == pytest.approx(margin, abs=0.1)


@pytest.mark.parametrize("time, values, step_at, words", [
    (TIME, np.zeros(100), 6e-9, "equal 1-D records"),
    (TIME[:20000], np.zeros(20000), 6e-9, "not at the 12.0000 ns stop"),
    (TIME, np.zeros(len(TIME)), 9e-9, "4 ns after it"),
    (TIME, np.zeros(len(TIME)), 6e-9, "too little to judge"),
])
def test_step_overshoot_bad_record_raises(time, values, step_at, words):
    with pytest.raises(MeasureError, match=words):
        step_overshoot(time, values, step_at, 2 / F_IN, STOP)


@pytest.mark.parametrize("code, margin", [(0, 0), (1, 1), (7, 7), (8, 7), (9, 6), (14, 1), (15, 0)])
def test_code_margin_known_codes(code, margin):
    assert code_margin(code) == margin


@pytest.mark.parametrize("code", [-1, 16, 7.0, "7", None, True])
def test_code_margin_bad_code_raises(code):
    with pytest.raises(MeasureError, match="not one of 0 to 15"):
        code_margin(code)


# additive phase noise

def test_additive_phase_noise_known_answer():
    # (1e-16 / 2) V^2/Hz against 0.1^2 / 2 V^2 is 1e-14, so -140 dBc/Hz
    assert additive_phase_noise(1e-16, 0.1) == pytest.approx(-140.0, abs=1e-9)
    # 4.5e-17 / 0.09 = 5e-16
    assert additive_phase_noise(4.5e-17, 0.3) == pytest.approx(-153.0103, abs=1e-4)


def test_additive_phase_noise_scales_with_density_and_amplitude():
    base = additive_phase_noise(2e-17, 0.25)
    assert additive_phase_noise(4e-17, 0.25) - base == pytest.approx(3.0103, abs=1e-4)
    assert additive_phase_noise(1e-17, 0.25) - base == pytest.approx(-3.0103, abs=1e-4)
    assert additive_phase_noise(2e-17, 0.5) - base == pytest.approx(-6.0206, abs=1e-4)
    assert additive_phase_noise(2e-17, 0.125) - base == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("density, amplitude", [
    (0.0, 0.1), (-1e-16, 0.1), (float("nan"), 0.1), (float("inf"), 0.1),
    (1e-16, 0.0), (1e-16, -0.1), (1e-16, float("nan")), (1e-16, float("inf")),
    (None, 0.1), (1e-16, "0.1"), (True, 0.1),
])
def test_additive_phase_noise_bad_input_raises(density, amplitude):
    with pytest.raises(MeasureError):
        additive_phase_noise(density, amplitude)


# command line

def test_cli_prints_ratio_when_locked(tmp_path, capsys):
    path = write_pair(tmp_path / "tone.txt", tone(F_IN / 2, 0.340))
    assert main([str(path), "--fin", "28e9", "--stop", "12e-9", "--names", "out_p", "out_n"]) == 0
    out, err = capsys.readouterr()
    assert out.splitlines() == ["ratio = 2.000000", f"swing_mv = {float(out.split()[-1]):.1f}"]
    assert float(out.split()[-1]) == pytest.approx(340, abs=1)
    assert err == ""


def test_cli_prints_no_ratio_when_unlocked(tmp_path, capsys):
    path = write_pair(tmp_path / "small.txt", tone(F_IN / 2, 0.005))
    assert main([str(path), "--fin", "28e9", "--stop", "12e-9", "--names", "out_p", "out_n"]) == 0
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("locked = 0 (")


def test_cli_read_error_exits_2(tmp_path, capsys):
    path = tmp_path / "empty.txt"
    path.write_text("")
    assert main([str(path), "--fin", "28e9", "--stop", "12e-9", "--names", "out_p", "out_n"]) == 2
    assert "empty file" in capsys.readouterr().err


# tone amplitude and common mode


def test_tone_amplitude_of_known_wave_with_crest_spike():
    # a 14 GHz fundamental of 300 mV, a third harmonic of 120 mV and a 40 mV mean
    wave = 0.3 * np.sin(2 * np.pi * 14e9 * TIME) + 0.12 * np.sin(2 * np.pi * 42e9 * TIME) + 0.04
    amplitude, mean = tone_amplitude(TIME, wave, 14e9, STOP)
    assert amplitude == pytest.approx(0.3, abs=1e-4)
    assert mean == pytest.approx(0.04, abs=1e-4)


def test_tone_amplitude_at_twice_the_frequency_misses_it():
    wave = 0.3 * np.sin(2 * np.pi * 14e9 * TIME)
    assert tone_amplitude(TIME, wave, 28e9, STOP)[0] < 1e-3
    assert tone_amplitude(TIME, wave, 7e9, STOP)[0] < 1e-3


def test_tone_amplitude_reads_the_last_window_only():
    wave = np.where(TIME < STOP - 3.5e-9, 1.0, 0.2) * np.cos(2 * np.pi * 14e9 * TIME)
    assert tone_amplitude(TIME, wave, 14e9, STOP)[0] == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("time, values, frequency, words", [
    (TIME[:-100], np.zeros(len(TIME) - 100), 14e9, "not at the"),
    (TIME[::80], np.zeros(len(TIME[::80])), 14e9, "too few samples"),
    (TIME, np.zeros(len(TIME)), 0.5e9, "under two cycles"),
    (TIME, np.full(len(TIME), np.nan), 14e9, "out of range"),
])
def test_tone_amplitude_bad_record_raises(time, values, frequency, words):
    with pytest.raises(MeasureError, match=words):
        tone_amplitude(time, values, frequency, STOP)


@pytest.mark.parametrize("first, second", [(0.02, 0.05), (0.05, 0.02)])
def test_largest_common_mode_picks_the_worst_pair(first, second):
    tone_28 = np.sin(2 * np.pi * 28e9 * TIME)
    waves = {"time": TIME, "a_p": 1.2 + first * tone_28, "a_n": 1.2 + first * tone_28,
             "b_p": 1.2 + second * tone_28 + 0.3 * np.sin(2 * np.pi * 14e9 * TIME),
             "b_n": 1.2 + second * tone_28 - 0.3 * np.sin(2 * np.pi * 14e9 * TIME)}
    amplitude, pair = largest_common_mode(waves, [("a_p", "a_n"), ("b_p", "b_n")], 28e9, STOP)
    assert amplitude == pytest.approx(0.05, abs=1e-4)
    assert pair == (("a_p", "a_n") if first > second else ("b_p", "b_n"))


def test_largest_common_mode_ignores_the_differential_tone():
    differential = 0.4 * np.sin(2 * np.pi * 28e9 * TIME)
    waves = {"time": TIME, "p": 1.0 + differential, "n": 1.0 - differential}
    assert largest_common_mode(waves, [("p", "n")], 28e9, STOP)[0] < 1e-6


def test_largest_common_mode_missing_node_raises():
    with pytest.raises(MeasureError, match="not among"):
        largest_common_mode({"time": TIME, "p": TIME}, [("p", "n")], 28e9, STOP)


# third harmonic of the output

def shaped(third_deg, origin=0.0, polarity=1.0):
    """A 300 mV fundamental at 14 GHz with a 60 mV third at third_deg, f_in ripple and a mean."""
    angle = 2 * np.pi * 14e9 * TIME + origin
    wave = 0.3 * np.cos(angle) + 0.06 * np.cos(3 * angle + np.radians(third_deg))
    return polarity * wave + 0.02 * np.cos(2 * angle + 1.1) + 0.04


@pytest.mark.parametrize("third_deg", [60.0, -60.0, 170.0, -170.0])
@pytest.mark.parametrize("origin, polarity", [(0.0, 1.0), (2.0, 1.0), (0.7, -1.0)])
def test_third_harmonic_known_shape_whatever_the_origin_and_polarity(third_deg, origin, polarity):
    amplitude, phase = third_harmonic(TIME, shaped(third_deg, origin, polarity), 14e9, STOP)
    assert amplitude == pytest.approx(0.06, abs=1e-5)
    assert phase == pytest.approx(third_deg, abs=0.05)


def test_third_harmonic_phase_of_peaked_and_flat_waves():
    angle = 2 * np.pi * 14e9 * TIME
    assert third_harmonic(TIME, np.cos(angle) + 0.1 * np.cos(3 * angle), 14e9, STOP)[1] == pytest.approx(0, abs=0.01)
    flat = third_harmonic(TIME, np.sin(angle) + 0.1 * np.sin(3 * angle), 14e9, STOP)[1]
    assert abs(flat) == pytest.approx(180, abs=0.01)


def test_third_harmonic_reads_the_last_window_only():
    angle = 2 * np.pi * 14e9 * TIME
    third = np.where(TIME < STOP - 3.5e-9, 0.2, 0.05)
    amplitude, _ = third_harmonic(TIME, 0.3 * np.cos(angle) + third * np.cos(3 * angle), 14e9, STOP)
    assert amplitude == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("time, values, words", [
    (TIME[:-100], np.zeros(len(TIME) - 100), "not at the"),
    # enough samples for the fundamental, too few for its third
    (TIME[::3], shaped(60)[::3], "too few samples for 42 GHz"),
    (TIME, np.where(TIME > 10e-9, np.nan, shaped(60)), "out of range"),
    (TIME, np.full(len(TIME), 0.04), "too small"),
])
def test_third_harmonic_bad_record_raises(time, values, words):
    with pytest.raises(MeasureError, match=words):
        third_harmonic(time, values, 14e9, STOP)


# IF and LO taps

def taps(**waves):
    return {"time": TIME, **waves}


@pytest.mark.parametrize("first, second", [(0.4, 0.6), (0.6, 0.4)])
def test_largest_peak_to_peak_picks_the_worst_tap(first, second):
    ripple = np.sin(2 * np.pi * 28e9 * TIME)
    waves = taps(ip1=2.2 + first / 2 * ripple, ip2=2.1 + second / 2 * np.cos(2 * np.pi * 14e9 * TIME))
    swing, tap = largest_peak_to_peak(waves, ["ip1", "ip2"], 0.5e-9, STOP)
    assert swing == pytest.approx(0.6, abs=1e-3)
    assert tap == ("ip1" if first > second else "ip2")


@pytest.mark.parametrize("t0, expected", [(0.0, 1.0), (0.5e-9, 0.3), (6e-9, 0.3)])
def test_largest_peak_to_peak_counts_its_span_only(t0, expected):
    # a 1 V dip at 0.2 ns, before the input starts
    dip = np.where(np.abs(TIME - 0.2e-9) < 5e-12, -0.7, 0.0)
    waves = taps(ip1=2.2 + dip + 0.15 * np.sin(2 * np.pi * 14e9 * TIME))
    assert largest_peak_to_peak(waves, ["ip1"], t0, STOP)[0] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("nodes, t0, t1, words", [
    (["ip1", "absent"], 0.5e-9, STOP, "absent is not among"),
    (["ip1"], 0.5e-9, STOP + 1e-9, "does not cover"),
    (["ip1"], -1e-9, STOP, "does not cover"),
    (["ip1"], 5e-9, 5e-9, "empty span"),
    (["ip1"], 5e-9, 5.0001e-9, "under two samples"),
    (["nan"], 0.5e-9, STOP, "out of range"),
    ([], 0.5e-9, STOP, "no nodes"),
])
def test_largest_peak_to_peak_bad_input_raises(nodes, t0, t1, words):
    waves = taps(ip1=np.ones(len(TIME)), nan=np.where(TIME > 3e-9, np.nan, 1.0))
    with pytest.raises(MeasureError, match=words):
        largest_peak_to_peak(waves, nodes, t0, t1)


@pytest.mark.parametrize("high, low", [("lp1", "ln2"), ("ln2", "lp1")])
def test_largest_excursion_takes_the_reference_at_the_same_instant(high, low):
    # The reference rises by 0.3 V at 6 ns. A tap's own highest point (at 8 ns)
    # stands only 0.15 V over it, and its 0.25 V excursion comes at 3 ns.
    reference = 2.0 + np.where(TIME >= 6e-9, 0.3, 0.0)
    pulse = lambda at, height: height * np.exp(-((TIME - at) / 20e-12) ** 2)  # noqa: E731
    waves = taps(ref=reference,
                 **{high: 2.0 + pulse(3e-9, 0.25) + pulse(8e-9, 0.45)},
                 **{low: 2.0 + pulse(4e-9, 0.2) - 0.05})
    found = largest_excursion(waves, ["lp1", "ln2"], "ref", 0.5e-9, STOP)
    assert (found.device, found.value, found.time) == (high, pytest.approx(0.25, abs=1e-6), pytest.approx(3e-9))


def test_largest_excursion_below_the_reference_is_negative():
    waves = taps(ref=np.full(len(TIME), 2.0), lp1=1.9 + 0.05 * np.sin(2 * np.pi * 14e9 * TIME))
    found = largest_excursion(waves, ["lp1"], "ref", 0.5e-9, STOP)
    assert found.value == pytest.approx(-0.05, abs=1e-5)


def test_largest_excursion_counts_its_span_only():
    spike = np.where(np.abs(TIME - 0.3e-9) < 1e-12, 0.5, 0.0)
    waves = taps(ref=np.full(len(TIME), 2.0), lp1=2.1 + spike)
    found = largest_excursion(waves, ["lp1"], "ref", 0.5e-9, STOP)
    assert found.value == pytest.approx(0.1) and found.time >= 0.5e-9


@pytest.mark.parametrize("nodes, reference, time, words", [
    (["lp1"], "absent", TIME, "absent is not among"),
    (["absent"], "ref", TIME, "absent is not among"),
    (["lp1"], "ref", TIME[:20000], "equal 1-D records"),
    ([], "ref", TIME, "no nodes"),
])
def test_largest_excursion_bad_input_raises(nodes, reference, time, words):
    waves = {"time": time, "ref": np.full(len(TIME), 2.0), "lp1": np.full(len(TIME), 2.1)}
    with pytest.raises(MeasureError, match=words):
        largest_excursion(waves, nodes, reference, 0.5e-9, STOP)


def test_largest_excursion_truncated_record_raises():
    waves = {"time": TIME[:16000], "ref": np.full(16000, 2.0), "lp1": np.full(16000, 2.1)}
    with pytest.raises(MeasureError, match="does not cover"):
        largest_excursion(waves, ["lp1"], "ref", 0.5e-9, STOP)


# Q_R's mean from the IF line's section currents

LADDER = [("p0", "n0"), ("p1", "n1"), ("p2", "n2")]


def ladder(p, n, ripple=1e-3):
    """Section currents of a three-section ladder in mA, with ripple at f_in on each."""
    waves = {"time": TIME}
    for index, (p_ma, n_ma) in enumerate(zip(p, n)):
        wave = 1e-3 * ripple * np.sin(2 * np.pi * F_IN * TIME + index)
        waves["p%d" % index] = p_ma * 1e-3 + wave
        waves["n%d" % index] = n_ma * 1e-3 - wave
    return waves


def test_tap_currents_of_a_known_ladder():
    # the output end's section carries current back from the peaking load, so it is negative
    waves = ladder([3.0, 1.8, -0.4], [2.9, 1.9, -0.3], ripple=2.0)
    currents = tap_currents(waves, LADDER, STOP - 3e-9, STOP)
    assert currents == pytest.approx([2.2e-3, 4.4e-3], abs=1e-9)


def test_tap_currents_keep_the_order_of_the_taps():
    first = tap_currents(ladder([3.0, 2.0, 0.5], [3.0, 2.0, 0.5]), LADDER, STOP - 3e-9, STOP)
    second = tap_currents(ladder([3.0, 2.5, 0.5], [3.0, 2.5, 0.5]), LADDER, STOP - 3e-9, STOP)
    assert first == pytest.approx([2e-3, 3e-3], abs=1e-9)
    assert second == pytest.approx([1e-3, 4e-3], abs=1e-9)


def test_tap_currents_flip_sign_with_the_line_reversed():
    waves = ladder([3.0, 1.8, -0.4], [2.9, 1.9, -0.3])
    assert tap_currents(waves, LADDER[::-1], STOP - 3e-9, STOP) == pytest.approx([-4.4e-3, -2.2e-3], abs=1e-9)


@pytest.mark.parametrize("t0, t1, expected", [(1.5e-9, 2.5e-9, 1e-3), (STOP - 3e-9, STOP, 3e-3), (2e-9, 3e-9, 2e-3)])
def test_tap_currents_take_their_window_only(t0, t1, expected):
    # the cell's current steps from 1 to 3 mA at 2.5 ns
    waves = ladder([3.0, 2.0, 0.0], [0.0, 0.0, 0.0])
    waves["p1"] = waves["p1"] - np.where(TIME >= 2.5e-9, 2e-3, 0.0)
    assert tap_currents(waves, LADDER, t0, t1)[0] == pytest.approx(expected, abs=2e-6)


@pytest.mark.parametrize("sections, t1, words", [
    (LADDER[:1], STOP, "two sections or more"),
    ([("p0", "n0"), ("p1",), ("p2", "n2")], STOP, "same sides"),
    ([(), (), ()], STOP, "two sections or more"),
    ([("p0", "n0"), ("p1", "absent"), ("p2", "n2")], STOP, "absent is not among"),
    (LADDER, STOP + 0.5e-9, "does not cover"),
    ([("p0", "n0"), ("p1", "nan"), ("p2", "n2")], STOP, "out of range"),
])
def test_tap_currents_bad_input_raises(sections, t1, words):
    waves = ladder([3.0, 2.0, 0.5], [3.0, 2.0, 0.5])
    waves["nan"] = np.where(TIME > 10e-9, np.nan, 1e-3)
    with pytest.raises(MeasureError, match=words):
        tap_currents(waves, sections, STOP - 3e-9, t1)


def test_tap_currents_of_a_cut_wrdata_file_raise(tmp_path):
    # the stress run's supply file, cut short: the last 3 ns are not all there
    waves = ladder([3.0, 2.0, 0.5], [3.0, 2.0, 0.5])
    names = [name for section in LADDER for name in section]
    columns = [column for name in names for column in (TIME, waves[name])]
    path = tmp_path / "supply.txt"
    np.savetxt(path, np.column_stack(columns)[:22000], fmt="%.15e")
    with pytest.raises(MeasureError, match="does not cover"):
        tap_currents(read_wrdata(path, names), LADDER, STOP - 3e-9, STOP)
