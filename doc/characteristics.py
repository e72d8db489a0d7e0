"""Write the datasheet's tables and the README's results table from the runs of `make datasheet`."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
TYPICAL = "tt"

RUNS = {
    "extracted": "build/datasheet",
    "schematic": "build/datasheet_schematic",
    "model": "build/datasheet_model",
    "mismatch": "build/datasheet_mismatch",
    "powerdown": "build/datasheet_powerdown",
    "logic": "build/datasheet_logic",
}
CONFIG = "signoff/ladrix.toml"

# the run that holds each bench's rows, and what its figures come from
BENCH_RUNS = {
    "offset": "mismatch", "settle": "mismatch", "model": "model", "powerdown": "powerdown", "pd_step": "powerdown",
    "logic": "logic", "flow": "logic",
}
SOURCES = {
    "extracted": "transistors, OTA, CMFB and arrays extracted",
    "mismatch": "transistors, OTA, CMFB and arrays extracted, mismatch samples",
    "model": "model against the extracted transistors",
    "powerdown": "transistors, OTA, CMFB and arrays extracted",
    "logic": "controller RTL and the model in Icarus and Verilator",
}
FLOW_SOURCE = "routed controller, OpenSTA at slow and fast"


class RunError(Exception):
    pass


class Limits:
    """The rows of the channel's configuration, with the files that it includes."""

    def __init__(self, path):
        self.corners, self.rows, self.locked = [], {}, set()
        self.read(Path(path), set(), False)
        if not self.rows:
            raise RunError(f"{path}: no [[spec]] rows")

    def read(self, path, seen, included):
        if path in seen:
            raise RunError(f"{path}: included twice")
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise RunError(f"{path}: {error}") from None
        if "include" in data:
            self.read(ROOT / data["include"], seen, True)
        self.corners += [corner["name"] for corner in data.get("corner", [])]
        for row in data.get("spec", []):
            if row["name"] in self.rows:
                raise RunError(f"{path}: row {row['name']} given twice")
            if "min" not in row and "max" not in row:
                raise RunError(f"{path}: row {row['name']} has no limit")
            self.rows[row["name"]] = row
            if included:
                self.locked.add(row["name"])

    def row(self, name):
        if name not in self.rows:
            raise RunError(f"no row {name} in the configuration")
        return self.rows[name]

    def text(self, name, corner_note=True):
        """The row's limit in words, as the configuration gives it."""
        row = self.row(name)
        low, high = row.get("min"), row.get("max")
        if low is not None and high is not None:
            text = f"{low:g} to {high:g}" if low != -high else f"within {high:g}"
        elif high is not None:
            text = f"at most {high:g}"
        else:
            text = f"at least {low:g}"
        corners = row.get("corners", self.corners)
        if corner_note and corners != self.corners:
            text += " at " + ", ".join(corners)
        if row.get("stretch"):
            text += " (stretch)"
        return text

    def texts(self, *names):
        return ", ".join(self.text(name) for name in names)

    def margin(self, name, value):
        row = self.row(name)
        margins = []
        if "min" in row:
            margins.append(value - row["min"])
        if "max" in row:
            margins.append(row["max"] - value)
        return min(margins)


class Figure:
    """One printed figure of one bench in one run: all its values, or the one at index pick."""

    def __init__(self, run, bench, name, count, pick=None, sampled=False):
        self.run, self.bench, self.name = run, bench, name
        self.count, self.pick, self.sampled = count, pick, sampled


class Row:
    def __init__(self, parameter, conditions, specs, digits, lines, statistic="all", minimum=True):
        self.parameter, self.conditions, self.specs = parameter, conditions, specs
        self.digits, self.lines = digits, lines
        self.statistic, self.minimum = statistic, minimum


def code_rows():
    rows = []
    for code in range(4):
        rows.append(Row(f"Gain, code {code} (dB)", "1 MHz", (), 3, [
            ("extracted", Figure("extracted", "ac", "gain_db", 4, code)),
            ("schematic", Figure("schematic", "ac", "gain_db", 4, code)),
            ("model", Figure("model", "model", "model_gain_db", 4, code)),
        ]))
    return rows


def both(bench, name, count):
    return [("extracted", Figure("extracted", bench, name, count)),
            ("schematic", Figure("schematic", bench, name, count))]


def extracted(bench, name, count):
    return [("extracted", Figure("extracted", bench, name, count))]


def powerdown(name):
    return [("extracted", Figure("powerdown", "powerdown", name, 1))]


def model(name):
    return [("model", Figure("model", "model", name, 4))]


