import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rules  # noqa: E402
import rules_cases as cases  # noqa: E402


def check(tmp_path, capsys, shapes, *extra):
    path = cases.write(tmp_path / "case.gds", shapes)
    code = rules.main([str(path), *extra])
    out = capsys.readouterr()
    values = dict(line.split(" = ") for line in out.out.splitlines())
    return code, values, out.err


# LU.b

@pytest.mark.parametrize("distance, violations", [(19.5, "0"), (20.5, "1")])
def test_lu_b_tie_beside(tmp_path, capsys, distance, violations):
    code, values, _ = check(tmp_path, capsys, cases.nplus_beside_tie(distance))
    assert values["lu_b_violations"] == violations
    assert float(values["lu_b_max_distance_um"]) == pytest.approx(distance, abs=0.03)
    assert code == (0 if violations == "0" else 1)


@pytest.mark.parametrize("distance, violations", [(19.5, "0"), (20.5, "1")])
def test_lu_b_tie_diagonal(tmp_path, capsys, distance, violations):
    code, values, _ = check(tmp_path, capsys, cases.nplus_diagonal_to_tie(distance))
    assert values["lu_b_violations"] == violations
    assert float(values["lu_b_max_distance_um"]) == pytest.approx(distance, abs=0.03)


@pytest.mark.parametrize("near, far", [(5, 15), (15, 5)])
def test_lu_b_reports_the_farthest_area(tmp_path, capsys, near, far):
    shapes = cases.tie(0, 0) + cases.nplus(3, 0, 1 + near, 1) + cases.nplus(-far, 0, -3, 1)
    _, values, _ = check(tmp_path, capsys, shapes)
    assert float(values["lu_b_max_distance_um"]) == pytest.approx(max(near, far), abs=0.03)


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_takes_the_nearest_tie(tmp_path, capsys, order):
    ties = [cases.tie(0, 0), cases.tie(40, 0)][::order]
    shapes = ties[0] + ties[1] + cases.nplus(5, 0, 15, 1)
    code, values, _ = check(tmp_path, capsys, shapes)
    assert float(values["lu_b_max_distance_um"]) == pytest.approx(14, abs=0.03)
    assert code == 0


def test_lu_b_counts_each_far_area(tmp_path, capsys):
    shapes = cases.tie(0, 0) + cases.nplus(3, 0, 25, 1) + cases.nplus(-30, 0, -3, 1)
    code, values, _ = check(tmp_path, capsys, shapes)
    assert values["lu_b_violations"] == "2"
    assert code == 1


def test_lu_b_tie_needs_a_contact(tmp_path, capsys):
    shapes = cases.tie(0, 0, contact=False) + cases.nplus(3, 0, 10, 1)
    code, values, _ = check(tmp_path, capsys, shapes)
    assert values["lu_b_violations"] == "1"
    assert values["lu_b_max_distance_um"] == "inf"
    assert code == 1


def test_lu_b_ignores_activ_in_nwell_and_under_psd(tmp_path, capsys):
    shapes = (cases.tie(0, 0)
              + cases.nplus(50, 0, 52, 1) + [("nwell", (49, -1, 53, 2))]
              + cases.nplus(0, 50, 2, 51) + [("psd", (-1, 49, 3, 52))])
    code, values, _ = check(tmp_path, capsys, shapes)
    assert values["lu_b_violations"] == "0"
    assert code == 0


def test_lu_b_sees_a_tie_in_a_child_cell(tmp_path, capsys):
    path = cases.write_nested(tmp_path / "case.gds", cases.tie(0, 0), cases.nplus(110, 0, 119.5, 1), (100, 0))
    code = rules.main([str(path)])
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["lu_b_max_distance_um"]) == pytest.approx(18.5, abs=0.03)
    assert code == 0


# Wide-line spacing

@pytest.mark.parametrize("gap, violations", [(0.23, "0"), (0.21, "1")])
def test_metal1_wide_line(tmp_path, capsys, gap, violations):
    code, values, err = check(tmp_path, capsys, cases.line_pair("metal1", 0.4, 2, gap, 0.2))
    assert values["m1_e_violations"] == violations
    assert values["wide_space_violations"] == violations
    assert code == (0 if violations == "0" else 1)
    if violations == "1":
        assert "m1_e: 0.210 um" in err and "over 2.000 um" in err


