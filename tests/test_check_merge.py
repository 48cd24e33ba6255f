from pathlib import Path

import pytest

import check_merge

CASES = Path(__file__).parent / "cases" / "merge"


def run(capsys, merged, fingers=CASES / "fingers.spice"):
    status = check_merge.main(["x", str(merged), str(fingers)])
    return status, capsys.readouterr()


@pytest.mark.parametrize("case", ["right", "summed"])
def test_a_right_merge_passes(capsys, case):
    status, printed = run(capsys, CASES / f"{case}.spice")
    assert status == 0
    assert "2 transistors for 5 fingers, 3 wiring capacitors" in printed.out


def test_the_unmerged_extraction_agrees_with_itself(capsys):
    status, _ = run(capsys, CASES / "fingers.spice")
    assert status == 0


@pytest.mark.parametrize("case, complaint", [
    ("m_alone", "mismatch area 1 against 4"),
    ("mult_large", "mismatch area 16 against 4"),
    ("magic", "junction area on B 2.32 against 1.74"),
])
def test_a_wrong_merge_fails(capsys, case, complaint):
    status, printed = run(capsys, CASES / f"{case}.spice")
    assert status == 1
    assert complaint in printed.err


def test_a_merged_capacitor_unit_fails(capsys):
    status, printed = run(capsys, CASES / "mim_merged.spice")
    assert status == 1
    assert "X5: sky130_fd_pr__cap_mim_m3_1 is written with a multiplier" in printed.err
    assert "1 other devices differ" in printed.err


def test_a_longer_merged_device_fails(tmp_path, capsys):
    longer = tmp_path / "longer.spice"
    longer.write_text((CASES / "right.spice").read_text().replace("w=2 l=0.5", "w=2 l=1"))
    status, printed = run(capsys, longer)
    assert status == 1
    assert "length [1.0] against [0.5] um" in printed.err


def test_a_lost_wiring_capacitor_fails(tmp_path, capsys):
    lost = tmp_path / "lost.spice"
    lost.write_text((CASES / "right.spice").read_text().replace("C1 A VSS 0.25f\n", ""))
    status, printed = run(capsys, lost)
    assert status == 1
    assert "1 of its are missing" in printed.err


@pytest.mark.parametrize("merged, fingers", [
    (CASES / "garbled.spice", CASES / "fingers.spice"),
    (CASES / "right.spice", CASES / "garbled.spice"),
    (CASES / "missing.spice", CASES / "fingers.spice"),
    (CASES / "right.spice", CASES / "missing.spice"),
])
def test_a_garbled_or_missing_input_fails(capsys, merged, fingers):
    status, printed = run(capsys, merged, fingers)
    assert status == 1
    assert printed.err.startswith("check_merge: ")


def test_a_cut_netlist_fails(tmp_path, capsys):
    cut = tmp_path / "cut.spice"
    cut.write_text("".join((CASES / "right.spice").read_text().splitlines(keepends=True)[:6]))
    status, printed = run(capsys, cut)
    assert status == 1
    assert "exactly one complete .subckt" in printed.err
