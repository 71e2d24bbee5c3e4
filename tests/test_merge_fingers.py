# =============================================================================
# test_merge_fingers.py  Tests of the extracted finger merge
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCHEMATIC = os.path.join(CASES, "merge_schematic.sp")
EXTRACTED = os.path.join(CASES, "merge_extracted.spice")


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X") and "fet" in line:
            name, *rest = line.split()
            found[name] = rest
    return found


def parameters(fields):
    return {key: float(value) for key, value in (field.split("=") for field in fields if "=" in field)}


def test_schematic_is_flattened_with_extraction_names():
    found = merge_fingers.schematic_devices(SCHEMATIC, "top")
    names = {device[0]: device for device in found}
    assert set(names) == {"xhalf_xpair", "xcopy1", "xcopy2"}
    assert names["xhalf_xpair"][2:6] == ("in", "mid", "xhalf_inner", "vss")
    assert names["xhalf_xpair"][-1] == 3


def test_fingers_become_one_device_with_summed_junctions():
    merged = devices(merge_fingers.merge(SCHEMATIC, "top", EXTRACTED))
    pair = merged["Xxhalf_xpair"]
    assert pair[:5] == ["in", "mid", "xhalf_inner", "vss", "sky130_fd_pr__nfet_01v8"]
    values = parameters(pair)
    assert values["w"] == pytest.approx(6)
    assert values["nf"] == 3
    assert values["ad"] == pytest.approx(0.8)
    assert values["pd"] == pytest.approx(8)


def test_separate_schematic_copies_stay_separate():
    merged = devices(merge_fingers.merge(SCHEMATIC, "top", EXTRACTED))
    assert parameters(merged["Xxcopy1"])["nf"] == 1
    assert parameters(merged["Xxcopy2"])["nf"] == 1
    assert parameters(merged["Xxcopy2"])["w"] == pytest.approx(2)


def test_dummies_and_other_elements_are_kept():
    text = merge_fingers.merge(SCHEMATIC, "top", EXTRACTED)
    assert "X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8" in text
    assert "X6 in out sky130_fd_pr__cap_mim_m3_1" in text
    assert "Cw0 in out 1.5e-15" in text
    assert text.splitlines()[1] == ".subckt top in out mid vdd vss"
    assert text.rstrip().endswith(".ends top")


def test_a_missing_finger_fails(tmp_path):
    short = tmp_path / "short.spice"
    short.write_text("".join(line for line in open(EXTRACTED) if not line.startswith("X2 ")))
    with pytest.raises(merge_fingers.MergeError, match="3 fingers"):
        merge_fingers.merge(SCHEMATIC, "top", str(short))


def test_a_wrong_cell_or_file_fails(tmp_path):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(SCHEMATIC, "nothing", EXTRACTED)
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(SCHEMATIC, "top", str(tmp_path / "absent.spice"))
