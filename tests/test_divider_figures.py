import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "divider_bench", Path(__file__).resolve().parent.parent / "benches" / "divider.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

STOP = 12e-9
TIME = np.arange(24001) * 0.5e-12
ANGLE = 2 * np.pi * 14e9 * TIME
MIXER = "xdut.xmix."
EARLY_MA = (0.9, 1.1)


class Stopped(Exception):
    pass


def stress_run(worst_if, early_if, worst_lo, qr_ma):
    """Waveforms of a locked stress run with known taps, and its supply file with known section currents.

    worst_if is the IF tap with 0.6 V peak to peak in the last 6 ns (the others 0.4 V),
    and 0.2 V before the input starts, early_if the tap that dips to 1.2 V at 2 ns
    (1.2 V peak to peak from the input's start), worst_lo the LO
    tap that stands 0.05 V over v_lo at 7 ns (the others 0.1 V under it), and qr_ma
    the two cells' currents in mA from 5 ns on, split equally between the p and n
    sides. Before 5 ns the cells draw EARLY_MA.
    """
    wave = {"time": TIME, "out_p": 1.5 + 0.17 * np.sin(ANGLE), "out_n": 1.5 - 0.17 * np.sin(ANGLE)}
    for nodes in bench.DEVICES.values():
        for node in nodes:
            wave.setdefault(node, np.full(len(TIME), 1.0))
    for tap in bench.IF_TAPS:
        wave[tap] = 2.2 + (0.3 if tap == worst_if else 0.2) * np.cos(ANGLE)
    wave[worst_if][TIME < 0.4e-9] = 0.2
    wave[early_if][np.abs(TIME - 2e-9) < 10e-12] = 1.2
    wave["xdut.v_lo"] = np.full(len(TIME), 2.0)
    for tap in bench.LO_TAPS:
        height = 0.25 if tap == worst_lo else 0.1
        wave[tap] = 2.0 + height * np.exp(-((TIME - 7e-9) / 20e-12) ** 2) - 0.2

    supply = {"time": TIME, "i_mix": np.full(len(TIME), -5e-3), "i_buf": np.full(len(TIME), -3e-3),
              "i_bias": np.full(len(TIME), -0.5e-3), "v_iref": np.full(len(TIME), 0.8)}
    cells = np.where(TIME[:, None] < 5e-9, EARLY_MA, qr_ma)
    back = np.full(len(TIME), 2.0)
    middle = back - cells[:, 0] / 2
    output = middle - cells[:, 1] / 2
    ripple = 0.5e-3 * np.sin(2 * ANGLE)
    for pair, milliamps in zip(bench.IF_SECTIONS, (back, middle, output)):
        for section in pair:
            supply[section] = milliamps * 1e-3 + ripple
    return wave, supply


def run_main(monkeypatch, capsys, argv, wave, supply):
    """The bench's main with every ngspice run replaced, and its figures by name."""
    monkeypatch.setattr(bench.spice, "corner", lambda: {"dir": Path("."), "vdd": 2.5})
    monkeypatch.setattr(bench, "choose_code", lambda where, f_in: (9, 1.5, {"S": 1.2, "P": 0.8, "f_filter": None,
                                                                          "third_return": [0.1j] * 16}))
    monkeypatch.setattr(bench, "resistor_noise", lambda where: 1.0)
    monkeypatch.setattr(bench, "noise_current", lambda where, code, f_out: (5e-11, {"vn": 1e-9, "zout": 50}))
    monkeypatch.setattr(bench.model, "delay_error_codes", lambda *args: (0, 0))
    monkeypatch.setattr(bench, "transient", lambda *args, **options: (wave, supply))
    assert bench.main(argv) == 0
    out = capsys.readouterr().out
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}
    return figures, out


@pytest.mark.parametrize("worst_if, early_if, worst_lo, qr_ma", [
    (MIXER + "ip2", MIXER + "in1", MIXER + "ln1", (1.2, 1.6)),
    (MIXER + "in1", MIXER + "ip2", MIXER + "lp2", (1.6, 1.2)),
])
def test_lock_stress_prints_the_tap_figures(monkeypatch, capsys, worst_if, early_if, worst_lo, qr_ma):
    wave, supply = stress_run(worst_if, early_if, worst_lo, qr_ma)
    figures, out = run_main(monkeypatch, capsys, ["lock", "--fin", "28e9", "--stress"], wave, supply)

    assert figures["if_tap_pp_mv"] == pytest.approx(1200, abs=0.1)
    assert "if_tap_pp worst: %s\n" % early_if in out
    assert "if_tap_pp over the last 6 ns: 600.0 mV at %s\n" % worst_if in out
    assert figures["lo_over_v_lo_mv"] == pytest.approx(50, abs=0.1)
    assert "lo_over_v_lo worst: %s at 7.000 ns\n" % worst_lo in out
    assert figures["qr_mean_ma"] == pytest.approx(1.6, abs=1e-3)
    assert "Q_R mean, last 3 ns: cell 1 %.3f mA, cell 2 %.3f mA\n" % qr_ma in out
    assert "Q_R mean, 1 to 2 ns after the input's start: cell 1 0.900 mA, cell 2 1.100 mA\n" in out
    assert figures["swing_fundamental_mv"] == pytest.approx(340, abs=0.1)
    assert "third_harmonic_mv" not in figures


