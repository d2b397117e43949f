import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests/faults/sync_one_stage.patch"
SHORT_CASE = "reset shorter than a period"


def case_failures(log):
    found = dict(re.findall(r"^case (.+?)\s+\d+ runs, (\d+) failures", log, re.MULTILINE))
    return {name.strip(): int(count) for name, count in found.items()}


def run_bench(tree, out):
    result = subprocess.run(["bash", "tb/run.sh"], cwd=tree, env={**os.environ, "SIGNOFF_DIR": str(out)},
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return result.stdout, (out / "cunis_cal_tb.log").read_text()


@pytest.fixture(scope="module")
def one_stage(tmp_path_factory):
    tree = tmp_path_factory.mktemp("sync_one_stage")
    for folder in ("rtl", "tb", "model", "tools"):
        shutil.copytree(ROOT / folder, tree / folder)
    subprocess.run(["git", "apply", str(PATCH)], cwd=tree, check=True)
    return run_bench(tree, tree / "out")


def test_the_patch_reaches_the_synchroniser():
    text = PATCH.read_text()
    assert text.startswith("Deliberate test bug")
    assert "+    rst_meta <= rst_n;" in text


def test_one_stage_synchroniser_fails_the_logic_bench(one_stage):
    figures, log = one_stage
    count = int(re.search(r"^failures = (\d+)$", figures, re.MULTILINE).group(1))
    assert count > 0
    assert "cunis_cal_tb FAIL" in log


def test_only_the_short_reset_catches_it(one_stage):
    _, log = one_stage
    failures = case_failures(log)
    assert failures[SHORT_CASE] > 0
    assert all(count == 0 for name, count in failures.items() if name != SHORT_CASE), failures


def test_case_counts_are_read():
    log = "case release offsets                 8 runs, 0 failures\ncase reset shorter than a period    10 runs, 4 failures\n"
    assert case_failures(log) == {"release offsets": 0, SHORT_CASE: 4}
