# ------------------------------------------------------------------------------
# test_merge_fingers.py    finger merging on known extractions
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "merge_fingers.py")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import merge_fingers  # noqa: E402

FINGER = "X{n} {d} G {s} VSS sg13_lv_nmos ad={ad} pd={pd} as={as_} ps={ps} w=2u l=0.5u pre_layout=0\n"


def finger(n, d="A", s="B", ad="1p", as_="2p", pd="3u", ps="4u"):
    return FINGER.format(n=n, d=d, s=s, ad=ad, as_=as_, pd=pd, ps=ps)


def devices(lines):
    return [merge_fingers.parse_mos(line) for line in lines if merge_fingers.parse_mos(line)]


def test_fingers_sum_width_and_junctions():
    (name, nets, model, parameters), = devices(merge_fingers.merge([finger(1), finger(2), finger(3)]))
    assert nets == ["A", "G", "B", "VSS"]
    assert merge_fingers.value(parameters["w"]) == pytest.approx(6e-6)
    assert parameters["ng"] == "3"
    assert merge_fingers.value(parameters["ad"]) == pytest.approx(3e-12)
    assert merge_fingers.value(parameters["as"]) == pytest.approx(6e-12)
    assert merge_fingers.value(parameters["pd"]) == pytest.approx(9e-6)
    assert merge_fingers.value(parameters["ps"]) == pytest.approx(12e-6)
    assert parameters["l"] == "0.5u"


def test_flipped_finger_gives_its_source_to_the_drain_side():
    lines = [finger(1, ad="1p", as_="2p", pd="3u", ps="4u"),
             finger(2, d="B", s="A", ad="10p", as_="20p", pd="30u", ps="40u")]
    for order in (lines, lines[::-1]):
        (_, nets, _, parameters), = devices(merge_fingers.merge(order))
        drain_first = nets[0] == "A"
        drain_ad = 1e-12 + 20e-12 if drain_first else 10e-12 + 2e-12
        drain_pd = 3e-6 + 40e-6 if drain_first else 30e-6 + 4e-6
        assert merge_fingers.value(parameters["ad"]) == pytest.approx(drain_ad)
        assert merge_fingers.value(parameters["pd"]) == pytest.approx(drain_pd)
        assert merge_fingers.value(parameters["ad"]) + merge_fingers.value(parameters["as"]) == pytest.approx(33e-12)


def test_other_nets_or_sizes_stay_apart():
    lines = [finger(1), finger(2).replace(" G ", " H "), finger(3).replace("l=0.5u", "l=1u"),
             finger(4).replace("w=2u", "w=3u"), finger(5, s="C")]
    assert len(devices(merge_fingers.merge(lines))) == 5


def test_other_lines_are_kept():
    lines = [".subckt top A B G VSS\n", finger(1), "Cw0 A VSS 1.5e-15\n", finger(2),
             "X9 A B cap_cmim l=22.31u w=22.31u\n", ".ends top\n"]
    merged = merge_fingers.merge(lines)
    assert merged[0] == lines[0]
    assert "Cw0 A VSS 1.5e-15\n" in merged
    assert "X9 A B cap_cmim l=22.31u w=22.31u\n" in merged
    assert merged[-1] == ".ends top\n"
    assert len(devices(merged)) == 1


@pytest.mark.parametrize("line", [
    finger(1).replace("ad=1p", "ad=lots"),
    finger(1).replace(" w=2u", ""),
    finger(1).replace("pd=3u", "pd"),
])
def test_garbled_device_fails(line):
    with pytest.raises(ValueError):
        merge_fingers.merge([line])


def test_command_writes_merged_file(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text(".subckt top A B G VSS\n" + finger(1) + finger(2) + ".ends top\n")
    target = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(target)], capture_output=True, text=True)
    assert result.returncode == 0
    text = target.read_text()
    assert text.startswith("* written by tools/merge_fingers.py")
    assert text.count("sg13_lv_nmos") == 1


@pytest.mark.parametrize("content", [None, "no subcircuit here\n", ".subckt top A\n+ B\n.ends\n"])
def test_missing_or_garbled_file_fails(tmp_path, content):
    source = tmp_path / "in.spice"
    if content is not None:
        source.write_text(content)
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
