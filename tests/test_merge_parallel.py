"""Tests of the parallel-device merge of extracted netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from merge_parallel import NetlistError, drop_shielded_overlap, merge  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "layout" / "merge_parallel.py"


def instances(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(token.split("=") for token in fields if "=" in token)
            found[fields[0]] = (fields[1:fields.index(next(f for f in fields if f.startswith("sky130")))],
                                params)
    return found


@pytest.fixture(scope="module")
def merged():
    return merge((CASES / "extracted_fingers.spice").read_text())


def test_fingers_fold_with_both_multipliers(merged):
    nets, params = instances(merged)["X0"]
    assert nets == ["vss", "a", "y", "vss"]
    assert params["m"] == "4" and params["mult"] == "4"
    assert params["w"] == "2" and params["l"] == "0.15"


def test_swapped_fingers_keep_their_junctions(merged):
    # Node vss owns 0.3 + 0.3 + 0.3 + 0.3 um2 and node y 0.6 + 0.3 + 0.3 + 0.6 um2 over four fingers
    params = instances(merged)["X0"][1]
    assert float(params["ad"]) == pytest.approx(0.3)
    assert float(params["as"]) == pytest.approx(0.45)
    assert float(params["ps"]) == pytest.approx(3.15)


def test_other_widths_and_models_stay_apart(merged):
    found = instances(merged)
    assert found["X4"][1]["m"] == "1" and found["X4"][1]["w"] == "1"
    assert found["X5"][1]["m"] == "1"
    assert "X1" not in found and "X2" not in found and "X3" not in found


def test_mim_units_fold_by_plate_order_and_shorted_units_go(merged):
    found = instances(merged)
    assert found["X6"][0] == ["a", "y"] and found["X6"][1]["m"] == "2"
    assert found["X8"][0] == ["y", "a"] and found["X8"][1]["m"] == "1"
    assert "X9" not in found


def test_resistors_and_wiring_pass_unchanged(merged):
    assert "X10 a net_1 vss sky130_fd_pr__res_high_po_1p41 l=42.2" in merged
    assert "Cw1 y vss 2.5e-15" in merged
    assert merged.splitlines()[1] == ".subckt cell vdd vss a b y"


def test_a_parameter_without_value_fails():
    with pytest.raises(NetlistError):
        merge("X0 y a vss vss sky130_fd_pr__nfet_01v8 w=2 l\n")


def test_a_multiplied_instance_fails():
    with pytest.raises(NetlistError):
        merge("X0 y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2\n")


def test_uneven_junction_data_fails():
    text = ("X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 w=2 l=0.15\n"
            "X1 y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n")
    with pytest.raises(NetlistError):
        merge(text)


def test_a_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "missing.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()


def test_overlap_under_the_plates_leaves_the_wiring():
    # Two 6.45 um units between a and y hold 2 x 41.6025 um2 under their top plates
    text = ("X6 a y sky130_fd_pr__cap_mim_m3_1 l=6.45 w=6.45\n"
            "X7 a y sky130_fd_pr__cap_mim_m3_1 l=6.45 w=6.45\n"
            "Cw0 y a 1.0e-14\n"
            "Cw1 a vss 2.0e-15\n")
    lines = drop_shielded_overlap(text, 84.03).splitlines()
    assert float(lines[2].split()[3]) == pytest.approx(1.0e-14 - 2 * 41.6025 * 84.03e-18, rel=1e-5)
    assert lines[3] == "Cw1 a vss 2.0e-15"


def test_overlap_larger_than_the_wiring_fails():
    text = "X6 a y sky130_fd_pr__cap_mim_m3_1 l=6.45 w=6.45\nCw0 a y 1.0e-15\n"
    with pytest.raises(NetlistError):
        drop_shielded_overlap(text, 84.03)


def test_plates_without_wiring_capacitance_fail():
    with pytest.raises(NetlistError):
        drop_shielded_overlap("X6 a y sky130_fd_pr__cap_mim_m3_1 l=6.45 w=6.45\n", 84.03)
