# =============================================================================
# test_logic_run.py  Tests of the sequencer bench runner
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import logic_run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def without(text, fragment):
    return "".join(line for line in text.splitlines(keepends=True) if fragment not in line)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def test_passing_bench_reads_zero():
    assert logic_run.read_failures(case("logic_bench_passed.log")) == (0, [])


def test_failed_checks_are_counted_and_listed():
    count, listed = logic_run.read_failures(case("logic_bench_failed.log"))
    assert count == 3
    assert listed[1] == "rc 2.0000, wake from reset, en falls at ready: gated clock gives 403 edges up to ready, gave 402"


def test_bench_without_its_figure_or_finish_fails():
    text = case("logic_bench_passed.log")
    for fragment in ("failures =", "$finish", "logic bench:"):
        with pytest.raises(logic_run.RunError):
            logic_run.read_failures(without(text, fragment))
    with pytest.raises(logic_run.RunError):
        logic_run.read_failures("")


def test_bench_count_must_match_its_list():
    text = case("logic_bench_failed.log")
    with pytest.raises(logic_run.RunError):
        logic_run.read_failures(text.replace("failures = 3", "failures = 2"))
    with pytest.raises(logic_run.RunError):
        logic_run.read_failures(text.replace("failures = 3", "failures = 3\nfailures = 3"))


def test_garbled_or_empty_bench_fails():
    text = case("logic_bench_passed.log")
    with pytest.raises(logic_run.RunError):
        logic_run.read_failures("WARNING: something\n" + text)
    with pytest.raises(logic_run.RunError):
        logic_run.read_failures(text.replace("8510 checks", "0 checks"))
    with pytest.raises(logic_run.RunError):
        logic_run.read_failures("failed: code = 2\n" + text.replace("failures = 0", "failures = 1"))


# -----------------------------------------------------------------------------
# Reset test
# -----------------------------------------------------------------------------

def test_clean_reset_reads_zero():
    assert logic_run.read_unknowns(case("logic_reset_passed.log")) == (0, [])


def test_unknowns_are_summed_over_outputs():
    count, listed = logic_run.read_unknowns(case("logic_reset_unknown.log"))
    assert count == 42
    assert listed == ["hold in 38 samples", "code[1] in 4 samples"]


def test_reset_count_must_match_its_list():
    with pytest.raises(logic_run.RunError):
        logic_run.read_unknowns(case("logic_reset_unknown.log").replace("unknowns = 42", "unknowns = 0"))


def test_reset_without_its_figure_or_a_wake_fails():
    text = case("logic_reset_passed.log")
    for fragment in ("unknowns =", "$finish", "reset test:"):
        with pytest.raises(logic_run.RunError):
            logic_run.read_unknowns(without(text, fragment))
    with pytest.raises(logic_run.RunError):
        logic_run.read_unknowns(text.replace("ready rose 2 times", "ready rose 0 times"))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def test_source_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; wire a = ; endmodule\n")
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), logic_run.KIT_VERILOG)
    with pytest.raises(logic_run.RunError, match="iverilog failed"):
        logic_run.simulate("broken", "broken", [str(broken)], kit, str(tmp_path))


def test_missing_model_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(os.path.join(os.path.dirname(__file__), ".."))
    assert logic_run.main(["--model", str(tmp_path / "absent.sv")]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_run_folder_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_run.main([]) == 1
