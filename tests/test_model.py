import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from slate.model import (crest_factor, delay_error_codes, driven_gain, growth, held_peak, level_tables,
                         lock_window_deg, loop_gain, main, min_input_dbm, phase_error_deg, pick_code, pole_shift_hz,
                         self_loop_phase_deg, third_regenerates)

ROOT = Path(__file__).resolve().parents[1]

# R3 tail: window asin(0.77) = 50.354 degrees
RATIO = 0.77

# f = 14 GHz, filter lag 15 + 4 k degrees at code k (f_F from 52 GHz down to 3.8 GHz)
F_OUT = 14e9
F_FILTER = [F_OUT / math.tan(math.radians(15.0 + 4.0 * code)) for code in range(16)]


def loop_matrix(S, P):
    # x -> S x + P conj(x) on (Re x, Im x)
    return np.array([[S.real + P.real, P.imag - S.imag],
                     [S.imag + P.imag, S.real - P.real]])


def iterate(matrix, steps=400):
    x = np.random.default_rng(7).standard_normal(2)
    for _ in range(steps):
        y = matrix @ x
        ratio = np.linalg.norm(y) / np.linalg.norm(x)
        x = y / np.linalg.norm(y)
    return ratio, x


def test_phase_sum_by_hand():
    # f = 14 GHz, straight wiring
    #   wiring                                    +180
    #   delay 24 ps: 360 x 14e9 x 24e-12          -120.96
    #   mixer                                      -20
    #   filter at 10 GHz: atan(1.4) = 54.46232220802562   -54.46232220802562
    #   follower                                    -5
    #   total                                      -20.42232220802562
    total = self_loop_phase_deg(14e9, 180.0, 24e-12, -20.0, 10e9, -5.0)
    assert total == pytest.approx(-20.42232220802562, abs=1e-9)
    assert phase_error_deg(total) == pytest.approx(-20.42232220802562, abs=1e-9)


@pytest.mark.parametrize("total, error", [
    (0.0, 0.0), (180.0, 180.0), (-180.0, 180.0), (190.0, -170.0),
    (540.0, 180.0), (-359.5, 0.5), (-1e-20, -1e-20), (725.0, 5.0),
])
def test_phase_error_wraps(total, error):
    assert phase_error_deg(total) == pytest.approx(error, abs=1e-12)


def test_phase_error_just_above_half_turn():
    error = phase_error_deg(np.nextafter(180.0, 181.0))
    assert -180.0 < error <= 180.0
    assert abs(error) == pytest.approx(180.0, abs=1e-12)


def test_phase_error_rejects_nan():
    with pytest.raises(ValueError):
        phase_error_deg(math.nan)


def test_growth_by_hand():
    # |S| = 1, |P| = 0.77, D = 30: cos 30 + sqrt(0.5929 - 0.25) = 0.8660254 + 0.5855766
    lam, locked = growth(1.0, RATIO, 30.0)
    assert locked
    assert lam == pytest.approx(1.4516020426627327, abs=1e-12)


@pytest.mark.parametrize("phi", [0.0, 2.0, -1.1])
@pytest.mark.parametrize("error_deg", [0.0, 15.0, -30.0, 45.0, 50.0, -50.0])
def test_growth_inside_window(error_deg, phi):
    S = np.exp(1j * math.radians(error_deg))
    P = RATIO * np.exp(1j * phi)
    matrix = loop_matrix(S, P)
    lam, locked = growth(S, P, error_deg)

    eigenvalues = np.linalg.eigvals(matrix)
    assert np.allclose(eigenvalues.imag, 0.0)
    assert locked
    assert lam == pytest.approx(eigenvalues.real.max(), abs=1e-12)

    # the iterate settles on one output phase and grows by lambda a pass
    ratio, x = iterate(matrix)
    assert ratio == pytest.approx(lam, rel=1e-9)
    assert np.allclose(matrix @ x, lam * x, atol=1e-9)


