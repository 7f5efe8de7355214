# Running the measurement scripts from the tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_program(path, *arguments, environment=None, cwd=None, timeout=60):
    """Run a Python script of the project as sign-off would, outside its variables, and echo it."""
    command = [sys.executable, str(path), *map(str, arguments)]
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment or {})
    print("$", " ".join(command[1:]))
    result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, env=env,
                            cwd=cwd or ROOT)
    print(result.stdout + result.stderr, end="")
    return result


def run_script(name, *arguments, environment=None, cwd=None):
    """Run measure/NAME.py as the sign-off post command would, and echo it."""
    return run_program(ROOT / "measure" / name, *arguments, environment=environment, cwd=cwd)


def icarus(folder, sources, defines=()):
    """Compile SystemVerilog sources in Icarus and run them, and echo both."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    program = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), *defines, *map(str, sources)]
    print("$", " ".join(command))
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=60)
    print(compiled.stdout + compiled.stderr, end="")
    if compiled.returncode != 0:
        return compiled
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                            timeout=60)
    print(result.stdout + result.stderr, end="")
    return result


def figures(result):
    """Parse 'name = number' lines, refusing anything else on stdout."""
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals, f"unparsed output line {line!r}"
        values[name] = float(number)
    return values


def assert_failed(result):
    assert result.returncode != 0, "the script passed on bad input"
    assert result.stdout == "", "the script printed a figure on failure"
    assert "error" in result.stderr
