# =============================================================================
# datasheet.py : characteristics tables from a sign-off run
# =============================================================================

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from model.measure import MeasurementError

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
BEGIN   = ".. characteristics begin"
END     = ".. characteristics end"
FIGURE  = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\b", re.M)
LOGS    = ("post.log", "command.log", "run.log")

EXTRACTED = "extracted"
SCHEMATIC = "schematic"
MODEL     = "behavioural model"
FLOW      = "routed"
SLEEP     = "extracted, sequencer cells without capacitance"
RTL       = "RTL"

# Each row: parameter, condition, bench, figure, unit, digits, source, corners.
# The corners entry names the run folders: "corners" for the four corners,
# "vdd3" for the four at vdd_pa = 3.0 V, "samples" for the mismatch samples
# at tt, or one folder and the column of its value, as in "ff_hot:max".
TITLES = {
    "rf":          ("4.1 Large signal at 2.4 GHz",
                    "The drive sweep gives the large-signal figures below."),
    "smallsignal": ("4.2 Small signal and passive networks",
                    "The small-signal, path and hybrid benches give the figures below."),
    "bias":        ("4.3 Bias, wake-up and power-down",
                    "The wake, start-up, sleep and burst benches give the figures below."),
    "logic":       ("4.4 Wake-up sequencer",
                    "The sequencer's testbench and its routed layout give the figures below."),
    "model":       ("4.5 Behavioural model",
                    "The model bench gives the figures below, beside the transistors of "
                    "the same command."),
}

