"""Tests of the check of symbol pins and the testbench's top-cell instance"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "integration"))

from check_pins import check  # noqa: E402

CASES = Path(__file__).parent / "cases" / "pins"
SCRIPT = ROOT / "integration" / "check_pins.py"


@pytest.fixture
def tree(tmp_path):
    shutil.copytree(CASES, tmp_path / "pins")
    return tmp_path / "pins"


def run(tree):
    return check(tree / "cir", tree / "netlist", tree / "chip_tb.spice", top="chip")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def swap_lines(path, first, second):
    lines = path.read_text().splitlines(keepends=True)
    one = next(index for index, line in enumerate(lines) if first in line)
    other = next(index for index, line in enumerate(lines) if second in line)
    lines[one], lines[other] = lines[other], lines[one]
    path.write_text("".join(lines))


def drop_line(path, text):
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if text not in line))


def test_the_good_case_passes_and_reports_each_check(tree, capsys):
    assert run(tree) == []
    output = capsys.readouterr().out
    assert "buf.sym has the 5 pins of .subckt buf and of buf.sch" in output
    assert "chip.sym has the 5 pins of .subckt chip" in output
    assert "xdut in" in output and "connects the ports of .subckt chip" in output


def test_a_swapped_symbol_pin_fails(tree):
    swap_lines(tree / "cir" / "buf.sym", "name=a ", "name=enable ")
    problems = run(tree)
    assert any("buf.sym has enable at position 3, where .subckt buf" in problem for problem in problems)


def test_a_symbol_that_reorders_the_schematic_fails(tree):
    # xschem writes .subckt in the symbol's order, so only *.PININFO keeps the schematic's
    swap_lines(tree / "cir" / "buf.sym", "name=a ", "name=enable ")
    edit(tree / "netlist" / "buf.spice", ".subckt buf vdd vss a\n+ enable y", ".subckt buf vdd vss enable\n+ a y")
    problems = run(tree)
    assert len(problems) == 1
    assert "the schematic's pins (buf.sch)" in problems[0]


def test_a_swapped_net_on_the_top_instance_fails(tree):
    edit(tree / "chip_tb.spice", "xdut vdd vss in en out chip", "xdut vdd vss en in out chip")
    problems = run(tree)
    assert len(problems) == 1
    assert "has en at position 3, where .subckt chip" in problems[0]


def test_a_swapped_pin_of_the_top_symbol_fails(tree):
    swap_lines(tree / "cir" / "chip.sym", "name=in ", "name=en ")
    problems = run(tree)
    assert any(problem.startswith("chip: chip.sym has en at position 3") for problem in problems)


def test_a_missing_symbol_pin_fails(tree):
    drop_line(tree / "cir" / "buf.sym", "name=y ")
    problems = run(tree)
    assert any("buf.sym lacks y of .subckt buf" in problem for problem in problems)


def test_a_missing_net_on_the_top_instance_fails(tree):
    edit(tree / "chip_tb.spice", "xdut vdd vss in en out chip", "xdut vdd vss in out chip")
    problems = run(tree)
    assert any("lacks en of .subckt chip" in problem for problem in problems)


@pytest.mark.parametrize("where", ["symbol", "netlist"])
def test_a_pin_on_one_side_only_fails_both_ways(tree, where):
    if where == "symbol":
        edit(tree / "cir" / "buf.sym", "T {@name}", "B 5 57.5 17.5 62.5 22.5 {name=spare dir=out}\nT {@name}")
        expected = "buf.sym has spare, which .subckt buf"
    else:
        edit(tree / "netlist" / "buf.spice", "+ enable y", "+ enable y spare")
        edit(tree / "netlist" / "buf.spice", "*+ enable:I y:O", "*+ enable:I y:O spare:O")
        expected = "buf.sym lacks spare of .subckt buf"
    problems = run(tree)
    assert any(expected in problem for problem in problems)


@pytest.mark.parametrize("nets", ["vdd vss in en", "vdd vss in en out spare"])
def test_a_top_instance_of_another_width_fails_both_ways(tree, nets):
    edit(tree / "chip_tb.spice", "xdut vdd vss in en out chip", f"xdut {nets} chip")
    assert len(run(tree)) == 1


def test_a_wrong_direction_fails(tree):
    edit(tree / "cir" / "buf.sym", "{name=y dir=out}", "{name=y dir=inout}")
    problems = run(tree)
    assert problems == ["buf: buf.sym: pin y is inout, the schematic has out"]


def test_two_top_instances_fail(tree):
    edit(tree / "chip_tb.spice", "vsupply", "xcopy vdd vss in en out chip\nvsupply")
    assert any("holds 2 instances of chip" in problem for problem in run(tree))


@pytest.mark.parametrize("old, new", [
    ("{name=y dir=out}", "{name=y dir=out"),
    ("{name=y dir=out}", "{dir=out}"),
    ("{name=y dir=out}", "{name=y}"),
    ("B 5 57.5 -22.5 62.5 -17.5", "B 5 57.5 -22.5 62.5"),
    ("v {xschem version=3.4.5 file_version=1.2}", "garbage"),
])
def test_a_garbled_symbol_fails(tree, old, new):
    edit(tree / "cir" / "buf.sym", old, new)
    problems = run(tree)
    assert any(problem.startswith("buf: ") and "buf.sym" in problem for problem in problems)


@pytest.mark.parametrize("old, new", [
    ("** sch_path: cir/buf.sch\n", "+ vdd vss\n"),
    (".subckt buf vdd vss a", ".subckt\n"),
    ("*+ enable:I y:O", "*+ enable:I y:X"),
    ("*.PININFO vdd:B vss:B a:I\n*+ enable:I y:O\n", ""),
])
def test_a_garbled_netlist_fails(tree, old, new):
    edit(tree / "netlist" / "buf.spice", old, new)
    assert any(problem.startswith("buf: ") for problem in run(tree))


@pytest.mark.parametrize("path", ["cir/buf.sym", "netlist/buf.spice", "cir/chip.spice", "chip_tb.spice"])
def test_a_missing_file_fails(tree, path):
    (tree / path).unlink()
    assert run(tree)


def test_a_symbol_without_a_cell_fails(tree):
    shutil.copy(tree / "cir" / "buf.sym", tree / "cir" / "orphan.sym")
    assert any("orphan" in problem for problem in run(tree))


def test_unreadable_files_fail(tree):
    (tree / "cir" / "buf.sym").write_bytes(b"v {xschem \xff\xfe\n")
    (tree / "chip_tb.spice").unlink()
    (tree / "chip_tb.spice").mkdir()
    problems = run(tree)
    assert any("cannot read" in problem and "buf.sym" in problem for problem in problems)
    assert any("cannot read" in problem and "chip_tb.spice" in problem for problem in problems)


def test_the_script_reports_and_sets_its_exit_status(tree):
    arguments = [sys.executable, str(SCRIPT), str(tree / "cir"), str(tree / "netlist"), str(tree / "chip_tb.spice"),
                 "chip"]
    good = subprocess.run(arguments, capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.count("check_pins:") == 4

    drop_line(tree / "cir" / "chip.sym", "name=out ")
    bad = subprocess.run(arguments, capture_output=True, text=True)
    assert bad.returncode == 1
    assert "check_pins: FAIL chip: chip.sym lacks out" in bad.stdout