@pytest.mark.parametrize("error_deg", [51.0, 60.0, -75.0, 90.0, 120.0])
def test_no_lock_beyond_window(error_deg):
    S = np.exp(1j * math.radians(error_deg))
    P = RATIO * np.exp(0.4j)
    eigenvalues = np.linalg.eigvals(loop_matrix(S, P))
    assert np.all(np.abs(eigenvalues.imag) > 1e-3)

    lam, locked = growth(S, P, error_deg)
    assert math.isnan(lam)
    assert not locked


def test_window_edge():
    window = lock_window_deg(1.0, RATIO)
    assert window == pytest.approx(50.353888853026284, abs=1e-9)
    assert growth(1.0, RATIO, window - 0.01)[1]
    assert not growth(1.0, RATIO, window + 0.01)[1]
    assert not growth(1.0, RATIO, -window - 0.01)[1]


def test_inverted_roots_do_not_lock():
    # near 180 degrees the roots are real again but both negative
    S = np.exp(1j * math.radians(170.0))
    eigenvalues = np.linalg.eigvals(loop_matrix(S, RATIO + 0j))
    assert np.all(eigenvalues.real < 0.0) and np.allclose(eigenvalues.imag, 0.0)

    lam, locked = growth(1.0, RATIO, 170.0)
    assert lam == pytest.approx(eigenvalues.real.max(), abs=1e-12)
    assert not locked


def test_injection_dominated():
    for error_deg in range(-180, 181, 15):
        S = 0.5 * np.exp(1j * math.radians(error_deg))
        P = np.exp(-0.7j)
        eigenvalues = np.linalg.eigvals(loop_matrix(S, P))
        lam, locked = growth(S, P, error_deg)
        assert np.allclose(eigenvalues.imag, 0.0)
        assert lam == pytest.approx(eigenvalues.real.max(), abs=1e-12)
        assert locked

    # self term helps while cos D > |S| / (2 |P|) = 0.25, about 75.5 degrees
    assert growth(0.5, 1.0, 75.0)[0] > 1.0
    assert growth(0.5, 1.0, 76.0)[0] < 1.0

    assert lock_window_deg(0.5, 1.0) == 90.0
    assert lock_window_deg(1.0, 1.0) == 90.0
    assert lock_window_deg(1.0, 0.999999) == pytest.approx(90.0, abs=0.1)


def test_pick_code():
    # before the filter: 180 - 120.96 - 20 - 5 = 34.04 degrees
    # code 4 (31) leaves +3.04, code 5 (35) leaves -0.96
    code, residual = pick_code(F_OUT, F_FILTER, 180.0, 24e-12, -20.0, -5.0)
    assert code == 5
    assert residual == pytest.approx(-0.96, abs=1e-9)


@pytest.mark.parametrize("nudge", [0.0, 1e-12, -1e-12])
def test_pick_code_tie_goes_low(nudge):
    # mixer -9.04 puts 45 degrees before the filter, between code 7 (43) and code 8 (47)
    code, residual = pick_code(F_OUT, F_FILTER, 180.0, 24e-12, -9.04 + nudge, -5.0)
    assert code == 7
    assert residual == pytest.approx(2.0, abs=1e-9)


def test_pick_code_growth_by_hand():
    # errors 19.04 - 4k; codes 3 to 7 are within 10 degrees, |H| = cos(15 + 4k)
    #   code 3: cos 27 (cos 7.04 + sqrt(0.77^2 - sin^2 7.04)) = 1.5616
    #   code 7: cos 43 (cos 8.96 + sqrt(0.77^2 - sin^2 8.96)) = 1.2739
    # code 2 (11.04 degrees, growth 1.5900) is outside the budget
    code, residual = pick_code(F_OUT, F_FILTER, 180.0, 24e-12, -20.0, -5.0, S=1.0, P=RATIO)
    assert code == 3
    assert residual == pytest.approx(7.04, abs=1e-9)
    gains = [math.cos(math.radians(15.0 + 4.0 * k)) for k in range(16)]
    growths = {k: growth(gains[k], RATIO * gains[k], 19.04 - 4.0 * k)[0] for k in range(3, 8)}
    assert max(growths, key=growths.get) == 3
    assert growths[3] == pytest.approx(1.5616, abs=1e-4)
    assert growths[7] == pytest.approx(1.2739, abs=1e-4)


