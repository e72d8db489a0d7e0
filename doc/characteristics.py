"""Write the datasheet's electrical-characteristics and model-parameter tables from the runs of `make datasheet`."""

import argparse
import math
import sys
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
}

# model figures that the model bench may print besides model_error_db, with their rows
MODEL_EXTRAS = [
    ("model_bandwidth_error_pct", "Model bandwidth error (%)", "-3 dB bandwidth, every code, model against extracted", 2),
    ("model_highpass_error_pct", "Model high-pass error (%)", "normal-mode high-pass corner, every code, model against extracted", 2),
    ("model_highpass_fast_error_pct", "Model fast-settle corner error (%)", "fast-settle high-pass corner, every code, model against extracted", 2),
    ("model_phase_error_deg", "Model phase error (deg)", "1 MHz, every code, model against extracted", 2),
]


class RunError(Exception):
    pass


class Figure:
    """One printed figure of one bench in one run: all its values, or the one at index pick."""

    def __init__(self, run, bench, name, count, pick=None, sampled=False):
        self.run, self.bench, self.name = run, bench, name
        self.count, self.pick, self.sampled = count, pick, sampled


class Row:
    def __init__(self, parameter, conditions, limit, digits, lines, statistic="all", minimum=True):
        self.parameter, self.conditions, self.limit = parameter, conditions, limit
        self.digits, self.lines = digits, lines
        self.statistic, self.minimum = statistic, minimum


