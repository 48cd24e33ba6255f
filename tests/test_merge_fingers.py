from pathlib import Path

import pytest

import check_merge
import merge_fingers
from netlist import read

CASES = Path(__file__).parent / "cases" / "merge"


def merge(tmp_path, merged, fingers=CASES / "fingers.spice"):
    output = tmp_path / "merged.spice"
    status = merge_fingers.main(["x", str(merged), str(fingers), str(output)])
    return status, output


def device(path, name):
    return next(element for element in read(path).elements if element.name == name)


def test_each_finger_keeps_its_share(tmp_path):
    status, output = merge(tmp_path, CASES / "magic.spice")
    assert status == 0
    pair = device(output, "X0")
    assert pair.nodes == ["A", "G", "B", "VSS"]
    assert {key: pair.number(key) for key in ("w", "l", "m", "mult")} == {"w": 2, "l": 0.5, "m": 4, "mult": 4}
    assert {key: pair.number(key) for key in ("ad", "pd", "as", "ps")} == pytest.approx(
        {"ad": 0.29, "pd": 2.58, "as": 0.435, "ps": 3.58})
    assert device(output, "X4").line == device(CASES / "magic.spice", "X4").line
    assert check_merge.main(["x", str(output), str(CASES / "fingers.spice")]) == 0


def test_drain_and_source_follow_the_merged_line(tmp_path):
    swapped = tmp_path / "swapped.spice"
    swapped.write_text((CASES / "magic.spice").read_text().replace("X0 A G B VSS", "X0 B G A VSS"))
    status, output = merge(tmp_path, swapped)
    assert status == 0
    pair = device(output, "X0")
    assert (pair.number("ad"), pair.number("as")) == pytest.approx((0.435, 0.29))


def test_a_shorted_dummy_splits_its_junctions(tmp_path):
    head = ".subckt dummy T VSS\n"
    fingers = tmp_path / "fingers.spice"
    fingers.write_text(head + "X0 T T T VSS sky130_fd_pr__nfet_01v8_lvt ad=4.35 pd=30.58 as=97.15 ps=686.8 w=15 l=0.75\n"
                       "X1 T T T VSS sky130_fd_pr__nfet_01v8_lvt ad=2.175 pd=15.29 as=0.1 ps=0.2 w=15 l=0.75\n.ends\n")
    magic = tmp_path / "magic.spice"
    magic.write_text(head + "X0 T T T VSS sky130_fd_pr__nfet_01v8_lvt ad=4.35 pd=30.58 as=97.15 ps=686.8 w=15 l=0.75 M=2\n.ends\n")
    status, output = merge(tmp_path, magic, fingers)
    assert status == 0
    dummy = device(output, "X0")
    assert dummy.number("ad") == pytest.approx(103.775 / 4)
    assert dummy.number("as") == pytest.approx(103.775 / 4)
    assert check_merge.main(["x", str(output), str(fingers)]) == 0


def test_a_count_that_differs_from_the_fingers_fails(tmp_path, capsys):
    fewer = tmp_path / "fewer.spice"
    fewer.write_text((CASES / "magic.spice").read_text().replace("M=4", "M=3"))
    status, output = merge(tmp_path, fewer)
    assert status == 1
    assert "stands for 3 fingers, but 4 lie in parallel there" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("merged, fingers", [
    (CASES / "garbled.spice", CASES / "fingers.spice"),
    (CASES / "magic.spice", CASES / "garbled.spice"),
    (CASES / "missing.spice", CASES / "fingers.spice"),
    (CASES / "magic.spice", CASES / "missing.spice"),
])
def test_a_garbled_or_missing_input_fails(tmp_path, capsys, merged, fingers):
    status, output = merge(tmp_path, merged, fingers)
    assert status == 1
    assert capsys.readouterr().err.startswith("merge_fingers: ")
    assert not output.exists()


def test_wiring_capacitors_come_out_the_same_in_any_order(tmp_path):
    text = (CASES / "magic.spice").read_text()
    shuffled = tmp_path / "shuffled.spice"
    shuffled.write_text(text.replace("C0 A B 1.5f\nC1 A VSS 0.25f\nC2 G VSS 0 $ **FLOATING",
                                     "C7 G VSS 0\nC3 A VSS 0.25f\nC9 A B 1.5f"))
    assert "C9 A B 1.5f" in shuffled.read_text()
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = merge(tmp_path / "a", CASES / "magic.spice")
    second = merge(tmp_path / "b", shuffled)
    assert first[0] == second[0] == 0
    assert first[1].read_text() == second[1].read_text()
    assert "C0 A B 1.5f" in first[1].read_text()