def table_rows():
    rows = code_rows()
    rows += [
        Row("Gain step between adjacent codes (dB)", "1 MHz, three steps", ("gain_step",), 3,
            both("ac", "gain_step_db", 3)),
        Row("Model gain error (dB)", "1 MHz, every code, model against extracted", ("model_gain",), 3,
            model("model_error_db")),
        Row("Model bandwidth error (%)", "-3 dB bandwidth, every code, model against extracted",
            ("model_bandwidth",), 2, model("model_bandwidth_error_pct")),
        Row("Model high-pass error (%)", "normal-mode high-pass corner, every code, model against extracted",
            ("model_highpass",), 2, model("model_highpass_error_pct")),
        Row("Model fast-settle corner error (%)", "fast-settle high-pass corner, every code, model against extracted",
            ("model_highpass_fast",), 2, model("model_highpass_fast_error_pct")),
        Row("Model phase error (deg)", "1 MHz, every code, model against extracted", ("model_phase",), 2,
            model("model_phase_error_deg")),
        Row("-3 dB bandwidth (MHz)", "code 3 lowest, code 0 highest", ("bandwidth",), 1,
            both("ac", "bandwidth_mhz", 4)),
        Row("High-pass corner, normal mode (kHz)", "every code", ("highpass",), 1,
            both("ac", "highpass_khz", 4)),
        Row("High-pass peak (dB)", "every code, largest gain below 1 MHz over the 1 MHz gain", ("highpass_peak",), 2,
            both("ac", "peak_db", 4)),
        Row("In-band flatness (dB)", "every code, 312.5 kHz to 8.125 MHz", ("flatness",), 3,
            both("ac", "flatness_db", 4)),
        Row("Input-referred noise (uVrms)", "code 3, 100 kHz to 10 MHz, source excluded", ("noise", "noise_stretch"), 1,
            both("noise", "input_noise_uv", 1)),
        Row("HD3 (dBc)", "code 3, 1 MHz, 0.8 Vpp differential out", ("hd3",), 1,
            both("hd3", "hd3_dbc", 1)),
        Row("Output offset, mean and 3 sigma (mV)", "{samples} samples, worst code", ("offset_code0",), 2,
            [("extracted", Figure("mismatch", "offset", f"offset_code{code}_mv", 1, sampled=True))
             for code in range(4)], statistic="3sigma", minimum=False),
        Row("Settle error 2 us after a code change (mV)", "20 mV DC in, code 0 to 3 and back, {samples} samples",
            ("settle",), 2, [("extracted", Figure("mismatch", "settle", "settle_error_mv", 2, sampled=True))],
            statistic="worst", minimum=False),
        Row("Supply current (mA)", "code 3", ("supply_current",), 3, both("supply", "supply_ma", 1)),
        Row("Gain error with the controller (dB)", "50 mVpp, 1 MHz, codes 0 to 3", ("function",), 3,
            extracted("function", "gain_error_db", 1)),
        Row("Differential phase margin (deg)", "every code, both modes", ("stability_differential",), 1,
            both("stability", "dm_phase_margin_deg", 8)),
        Row("Common-mode phase margin (deg)", "every code, both modes", ("stability_common_mode",), 1,
            both("stability", "cm_phase_margin_deg", 8)),
        Row("Start-up from 0 V (us)", "from vdd at 90 %, enable high and enable raised after reset", ("startup",), 2,
            extracted("startup", "startup_us", 1) + extracted("startup_enable", "startup_us", 1)),
        Row("Recovery by a 1 us reset (us)", "code 3, after a 0 to 0.6 V input common-mode step", ("recovery",), 2,
            extracted("recovery", "recovery_us", 1)),
        Row("Gain change after an input common-mode step (dB)",
            "code 3, 1 MHz, 10 us after a step of +0.15 and -0.15 V", ("cm_step",), 3,
            extracted("cm_step", "gain_change_db", 2)),
        Row("Supply current in power-down (uA)", "vdd and what the vcm source delivers, 10 us after pd rises",
            ("pd_current_typical", "pd_current"), 4, powerdown("pd_current_ua")),
        Row("Current sunk by vcm in power-down (uA)", "10 us after pd rises, already drawn from vdd", (), 4,
            powerdown("vcm_sink_ua")),
        Row("Settling after pd falls (us)", "code 3, inside the wake-up hold", ("pd_settle",), 2,
            powerdown("settle_us")),
        Row("Settling after pd falls, input step (us)", "code 3, +0.15 V input common mode as enable rises",
            ("pd_step_settle",), 2, [("extracted", Figure("powerdown", "pd_step", "step_settle_us", 1))]),
        Row("Wake-up time (us)", "code 3, from enable rising", ("wakeup",), 2, powerdown("wakeup_us")),
        Row("Gain after wake-up (dB)", "code 3, 1 MHz, 2 us after the hold, against the steady gain", ("wakeup_gain",),
            4, powerdown("wakeup_gain_db")),
    ]
    return rows


