import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from merge_fingers import merge  # noqa: E402

CASE = (Path(__file__).parent / "cases" / "merge_fingers.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = (fields[1:6], dict(field.split("=", 1) for field in fields[6:]))
    return found


def test_fingers_of_one_device_merge_with_areas_on_their_nets():
    text, merged = merge(CASE)
    found = devices(text)
    assert merged == 3
    nets, values = found["X0"]
    assert nets == ["out", "a", "tail", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    assert float(values["w"]) == pytest.approx(15)
    assert values["nf"] == "3"
    # X1 is turned round: its 0.725 um2 of drain lies on out, which is X0's drain
    assert float(values["ad"]) == pytest.approx(3 * 0.725)
    assert float(values["as"]) == pytest.approx(3 * 0.4)
    assert float(values["pd"]) == pytest.approx(3 * 5.29)
    assert "X1" not in found and "X2" not in found


def test_other_gate_width_or_length_stays_apart():
    found = devices(merge(CASE)[0])
    for name in ("X3", "X4", "X5"):
        assert found[name][1]["nf"] == "1"


def test_pmos_pair_merges_and_passives_are_copied():
    text, _ = merge(CASE)
    found = devices(text)
    assert found["X7"][1]["nf"] == "2" and "X8" not in found
    assert float(found["X7"][1]["w"]) == pytest.approx(4)
    assert "X6 tail a vss vss sky130_fd_pr__res_high_po w=0.5 l=20" in text
    assert "Cw0 out a 1.5e-15" in text and "Cw1 out vss 2e-15" in text


def test_a_device_with_fingers_already_set_is_refused():
    with pytest.raises(SystemExit):
        merge(CASE.replace("w=5 l=0.3\nX1", "w=5 l=0.3 nf=2\nX1", 1))