def code_rows():
    rows = []
    for code in range(4):
        rows.append(Row(f"Gain, code {code} (dB)", "1 MHz", "", 3, [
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


def table_rows(model_extras):
    rows = code_rows()
    rows += [
        Row("Gain step between adjacent codes (dB)", "1 MHz, three steps", "5.77 to 6.27", 3,
            both("ac", "gain_step_db", 3)),
        Row("Model gain error (dB)", "1 MHz, every code, model against extracted", "at most 0.3", 3,
            [("model", Figure("model", "model", "model_error_db", 4))]),
    ]
    for name, parameter, conditions, digits in MODEL_EXTRAS:
        if name in model_extras:
            rows.append(Row(parameter, conditions, "", digits, [("model", Figure("model", "model", name, 4))]))
    rows += [
        Row("-3 dB bandwidth (MHz)", "code 3 lowest, code 0 highest", "at least 10", 1,
            both("ac", "bandwidth_mhz", 4)),
        Row("High-pass corner, normal mode (kHz)", "every code", "at most 30 (stretch)", 1,
            both("ac", "highpass_khz", 4)),
        Row("High-pass peak (dB)", "every code, largest gain below 1 MHz over the 1 MHz gain", "at most 0.5", 2,
            both("ac", "peak_db", 4)),
        Row("In-band flatness (dB)", "every code, 312.5 kHz to 8.125 MHz", "at most 1.0", 3,
            both("ac", "flatness_db", 4)),
        Row("Input-referred noise (uVrms)", "code 3, 100 kHz to 10 MHz, source excluded", "at most 45 (stretch 35)", 1,
            both("noise", "input_noise_uv", 1)),
        Row("HD3 (dBc)", "code 3, 1 MHz, 0.8 Vpp differential out", "at most -50", 1,
            both("hd3", "hd3_dbc", 1)),
        Row("Output offset, mean and 3 sigma (mV)", "{samples} samples, worst code", "within 15", 2,
            [("extracted", Figure("mismatch", "offset", f"offset_code{code}_mv", 1, sampled=True))
             for code in range(4)], statistic="3sigma", minimum=False),
        Row("Settle error 2 us after a code change (mV)", "20 mV DC in, code 0 to 3 and back, {samples} samples",
            "at most 2", 2, [("extracted", Figure("mismatch", "settle", "settle_error_mv", 2, sampled=True))],
            statistic="worst", minimum=False),
        Row("Supply current (mA)", "code 3", "at most 2.4 at tt", 3, both("supply", "supply_ma", 1)),
        Row("Gain error with the controller (dB)", "50 mVpp, 1 MHz, codes 0 to 3", "at most 0.5", 3,
            extracted("function", "gain_error_db", 1)),
        Row("Differential phase margin (deg)", "every code, both modes", "at least 45", 1,
            both("stability", "dm_phase_margin_deg", 8)),
        Row("Common-mode phase margin (deg)", "every code, both modes", "at least 45", 1,
            both("stability", "cm_phase_margin_deg", 8)),
        Row("Start-up from 0 V (us)", "from vdd at 90 %", "at most 20", 2, extracted("startup", "startup_us", 1)),
        Row("Recovery by a 1 us reset (us)", "code 3, after a 0 to 0.6 V input common-mode step", "at most 20", 2,
            extracted("recovery", "recovery_us", 1)),
        Row("Gain change after an input common-mode step (dB)",
            "code 3, 1 MHz, 10 us after a step of +0.15 and -0.15 V", "within 0.5", 3,
            extracted("cm_step", "gain_change_db", 2)),
        Row("Supply current in power-down (uA)", "vdd and vcm source together, 10 us after pd rises",
            "at most 1 at tt, 10 at every corner", 4, [("extracted", Figure("powerdown", "powerdown", "pd_current_ua", 1))]),
        Row("Wake-up time (us)", "code 3, from enable rising", "at most 8", 2,
            [("extracted", Figure("powerdown", "powerdown", "wakeup_us", 1))]),
        Row("Gain after wake-up (dB)", "code 3, 1 MHz, 2 us after the hold, against the steady gain", "within 0.5", 4,
            [("extracted", Figure("powerdown", "powerdown", "wakeup_gain_db", 1))]),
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


def render(runs, rows):
    names = ", ".join(str(runs.folders[run].relative_to(ROOT)) if runs.folders[run].is_relative_to(ROOT)
                      else str(runs.folders[run]) for run in RUNS)
    out = [
        f".. Generated by doc/characteristics.py from the runs of make datasheet in {names}.",
        "   Do not edit by hand: rerun make datasheet, or python3 doc/characteristics.py on its runs.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 26 22 11 9 11 9 12",
        "",
    ]
    out += [cell(text, index == 0) for index, text in
            enumerate(["Parameter", "Conditions", "Source", "Min", "Typ", "Max", "Limit"])]
    for row in rows:
        conditions, lines = row_cells(runs, row)
        for index, (source, low, typical, high) in enumerate(lines):
            if index == 0:
                head = [row.parameter, conditions]
                limit = row.limit
            else:
                head, limit = ["", ""], ""
            texts = head + [source, low, typical, high, limit]
            out += [cell(text, number == 0) for number, text in enumerate(texts)]
    return "\n".join(out) + "\n"


def model_extras(runs):
    extras = set()
    for name, *_ in MODEL_EXTRAS:
        for corner in CORNERS:
            if printed(runs.bench_folders("model", "model", corner, False)[0], name):
                extras.add(name)
    return extras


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
    folder = runs.folders["model"]
    name = str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)
    out = [
        f".. Generated by doc/characteristics.py from the model run of make datasheet in {name}.",
        "   Do not edit by hand: rerun make datasheet, or python3 doc/characteristics.py on its runs.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 28 18 18 18 18",
        "",
    ]
    out += [cell(text, index == 0) for index, text in enumerate(["Parameter"] + CORNERS)]
    for parameter, names, digits in MODEL_PARAMETERS:
        texts = [parameter]
        for corner in CORNERS:
            values = [runs.values(Figure("model", "model", figure, 1), corner)[0][0] for figure in names]
            texts.append(", ".join(f"{value:.{digits}f}" for value in values))
        out += [cell(text, index == 0) for index, text in enumerate(texts)]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    for run, folder in RUNS.items():
        parser.add_argument(f"--{run}", type=Path, default=ROOT / folder, help=f"run folder (default {folder})")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "characteristics.rst")
    parser.add_argument("--model-output", type=Path, default=ROOT / "doc" / "model_parameters.rst")
    arguments = parser.parse_args(argv)

    runs = Runs({run: getattr(arguments, run).resolve() for run in RUNS})
    try:
        text = render(runs, table_rows(model_extras(runs)))
        model_text = render_model(runs)
    except RunError as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    arguments.model_output.write_text(model_text)
    print(f"wrote {arguments.output} and {arguments.model_output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
