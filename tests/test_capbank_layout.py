import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import capbank  # noqa: E402
import draw  # noqa: E402


@pytest.fixture(scope="module")
def drawn():
    lib, top, counts = capbank.library()
    return lib, top, counts, capbank.plate_chains(counts)


# hand figures: a sheet fed along one whole edge and drawn evenly loses as L / (3 W) squares

def test_sheet_fed_along_an_edge():
    assert capbank.spreading_squares(600.0, 300.0, (0.0, 300.0)) == pytest.approx(600 / 900, rel=0.01)


def test_sheet_fed_at_a_corner_is_worse():
    full = capbank.spreading_squares(300.0, 300.0, (0.0, 300.0))
    corner = capbank.spreading_squares(300.0, 300.0, (0.0, 15.0))
    assert corner > 2 * full


def test_strap_fed_at_one_end():
    # 300 um of 10 um metal3 drawn evenly from one end: 100 um of it, 0.47 ohm
    pieces = capbank.strap_pieces("strap", [(0.0, 300.0, [("m3", 10.0)])], 0.0, 300.0, 0.0)
    assert draw.ohms(pieces) == pytest.approx(0.47, rel=0.01)


def test_strap_fed_in_the_middle():
    # fed at its middle, each half is a 150 um strap fed at one end with half the current, and the
    # two halves are in parallel: a quarter of 150 um / 3, 0.1175 ohm
    pieces = capbank.strap_pieces("strap", [(0.0, 300.0, [("m3", 10.0)])], 0.0, 300.0, 150.0)
    assert draw.ohms(pieces) == pytest.approx(0.1175, rel=0.01)


def test_garbled_shapes_are_refused():
    with pytest.raises(ValueError):
        capbank.spreading_squares(0.0, 300.0, (0.0, 300.0))
    with pytest.raises(ValueError):
        capbank.spreading_squares(300.0, 300.0, (250.0, 350.0))
    with pytest.raises(ValueError):
        capbank.spreading_squares(300.0, 300.0, (10.0, 10.0))
    with pytest.raises(ValueError):
        capbank.strap_pieces("strap", [], 10.0, 0.0, 5.0)
    with pytest.raises(ValueError):
        capbank.strap_pieces("strap", [], 0.0, 10.0, 20.0)
    with pytest.raises(ValueError):
        capbank.cuts("entry", "via3", 0)
    with pytest.raises(OSError):
        capbank.kit_values("no_such_corner.spice")


def test_entry_vias_are_counted_from_the_drawing(drawn):
    lib, _, counts, chains = drawn
    path = next(cell for cell in lib.cells if cell.name == "capbank_path")
    layer, datatype = draw.LAYERS["via3"]
    box = (capbank.X0, capbank.Y0, capbank.SPINE_X1, capbank.B_PIN[1])
    inside = [p for p in path.polygons if (p.layer, p.datatype) == (layer, datatype)
              and box[0] < p.bounding_box()[0][0] < box[2] and box[1] < p.bounding_box()[0][1] < box[3]]
    assert len(inside) == counts["entry via3"] > 1000
    entry = next(piece for piece in chains["b"] if piece["name"] == "b entry via3")
    assert entry["ohms"] == pytest.approx(3.41 / len(inside), rel=1e-6)


def test_plates_within_budget(drawn):
    _, _, _, chains = drawn
    values = capbank.kit_values(capbank.WORST["file"])
    for side, chain in chains.items():
        typical = draw.ohms(chain)
        worst = capbank.corner_ohms(chain, values, capbank.WORST["temp"])
        assert 0.03 < typical <= 0.15, side
        assert typical < worst <= 0.2, side


def test_wiring_include_in_ngspice(drawn, tmp_path):
    # the include's own resistance in ngspice at tt and at the worst corner, against the script's figures
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    _, _, _, chains = drawn
    values = capbank.kit_values(capbank.WORST["file"])
    worst = {side: capbank.corner_ohms(chain, values, capbank.WORST["temp"]) for side, chain in chains.items()}
    include = tmp_path / "capbank_wiring.spice"
    capbank.write_wiring(str(include), chains, worst)
    text = include.read_text()
    with open(os.path.join(ROOT, "circuits", "olesift.spice")) as handle:
        instance = re.search(r"^xplates (.*) capbank_wiring$", handle.read(), re.M).group(1)
    kit = os.path.join(capbank.PDK, "sky130A", "libs.tech", "ngspice")
    for corner, temp, expected in (("res_typical__cap_typical.spice", 30.0, {s: draw.ohms(c) for s, c in chains.items()}),
                                   (capbank.WORST["file"], capbank.WORST["temp"], worst)):
        deck = tmp_path / "plates.sp"
        deck.write_text("\n".join([
            "capbank plates", f".include {kit}/r+c/{corner}", f".include {kit}/sky130_fd_pr__model__r+c.model.spice",
            f".include {include}", f".temp {temp}",
            f"xplates {instance} capbank_wiring",
            "ia 0 ca3 1", "va pa3 0 0", "ib 0 cb3 1", "vb pb3 0 0",
            *[f"r{node} {node} 0 1g" for node in instance.split() if node not in ("ca3", "cb3", "pa3", "pb3")],
            ".control", "op", "echo a_ohm = $&v(ca3)", "echo b_ohm = $&v(cb3)", ".endc", ".end", ""]))
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
        found = dict(re.findall(r"^([ab])_ohm = ([-+0-9.eE]+)", done.stdout, re.M))
        assert set(found) == {"a", "b"}, done.stdout + done.stderr
        for side in "ab":
            assert float(found[side]) == pytest.approx(expected[side], rel=0.02), (corner, side)
    for line in text.splitlines():
        if line.startswith("r"):
            assert re.search(r"sky130_fd_pr__res_generic_m[345] w=\S+ l=\S+$|mrcvia[34] m=\d+$", line), line


def test_pins_are_labelled_on_metal(drawn):
    _, top, _, _ = drawn
    names = {text.text for text in top.labels}
    assert names == {f"{side}{index}" for side in "ab" for index in range(1, 5)} | {"run", "vdd", "vss"}
    layers = {draw.LABELS[layer][0] for layer in draw.METALS if layer in draw.LABELS}
    assert all(text.layer in layers for text in top.labels)
