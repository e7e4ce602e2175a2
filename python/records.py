# Records of command benches

import os

import deck


def amplifier_source(netlist):
    """'extracted' when the cell netlist holds the amplifier from Magic, else 'schematic'."""
    if not os.path.isfile(netlist):
        raise deck.DeckError(f"{netlist}: no cell netlist")
    with open(netlist) as handle:
        text = handle.read()
    if ".subckt cdl_amp " not in text.lower():
        raise deck.DeckError(f"{netlist}: no cdl_amp")
    return "extracted" if "* cdl_amp, extracted" in text else "schematic"


def run_label():
    """Corner, temperature and mismatch seed of the current signoff run."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise deck.DeckError("SIGNOFF_CORNER is not set")
    temp = os.environ.get("SIGNOFF_TEMP", "")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    return corner, temp, seed