TABLES = {
    "rf": [
        ("Saturated output power", "vdd_pa = 3.0 V", "sweep", "psat_dbm", "dBm", 2, EXTRACTED, "vdd3"),
        ("Saturated output power", "corner supply", "sweep", "psat_dbm", "dBm", 2, EXTRACTED, "corners"),
        ("Peak drain efficiency", "corner supply", "sweep", "de_peak_pct", "%", 1, EXTRACTED, "corners"),
        ("Drain efficiency at 6 dB back-off", "corner supply", "sweep", "de_bo_pct", "%", 1, EXTRACTED, "corners"),
        ("Drain efficiency at 6 dB back-off", "10 mismatch samples, tt", "sweep", "de_bo_pct", "%", 1, EXTRACTED, "samples"),
        ("Back-off over peak drain efficiency", "corner supply", "sweep", "de_ratio", "", 3, EXTRACTED, "corners"),
        ("Power gain at peak output", "corner supply", "sweep", "gain_peak_db", "dB", 2, EXTRACTED, "corners"),
        ("Power-added efficiency at peak output", "corner supply", "sweep", "pae_peak_pct", "%", 1, EXTRACTED, "corners"),
        ("Power gain at back-off", "corner supply", "sweep", "gain_bo_db", "dB", 2, EXTRACTED, "corners"),
        ("Input power at back-off", "corner supply", "sweep", "pin_bo_dbm", "dBm", 2, EXTRACTED, "corners"),
        ("AM-PM, -20 to +12 dBm drive", "corner supply", "sweep", "ampm_deg", "deg", 1, EXTRACTED, "corners"),
        ("Aux DC current at back-off", "corner supply", "sweep", "iaux_bo_ma", "mA", 2, EXTRACTED, "corners"),
        ("Class-C shift below the aux replica", "quiescent point", "sweep", "shift_v", "V", 3, EXTRACTED, "corners"),
        ("Largest thin-oxide terminal voltage", "drive sweep", "sweep", "vmax_thin_v", "V", 3, EXTRACTED, "corners"),
        ("Saturated output power, 12 ns staircase", "corner supply", "sweep", "psat_staircase_dbm", "dBm", 2, EXTRACTED, "corners"),
        ("Back-off over peak, 12 ns staircase", "corner supply", "sweep", "de_ratio_staircase", "", 3, EXTRACTED, "corners"),
        ("Output power drift of a held drive", "last 50 ns of 300 ns", "sweep", "hold_drift_db", "dB", 4, EXTRACTED, "corners"),
        ("Drain efficiency drift of a held drive", "last 50 ns of 300 ns", "sweep", "hold_drift_pp", "pp", 4, EXTRACTED, "corners"),
        ("Peak output power, grouped against finger netlist", "12 ns staircase", "fingers", "psat_error_db", "dB", 4, EXTRACTED, "corners"),
        ("Peak drain efficiency, grouped against finger netlist", "12 ns staircase", "fingers", "de_peak_error_pp", "pp", 4, EXTRACTED, "corners"),
    ],
    "smallsignal": [
        ("Small-signal gain, least", "2.3 to 2.5 GHz", "smallsignal", "gain_min_db", "dB", 2, EXTRACTED, "corners"),
        ("Small-signal gain, most", "2.3 to 2.5 GHz", "smallsignal", "gain_max_db", "dB", 2, EXTRACTED, "corners"),
        ("Input return loss, least", "2.3 to 2.5 GHz", "smallsignal", "irl_min_db", "dB", 2, EXTRACTED, "corners"),
        ("Stability factor mu, least", "10 MHz to 20 GHz", "smallsignal", "mu_min", "", 4, EXTRACTED, "corners"),
        ("Stability factor mu, least", "where S21 is above -20 dB", "smallsignal", "mu_work_min", "", 3, EXTRACTED, "corners"),
        ("Main path small-signal gain", "path alone, -26 dBm", "path", "main_gain_ss_db", "dB", 2, EXTRACTED, "corners"),
        ("Path insertion-phase spread", "back-off to peak", "path", "phase_spread_deg", "deg", 1, EXTRACTED, "corners"),
        ("Input hybrid loss, most", "2.3 to 2.5 GHz", "hybrid", "in_loss_max_db", "dB", 3, SCHEMATIC, "corners"),
        ("Input hybrid main share", "2.3 to 2.5 GHz, least", "hybrid", "in_coupled_min", "", 3, SCHEMATIC, "corners"),
        ("Output hybrid loss, most", "2.3 to 2.5 GHz", "hybrid", "out_loss_max_db", "dB", 3, SCHEMATIC, "corners"),
        ("Output hybrid coupling Co^2, most", "2.3 to 2.5 GHz", "hybrid", "out_coupled_max", "", 3, SCHEMATIC, "corners"),
        ("Output hybrid port isolation", "2.3 to 2.5 GHz", "hybrid", "out_isolation_db", "dB", 1, SCHEMATIC, "corners"),
    ],
    "bias": [
        ("Quiescent current", "enabled, no drive", "wake", "iq_ma", "mA", 2, EXTRACTED, "corners"),
        ("Quiescent current", "10 mismatch samples, tt", "wake", "iq_ma", "mA", 2, EXTRACTED, "samples"),
        ("Gate-bias settling, later of both", "from one enable edge, 1 %", "wake", "settle_ns", "ns", 0, EXTRACTED, "corners"),
        ("Cascode-gate settling, later of both", "from one enable edge, 1 %", "wake", "settle_cas_ns", "ns", 0, EXTRACTED, "corners"),
        ("Cascode-gate excursion past final", "vcas or vcas_aux, after wake", "wake", "cascode_overshoot_pct", "%", 2, EXTRACTED, "corners"),
        ("Bias supply current", "enabled, no drive", "wake", "ibias_ma", "mA", 3, EXTRACTED, "corners"),
        ("Bias headroom beyond Vdsat, least", "mirror outputs and pass devices", "wake", "saturation_margin_mv", "mV", 0, EXTRACTED, "corners"),
        ("Aux replica current error", "return less sink, of threshold", "wake", "replica_error_pct", "%", 2, EXTRACTED, "corners"),
        ("Reference start-up branch", "share of iref, running", "wake", "startup_branch_pct", "%", 2, EXTRACTED, "corners"),
        ("Reference start-up", "enable edge or supply ramp, 5 %", "startup", "ref_start_ns", "ns", 0, EXTRACTED, "corners"),
        ("Main gate loop start-up", "enable edge or supply ramp, 1 %", "startup", "loop_start_ns", "ns", 0, EXTRACTED, "corners"),
        ("Main gate loop phase margin", "double injection", "loop", "loop_phase_margin_deg", "deg", 1, EXTRACTED, "corners"),
        ("Main gate loop unity-gain frequency", "double injection", "loop", "loop_unity_mhz", "MHz", 1, EXTRACTED, "corners"),
        ("Power-down current", "every enable low, clock running", "sleep", "ipd_ua", "uA", 2, SLEEP, "ff_hot:max"),
        ("Ready after wake", "32 MHz clock", "burst", "ready_ns", "ns", 0, EXTRACTED, "corners"),
        ("Ready after the later gate settles", "32 MHz clock", "burst", "ready_slack_ns", "ns", 0, EXTRACTED, "corners"),
        ("Ready after the last of four lines settles", "gates and cascode gates", "burst", "ready_slack_all_ns", "ns", 0, EXTRACTED, "corners"),
        ("Burst output power from sleep", "+12 dBm burst after ready", "burst", "pout_dbm", "dBm", 2, EXTRACTED, "corners"),
    ],
    "logic": [
        ("Testbench mismatches", "against the reference model", "sequencer", "failures", "", 0, RTL, "tt:max"),
        ("Unknown outputs after reset", "Icarus", "sequencer", "reset_unknowns", "", 0, RTL, "tt:max"),
        ("Routing, antenna and DRC violations", "stock OpenROAD flow", "flow", "violations", "", 0, FLOW, "tt:max"),
        ("Setup slack, worst", "ss 1.60 V and ff 1.95 V, 5 % derate", "flow", "setup_slack_ns", "ns", 3, FLOW, "tt:min"),
        ("Hold slack, worst", "ss 1.60 V and ff 1.95 V, 5 % derate", "flow", "hold_slack_ns", "ns", 3, FLOW, "tt:min"),
    ],
    "model": [
        ("Back-off efficiency, model against transistors", "same corner", "model", "de_bo_error_pp", "pp", 2, MODEL, "corners"),
        ("Saturated output power", "corner supply", "model", "model_psat_dbm", "dBm", 2, MODEL, "corners"),
        ("Drain efficiency at 6 dB back-off", "corner supply", "model", "model_de_bo_pct", "%", 1, MODEL, "corners"),
        ("Small-signal gain", "2.4 GHz", "model", "model_gain_db", "dB", 2, MODEL, "corners"),
        ("EVM, 256-QAM OFDM", "7.2 dB below peak, no predistortion", "model", "evm_pct", "%", 1, MODEL, "corners"),
        ("Mean drain efficiency of that signal", "7.2 dB below peak", "model", "evm_de_pct", "%", 1, MODEL, "corners"),
        ("PAPR of that signal", "measured", "model", "evm_papr_db", "dB", 2, MODEL, "corners"),
    ],
}