@pytest.mark.parametrize("third_deg", [60.0, -60.0])
def test_divide_prints_the_third_harmonic(monkeypatch, capsys, third_deg):
    half = (0.15 * np.cos(ANGLE) + 0.03 * np.cos(3 * ANGLE + np.radians(third_deg))) / 2
    wave = {"time": TIME, "out_p": 1.5 + half, "out_n": 1.5 - half}
    supply = {"time": TIME, "i_mix": np.full(len(TIME), -5e-3)}
    figures, out = run_main(monkeypatch, capsys, ["divide", "--fin", "28e9"], wave, supply)
    assert figures["third_harmonic_mv"] == pytest.approx(30, abs=0.1)
    assert figures["third_phase_deg"] == pytest.approx(third_deg, abs=0.1)
    assert "qr_mean_ma" not in figures and "if_tap_pp_mv" not in figures


def transient_deck(monkeypatch, tmp_path, *args, **options):
    """The deck that bench.transient writes, stopped before ngspice runs."""
    decks = []

    def run(deck, name, folder):
        decks.append(deck)
        raise Stopped

    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench.spice, "preamble", lambda where: "* preamble")
    with pytest.raises(Stopped):
        bench.transient({"dir": tmp_path}, *args, **options)
    return decks[0]


def test_stress_deck_saves_every_section_current(monkeypatch, tmp_path):
    deck = transient_deck(monkeypatch, tmp_path, 9, 31e9, 0.0, STOP, 5e-11, "lock", stress=True)
    save = re.search(r"^save (.*)$", deck, re.M).group(1).split()
    supply = re.search(r"^wrdata lock_supply\.txt (.*)$", deck, re.M).group(1).split()
    expected = ["l.xdut.xmix.%s.l1#branch" % name for name in ("xlip0", "xlin0", "xlip1", "xlin1", "xlip2", "xlin2")]
    assert [name for name in supply if name.startswith("l.")] == expected
    assert set(expected) <= set(save)
    assert "(time-0.5n)/100p" in deck


def test_band_counts_a_third_that_crosses_zero_three_times(monkeypatch, capsys):
    # 28 GHz in at two levels: a clean half-rate wave at -5 dBm, and at 0 dBm a third harmonic of
    # half the fundamental with its crest on the fundamental's, which crosses zero six times a period
    def transient(where, code, f_in, level_dbm, stop, current, name, **options):
        third = 0.5 if level_dbm == 0 else 0.0
        v = 0.3 * (np.cos(ANGLE) + third * np.cos(3 * ANGLE))
        return {"time": TIME, "out_p": 1.5 + v / 2, "out_n": 1.5 - v / 2}, None

    monkeypatch.setattr(bench.spice, "corner", lambda: {"dir": Path("."), "vdd": 2.5})
    monkeypatch.setattr(bench, "choose_code", lambda where, f_in: (0, -5.0, {"S": 1.2, "P": 0.8,
                                                                          "third_return": [0.1j] * 16}))
    monkeypatch.setattr(bench, "noise_current", lambda where, code, f_out: (5e-11, {}))
    monkeypatch.setattr(bench, "transient", transient)
    assert bench.main(["band", "--fin", "28e9", "--fstop", "28e9", "--levels=-5,0"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^points = 2$", out, re.M)
    assert re.search(r"^unlocked = 1$", out, re.M)
    assert re.search(r"28.00 GHz, \+0 dBm, code 0: no lock.*6.00 crossings a period", out)
    assert re.search(r"28.00 GHz, -5 dBm, code 0: locked.*2.00 crossings a period", out)


@pytest.mark.parametrize("max_step, tran", [(1e-12, "tran 1p 1.2e-08 0 1e-12"),
                                            (0.25e-12, "tran 2.5e-13 1.2e-08 0 2.5e-13")])
def test_transient_writes_its_record_at_a_finer_largest_step(monkeypatch, tmp_path, max_step, tran):
    deck = transient_deck(monkeypatch, tmp_path, 0, 30.5e9, -5.0, 12e-9, 5e-11, "band", max_step=max_step)
    assert re.search(r"^%s$" % re.escape(tran), deck, re.M)


def test_band_refuses_a_largest_step_over_1_ps(monkeypatch):
    monkeypatch.setattr(bench.spice, "corner", lambda: {"dir": Path("."), "vdd": 2.5})
    with pytest.raises(SystemExit):
        bench.main(["band", "--fin", "30.5e9", "--fstop", "30.5e9", "--max-step", "2e-12"])
