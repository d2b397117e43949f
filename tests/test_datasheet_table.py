import pytest

import datasheet_table
from datasheet_table import TableError

HEADER = "row,where,value,unit,netlist\n"


def _write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_extremes_in_either_order(tmp_path, order):
    values = {"ss_hot": "1.4968", "ff_cold": "1.4989"}
    text = HEADER + "".join(f"dc_gain,{where},{values[where]},,schematic\n" for where in order)
    text += "dc_gain,tt,1.4988,,schematic\n"
    least, typical, greatest = datasheet_table.summary(datasheet_table.read_values(_write(tmp_path, text))["dc_gain"])
    assert (least[0], least[1]) == ("ss_hot", 1.4968)
    assert (greatest[0], greatest[1]) == ("ff_cold", 1.4989)
    assert typical == 1.4988


def test_typical_is_tt_alone(tmp_path):
    text = HEADER + "offset_mismatch,tt s3,0.62,mV,schematic\noffset_mismatch,tt s1,0.1,mV,schematic\n"
    least, typical, greatest = datasheet_table.summary(datasheet_table.read_values(_write(tmp_path, text))["offset_mismatch"])
    assert typical is None and least[1] == 0.1 and greatest[1] == 0.62


def test_table_names_the_run_for_a_missing_row(tmp_path):
    text = datasheet_table.table(datasheet_table.read_values(_write(tmp_path, HEADER + "dc_gain,tt,1.5,,schematic\n")), "ci-1")
    assert "not in ci-1" in text and "| 1.5000 (tt) | 1.5000 | 1.5000 (tt) |" in text
    assert text.count("analog blocks extracted, kit buffers from the kit's netlists") == 1
    assert text.startswith("Figures from the sign-off run ci-1.\n")


def test_each_row_keeps_its_own_digits(tmp_path):
    text = HEADER + "dc_gain,tt,1.49787,,schematic\nsupply_current,tt,336.77,uA,schematic\noffset,ff_cold,0.21623,mV,schematic\n"
    table = datasheet_table.table(datasheet_table.read_values(_write(tmp_path, text)), "ci-1")
    assert "| 1.4979 (tt) | 1.4979 | 1.4979 (tt) |" in table
    assert "| 337 (tt) | 337 | 337 (tt) |" in table
    assert "| 0.22 (ff_cold) |  | 0.22 (ff_cold) |" in table


@pytest.mark.parametrize("text", ["", "row,where\n", HEADER + "dc_gain,tt,one,,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(TableError):
        datasheet_table.read_values(_write(tmp_path, text))


def test_section_between_markers_is_replaced():
    page = "intro\n<!-- BEGIN electrical -->\nold\n<!-- END electrical -->\nafter\n"
    assert datasheet_table.replace_section(page, "electrical", "| new |\n") == \
        "intro\n<!-- BEGIN electrical -->\n| new |\n<!-- END electrical -->\nafter\n"


@pytest.mark.parametrize("page", ["no markers\n", "<!-- END electrical -->\n<!-- BEGIN electrical -->\n",
                                  "<!-- BEGIN electrical -->\n<!-- BEGIN electrical -->\n<!-- END electrical -->\n"])
def test_missing_or_misplaced_markers_fail(page):
    with pytest.raises(TableError):
        datasheet_table.replace_section(page, "electrical", "| new |\n")
