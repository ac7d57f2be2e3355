import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_CELL = r"\bsky130_fd_sc_hd__\w+"


def test_configuration_lists_every_kit_cell_of_the_built_sequencer_and_the_circuits():
    netlist = ROOT / "build/sequencer/sequencer.spice"
    assert netlist.is_file(), "build the sequencer first (make sequencer)"
    used = set(re.findall(KIT_CELL, netlist.read_text()))
    for circuit in (ROOT / "circuits").glob("*.spice"):
        used |= set(re.findall(KIT_CELL, circuit.read_text()))
    configuration = tomllib.loads((ROOT / "signoff/olesift.toml").read_text())
    listed = {cell["name"] for cell in configuration["cell"] if cell.get("parasitics") == "c"}
    rf_cells = {name for bench in configuration["bench"] if bench["name"] == "rf" for name in bench["cell"] if name.startswith("sky130_fd_sc_hd__")}
    assert used == listed
    assert used == rf_cells
