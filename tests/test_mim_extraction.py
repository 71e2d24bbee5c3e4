# =============================================================================
# test_mim_extraction.py  Tests of the lone MIM extraction check
# =============================================================================

import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import mim_extraction  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
KNOWN = "C0 c1_40_40# m3_0_0# 13.6268f"
ROW = ("core_mim_extraction   tool: the kit's 12.1 by 12.1 um cell extracted alone shows 13.63 fF "
       "between its plates beside the device\n")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# -----------------------------------------------------------------------------
# Extracted netlist
# -----------------------------------------------------------------------------

def test_known_netlist():
    extraction = mim_extraction.parse(case("mim_extracted.spice"))
    assert extraction.top == "c1_40_40#"
    assert extraction.bottom == "m3_0_0#"
    assert extraction.farad == pytest.approx(13.6268e-15, rel=1e-6)


def test_capacitor_in_either_order():
    text = case("mim_extracted.spice").replace(KNOWN, "C0 m3_0_0# c1_40_40# 0.0136268p")
    assert mim_extraction.parse(text).farad == pytest.approx(13.6268e-15, rel=1e-6)


@pytest.mark.parametrize("old, new", [
    (KNOWN + "\n", ""),
    ("X0 c1_40_40# m3_0_0# sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1\n", ""),
    ("X0 c1_40_40# m3_0_0#", "X0 c1_40_40# c1_40_40#"),
    ("l=12.1 w=12.1", "l=6.1 w=12.1"),
    ("13.6268f", "13.6268q"),
    ("13.6268f", "0"),
    (KNOWN, "C0 c1_40_40# m3_0_0#"),
    (KNOWN, "R0 c1_40_40# m3_0_0# 13.6268"),
    ("sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1", "sky130_fd_pr__cap_mim_m3_1 l=12.1"),
    (".ends\n", ""),
])
def test_unreadable_netlist_fails(old, new):
    text = case("mim_extracted.spice")
    assert old in text
    with pytest.raises(mim_extraction.ExtractionError):
        mim_extraction.parse(text.replace(old, new))


# -----------------------------------------------------------------------------
# Pending row
# -----------------------------------------------------------------------------

def test_project_row_gives_its_figure():
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        assert mim_extraction.pending_figure(handle.read()) == pytest.approx(13.63e-15)


@pytest.mark.parametrize("text", [
    "core_antenna   tool: an own check stands in\n",
    ROW.replace("13.63 fF", "13.63fF"),
    ROW.replace("tool: ", ""),
    ROW + ROW,
    ROW.replace("plates beside", "plates, and alone shows 14.1 fF between its plates beside"),
    "core_mim_extraction\n",
])
def test_missing_row_or_figure_fails(text):
    with pytest.raises(mim_extraction.ExtractionError):
        mim_extraction.pending_figure(text)


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------

def stub(tmp_path, body):
    """A stand-in for Magic that runs the given shell lines in the work folder."""
    path = tmp_path / "magic"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def extracting(tmp_path, femtofarad):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(case("mim_extracted.spice").replace("13.6268f", f"{femtofarad}f"))
    return stub(tmp_path, f"cp {netlist} mim.spice\necho 'mim extraction finished.'")


def run(tmp_path, magic, row=ROW, timeout=60):
    (tmp_path / "rc").write_text("")
    (tmp_path / "mim.tcl").write_text("")
    (tmp_path / "pending").write_text(row)
    return mim_extraction.main(["--rcfile", str(tmp_path / "rc"), "--script", str(tmp_path / "mim.tcl"),
                                "--pending", str(tmp_path / "pending"), "--work", str(tmp_path / "work"),
                                "--magic", magic, "--timeout", str(timeout)])


@pytest.mark.parametrize("femtofarad, status", [(13.63, 0), (14.9, 0), (12.4, 0), (15.2, 1), (12.2, 1)])
def test_figure_within_ten_percent(tmp_path, capsys, femtofarad, status):
    assert run(tmp_path, extracting(tmp_path, femtofarad)) == status
    line = capsys.readouterr().out.splitlines()[-1]
    assert line.startswith(f"mim extraction: {femtofarad:.2f} fF between the plates")
    assert line.endswith("PASS" if status == 0 else "FAIL")


def test_missing_row_fails_before_magic(tmp_path, capsys):
    assert run(tmp_path, str(tmp_path / "no_magic"), row="core_antenna   tool: an own check\n") == 1
    assert "pending rows core_mim_extraction" in capsys.readouterr().err


@pytest.mark.parametrize("body", [
    "echo 'mim extraction finished.'",
    f"cp {os.path.join(CASES, 'mim_extracted.spice')} mim.spice",
    f"cp {os.path.join(CASES, 'mim_extracted.spice')} mim.spice\necho 'mim extraction finished.'\nexit 2",
    f"cp {os.path.join(CASES, 'mim_extracted.spice')} mim.spice\n"
    "echo 'Error: No import routine'\necho 'mim extraction finished.'",
    "exec sleep 5",
])
def test_failed_magic_run_fails(tmp_path, capsys, body):
    assert run(tmp_path, stub(tmp_path, body), timeout=1) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "mim extraction: not judged, FAIL"


def test_missing_magic_fails(tmp_path, capsys):
    assert run(tmp_path, str(tmp_path / "no_magic")) == 1
    assert "no " in capsys.readouterr().err
