# ------------------------------------------------------------------------------
# test_ota_headroom.py    OTA headroom on known operating points
# ------------------------------------------------------------------------------

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.join(HERE, "..", "tools"))

import ota_headroom as oh  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices():
    text = case("headroom_extracted.spice")
    return {cell: oh.mos_devices(text, cell) for cell in ("fc_ota1", "fc_ota2")}


def names():
    return {"fc_ota1": oh.schematic_names(case("headroom_schematic.spice"), "fc_ota1"), "fc_ota2": {}}


def figures(log_text):
    found = oh.margins(devices(), oh.read_probes(log_text))
    lines = oh.report(found, names())
    values = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values, lines[-1]


# ==============================================================================
# Netlists
# ==============================================================================

def test_devices_of_an_extraction():
    found = devices()
    assert found["fc_ota1"] == [("X1", "sg13_lv_nmos", "tail", "INP", "din"),
                                ("X2", "sg13_lv_pmos", "OUTP", "VBPC", "foldp")]
    assert found["fc_ota2"] == [("XMA", "sg13_lv_nmos", "SINKP", "CMFB", "VSS")]


def test_parallel_halves_share_a_name():
    found = names()["fc_ota1"]
    assert found[oh.device_key("sg13_lv_nmos", "din", "inp", "tail")] == "XMIP1A+XMIP1B"
    assert found[oh.device_key("sg13_lv_pmos", "foldp", "VBPC", "OUTP")] == "XMCP1"


def test_missing_subcircuit_fails():
    with pytest.raises(oh.HeadroomError):
        oh.mos_devices(case("headroom_extracted.spice"), "fc_ota3")


def test_subcircuit_without_mos_fails():
    text = ".subckt fc_ota1 A B\nX1 A B cap_cmim w=1u l=1u\n.ends fc_ota1\n"
    with pytest.raises(oh.HeadroomError):
        oh.mos_devices(text, "fc_ota1")


def test_device_with_missing_terminal_fails():
    text = ".subckt fc_ota1 A B\nX1 A B VSS sg13_lv_nmos w=1u l=1u\n.ends fc_ota1\n"
    with pytest.raises(oh.HeadroomError):
        oh.mos_devices(text, "fc_ota1")


# ==============================================================================
# Margins
# ==============================================================================

def test_known_margins():
    values, worst = figures(case("headroom_op.log"))
    assert values["ota1_headroom_mv"] == pytest.approx(10.0, abs=1e-6)
    assert values["ota2_headroom_mv"] == pytest.approx(40.0, abs=1e-6)
    assert values["headroom_mv"] == pytest.approx(10.0, abs=1e-6)
    assert "fc_ota1 XMCP1, outputs high" in worst


def test_pmos_takes_the_size_of_its_vds():
    # a PMOS with Vds -0.25 V and Vdsat 0.18 V has 70 mV, not -430 mV
    found = oh.margins(devices(), oh.read_probes(case("headroom_op.log")))
    margin = [entry[0] for entry in found if entry[2] == "low" and entry[3][0] == "X2"]
    assert margin == [pytest.approx(0.070)]


def test_worst_follows_the_values_in_both_orders():
    text = case("headroom_op.log")
    # OTA2 below OTA1
    lower = text.replace("@n.xa2m.xma.nsg13_lv_nmos[vds] = 2.500000e-01",
                         "@n.xa2m.xma.nsg13_lv_nmos[vds] = 2.050000e-01")
    values, worst = figures(lower)
    assert values["headroom_mv"] == pytest.approx(-5.0, abs=1e-6)
    assert "fc_ota2" in worst and "outputs mid" in worst

    # OTA1's worst moves from its PMOS at high to its NMOS at low
    moved = text.replace("@n.xa1l.x1.nsg13_lv_nmos[vds] = 3.000000e-01",
                         "@n.xa1l.x1.nsg13_lv_nmos[vds] = 2.050000e-01")
    values, worst = figures(moved)
    assert values["ota1_headroom_mv"] == pytest.approx(5.0, abs=1e-6)
    assert "XMIP1A+XMIP1B, outputs low" in worst


def test_missing_probe_fails():
    text = "\n".join(line for line in case("headroom_op.log").splitlines()
                     if "xa2h.xma.nsg13_lv_nmos[vdss]" not in line)
    with pytest.raises(oh.HeadroomError):
        figures(text)


def test_garbled_value_fails():
    text = case("headroom_op.log").replace("[vds] = 2.700000e-01", "[vds] = 2.7OOOe-01")
    with pytest.raises(oh.HeadroomError):
        figures(text)


def test_nan_value_fails():
    text = case("headroom_op.log").replace("[vds] = 2.700000e-01", "[vds] = nan")
    with pytest.raises(oh.HeadroomError):
        figures(text)


def test_empty_log_fails():
    with pytest.raises(oh.HeadroomError):
        figures("")


def test_vdsat_that_is_not_positive_fails():
    text = case("headroom_op.log").replace("[vdss] = 2.100000e-01", "[vdss] = 0.000000e+00")
    with pytest.raises(oh.HeadroomError):
        figures(text)


# ==============================================================================
# Deck
# ==============================================================================

TEMPLATE = "title\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.param modeh = 1\nV1 a 0 1\n.end\n"


def test_deck_takes_the_mode_and_the_probes():
    text = oh.deck_text(TEMPLATE, devices(), "/h.lib", "/n.spice", "0")
    assert ".include /h.lib" in text and ".include /n.spice" in text
    assert ".param modeh = 0" in text
    assert "print @n.xa1h.x2.nsg13_lv_pmos[vdss]" in text
    assert text.index(".endc") < text.index("\n.end\n")


def test_deck_without_mode_line_fails():
    with pytest.raises(oh.HeadroomError):
        oh.deck_text(TEMPLATE.replace(".param modeh = 1\n", ""), devices(), "h", "n", "1")


def test_unset_environment_fails(tmp_path):
    with pytest.raises(oh.HeadroomError):
        oh.measure(str(tmp_path), {})
