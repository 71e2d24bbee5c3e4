# =============================================================================
# test_op_table.py  Tests of the operating-point record
# =============================================================================

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import op_table  # noqa: E402

LOG = os.path.join(os.path.dirname(__file__), "cases", "op_log.txt")


def test_nodes_and_regions_from_a_log():
    nodes, rows = op_table.parse(LOG)
    assert nodes == {"v(in)": 0.787, "v(out1)": 0.927}
    regions = {name: op_table.region(values) for name, _, values in rows}
    assert regions == {"xcsa.xinput": "sat", "xcsa.xsink": "lin", "xcsa.xclamp": "off"}


def test_weak_inversion_is_told_apart():
    values = {"id": 2e-9, "vgs": 0.3, "vds": 0.14, "vth": 0.5, "vdsat": 0.05}
    assert op_table.region(values) == "weak"
    assert op_table.region(dict(values, vds=0.005)) == "weak lin"


def test_incomplete_table_fails(tmp_path):
    broken = tmp_path / "broken.log"
    broken.write_text("".join(line for line in open(LOG) if "vdsat" not in line))
    with pytest.raises(op_table.RecordError):
        op_table.parse(str(broken))


def test_missing_log_fails(tmp_path, capsys):
    os.makedirs(tmp_path / "tt")
    shutil.copy(LOG, tmp_path / "tt" / "csa.log")
    assert op_table.main([str(tmp_path), "tt", "csa"]) == 0
    assert "xcsa.xinput" in capsys.readouterr().out
    assert op_table.main([str(tmp_path), "tt ss_cold", "csa"]) == 1
