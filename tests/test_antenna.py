# =============================================================================
# test_antenna.py  Tests of the antenna check's report reader and runner
# =============================================================================

import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import antenna  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def swapped(text):
    """The report with its two violation blocks in the other order."""
    lines = text.splitlines(keepends=True)
    first = next(index for index, line in enumerate(lines) if line.startswith("Cell: "))
    return "".join(lines[:first] + lines[first + 5:first + 10] + lines[first:first + 5] + lines[first + 10:])


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def test_known_report():
    violations = antenna.parse(case("antenna_two.log"), "core")
    assert violations == [
        antenna.Violation("XSi0", "metal4", 689.372, 400.0),
        antenna.Violation("XMs2", "metal3", 11954.9, 400.0),
    ]


@pytest.mark.parametrize("text", [case("antenna_two.log"), swapped(case("antenna_two.log"))])
def test_worst_in_either_order(text):
    violations = antenna.parse(text, "core")
    assert len(violations) == 2
    assert antenna.worst(violations) == antenna.Violation("XMs2", "metal3", 11954.9, 400.0)


def test_clean_report():
    assert antenna.parse(case("antenna_clean.log"), "core") == []
    assert antenna.worst([]) is None


@pytest.mark.parametrize("name", ["antenna_truncated.log", "antenna_garbled.log", "antenna_no_cell.log"])
def test_unreadable_report_fails(name):
    with pytest.raises(antenna.AntennaError):
        antenna.parse(case(name), "core")


@pytest.mark.parametrize("old, new", [
    ("Effective antenna ratio 689.372 > limit 400\n", ""),
    ("ratio 689.372 > limit 400", "ratio 689.372 < limit 400"),
    ("ratio 689.372 > limit 400", "ratio 389.372 > limit 400"),
    ("at plane metal4", "at plane"),
    ("Gate rect (86736 27289)", "Gate rect (86736)"),
    ("Cell: XSi0\n", ""),
    ("Cell: XMs2\n", "Cell: XMs2\nWarning: unexpected\n"),
    ("antenna cell: core box -7410 110 111776 48879\n", ""),
    ("antenna cell: core box -7410 110 111776 48879", "antenna cell: other box -4900 0 114920 48680"),
    ("antenna cell: core box -7410 110 111776 48879", "antenna cell: core box 0 0 1 0"),
    ("Running antenna checks.\n", ""),
    ("antennacheck finished.\n", ""),
    ("antennacheck finished.\n", "antennacheck finished.\nCell: XMs1\n"),
    ("Reading extract file.\n", "Reading extract file.\nError parsing \"antenna.tcl\": invalid command name\n"),
    ("Reading \"core\".\n", "Cell core couldn't be read\nCreating new cell\n"),
])
def test_garbled_report_fails(old, new):
    text = case("antenna_two.log")
    assert old in text
    with pytest.raises(antenna.AntennaError):
        antenna.parse(text.replace(old, new), "core")


# -----------------------------------------------------------------------------
# Runner
# -----------------------------------------------------------------------------

def stub(tmp_path, body):
    """A stand-in for Magic that runs the given shell lines."""
    path = tmp_path / "magic"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


def run(tmp_path, magic, gds_names, timeout=60):
    for name in ("rc", "antenna.tcl"):
        (tmp_path / name).write_text("")
    paths = []
    for name in gds_names:
        path = tmp_path / name
        if not name.startswith("missing"):
            path.write_text("")
        paths.append(str(path))
    return antenna.main(["--rcfile", str(tmp_path / "rc"), "--script", str(tmp_path / "antenna.tcl"),
                         "--work", str(tmp_path / "work"), "--magic", magic,
                         "--timeout", str(timeout)] + paths)


def test_violations_are_printed_and_fail(tmp_path, capsys):
    magic = stub(tmp_path, f"cat {os.path.join(CASES, 'antenna_two.log')}")
    assert run(tmp_path, magic, ["core.gds"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("core.gds: XSi0 on metal4, ratio 689.372 > 400")
    assert lines[1].endswith("core.gds: XMs2 on metal3, ratio 11954.9 > 400")
    assert lines[2].startswith("antenna summary: ")
    assert "core.gds 2 violations (worst XMs2 on metal3)" in lines[2]
    assert lines[2].endswith("FAIL")
    assert (tmp_path / "work" / "core" / "antenna.log").read_text() == case("antenna_two.log")


def test_clean_layout_passes(tmp_path, capsys):
    magic = stub(tmp_path, f"cat {os.path.join(CASES, 'antenna_clean.log')}")
    assert run(tmp_path, magic, ["core.gds"]) == 0
    assert capsys.readouterr().out.splitlines() == [f"antenna summary: {tmp_path / 'core.gds'} 0 violations, PASS"]


def test_each_gds_is_counted(tmp_path, capsys):
    magic = stub(tmp_path, f"cat {os.path.join(CASES, 'antenna_clean.log')}")
    assert run(tmp_path, magic, ["core.gds", "missing.gds"]) == 1
    summary = capsys.readouterr().out.splitlines()[-1]
    assert f"{tmp_path / 'core.gds'} 0 violations" in summary
    assert f"{tmp_path / 'missing.gds'} not judged" in summary
    assert summary.endswith("FAIL")


def test_missing_gds_fails_without_magic(tmp_path, capsys):
    assert run(tmp_path, str(tmp_path / "no_magic"), ["missing_core.gds"]) == 1
    assert "missing GDS" in capsys.readouterr().err


@pytest.mark.parametrize("body", [
    f"cat {os.path.join(CASES, 'antenna_clean.log')}; exit 3",
    f"cat {os.path.join(CASES, 'antenna_truncated.log')}",
    "exec sleep 5",
])
def test_failed_magic_run_fails(tmp_path, capsys, body):
    assert run(tmp_path, stub(tmp_path, body), ["core.gds"], timeout=1) == 1
    assert capsys.readouterr().out.splitlines()[-1].endswith("not judged, FAIL")


def test_missing_magic_fails(tmp_path, capsys):
    assert run(tmp_path, str(tmp_path / "no_magic"), ["core.gds"]) == 1
    assert "no " in capsys.readouterr().err
