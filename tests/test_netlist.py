# Tests of the netlist reading
from pathlib import Path

import pytest

from model import netlist

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "tests" / "cases" / "yc_bank_extracted.spice"


def bank(*lines):
    return "\n".join([".subckt yc_bank tank_p tank_n vctl b0 b1 b2 b3 vdd vss", *lines, ".ends yc_bank"])


# Subcircuits

def test_continued_port_list_is_read_whole():
    ports, body = netlist.subcircuit(EXTRACTED.read_text(), "yc_bank")
    assert ports == ["tank_p", "tank_n", "vctl", "b0", "b1", "b2", "b3", "vdd", "vss"]
    assert body[0].startswith("X0 ")
    assert body[-1].startswith("Cw2 ")


def test_missing_or_open_subcircuit_fails():
    with pytest.raises(ValueError):
        netlist.subcircuit("* nothing here\n", "yc_bank")
    with pytest.raises(ValueError):
        netlist.subcircuit(".subckt yc_bank a b\nX0 a b sky130_fd_pr__res_high_po_1p41 l=3\n", "yc_bank")


def test_devices_skip_parasitics_and_lower_names():
    _, body = netlist.subcircuit(EXTRACTED.read_text(), "yc_bank")
    names = [tokens[0] for tokens in netlist.devices(body)]
    assert names[:2] == ["x0", "x1"]
    assert len(names) == 16 and not any(name.startswith("c") for name in names)


# Varactor gates

def test_gate_resistors_of_the_schematic():
    text = (ROOT / "spice" / "yc_bank.spice").read_text()
    assert sorted(netlist.gate_resistors(text)) == [("var_n", "xrvn"), ("var_p", "xrvp")]


def test_gate_resistors_of_an_extraction_in_either_order():
    assert netlist.gate_resistors(EXTRACTED.read_text()) == [("var_p", "x13"), ("var_n", "x14")]


def test_gate_on_tank_p_comes_first_in_either_listing():
    lines = [
        "X0 vctl var_n vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5",
        "X1 vctl var_p vctl vctl sky130_fd_pr__pfet_01v8 w=0.42 l=0.5",
        "X2 tank_n var_n sky130_fd_pr__cap_mim_m3_1 l=36 w=36",
        "X3 tank_p var_p sky130_fd_pr__cap_mim_m3_1 l=36 w=36",
        "X4 var_n vss vss sky130_fd_pr__res_high_po_1p41 l=3",
        "X5 vss var_p vss sky130_fd_pr__res_high_po_1p41 l=3",
    ]
    assert netlist.gate_resistors(bank(*lines)) == [("var_p", "x5"), ("var_n", "x4")]
    assert netlist.gate_resistors(bank(*reversed(lines))) == [("var_p", "x5"), ("var_n", "x4")]


def test_varactor_sections_on_one_gate_count_its_resistor_once():
    text = bank(
        "xvp vctl var_p vctl vctl sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=32",
        "xvn vctl var_n vctl vctl sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=32",
        "xvlp vctl var_p vctl vctl sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12",
        "xvln vctl var_n vctl vctl sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=12",
        "xrvp var_p vss vss sky130_fd_pr__res_high_po w=1.41 l=3",
        "xrvn var_n vss vss sky130_fd_pr__res_high_po w=1.41 l=3",
    )
    assert netlist.gate_resistors(text) == [("var_p", "xrvp"), ("var_n", "xrvn")]


def test_gate_without_a_resistor_fails():
    text = bank(
        "xvp vctl var_p vctl vctl sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=32",
        "xvn vctl var_n vctl vctl sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=32",
        "xrvp var_p vss vss sky130_fd_pr__res_high_po w=1.41 l=3",
    )
    with pytest.raises(ValueError):
        netlist.gate_resistors(text)


def test_garbled_extraction_fails():
    # Drop the gate resistors and cut the file short
    lines = [line for line in EXTRACTED.read_text().splitlines() if "res_high_po_1p41" not in line]
    with pytest.raises(ValueError):
        netlist.gate_resistors("\n".join(lines))
    with pytest.raises(ValueError):
        netlist.gate_resistors("\n".join(EXTRACTED.read_text().splitlines()[:12]))


# Resistor noise

def test_fixed_width_resistors_take_the_general_model():
    text = netlist.noisy_resistors(EXTRACTED.read_text())
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    assert lines["X13"] == ["X13", "vss", "var_p", "vss", "sky130_fd_pr__res_high_po", "w=1.41", "l=3"]
    assert lines["X1"][4:] == ["sky130_fd_pr__res_high_po", "w=0.35", "l=10"]
    assert lines["X7"] == ["X7", "var_p", "tank_p", "sky130_fd_pr__cap_mim_m3_1", "w=36", "l=36"]
    assert netlist.gate_resistors(text) == [("var_p", "x13"), ("var_n", "x14")]


def test_schematic_resistors_are_left_alone():
    text = (ROOT / "spice" / "yc_bank.spice").read_text()
    assert netlist.noisy_resistors(text).splitlines() == text.splitlines()


def test_fixed_width_resistor_with_a_width_fails():
    with pytest.raises(ValueError):
        netlist.noisy_resistors("X1 a b vss sky130_fd_pr__res_high_po_1p41 w=1.41 l=3\n")