def printed(folder, name):
    """The figure's values in a run folder: a deck's run.log or a command's command.log, then post.log."""
    logs = [folder / log for log in ("run.log", "command.log") if (folder / log).is_file()]
    if not logs:
        raise RunError(f"{folder}: run.log or command.log missing")
    if (folder / "post.log").is_file():
        logs.append(folder / "post.log")
    return [value for log in logs for value in parse_log(log, [name])[name]]


def parse_log(path, names):
    """The values of each wanted `name = value` line of a run log, in the order printed."""
    if not path.is_file():
        raise RunError(f"{path}: missing")
    found = {name: [] for name in names}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if "=" not in line:
            continue
        name, text = (part.strip() for part in line.split("=", 1))
        if name not in found:
            continue
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: garbled figure line: {line.strip()}") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {name} is {text}")
        found[name].append(value)
    return found


class Runs:
    def __init__(self, folders):
        self.folders = folders

    def folder(self, run):
        folder = self.folders[run]
        if not (folder / "spec").is_dir():
            raise RunError(f"{folder}: no run folder (spec/ missing); run make datasheet first")
        return folder

    def bench_folders(self, run, bench, corner, sampled):
        spec = self.folder(run) / "spec" / bench
        if not sampled:
            return [spec / corner]
        samples = sorted(spec.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if not samples:
            raise RunError(f"{spec}: no mismatch samples at {corner}")
        return samples

    def values(self, figure, corner):
        """One list of values for each sample (one list alone when the bench has no samples)."""
        results = []
        for folder in self.bench_folders(figure.run, figure.bench, corner, figure.sampled):
            values = printed(folder, figure.name)
            if not values:
                raise RunError(f"{folder}: {figure.name} was not printed")
            if len(values) != figure.count:
                raise RunError(f"{folder}: {len(values)} values of {figure.name}, {figure.count} expected")
            results.append(values if figure.pick is None else [values[figure.pick]])
        return results


def three_sigma(samples):
    """Worst of mean minus and plus 3 sigma over the samples."""
    values = np.array(samples, dtype=float)
    if len(values) < 2:
        raise RunError("3 sigma needs at least two samples")
    mean, sigma = values.mean(), values.std(ddof=1)
    return max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))


def corner_values(runs, row, source_figures, corner):
    """The values of one source at one corner, and the sample count where it has samples."""
    values, counts = [], set()
    for figure in source_figures:
        per_sample = runs.values(figure, corner)
        if figure.sampled:
            counts.add(len(per_sample))
        if row.statistic == "3sigma":
            values.append(three_sigma([sample[0] for sample in per_sample]))
        else:
            values += [value for sample in per_sample for value in sample]
    if len(counts) > 1:
        raise RunError(f"{row.parameter}: unequal sample counts at {corner}: {sorted(counts)}")
    if row.statistic != "all":
        values = [max(values)]
    return values, counts.pop() if counts else None


def span(values, digits):
    low, high = f"{min(values):.{digits}f}", f"{max(values):.{digits}f}"
    return low if low == high else f"{low} to {high}"


def row_cells(runs, row):
    lines, samples = [], set()
    sources = []
    for source, figure in row.lines:
        if sources and sources[-1][0] == source:
            sources[-1][1].append(figure)
        else:
            sources.append((source, [figure]))
    for source, figures in sources:
        every, typical = [], None
        for corner in CORNERS:
            values, count = corner_values(runs, row, figures, corner)
            if count is not None:
                samples.add(count)
            every += values
            if corner == TYPICAL:
                typical = values
        low = f"{min(every):.{row.digits}f}" if row.minimum else ""
        lines.append((source, low, span(typical, row.digits), f"{max(every):.{row.digits}f}"))
    if len(samples) > 1:
        raise RunError(f"{row.parameter}: unequal sample counts over the corners: {sorted(samples)}")
    conditions = row.conditions.format(samples=samples.pop()) if samples else row.conditions
    return conditions, lines


def cell(text, first=False):
    mark = "   * -" if first else "     -"
    return f"{mark} {text}".rstrip()


def table_head(source, widths):
    return [
        f".. Generated by doc/characteristics.py from {source}.",
        "   Do not edit by hand: rerun make datasheet, or python3 doc/characteristics.py on its runs.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        f"   :widths: {widths}",
        "",
    ]