def test_pick_code_narrow_window_keeps_phase():
    # with P at 0.05 S the window is 2.9 degrees, so only code 5 (-0.96) locks
    code, residual = pick_code(F_OUT, F_FILTER, 180.0, 24e-12, -20.0, -5.0, S=1.0, P=0.05)
    assert code == 5
    assert residual == pytest.approx(-0.96, abs=1e-9)


def test_pick_code_outside_budget_takes_nearest():
    # mixer +60 leaves 79.04 - 4k: code 15 (19.04) is the nearest, outside the budget
    code, residual = pick_code(F_OUT, F_FILTER, 180.0, 24e-12, 40.0, -5.0, S=1.0, P=RATIO)
    assert code == 15
    assert residual == pytest.approx(19.04, abs=1e-9)


def test_pick_code_holds_the_lead_where_the_self_loop_runs():
    # as in test_pick_code_growth_by_hand, code 3 (7.04 degrees) grows most; with S at 1.5 its self
    # term at the filter's magnitude is 1.5 cos 27 = 1.34, over one, and its lead is over 7 degrees, so
    # the choice is made again among codes 4 to 7, and code 4 (3.04) grows most there
    code, residual = pick_code(F_OUT, F_FILTER, 180.0, 24e-12, -20.0, -5.0, S=1.5, P=1.5 * RATIO)
    assert code == 4
    assert residual == pytest.approx(3.04, abs=1e-9)


def test_pick_code_keeps_the_lead_where_the_self_loop_is_under_one():
    # S 1.1: code 3's self term is 1.1 cos 27 = 0.98, under one, so its 7.04 degrees stand
    code, residual = pick_code(F_OUT, F_FILTER, 180.0, 24e-12, -20.0, -5.0, S=1.1, P=1.1 * RATIO)
    assert code == 3
    assert residual == pytest.approx(7.04, abs=1e-9)


def test_pick_code_keeps_the_lead_with_no_code_behind_it():
    # filter lags of 15 and then 36 degrees and more, and 24 degrees before the filter: code 0 leads by 9
    # and code 1 lags by 12, outside the budget, so code 0 stands although S |H| is 1.45
    lags = [15.0] + [36.0 + 3.0 * k for k in range(15)]
    f_filter = [F_OUT / math.tan(math.radians(lag)) for lag in lags]
    code, residual = pick_code(F_OUT, f_filter, 180.0, 24e-12, -30.04, -5.0, S=1.5, P=1.5 * RATIO)
    assert code == 0
    assert residual == pytest.approx(9.0, abs=1e-9)


def polar(magnitude, degrees):
    return magnitude * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))


@pytest.mark.parametrize("value, regenerates", [
    (polar(0.25, -5.0), True),
    (polar(0.25, 4.0), False),     # ahead of the interval
    (polar(0.25, -17.0), True),    # 30.5 GHz at tt, code 0, with a 0.25 ps step
    (polar(0.25, -21.0), True),    # 30.7 GHz at tt, code 0, is at -20.1 degrees
    (polar(0.25, -23.0), False),   # behind it
    (polar(0.20, -5.0), False),    # too small a return
    (polar(0.25, 175.0), False),   # far from zero phase
])
def test_third_regenerates(value, regenerates):
    assert third_regenerates(value) is regenerates


def test_pick_code_skips_a_regenerating_third():
    # as in test_pick_code_growth_by_hand, codes 3 to 7 are within the budget and code 3 grows most;
    # with code 3 regenerating at 3 f_out, code 4 (3.04 degrees) is the next in growth
    third = [polar(0.1, 0.0)] * 16
    third[3] = polar(0.3, -5.0)
    code, residual = pick_code(F_OUT, F_FILTER, 180.0, 24e-12, -20.0, -5.0, S=1.0, P=RATIO, third_return=third)
    assert code == 4
    assert residual == pytest.approx(3.04, abs=1e-9)


