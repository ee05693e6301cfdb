# =============================================================================
# fingers.py : grouped sub-PA netlists against their finger-by-finger source
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

from model.decks import ROOT, environment
from model.measure import MeasurementError
from model.post import measure_sweep, print_figures, signoff_dir
from model.sweep import run_sweep_deck, sweep_options

CELLS     = ("main_pa", "aux_pa")
GROUPED   = ROOT / "build" / "merged"
FINGERS   = ROOT / "build" / "extracted"


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------

def subckt_block(text, name, source):
    """The lines from .subckt NAME to its .ends, which must appear once."""
    pattern = re.compile(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", re.M | re.S | re.I)
    blocks = pattern.findall(text)
    if len(blocks) != 1:
        raise MeasurementError(f"{source}: {len(blocks)} definitions of {name}")
    return blocks[0]


def finger_netlist(cells_text, source, grouped=GROUPED, fingers=FINGERS):
    """The bench's cells with each grouped sub-PA replaced by its
    finger-by-finger extraction. The bench's copy of each sub-PA must be the
    grouped netlist of the build, so that the two runs differ in it alone."""
    for name in CELLS:
        bench_block = subckt_block(cells_text, name, source)
        grouped_path, finger_path = grouped / f"{name}.spice", fingers / f"{name}.spice"
        for path in (grouped_path, finger_path):
            if not path.is_file():
                raise MeasurementError(f"{path} is missing; run make extracted")
        if bench_block.strip() != subckt_block(grouped_path.read_text(), name,
                                               grouped_path).strip():
            raise MeasurementError(f"{source}: {name} is not {grouped_path}")
        finger_block = subckt_block(finger_path.read_text(), name, finger_path)
        cells_text = cells_text.replace(bench_block, finger_block.rstrip("\n") + "\n")
    return cells_text


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def compare(folder, header, netlist, steps):
    results = {}
    fingers = folder / "cells_fingers.spice"
    fingers.write_text(finger_netlist(netlist.read_text(), netlist))
    for label, cells in (("grouped", netlist), ("fingers", fingers)):
        results[label] = measure_sweep(run_sweep_deck(folder, label, header, cells), steps)[0]

    grouped, finger = results["grouped"], results["fingers"]
    return {
        "psat_error_db":    abs(grouped["psat_dbm"] - finger["psat_dbm"]),
        "de_peak_error_pp": abs(grouped["de_peak_pct"] - finger["de_peak_pct"]),
        "de_bo_error_pp":   abs(grouped["de_bo_pct"] - finger["de_bo_pct"]),
        "psat_fingers_dbm": finger["psat_dbm"],
        "de_peak_fingers_pct": finger["de_peak_pct"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.fingers",
        description="Run the sweep staircase on the grouped sub-PA netlists and on "
                    "their finger-by-finger extraction, and print the differences.")
    parser.parse_args(argv)

    def run():
        header, netlist, _ = environment()
        return compare(signoff_dir(), header, netlist, sweep_options().steps)

    return print_figures("fingers", run)


if __name__ == "__main__":
    sys.exit(main())
