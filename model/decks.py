# =============================================================================
# decks.py : bench decks run through the corner's header and cells
# =============================================================================

import os
import re
import subprocess
from pathlib import Path

from model.measure import MeasurementError

ROOT        = Path(__file__).resolve().parent.parent
TOP_LEVEL   = ROOT / "spice" / "unbalanced_pa.spice"
TOP_INCLUDE = re.compile(r"^\.include\s+\.\./spice/unbalanced_pa\.spice\s*$", re.M)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"{', '.join(missing)} not set")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_VDD"]))


def write_deck(template, folder, name, header, netlist, params=None):
    """A bench deck with the corner's header and cells in front of it.

    params replaces the value of each named .param line, which must appear
    exactly once.
    """
    try:
        text = Path(template).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {template}: {error.strerror}") from None
    title, _, body = text.partition("\n")
    for key, value in (params or {}).items():
        pattern = re.compile(rf"^(\.param\s+{key}\s*=\s*)\S+\s*$", re.M)
        body, count = pattern.subn(lambda match: f"{match.group(1)}{value:.6g}", body)
        if count != 1:
            raise MeasurementError(f"{template}: .param {key} found {count} times")
    body = TOP_INCLUDE.sub(f".include {TOP_LEVEL}", body)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return deck


def run_deck(deck):
    """ngspice in batch, one thread, in the deck's folder."""
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise MeasurementError(
            f"{deck.name} failed (exit {result.returncode}): "
            f"{errors[0] if errors else 'see ' + log.name}")
    return text


def printed_value(text, name, source):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise MeasurementError(f"{source}: {name} was not printed")
    try:
        return float(match.group(1).rstrip(","))
    except ValueError:
        raise MeasurementError(f"{source}: {name} = {match.group(1)} is not a number") from None
