# =============================================================================
# test_antenna_fault.py  A dropped antenna diode must fail make antenna
# =============================================================================

import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCH = os.path.join(ROOT, "tests", "faults", "antenna_sleep_diode.patch")


def test_dropped_diode_fails_the_antenna_check(tmp_path):
    # layout build and check only, in a copy with a build folder of its own
    shutil.copy(os.path.join(ROOT, "Makefile"), tmp_path)
    for folder in ("layout", "scripts"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["git", "apply", PATCH], cwd=tmp_path, check=True)
    assert "{antenna_diode XDbias_en bias_en vss}" not in (tmp_path / "layout" / "core.tcl").read_text()

    # a make of its own, whatever make runs the tests
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES")}
    result = subprocess.run(["make", "layout", "antenna"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=1800)
    assert result.returncode != 0
    assert (tmp_path / "build" / "antenna" / "core" / "antenna.log").is_file()
    lines = result.stdout.splitlines()
    assert any(line.startswith("antenna: ") and ": XMs2 on metal3, ratio " in line for line in lines), \
        result.stdout + result.stderr
    summaries = [line for line in lines if line.startswith("antenna summary: ")]
    assert len(summaries) == 1 and summaries[0].endswith("FAIL")