def test_pick_code_leaves_the_budget_for_a_clear_third():
    # every code within the budget (3 to 7) regenerates: code 8 (-12.96) is the clear code of smallest
    # error, ahead of code 2 (11.04) only if code 2 regenerates too
    third = [polar(0.3, -5.0) if 2 <= k <= 7 else polar(0.1, 0.0) for k in range(16)]
    code, residual = pick_code(F_OUT, F_FILTER, 180.0, 24e-12, -20.0, -5.0, S=1.0, P=RATIO, third_return=third)
    assert code == 8
    assert residual == pytest.approx(-12.96, abs=1e-9)
    third[2] = polar(0.1, 0.0)
    assert pick_code(F_OUT, F_FILTER, 180.0, 24e-12, -20.0, -5.0, S=1.0, P=RATIO, third_return=third)[0] == 2


def test_pick_code_every_third_regenerating_is_as_without():
    third = [polar(0.3, -5.0)] * 16
    assert pick_code(F_OUT, F_FILTER, 180.0, 24e-12, -20.0, -5.0, S=1.0, P=RATIO, third_return=third) == \
        pick_code(F_OUT, F_FILTER, 180.0, 24e-12, -20.0, -5.0, S=1.0, P=RATIO)


def test_pick_code_needs_sixteen():
    with pytest.raises(ValueError):
        pick_code(F_OUT, F_FILTER[:15], 180.0, 24e-12, -20.0, -5.0)


def test_pole_shift():
    # two sections 0.02 ps slow at 28 GHz in, pole starting at 14 GHz
    n, f_in, slip = 2, 28e9, 0.02e-12
    f_out = f_in / 2.0
    before = self_loop_phase_deg(f_out, 180.0, 20e-12, -20.0, f_out, -5.0)

    def mismatch(f_filter):
        return self_loop_phase_deg(f_out, 180.0, 20e-12 + n * slip, -20.0, f_filter, -5.0) - before

    exact = brentq(mismatch, f_out, 2.0 * f_out) - f_out
    assert pole_shift_hz(n, f_in, slip) == pytest.approx(exact, rel=0.01)
    assert pole_shift_hz(n, f_in, slip) == pytest.approx(math.pi * n * f_in**2 * slip, rel=1e-12)


def blocks(**changes):
    data = {"f_in": 2.0 * F_OUT, "wiring_deg": 180.0, "delay_s": 24e-12, "mixer_deg": -20.0,
            "follower_deg": -5.0, "f_filter": F_FILTER, "S": 1.0, "P": RATIO}
    data.update(changes)
    return {key: value for key, value in data.items() if value is not None}


