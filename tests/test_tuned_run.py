# =============================================================================
# test_tuned_run.py  Tests of the tuned two-run bench
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import tuned_run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# -----------------------------------------------------------------------------
# Code
# -----------------------------------------------------------------------------

def test_code_is_read_from_its_line():
    assert tuned_run.tuned_code("bit0 = 1.8\ncode = 5\nresidual_pct = 1.2\n") == 5


def test_code_missing_or_twice_fails():
    with pytest.raises(tuned_run.RunError):
        tuned_run.tuned_code("residual_pct = 1.2\n")
    with pytest.raises(tuned_run.RunError):
        tuned_run.tuned_code("code = 5\ncode = 6\n")


def test_code_out_of_range_or_fractional_fails():
    with pytest.raises(tuned_run.RunError):
        tuned_run.tuned_code("code = 8\n")
    with pytest.raises(tuned_run.RunError):
        tuned_run.tuned_code("code = 2.5\n")


# -----------------------------------------------------------------------------
# Deck assembly
# -----------------------------------------------------------------------------

def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_includes_are_inlined_and_root_set(tmp_path):
    write(tmp_path, "benches/top.sp", "* top\n.include benches/part.sp\nX1 a b part\n")
    write(tmp_path, "benches/part.sp", ".model m d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n")
    text = tuned_run.inline("benches/top.sp", str(tmp_path))
    assert ".include" not in text
    assert f"{tmp_path}/build/x.vvp" in text
    assert text.index("d_cosim") < text.index("X1 a b part")


def test_missing_include_fails(tmp_path):
    write(tmp_path, "benches/top.sp", "* top\n.include benches/absent.sp\n")
    with pytest.raises(tuned_run.RunError):
        tuned_run.inline("benches/top.sp", str(tmp_path))


def test_only_the_kit_cells_used_are_taken():
    kit = os.path.join(CASES, "kit_cells.spice")
    text = tuned_run.kit_subcircuits(kit, "X1 a 0 0 vdd vdd b sky130_fd_sc_hd__inv_1\n")
    assert ".subckt sky130_fd_sc_hd__inv_1" in text
    assert text.count(".subckt") == 1
    assert text.rstrip().endswith(".ends")


def test_an_unknown_kit_cell_fails():
    kit = os.path.join(CASES, "kit_cells.spice")
    with pytest.raises(tuned_run.RunError):
        tuned_run.kit_subcircuits(kit, "X1 a b sky130_fd_sc_hd__nothing_1\n")


def test_composed_deck_order(tmp_path):
    write(tmp_path, "benches/top.sp", "* top deck\nX1 a 0 0 vdd vdd b sky130_fd_sc_hd__inv_1\n.end\n")
    kit = os.path.join(CASES, "kit_cells.spice")
    text = tuned_run.compose("benches/top.sp", str(tmp_path), "/h.spice", "/n.spice", kit, {"code": 6})
    lines = text.splitlines()
    assert lines[0] == "* top deck"
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert text.index(".subckt sky130_fd_sc_hd__inv_1") < text.index(".param code=6") < text.index("X1 a")


# -----------------------------------------------------------------------------
# Corner
# -----------------------------------------------------------------------------

def test_a_corner_without_its_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(tuned_run.RunError, match="SIGNOFF_NETLIST"):
        tuned_run.Corner()


def test_a_corner_writes_its_start_up_file(tmp_path, monkeypatch):
    for name, value in (("DIR", tmp_path), ("HEADER", "h"), ("NETLIST", "n")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    tuned_run.Corner()
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()
