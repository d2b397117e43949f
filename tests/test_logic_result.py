from pathlib import Path

import pytest

import logic_result

CASES = Path(__file__).parent / "cases"


# KNOWN ANSWERS

def test_passing_bench_gives_zero():
    assert logic_result.read((CASES / "logic_pass.log").read_text(), "logic.failures") == 0


def test_failing_bench_gives_its_count():
    assert logic_result.read((CASES / "logic_fail.log").read_text(), "logic.failures") == 1047


def test_main_prints_the_figure_without_the_bench_name(capsys):
    assert logic_result.main(["logic.failures", str(CASES / "logic_fail.log")]) == 0
    assert capsys.readouterr().out == "failures = 1047\n"


# BROKEN LOGS

def test_garbled_count_fails():
    with pytest.raises(logic_result.ResultError, match="whole count"):
        logic_result.read((CASES / "logic_garbled.log").read_text(), "logic.unknowns")


def test_crash_fails_even_without_the_figure():
    with pytest.raises(logic_result.ResultError, match="FATAL"):
        logic_result.read((CASES / "logic_crash.log").read_text(), "logic.unknowns")


def test_missing_figure_fails():
    with pytest.raises(logic_result.ResultError, match="no line gives logic.unknowns"):
        logic_result.read((CASES / "logic_pass.log").read_text(), "logic.unknowns")


def test_repeated_figure_fails():
    text = "logic.failures = 0\nlogic.failures = 0\ncunis_cal_tb PASS\n"
    with pytest.raises(logic_result.ResultError, match="2 lines"):
        logic_result.read(text, "logic.failures")


def test_verdict_must_agree_with_the_count():
    with pytest.raises(logic_result.ResultError, match="under the verdict PASS"):
        logic_result.read("logic.failures = 3\ncunis_cal_tb PASS\n", "logic.failures")
    with pytest.raises(logic_result.ResultError, match="under the verdict FAIL"):
        logic_result.read("logic.failures = 0\ncunis_cal_tb FAIL\n", "logic.failures")


def test_log_cut_before_the_verdict_fails():
    with pytest.raises(logic_result.ResultError, match="not with PASS or FAIL"):
        logic_result.read("logic.failures = 0\ncase trim_load 9 runs\n", "logic.failures")


def test_empty_or_absent_log_fails(tmp_path, capsys):
    empty = tmp_path / "empty.log"
    empty.write_text("")
    assert logic_result.main(["logic.failures", str(empty)]) == 1
    assert logic_result.main(["logic.failures", str(tmp_path / "absent.log")]) == 1
    assert capsys.readouterr().out == ""