# README results: the rows in the order shown, each with its label there.
RESULTS_BEGIN = "<!-- results begin -->"
RESULTS_END   = "<!-- results end -->"
RESULTS = [
    ("psat",                "Saturated output power at 3.0 V"),
    ("de_backoff",          "Drain efficiency at 6 dB back-off"),
    ("de_ratio",            "Back-off over peak efficiency"),
    ("gain",                "Small-signal gain, 2.3 to 2.5 GHz"),
    ("stability",           "Stability factor mu, 10 MHz to 20 GHz"),
    ("input_match",         "Input return loss (stretch)"),
    ("bias_settle",         "Gate-bias settling after wake"),
    ("startup",             "Reference start-up"),
    ("quiescent",           "Quiescent current"),
    ("quiescent_mismatch",  "Quiescent current, 10 mismatch samples"),
    ("powerdown",           "Power-down current"),
    ("burst_typical",       "Burst output power from sleep at +12 dBm"),
    ("burst_ready",         "Ready after the later gate settles"),
    ("model_agreement",     "Back-off efficiency, model against transistors"),
    ("evm",                 "EVM of 256-QAM OFDM on the model (stretch)"),
    ("thin_oxide",          "Thin-oxide terminal voltage (project row)"),
    ("aux_backoff_current", "Aux current at back-off (project row)"),
    ("main_gain",           "Main path gain (project row)"),
    ("total_current",       "Enabled current at every corner (project row)"),
    ("cascode_settle",      "Cascode-gate settling after wake (project row)"),
    ("ready_after_lines",   "Ready after the last of four lines (project row)"),
    ("loop_phase_margin",   "Main gate loop phase margin (project row)"),
    ("loop_start",          "Main gate loop start-up (project row)"),
    ("cascode_overshoot",   "Cascode-gate excursion past final (project row)"),
    ("bias_current",        "Bias supply current at every corner (project row)"),
    ("bias_current_typical", "Bias supply current, tt (project row)"),
    ("saturation_margin",   "Bias headroom beyond Vdsat, least (project row)"),
    ("replica_error",       "Aux replica current error (project row)"),
    ("startup_branch",      "Reference start-up branch, share of iref (project row)"),
    ("steady_output",       "Output drift of a held sweep drive (project row)"),
    ("steady_efficiency",   "Efficiency drift of a held sweep drive (project row)"),
    ("grouped_psat",        "Peak output, grouped against finger netlist (project row)"),
    ("grouped_de_peak",     "Peak efficiency, grouped against finger netlist (project row)"),
    ("sequencer_bench",     "Sequencer testbench mismatches"),
    ("sequencer_reset",     "Sequencer unknowns after reset"),
    ("flow_violations",     "Sequencer routing, antenna and DRC violations"),
    ("flow_setup",          "Sequencer setup slack, 5 % derate"),
    ("flow_hold",           "Sequencer hold slack, 5 % derate"),
]

