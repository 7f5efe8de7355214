# March bench tests

import shutil

import pytest

from commands import ROOT, run_program
from conftest import CASES


def run_march(case_file, folder):
    """Run bench/march.py on one case list, in its own run folder."""
    for tool in ("iverilog", "vvp", "yosys"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    return run_program(ROOT / "bench" / "march.py", "--cases", CASES / case_file,
                       environment={"SIGNOFF_DIR": str(folder)}, timeout=None)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name] = int(number)
    return values


# judged cases
def test_default_cases_pass(tmp_path):
    result = run_march("march_faults.txt", tmp_path)
    assert result.returncode == 0
    values = figures(result)
    assert values["failures"] == 0
    assert values["unknown_outputs"] == 0
    assert values["cycles"] == 160
    assert values["injected"] == values["detected"] + values["listed_misses"]


@pytest.mark.parametrize("case_file", ["march_wrong_address.txt", "march_false_miss.txt",
                                       "march_masked_detect.txt"])
def test_wrong_expectation_counts_one_failure(case_file, tmp_path):
    result = run_march(case_file, tmp_path)
    assert result.returncode == 0
    values = figures(result)
    assert values["failures"] == 1
    assert values["injected"] == 1


# broken case lists
@pytest.mark.parametrize("case_file", ["march_garbled.txt", "march_unknown_kind.txt",
                                       "no_such_list.txt"])
def test_bad_case_list_fails(case_file, tmp_path):
    result = run_march(case_file, tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "error" in result.stderr
