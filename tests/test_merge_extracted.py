"""Tests of the finger merge of an extracted netlist"""
import importlib.util
import random
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_extracted", ROOT / "layout/merge_extracted.py")
merge_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_extracted)

HEAD = ".subckt amp in out bias vdd vss"
DEVICES = [
    "X1 out in tail vss sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=2u pre_layout=0",
    "X2 tail in out vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=2u pre_layout=0",
    "X3 out in tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0",
    "X4 out in tail vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=1u pre_layout=0",
    "X5 out bias tail vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=2u pre_layout=0",
    "X6 vss vss vss vss sg13_lv_nmos ad=1.02p pd=6.68u as=72.9p ps=0.51m w=3u l=2u pre_layout=0",
    "X7 out in tail vdd sg13_lv_pmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=2u pre_layout=0",
    "X8 vdd vdd vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=1u pre_layout=0",
    "X9 bias vss cap_cmim l=8.1u w=8.1u",
]
PARASITICS = ["Cw0 in out 9.3335e-16", "Cw1 tail vss 1.2e-15", "Rfloat0 net_1 0 1e15"]


def netlist(devices=DEVICES, parasitics=PARASITICS):
    return "\n".join(["* amp, extracted", HEAD, *devices, *parasitics, ".ends amp", ""])


def mos_lines(text):
    words = [line.split() for line in text.splitlines()]
    return {line[0]: line for line in words if len(line) > 5 and line[5].startswith("sg13_")}


def params(line):
    return {key: merge_extracted.parse_number(value)
            for key, _, value in (word.partition("=") for word in line[6:])
            if key != "pre_layout"}


def test_fingers_merge_with_their_sums():
    print("merging three parallel nmos fingers, one with drain and source exchanged")
    text, counts = merge_extracted.merge(netlist())
    devices = mos_lines(text)
    merged = params(devices["X1"])
    assert devices["X1"][1:6] == ["out", "in", "tail", "vss", "sg13_lv_nmos"]
    assert merged["w"] == pytest.approx(11e-6)
    assert merged["ng"] == 3
    assert merged["l"] == pytest.approx(2e-6)
    assert merged["ad"] == pytest.approx((0.57 + 0.57 + 0.95) * 1e-12)
    assert merged["as"] == pytest.approx((1.02 + 0.57 + 0.95) * 1e-12)
    assert merged["pd"] == pytest.approx((3.38 + 3.38 + 5.38) * 1e-6)
    assert merged["ps"] == pytest.approx((6.68 + 3.38 + 5.38) * 1e-6)
    assert "pre_layout=0" in devices["X1"]
    assert "X2" not in devices and "X3" not in devices
    assert counts == {"read": 8, "dropped": 2, "written": 4}


def test_tied_dummies_are_dropped():
    print("dropping devices with every terminal on one net")
    text, _ = merge_extracted.merge(netlist())
    devices = mos_lines(text)
    assert "X6" not in devices and "X8" not in devices


def test_capacitors_and_resistors_are_kept():
    print("keeping every capacitor, resistor and other element")
    text, _ = merge_extracted.merge(netlist())
    lines = text.splitlines()
    for line in PARASITICS + ["X9 bias vss cap_cmim l=8.1u w=8.1u", HEAD, ".ends amp"]:
        assert line in lines


def test_unequal_length_nets_or_model_stay_apart():
    print("keeping apart fingers of another length, gate or model")
    text, _ = merge_extracted.merge(netlist())
    devices = mos_lines(text)
    assert params(devices["X4"])["l"] == pytest.approx(1e-6)
    assert params(devices["X4"])["w"] == pytest.approx(3e-6)
    assert devices["X5"][2] == "bias"
    assert params(devices["X5"])["w"] == pytest.approx(3e-6)
    assert devices["X7"][5] == "sg13_lv_pmos"
    assert set(devices) == {"X1", "X4", "X5", "X7"}


def test_finger_without_areas_stays_alone():
    print("keeping alone a finger whose junction areas the kit would compute")
    devices = DEVICES[:3] + ["X10 out in tail vss sg13_lv_nmos w=3u l=2u pre_layout=0"]
    text, _ = merge_extracted.merge(netlist(devices))
    merged = mos_lines(text)
    assert params(merged["X1"])["w"] == pytest.approx(11e-6)
    assert merged["X10"] == devices[3].split()


def test_order_of_the_input_does_not_matter():
    print("merging shuffled copies of the netlist")
    reference, _ = merge_extracted.merge(netlist())
    generator = random.Random(7)
    for _ in range(10):
        devices = DEVICES[:]
        generator.shuffle(devices)
        text, _ = merge_extracted.merge(netlist(devices))
        assert mos_lines(text) == mos_lines(reference)
        assert sorted(text.splitlines()) == sorted(reference.splitlines())


@pytest.mark.parametrize("garbled", [
    netlist([DEVICES[0].replace("w=3u", "w=three")]),
    netlist([DEVICES[0].replace("l=2u", "l=")]),
    netlist([DEVICES[0].replace(" l=2u", "")]),
    netlist(parasitics=["Cw0 in out"]),
    netlist(parasitics=["Lw0 in out 1n"]),
    netlist().replace(".ends amp\n", ""),
    "Cw0 in out 1f\n",
    "* amp, extracted\n",
    "",
])
def test_garbled_netlist_fails(garbled):
    print("refusing a garbled netlist")
    with pytest.raises(merge_extracted.NetlistError):
        merge_extracted.merge(garbled)


def test_missing_or_garbled_file_fails(tmp_path):
    print("failing on a missing file and on a garbled one")
    target = tmp_path / "merged.spice"
    assert merge_extracted.main(["merge", str(tmp_path / "absent.spice"), str(target)]) != 0
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(netlist([DEVICES[0].replace("w=3u", "w=")]))
    assert merge_extracted.main(["merge", str(garbled), str(target)]) != 0
    assert not target.exists()


def test_file_is_written(tmp_path):
    print("writing the merged netlist")
    source = tmp_path / "amp.spice"
    source.write_text(netlist())
    target = tmp_path / "out" / "amp.spice"
    assert merge_extracted.main(["merge", str(source), str(target)]) == 0
    assert len(mos_lines(target.read_text())) == 4
