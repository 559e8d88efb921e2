import pathlib

import klayout.db as db
import pytest

from oroprim import build
from oroprim.tech import sky130 as tech

ROOT = pathlib.Path(__file__).resolve().parent.parent


def subckt_ports(text, name):
    """The port order of one .SUBCKT in a SPICE text, continuation lines included."""
    lines = text.replace("\n+", " ").split("\n")
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no .SUBCKT {name} in the netlist")


def labelled_pins(path, name):
    """Pin labels of a cell in a GDS, in the order of their GDS property 1, with the layer each sits on."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    assert cell is not None, f"no cell {name} in {path}"
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 5:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            order = layout.properties(shape.prop_id)
            assert order, f"label {shape.text.string} carries no port order"
            # GDS stores property values as strings, so the order is read back as a number
            found[shape.text.string] = (int(dict((key, value) for key, value in order)[1]), info.layer)
    return [name for name, _ in sorted(found.items(), key=lambda item: item[1][0])]


def small_met1(cell):
    """Merged met1 pieces of a cell under m1.6, by their lower left corner in um, with their area in um2."""
    index = cell.layout().find_layer(*tech.LAYERS["met1"])
    assert index is not None, f"{cell.name} holds no met1"
    found = db.Region(cell.begin_shapes_rec(index)).merged()
    least = round(tech.rule("m1.6") * 1e6)
    return [(piece.bbox().left / 1000, piece.bbox().bottom / 1000, piece.area() / 1e6)
            for piece in found.each() if piece.area() < least]


def too_close(cell, layer, name):
    """Places in um where merged shapes of a layer come closer than a spacing rule."""
    index = cell.layout().find_layer(*tech.LAYERS[layer])
    assert index is not None, f"{cell.name} holds no {layer}"
    found = db.Region(cell.begin_shapes_rec(index)).merged()
    pairs = found.space_check(round(tech.rule(name) * 1000))
    return [(pair.first.p1.x / 1000, pair.first.p1.y / 1000) for pair in pairs.each()]


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    for name in build.CELLS:
        build.build(name, folder)
    return folder