# Rows of the configuration that the README leaves out. Any other row of the
# configuration is shown after the rows above, under its own about text, so
# that a new row reaches the README when it is written again.
README_OMITS = (
    "input_hybrid_loss",
    "output_hybrid_loss",
    "input_hybrid_split",
    "input_hybrid_split_max",
    "output_hybrid_coupling",
    "hybrid_isolation",
    "path_phase",
    "de_backoff_mismatch",
    "de_ratio_mismatch",
)


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def folders(corners):
    if corners == "corners":
        return list(CORNERS)
    if corners == "vdd3":
        return [f"{corner}_vdd_3.0" for corner in CORNERS]
    if corners == "samples":
        return [f"tt_sample_{index}" for index in range(1, 11)]
    return [corners.split(":")[0]]


def printed_figures(folder):
    """Every name = number line that a run printed, from its logs."""
    figures = {}
    found = False
    for name in LOGS:
        path = folder / name
        if not path.is_file():
            continue
        found = True
        for match in FIGURE.finditer(path.read_text(errors="replace")):
            figures.setdefault(match.group(1), float(match.group(2)))
    if not found:
        raise MeasurementError(f"{folder} holds no run log")
    return figures


def values(spec, bench, figure, corners):
    result = []
    for name in folders(corners):
        folder = spec / bench / name
        if not folder.is_dir():
            raise MeasurementError(f"{folder} is missing")
        printed = printed_figures(folder)
        if figure not in printed:
            raise MeasurementError(f"{folder}: {figure} was not printed")
        value = printed[figure]
        if not math.isfinite(value):
            raise MeasurementError(f"{folder}: {figure} is not finite")
        result.append((name, value))
    return result


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------

def number(value, digits):
    return f"{value:,.{digits}f}"


def table_rows(spec, rows):
    lines = []
    for parameter, condition, bench, figure, unit, digits, source, corners in rows:
        found = values(spec, bench, figure, corners)
        numbers = [value for _, value in found]
        typical = dict(found).get("tt", dict(found).get("tt_vdd_3.0"))
        if len(found) == 1:
            column = corners.split(":")[-1]
            if column not in ("min", "typ", "max"):
                raise MeasurementError(f"{figure}: one run needs a column, not {corners!r}")
            least, typical, greatest = (numbers[0] if column == name else None
                                        for name in ("min", "typ", "max"))
        else:
            least, greatest = min(numbers), max(numbers)
        cells = [parameter, condition,
                 "" if least is None else number(least, digits),
                 "" if typical is None else number(typical, digits),
                 "" if greatest is None else number(greatest, digits),
                 unit, f"{bench}, {source}"]
        lines.append("\n".join(line.rstrip() for line in
                               ("   * - " + "\n     - ".join(cells)).splitlines()))
    return lines


def render(spec, command):
    blocks = [BEGIN, f"   Generated by {command}; edit model/datasheet.py, not this table."]
    for key, rows in TABLES.items():
        title, sentence = TITLES[key]
        blocks += ["", title, "-" * len(title), "", sentence, "", ".. list-table::",
                   "   :header-rows: 1", "   :widths: 30 24 9 9 9 7 16", "",
                   "   * - Parameter\n     - Condition\n     - Min\n     - Typ\n     - Max"
                   "\n     - Unit\n     - Bench, source"]
        blocks += table_rows(spec, rows)
    blocks += ["", END]
    return "\n".join(blocks)


def replace_block(text, block):
    start, stop = text.find(BEGIN), text.find(END)
    if start < 0 or stop < start or text.count(BEGIN) != 1 or text.count(END) != 1:
        raise MeasurementError("the datasheet needs exactly one characteristics block")
    return text[:start] + block + text[stop + len(END):]


# -----------------------------------------------------------------------------
# README results
# -----------------------------------------------------------------------------

