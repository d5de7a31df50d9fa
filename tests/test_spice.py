import pytest

from slate import spice

EXTRACTED = """* slate_trim_bank, extracted by Magic
.subckt slate_trim_bank f_p f_n trim0 trim1 trim2 trim3 gnd
.ends slate_trim_bank
"""
SCHEMATIC = """* SLATE filter trim bank
.subckt slate_trim_bank f_p f_n trim0 trim1 trim2 trim3 gnd
.ends slate_trim_bank
"""
MIXER = """* slate_mixer_cell, extracted by Magic
.subckt slate_mixer_cell rf lo_p lo_n if_p if_n gnd
.ends slate_mixer_cell
"""


@pytest.fixture
def folders(tmp_path, monkeypatch):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    monkeypatch.setattr(spice, "EXTRACTED", extracted)
    monkeypatch.setattr(spice, "_views_printed", set())
    return tmp_path, extracted


def where(folder, netlist):
    path = folder / "netlist.spice"
    path.write_text(netlist)
    header = folder / "header.spice"
    header.write_text("* header\n")
    return {"header": str(header), "netlist": str(path)}


def test_own_cell_from_signoff_and_the_other_from_build(folders, capsys):
    folder, extracted = folders
    (extracted / "slate_mixer_cell.spice").write_text(MIXER)
    deck = spice.preamble(where(folder, EXTRACTED))
    out = capsys.readouterr().out
    assert "view slate_trim_bank: extracted (%s)" % (folder / "netlist.spice") in out
    assert "view slate_mixer_cell: extracted (%s)" % (extracted / "slate_mixer_cell.spice") in out
    assert ".include %s" % (extracted / "slate_mixer_cell.spice") in deck
    assert "circuits/slate_mixer_cell.sp" not in deck
    assert "circuits/slate_trim_bank.sp" not in deck
    assert "circuits/slate_buffer.sp" in deck


def test_schematic_own_cell_is_reported(folders, capsys):
    folder, extracted = folders
    (extracted / "slate_mixer_cell.spice").write_text(MIXER)
    spice.preamble(where(folder, SCHEMATIC))
    assert "view slate_trim_bank: schematic" in capsys.readouterr().out


def test_missing_extraction_fails(folders):
    folder, _ = folders
    with pytest.raises(spice.SimulationError, match="no extracted slate_mixer_cell"):
        spice.preamble(where(folder, EXTRACTED))


def test_extraction_of_another_cell_fails(folders):
    folder, extracted = folders
    (extracted / "slate_mixer_cell.spice").write_text(EXTRACTED)
    with pytest.raises(spice.SimulationError, match="holds no subcircuit slate_mixer_cell"):
        spice.preamble(where(folder, EXTRACTED))
