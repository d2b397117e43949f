from pathlib import Path

import klayout.db as db
import pytest

import licon15

CASES = Path(__file__).parent / "cases"


def cell(path, npc_sides, extra=()):
    """A poly strip with one 0.17 um licon on it at (1, 1); npc_sides is the npc's margin round
    the licon (left, bottom, right, top) in um, or None for no npc. extra adds (layer, box) shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("unit")
    shapes = [(licon15.POLY, (0.5, 0.7, 1.5, 1.3)), (licon15.LICON, (0.915, 0.915, 1.085, 1.085))]
    if npc_sides is not None:
        left, bottom, right, top_side = npc_sides
        shapes.append((licon15.NPC, (0.915 - left, 0.915 - bottom, 1.085 + right, 1.085 + top_side)))
    for layer, box in [*shapes, *extra]:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


# KNOWN ANSWERS

def test_enclosure_of_exactly_0p1_passes(tmp_path):
    assert licon15.violations(cell(tmp_path / "a.gds", (0.1, 0.1, 0.1, 0.1))) == ("unit", [])


def test_enclosure_of_0p095_on_one_side_fails_there(tmp_path):
    name, found = licon15.violations(cell(tmp_path / "a.gds", (0.1, 0.095, 0.1, 0.1)))
    assert len(found) == 1
    assert found[0].y == pytest.approx(0.8675, abs=0.01)       # the bottom edge, not the top


def test_short_top_is_found_at_the_top(tmp_path):
    name, found = licon15.violations(cell(tmp_path / "a.gds", (0.1, 0.1, 0.1, 0.05)))
    assert len(found) == 1
    assert found[0].y == pytest.approx(1.11, abs=0.01)


def test_each_short_side_counts(tmp_path):
    # npc 0.015 um below the licon and 0.115 um above it
    assert len(licon15.violations(cell(tmp_path / "a.gds", (0.2, 0.015, 0.2, 0.115)))[1]) == 1
    assert len(licon15.violations(cell(tmp_path / "b.gds", (0.05, 0.05, 0.05, 0.05)))[1]) == 4


def test_poly_licon_without_npc_fails(tmp_path):
    assert len(licon15.violations(cell(tmp_path / "a.gds", None))[1]) == 1


def test_licon_on_diffusion_needs_no_npc(tmp_path):
    extra = [(licon15.LICON, (3.0, 3.0, 3.17, 3.17)), ((65, 20), (2.8, 2.8, 3.4, 3.4))]
    assert licon15.violations(cell(tmp_path / "a.gds", (0.1, 0.1, 0.1, 0.1), extra))[1] == []


def test_main_names_the_cell_and_fails(tmp_path, capsys):
    good = cell(tmp_path / "good.gds", (0.1, 0.1, 0.1, 0.1))
    bad = cell(tmp_path / "bad.gds", (0.1, 0.05, 0.1, 0.1))
    assert licon15.main([bad, good]) == 1
    assert licon15.main([good, bad]) == 1
    out = capsys.readouterr().out
    assert "FAIL unit/licon.15: 1 places" in out and "PASS unit/licon.15" in out
    assert licon15.main([good]) == 0


# INPUTS IT CANNOT CHECK

def test_missing_file_fails(tmp_path, capsys):
    assert licon15.main([str(tmp_path / "absent.gds")]) == 1
    assert "cannot check" in capsys.readouterr().out


def test_garbled_file_fails(capsys):
    assert licon15.main([str(CASES / "garbled.dat")]) == 1
    assert "cannot check" in capsys.readouterr().out


def test_cell_without_poly_licon_fails(tmp_path, capsys):
    layout = db.Layout()
    top = layout.create_cell("empty")
    top.shapes(layout.layer(*licon15.POLY)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "empty.gds"))
    assert licon15.main([str(tmp_path / "empty.gds")]) == 1
    assert "no licon over poly" in capsys.readouterr().out


def test_no_file_given_fails():
    assert licon15.main([]) == 2