def configured_rows(config, origins=None):
    """Row name to (about, corners) over a configuration and its includes.

    Mismatch samples run at the typical corner unless the row names others.
    origins, where given, gets each row's name mapped to the file it is in.
    """
    rows = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise MeasurementError(f"cannot read {path}: {error}") from None
        if "include" in data:
            pending.append(Path(data["include"]))
        for spec in data.get("spec", []):
            if "name" not in spec:
                raise MeasurementError(f"{path}: a [[spec]] entry has no name")
            corners = spec.get("corners")
            if corners is None and spec.get("samples"):
                corners = ["tt"]
            rows[spec["name"]] = (spec.get("about", ""), corners)
            if origins is not None:
                origins[spec["name"]] = path
    return rows


def about_label(about, project):
    """README label of a row that RESULTS does not name."""
    if not about:
        raise MeasurementError("a row with no about text needs a label in RESULTS")
    label = about[0].upper() + about[1:]
    return f"{label} (project row)" if project else label


def shown_rows(config, listed=RESULTS, omitted=README_OMITS):
    """(name, label) of every row that the README shows, in its order."""
    origins = {}
    rows = configured_rows(config, origins)
    for name in [name for name, _ in listed] + list(omitted):
        if name not in rows:
            raise MeasurementError(f"row {name} is not in {config}")
    named = {name for name, _ in listed}
    shown = list(listed)
    for name, (about, _) in rows.items():
        if name not in named and name not in omitted:
            project = origins[name].resolve() == Path(config).resolve()
            shown.append((name, about_label(about, project)))
    return shown


def signoff_table(path):
    """Rows of the table that signoff writes beside its runs, by their about text."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    needed = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
    if any(name not in header for name in needed):
        raise MeasurementError(f"{path}: the table lacks one of {', '.join(needed)}")
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise MeasurementError(f"{path}: table line {number} has {len(cells)} cells")
        table[cells[header.index("Row")]] = dict(zip(header, cells))
    return table


def results_block(table_path, config, command, shown=None):
    rows = configured_rows(config)
    if shown is None:
        shown = shown_rows(config)
    table = signoff_table(table_path)
    lines = [RESULTS_BEGIN,
             f"<!-- Generated by {command} from the run's spec/table.md; edit model/datasheet.py, not this table. -->",
             "",
             "| Row | Limit | Worst | Where | Range | Specification's corners | Status |",
             "|---|---|---|---|---|---|---|"]
    for name, label in shown:
        if name not in rows:
            raise MeasurementError(f"row {name} is not in {config}")
        about, corners = rows[name]
        if about not in table:
            raise MeasurementError(f"row {name} is not in {table_path}")
        cells = table[about]
        worst = f"{cells['Worst']} {cells['Unit']}".strip()
        span = cells["Least"] if cells["Least"] == cells["Greatest"] else \
            f"{cells['Least']} to {cells['Greatest']}"
        scope = ", ".join(corners) if corners else "every corner"
        lines.append(f"| {label} | {cells['Limit']} {cells['Unit']} | {worst} | "
                     f"{cells['Where']} | {span} | {scope} | {cells['Status']} |".replace("  ", " "))
    lines.append(RESULTS_END)
    return "\n".join(lines)


def replace_results(text, block):
    start, stop = text.find(RESULTS_BEGIN), text.find(RESULTS_END)
    if start < 0 or stop < start or text.count(RESULTS_BEGIN) != 1 or text.count(RESULTS_END) != 1:
        raise MeasurementError("the README needs exactly one results block")
    return text[:start] + block + text[stop + len(RESULTS_END):]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.datasheet",
        description="Write the characteristics tables of doc/datasheet.rst from the "
                    "run folders of one signoff run.")
    parser.add_argument("--runs", default="build/signoff/unbalanced_pa/spec")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--config", default="signoff/unbalanced_pa.toml")
    options = parser.parse_args(argv)
    command = "python3 -m model.datasheet (make datasheet)"
    try:
        spec = Path(options.runs)
        if not spec.is_dir():
            raise MeasurementError(f"{spec} is missing; run signoff run signoff/unbalanced_pa.toml first")
        path = Path(options.datasheet)
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
        readme = Path(options.readme)
        try:
            readme_text = readme.read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read {readme}: {error.strerror}") from None
        results = replace_results(readme_text, results_block(spec / "table.md", options.config, command))
        path.write_text(replace_block(text, render(spec, command)))
        readme.write_text(results)
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote the characteristics of {options.datasheet} and the results of {options.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