def shown(folder):
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def render(runs, rows, limits):
    names = ", ".join(shown(runs.folders[run]) for run in RUNS)
    out = table_head(f"the runs of make datasheet in {names}", "26 22 11 9 11 9 12")
    out += [cell(text, index == 0) for index, text in
            enumerate(["Parameter", "Conditions", "Source", "Min", "Typ", "Max", "Limit"])]
    for row in rows:
        conditions, lines = row_cells(runs, row)
        for index, (source, low, typical, high) in enumerate(lines):
            if index == 0:
                head = [row.parameter, conditions]
                limit = limits.texts(*row.specs)
            else:
                head, limit = ["", ""], ""
            texts = head + [source, low, typical, high, limit]
            out += [cell(text, number == 0) for number, text in enumerate(texts)]
    return "\n".join(out) + "\n"


# the model's parameters as the model bench measured them, one column a corner
MODEL_PARAMETERS = [
    ("C1A, C1B (fF)", ["c1a_ff", "c1b_ff"], 1),
    ("C2, C4 (fF)", ["c2_ff", "c4_ff"], 1),
    ("CF (fF)", ["cf_ff"], 1),
    ("CP (fF)", ["cp_ff"], 0),
    ("C_INPUT (fF)", ["c_input_ff"], 0),
    ("R_CONNECT, R_PARK (kohm)", ["connect_kohm", "park_kohm"], 2),
    ("A0 (dB)", ["ota_gain_db"], 1),
    ("F_UNITY (MHz)", ["ota_unity_mhz"], 0),
    ("F_P2 (MHz)", ["ota_p2_mhz"], 0),
    ("RF (Mohm)", ["rf_mohm"], 1),
    ("RF_BODY (fF)", ["rf_body_ff"], 0),
    ("RF_PIECES", ["rf_pieces"], 0),
    ("C_TAP (fF)", ["rf_tap_ff"], 1),
    ("RF_TAP", ["rf_tap_node"], 0),
    ("RFAST (kohm)", ["rfast_kohm"], 0),
    ("CM_ERROR (mV)", ["cm_error_mv"], 1),
]


def render_model(runs):
    name = shown(runs.folders["model"])
    out = table_head(f"the model run of make datasheet in {name}", "28 18 18 18 18")
    out += [cell(text, index == 0) for index, text in enumerate(["Parameter"] + CORNERS)]
    for parameter, names, digits in MODEL_PARAMETERS:
        texts = [parameter]
        for corner in CORNERS:
            values = [runs.values(Figure("model", "model", figure, 1), corner)[0][0] for figure in names]
            texts.append(", ".join(f"{value:.{digits}f}" for value in values))
        out += [cell(text, index == 0) for index, text in enumerate(texts)]
    return "\n".join(out) + "\n"


# conditions of use that the datasheet gives at each corner, one column a corner
CORNER_FIGURES = [
    ("ibias pin voltage at 20 uA (V)", Figure("extracted", "supply", "ibias_pin_v", 1), 3),
    ("Supply current in power-down, vdd and what vcm delivers (uA)", Figure("powerdown", "powerdown", "pd_current_ua", 1), 4),
    ("Current sunk by vcm in power-down (uA)", Figure("powerdown", "powerdown", "vcm_sink_ua", 1), 4),
    ("Wake-up hold, pd falling to fast falling (us)", Figure("powerdown", "powerdown", "hold_us", 1), 3),
    ("Settling after pd falls (us)", Figure("powerdown", "powerdown", "settle_us", 1), 3),
    ("Settling after pd falls, +0.15 V input step (us)", Figure("powerdown", "pd_step", "step_settle_us", 1), 3),
    ("Wake-up from enable rising (us)", Figure("powerdown", "powerdown", "wakeup_us", 1), 3),
]


def render_corners(runs):
    names = ", ".join(dict.fromkeys(shown(runs.folders[figure.run]) for _, figure, _ in CORNER_FIGURES))
    out = table_head(f"the runs of make datasheet in {names}", "36 16 16 16 16")
    out += [cell(text, index == 0) for index, text in enumerate(["Quantity"] + CORNERS)]
    for quantity, figure, digits in CORNER_FIGURES:
        texts = [quantity] + [f"{runs.values(figure, corner)[0][0]:.{digits}f}" for corner in CORNERS]
        out += [cell(text, index == 0) for index, text in enumerate(texts)]
    return "\n".join(out) + "\n"


