# Tests of the bank layout script and its plot
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from layout import plot_bank, yc_bank

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "yc_bank.py"
PORTS = {"tank_p", "tank_n", "vctl", "b0", "b1", "b2", "b3", "vdd", "vss"}
PINS = {(68, 16): (68, 20), (69, 16): (69, 20), (71, 16): (71, 20)}
UNIT = 5.36


def draw(path):
    print(f"drawing the bank into {path}")
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, cwd=ROOT)


@pytest.fixture(scope="module")
def bank(tmp_path_factory):
    path = tmp_path_factory.mktemp("bank") / "yc_bank.gds"
    result = draw(path)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(path))
    return layout, path


def region(layout, cell, layer):
    merged = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    merged.merge()
    return merged


# Top cell and ports

def test_single_top_cell(bank):
    layout, _ = bank
    assert [cell.name for cell in layout.top_cells()] == ["yc_bank"]


def test_every_port_labelled_on_metal(bank):
    layout, _ = bank
    top = layout.cell("yc_bank")
    found = {}
    for pin, metal in PINS.items():
        metal_region = region(layout, top, metal)
        for shape in top.each_shape(layout.layer(*pin)):
            if shape.is_text():
                spot = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
                found[shape.text.string] = not (metal_region & db.Region(spot)).is_empty()
    print(f"labels: {sorted(found)}")
    assert set(found) == PORTS
    assert all(found.values())


# Capacitor units, grouped by the bottom plate under them

def test_binary_units_per_plate(bank):
    layout, _ = bank
    top = layout.cell("yc_bank")
    plates = list(region(layout, top, (70, 20)).each())
    units = Counter()
    others = []
    for shape in region(layout, top, (89, 44)).each():
        box = shape.bbox()
        width, height = box.width() * layout.dbu, box.height() * layout.dbu
        owner = [i for i, plate in enumerate(plates) if not (db.Region(plate) & db.Region(box)).is_empty()]
        assert len(owner) == 1
        if width == pytest.approx(UNIT) and height == pytest.approx(UNIT):
            units[owner[0]] += 1
        else:
            others.append(round(width, 2))
    print(f"units per plate: {sorted(units.values())}, other capacitors: {sorted(others)}")
    assert sorted(units.values()) == [1, 1, 2, 2, 4, 4, 8, 8]
    assert sorted(others) == pytest.approx(sorted([yc_bank.FIXED, yc_bank.COUPLER, yc_bank.COUPLER]))


def test_varactor_fingers(bank):
    layout, _ = bank
    top = layout.cell("yc_bank")
    gates = region(layout, top, (66, 20)) & region(layout, top, (65, 20)) & region(layout, top, (64, 20))
    sizes = Counter((round(g.bbox().width() * layout.dbu, 3), round(g.bbox().height() * layout.dbu, 3)) for g in gates.each())
    print(f"gates in the nwell: {dict(sizes)}")
    assert sizes[(0.5, 0.42)] == 2 * 476


def test_no_plate_over_varactor(bank):
    layout, _ = bank
    top = layout.cell("yc_bank")
    gates = region(layout, top, (66, 20)) & region(layout, top, (65, 20))
    wells = region(layout, top, (64, 20)).interacting(gates).with_area(100 / layout.dbu ** 2, None, False)
    plates = region(layout, top, (70, 20)) + region(layout, top, (71, 20))
    covered = (wells & plates).area() * layout.dbu ** 2
    print(f"varactor wells: {wells.count()}, {wells.area() * layout.dbu ** 2:.1f} um2, under met3 or met4: {covered:.3f} um2")
    assert wells.count() == 2
    assert covered == 0


# Output path

def test_output_must_be_gds(tmp_path):
    result = draw(tmp_path / "yc_bank.txt")
    assert result.returncode != 0
    assert not (tmp_path / "yc_bank.txt").exists()


def test_unwritable_output_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder")
    result = draw(blocker / "yc_bank.gds")
    assert result.returncode != 0


# Plot

def test_plot_writes_small_png(bank, tmp_path):
    _, path = bank
    png = tmp_path / "bank.png"
    plot_bank.plot(path, png)
    assert png.stat().st_size < 200_000


def test_plot_rejects_layout_without_bank(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    path = tmp_path / "other.gds"
    layout.write(str(path))
    with pytest.raises(ValueError):
        plot_bank.plot(path, tmp_path / "other.png")


def test_plot_fails_on_missing_layout(tmp_path):
    assert plot_bank.main([str(tmp_path / "missing.gds"), str(tmp_path / "x.png")]) != 0
