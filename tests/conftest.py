# Shared fixtures for the measurement tests

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def rc_step(tmp_path_factory):
    """Run the RC step deck once and hand back its run folder."""
    folder = tmp_path_factory.mktemp("rc_step")
    shutil.copy(CASES / "rc_step.sp", folder)

    # Fail rather than skip without ngspice, because a check that can't run is no pass
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    print(f"\nrunning ngspice -b rc_step.sp in {folder}")
    result = subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("rc_step.raw", "rc_step_ascii.raw"):
        assert (folder / name).is_file(), f"ngspice wrote no {name}\n{result.stdout}"
    return folder