@pytest.mark.parametrize("layer", ["metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize("gap, violations", [(0.25, "0"), (0.23, "1")])
def test_upper_metal_wide_line(tmp_path, capsys, layer, gap, violations):
    code, values, _ = check(tmp_path, capsys, cases.line_pair(layer, 0.45, 2, gap, 0.2))
    assert values[f"m{layer[-1]}_e_violations"] == violations
    assert values["wide_space_violations"] == violations
    assert code == (0 if violations == "0" else 1)


@pytest.mark.parametrize("layer, rule", [("metal1", "m1_f"), ("metal3", "m3_f")])
@pytest.mark.parametrize("gap, violations", [(0.61, "0"), (0.59, "1")])
def test_very_wide_line(tmp_path, capsys, layer, rule, gap, violations):
    code, values, _ = check(tmp_path, capsys, cases.line_pair(layer, 11, 12, gap, 1))
    assert values[f"{rule}_violations"] == violations
    assert values["wide_space_violations"] == violations
    assert code == (0 if violations == "0" else 1)


@pytest.mark.parametrize("gap, violations", [(5.1, "0"), (4.9, "1")])
def test_topmetal2_wide_line(tmp_path, capsys, gap, violations):
    code, values, _ = check(tmp_path, capsys, cases.line_pair("topmetal2", 6, 60, gap, 2))
    assert values["tm2_br_violations"] == violations
    assert code == (0 if violations == "0" else 1)


@pytest.mark.parametrize("shapes", [
    cases.line_pair("metal1", 0.3, 2, 0.19, 0.2),
    cases.line_pair("metal1", 0.4, 2, 0.19, 0.2, neighbour_length=0.9),
    cases.line_pair("metal1", 0.4, 2, 0.19, 0.2, neighbour_length=1.0),
    cases.line_pair("metal2", 0.39, 2, 0.22, 0.2),
    cases.line_pair("metal5", 0.45, 0.9, 0.22, 0.45),
    cases.line_pair("metal1", 11, 9.5, 0.3, 1),
    cases.line_pair("metal4", 9.8, 12, 0.3, 1),
    cases.line_pair("topmetal2", 5, 60, 4.9, 2),
    cases.line_pair("topmetal2", 6, 45, 4.9, 2),
], ids=["m1 narrow", "m1 short run", "m1 run of 1 um", "m2 narrow", "m5 short", "m1 run of 9.5 um",
        "m4 width 9.8 um", "tm2 narrow", "tm2 short run"])
def test_lines_that_are_not_wide_pass(tmp_path, capsys, shapes):
    code, values, _ = check(tmp_path, capsys, shapes)
    assert values["wide_space_violations"] == "0"
    assert code == 0


@pytest.mark.parametrize("gap, violations", [(0.23, "0"), (0.21, "2")])
def test_notch_of_a_wide_line(tmp_path, capsys, gap, violations):
    _, values, _ = check(tmp_path, capsys, cases.notch("metal1", 0.4, 2, gap))
    assert values["m1_e_violations"] == violations


def test_both_wide_lines_are_counted(tmp_path, capsys):
    _, values, _ = check(tmp_path, capsys, cases.line_pair("metal2", 0.5, 2, 0.23, 0.5))
    assert values["m2_e_violations"] == "2"


# Inputs

def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "none.gds")]) == 2
    assert "no layout file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    assert rules.main([str(path)]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_missing_top_cell_fails(tmp_path, capsys):
    path = cases.write(tmp_path / "case.gds", cases.nplus_beside_tie(5), top="OTHER")
    assert rules.main([str(path), "--top", "menca"]) == 2
    assert "no cell menca" in capsys.readouterr().err


def test_empty_cell_fails(tmp_path, capsys):
    path = cases.write(tmp_path / "case.gds", [])
    assert rules.main([str(path)]) == 2
    assert "empty" in capsys.readouterr().err


def test_layout_without_checked_layers_fails(tmp_path, capsys):
    path = cases.write(tmp_path / "case.gds", [("nwell", (0, 0, 5, 5))])
    assert rules.main([str(path)]) == 2
    assert "none of the layers" in capsys.readouterr().err


def test_command_line(tmp_path):
    path = cases.write(tmp_path / "case.gds", cases.nplus_beside_tie(20.5), top="menca")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path), "--top", "menca"],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 1
    assert "lu_b_violations = 1" in result.stdout
