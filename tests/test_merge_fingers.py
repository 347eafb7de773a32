# Tests of the finger merge for the extracted bank
import pytest

from layout import merge_fingers

EXTRACTED = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.66 as=0.33 ps=2.33 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.1k ps=1.5k w=2 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.3
X4 a b vss sky130_fd_pr__res_high_po_0p35 l=10
X5 a b sky130_fd_pr__cap_mim_m3_1 l=5.36 w=5.36
Cw6 a vss 1.5e-15
.ends cell
"""


def transistors(lines):
    return [line.split() for line in lines if merge_fingers.is_transistor(line.split())]


def test_parallel_fingers_merge_in_either_direction():
    lines = merge_fingers.merge(EXTRACTED.splitlines())
    devices = transistors(lines)
    print("\n".join(" ".join(device) for device in devices))
    assert len(devices) == 2
    merged = dict(item.split("=") for item in devices[0][6:])
    assert float(merged["w"]) == pytest.approx(6.0, abs=1e-3)
    assert merged["nf"] == "3"
    assert float(merged["l"]) == pytest.approx(0.15)
    # Width 6 of 8 on each node: a pools 1.65 um2, b pools 100.99 um2 and 1506.99 um
    assert devices[0][1] == "a" and devices[0][3] == "b"
    assert float(merged["ad"]) == pytest.approx(1.2375)
    assert float(merged["as"]) == pytest.approx(75.7425)
    assert float(merged["ps"]) == pytest.approx(1130.2425, rel=1e-5)


SHORTED = """* cell, extracted by Magic
.subckt cell v p n
X0 v p v v sky130_fd_pr__pfet_01v8 ad=0.0609 pd=0.71 as=133 ps=1550 w=0.42 l=0.5
X1 v p v v sky130_fd_pr__pfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.5
X2 v n v v sky130_fd_pr__pfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.5
X3 v n v v sky130_fd_pr__pfet_01v8 ad=0.0609 pd=0.71 as=0 ps=0 w=0.42 l=0.5
.ends cell
"""


def test_shared_node_split_alike():
    devices = transistors(merge_fingers.merge(SHORTED.splitlines()))
    print("\n".join(" ".join(device) for device in devices))
    values = [dict(item.split("=") for item in device[6:]) for device in devices]
    assert len(values) == 2
    # 133.2436 um2 and 1552.84 um in all, a quarter on each end of each device
    for value in values:
        assert float(value["ad"]) == pytest.approx(33.3109)
        assert float(value["as"]) == pytest.approx(33.3109)
        assert float(value["pd"]) == pytest.approx(388.21)


def test_other_length_stays_apart():
    devices = transistors(merge_fingers.merge(EXTRACTED.splitlines()))
    lengths = sorted(float(dict(item.split("=") for item in device[6:])["l"]) for device in devices)
    assert lengths == pytest.approx([0.15, 0.3])


def test_passives_and_wiring_kept():
    lines = merge_fingers.merge(EXTRACTED.splitlines())
    assert lines[0].startswith(".subckt cell")
    assert lines[-1] == ".ends cell"
    assert any(line.startswith("X4 ") for line in lines)
    assert any(line.startswith("X5 ") for line in lines)
    assert any(line.startswith("Cw6 ") for line in lines)


def test_garbled_parameter_fails():
    garbled = EXTRACTED.replace("ad=0.66", "ad=zero")
    with pytest.raises(ValueError):
        merge_fingers.merge(garbled.splitlines())


def test_missing_width_fails():
    garbled = EXTRACTED.replace(" w=2 l=0.3", " l=0.3")
    with pytest.raises(ValueError):
        merge_fingers.merge(garbled.splitlines())


def test_missing_subcircuit_fails():
    body = [line for line in EXTRACTED.splitlines() if not line.startswith(".subckt")]
    with pytest.raises(ValueError):
        merge_fingers.merge(body)


def test_missing_file_exits_non_zero(tmp_path):
    assert merge_fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) != 0


def test_continuation_line_read_as_one_device(tmp_path):
    extracted = tmp_path / "cell.spice"
    extracted.write_text(EXTRACTED.replace(" w=2 l=0.15\nX1", "\n+ w=2 l=0.15\nX1"))
    output = tmp_path / "out.spice"
    assert merge_fingers.main([str(extracted), str(output)]) == 0
    devices = transistors(output.read_text().splitlines())
    merged = dict(item.split("=") for item in devices[0][6:])
    assert float(merged["w"]) == pytest.approx(6.0, abs=1e-3)