def run_cli(path):
    return subprocess.run([sys.executable, "-m", "slate.model", str(path)], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_good(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(blocks()))
    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["code = 3", "residual_deg = 7.040",
                                          "lock_window_deg = 50.354"]


def test_cli_missing_key(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(blocks(delay_s=None)))
    result = run_cli(path)
    assert result.returncode == 2
    assert "missing key delay_s" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("text", [
    json.dumps(blocks(f_filter=F_FILTER[:15])),
    json.dumps(blocks(mixer_deg=math.nan)),
    json.dumps(blocks(f_filter=F_FILTER[:15] + [math.inf])),
    json.dumps(blocks(P=None)),
    json.dumps(blocks(wiring_deg="straight")),
    json.dumps(blocks(follower_deg=True)),
    json.dumps(blocks(s=1.0)),
    json.dumps(blocks(S=0.0, P=0.0)),
    json.dumps([1, 2]),
    '{"f_in": 28e9,',
])
def test_cli_bad_input(tmp_path, capsys, text):
    path = tmp_path / "blocks.json"
    path.write_text(text)
    assert main([str(path)]) == 2
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("slate.model: ")


def test_cli_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.json")]) == 2
    assert main([]) == 2


# equation 8 with its third term
def test_loop_gain_square_wave_limit_by_hand():
    # I_DC 1 mA, I_RF 1.5 mA, unit transimpedance, D = 0: the three terms of equation 8 are
    # (4/pi) 1 = 1.2732395, (4/(2 pi)) 1.5 = 0.9549297 and (2/(3 pi)) 1.5 = 0.3183099, the third in
    # opposition, so the largest real return is 1.2732395 + 0.9549297 - 0.3183099 = 1.9098593
    gain, locked = loop_gain(4 / math.pi, 2 / math.pi * 1.5, 2 / (3 * math.pi) * 1.5, 180.0, 0.0)
    assert locked
    assert gain == pytest.approx(1.9098593171027443, abs=1e-9)


@pytest.mark.parametrize("third_deg, expected", [(0.0, 0.85), (180.0, 0.75)])
def test_loop_gain_third_term_adds_or_takes(third_deg, expected):
    assert loop_gain(0.5, 0.3, 0.05, third_deg, 0.0) == (pytest.approx(expected, abs=1e-12), True)


@pytest.mark.parametrize("error_deg", [0.0, 20.0, -35.0, 50.0])
def test_loop_gain_without_third_term_is_growth(error_deg):
    gain, locked = loop_gain(1.0, RATIO, 0.0, 0.0, error_deg)
    assert (gain, locked) == (pytest.approx(growth(1.0, RATIO, error_deg)[0], abs=1e-9), True)


def test_loop_gain_outside_window_does_not_lock():
    gain, locked = loop_gain(1.0, 0.3, 0.0, 0.0, 40.0)
    assert not locked and math.isnan(gain)


@pytest.mark.parametrize("args", [(math.nan, 0.3, 0.0, 0.0, 0.0), (1.0, -0.3, 0.0, 0.0, 0.0),
                                  (1.0, 0.3, 0.0, math.inf, 0.0), (1.0, 0.3, "0.1", 0.0, 0.0)])
def test_loop_gain_bad_input_raises(args):
    with pytest.raises(ValueError):
        loop_gain(*args)


# the model's minimum input from a made-up block table
CRITERION = 0.15


def made_up_rows(S=(0.5, 0.2), P_slope=0.05, crest=1.25, levels=range(-20, 1, 2), amplitudes=(0.01, 0.15)):
    # at each amplitude S flat and P rising by P_slope a dB from zero at -20 dBm, no third term,
    # the cell's phase flat at -20 degrees and a flat crest factor
    return [{"amplitude": amplitude, "level_dbm": float(level), "S": s, "P": P_slope * (level + 20), "R": 0.0,
             "mixer_deg": -20.0, "third_deg": 0.0, "crest": crest}
            for amplitude, s in zip(amplitudes, S) for level in levels]


def minimum(rows, residual=0.0, code_phase=-20.0):
    return min_input_dbm(level_tables(rows), 1.0, residual, code_phase, CRITERION)


def test_crest_factor_by_hand():
    # cos x + a cos 3x peaks at 1 + a both ways; a third harmonic in quadrature, sin 3x, peaks lower
    assert crest_factor({1: 1.0, 3: 0.33}, {1: 2.0, 3: 1.0}) == pytest.approx(1.165, abs=1e-9)
    assert crest_factor({1: 1.0, 3: 0.33}, {1: 1.0, 3: 1.0}) == pytest.approx(1.33, abs=1e-9)
    assert 1.0 < crest_factor({1: 1.0, 3: -0.33j}, {1: 1.0, 3: 1.0}) < 1.3


def test_crest_factor_needs_the_fundamental_and_transfers():
    with pytest.raises(ValueError):
        crest_factor({3: 0.3}, {1: 1.0, 3: 1.0})
    with pytest.raises(ValueError):
        crest_factor({1: 1.0, 3: 0.3}, {1: 1.0})


def test_held_peak_by_hand():
    # at -8 dBm the gain is 0.5 + 0.6 = 1.1 at 10 mV and 0.8 at 150 mV, so it falls to 1 a third of
    # the way: 10 + 140 / 3 = 56.67 mV, and a crest of 1.25 gives 70.83 mV
    peak = held_peak(level_tables(made_up_rows()), -8.0, 1.0, 0.0, -20.0)
    assert peak == pytest.approx(0.0708333, abs=1e-6)


def test_min_input_of_made_up_table():
    # The gain at 10 mV, 0.5 + 0.05 u with u = L + 20, is 0.3 above that at 150 mV, so the held
    # amplitude is 10 mV + 140 mV (0.05 u - 0.5) / 0.3. A crest of 1.25 needs 120 mV, so
    # 0.05 u - 0.5 >= 0.235714 and L >= -5.2857, the grid's -5.25; a crest of 2 needs 75 mV, so
    # L >= -7.2143, the grid's -7.20.
    assert minimum(made_up_rows()) == (pytest.approx(-5.25, abs=1e-9), "")
    assert minimum(made_up_rows(crest=2.0))[0] == pytest.approx(-7.20, abs=1e-9)


def test_min_input_with_residual():
    # D = 30 at every amplitude: 0.5 cos 30 + sqrt(P^2 - 0.0625) and 0.2 cos 30 + sqrt(P^2 - 0.01)
    # reach the held peak later than in phase
    assert minimum(made_up_rows(), residual=30.0)[0] > -5.0


def test_min_input_takes_the_cells_phase_change():
    rows = made_up_rows()
    for row in rows:
        row["mixer_deg"] = -50.0
    assert minimum(rows)[0] == minimum(made_up_rows(), residual=30.0)[0]


@pytest.mark.parametrize("change", ["swap", "double_S", "double_P"])
def test_min_input_moves_with_S_and_P(change):
    rows = made_up_rows()
    before = minimum(rows, residual=10.0)[0]
    for row in rows:
        if change == "swap":
            row["S"], row["P"] = row["P"], row["S"]
        elif change == "double_S":
            row["S"] *= 2
        else:
            row["P"] *= 2
    after = minimum(rows, residual=10.0)[0]
    assert after is None or abs(after - before) > 0.5


@pytest.mark.parametrize("order", [1, -1])
def test_min_input_does_not_depend_on_row_order(order):
    # unequal levels: between -9 and -3 dBm P rises by 0.3 / 6 a dB at both amplitudes, as on the
    # regular grid, and only the -9 dBm row of 10 mV has a larger S (0.6), which moves the answer
    rows = made_up_rows(levels=[-20, -14, -9, -3, 0])
    rows[2]["S"] = 0.6
    first = minimum(rows[::order])
    assert first == minimum(rows[::-order])
    assert first[0] != minimum(made_up_rows(levels=[-20, -14, -9, -3, 0]))[0]


def test_min_input_bounds():
    assert minimum(made_up_rows(S=(1.2, 1.1))) == (-20.0, "below")
    assert minimum(made_up_rows(S=(0.1, 0.05), P_slope=0.01)) == (None, "none")


@pytest.mark.parametrize("rows, words", [
    ([], "two levels and two amplitudes"),
    (made_up_rows()[:3], "two levels and two amplitudes"),
    ([{k: v for k, v in row.items() if k != "level_dbm"} for row in made_up_rows()], "missing level_dbm"),
    (made_up_rows()[:-1], "same levels"),
    (made_up_rows(amplitudes=(0.15, 0.15)), "levels at 150 mV are too few or repeat"),
    ([row for row in made_up_rows() if row["amplitude"] == 0.01], "two LO amplitudes"),
    ([dict(row, P=math.nan) for row in made_up_rows()], "finite"),
    ([dict(row, S="0.5") for row in made_up_rows()], "finite"),
    ([dict(row, R=-0.1) for row in made_up_rows()], "must not be negative"),
])
def test_level_tables_bad_rows_raise(rows, words):
    with pytest.raises(ValueError, match=words):
        level_tables(rows)


def test_driven_gain_outside_the_table_raises():
    with pytest.raises(ValueError, match="outside"):
        driven_gain(level_tables(made_up_rows())[0.01], 1.0, 1.0, 0.0, -20.0)


def test_delay_error_codes_by_hand():
    # 5% of 3.5 ps on three sections at 28 GHz shifts the pole by pi 3 28e9^2 0.175e-12 = 1.293 GHz.
    # Code 8 sits at 13.055 GHz: 14.348 GHz is nearest code 7 (15.013), 11.762 GHz nearest code 9 (11.337).
    assert delay_error_codes(8, F_FILTER, 28e9, 3, 3.5e-12) == (-1, 1)
    assert delay_error_codes(0, F_FILTER, 28e9, 3, 3.5e-12)[0] == 0


def test_delay_error_codes_bad_poles_raise():
    with pytest.raises(ValueError):
        delay_error_codes(8, F_FILTER[:15], 28e9, 3, 3.5e-12)