def read_values(folder):
    """signoff's spec/values.csv of a run: {row: [(value, corner)]}."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: missing")
    found = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if table.fieldnames is None or not {"row", "where", "value"} <= set(table.fieldnames):
            raise RunError(f"{path}: no row, where and value columns")
        for number, line in enumerate(table, 2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}:{number}: garbled value {line['value']!r}") from None
            if not math.isfinite(value) or not line["where"]:
                raise RunError(f"{path}:{number}: garbled line")
            corner = line["where"].replace(",", " ").split()[0]
            found.setdefault(line["row"], []).append((value, corner))
    return found


def run_of(row):
    bench = row["figure"].split(".", 1)[0]
    return BENCH_RUNS.get(bench, "extracted")


def result_lines(runs, limits):
    """(row, limit, worst, corner, margin, status, source) for every row of the configuration."""
    tables, lines = {}, []
    for name, row in limits.rows.items():
        run = run_of(row)
        if run not in tables:
            tables[run] = read_values(runs.folder(run))
        found = tables[run].get(name)
        if not found:
            raise RunError(f"{shown(runs.folders[run])}: no figure of row {name}")
        wanted = row.get("corners", limits.corners)
        values = [(value, corner) for value, corner in found if corner in wanted]
        missing = [corner for corner in wanted if corner not in {corner for _, corner in values}]
        if missing:
            raise RunError(f"{shown(runs.folders[run])}: row {name} has no figure at {', '.join(missing)}")
        value, corner = min(values, key=lambda pair: limits.margin(name, pair[0]))
        margin = limits.margin(name, value)
        status = "met" if margin >= 0 else "unmet"
        source = FLOW_SOURCE if row["figure"].startswith("flow.") else SOURCES[run]
        kind = "stretch" if row.get("stretch") else "specification" if name in limits.locked else "project"
        lines.append((name, kind, row.get("about", ""), limits.text(name), f"{value:.4g}",
                      corner, f"{margin:.3g}", status, source, row.get("unit", "")))
    return lines


def render_readme(runs, limits, commit):
    out = [
        "<!-- results: generated by doc/characteristics.py from the runs of make datasheet; do not edit by hand -->",
        "",
        f"Every row of the specification and of the project, judged on the runs of `make datasheet` on commit "
        f"{commit} ({', '.join(shown(runs.folders[run]) for run in RUNS)}). Worst is the figure with the least "
        "margin over the row's corners, and the margin is its distance from the limit, in the row's unit.",
        "",
        "| Row | Kind | Limit | Worst | Unit | Corner | Margin | Status | Source |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, kind, about, limit, worst, corner, margin, status, source, unit in result_lines(runs, limits):
        cells = [f"{name}: {about}" if about else name, kind, limit, worst, unit, corner, margin, status, source]
        out.append("| " + " | ".join(text.replace("|", "\\|") for text in cells) + " |")
    out += ["", "<!-- end of results -->"]
    return "\n".join(out)


def replace_results(readme, table):
    text = readme.read_text()
    begin, end = "<!-- results:", "<!-- end of results -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RunError(f"{readme}: no single results block to replace")
    head, rest = text.split(begin, 1)
    return head + table + rest.split(end, 1)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for run, folder in RUNS.items():
        parser.add_argument(f"--{run}", type=Path, default=ROOT / folder, help=f"run folder (default {folder})")
    parser.add_argument("--config", type=Path, default=ROOT / CONFIG)
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "characteristics.rst")
    parser.add_argument("--model-output", type=Path, default=ROOT / "doc" / "model_parameters.rst")
    parser.add_argument("--corners-output", type=Path, default=ROOT / "doc" / "corners.rst")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    parser.add_argument("--commit", type=Path, default=ROOT / "build" / "datasheet.commit",
                        help="the file in which make datasheet wrote the commit that its runs simulated")
    arguments = parser.parse_args(argv)

    runs = Runs({run: getattr(arguments, run).resolve() for run in RUNS})
    try:
        limits = Limits(arguments.config)
        commit_file = arguments.commit
        if not commit_file.is_file() or not commit_file.read_text().strip():
            raise RunError(f"{commit_file}: missing, so the runs' commit is unknown")
        outputs = {
            arguments.output: render(runs, table_rows(), limits),
            arguments.model_output: render_model(runs),
            arguments.corners_output: render_corners(runs),
            arguments.readme: replace_results(arguments.readme,
                                              render_readme(runs, limits, commit_file.read_text().strip())),
        }
    except RunError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    for path, text in outputs.items():
        path.write_text(text)
    print("wrote " + ", ".join(str(path) for path in outputs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
