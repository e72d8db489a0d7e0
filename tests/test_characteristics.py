import csv
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "characteristics"
RUNS = ["extracted", "schematic", "model", "mismatch", "powerdown", "logic"]
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
README = """# Ladrix

What the IP is, and its block diagram.

## Results

<!-- results: old table -->
| old | table |
<!-- end of results -->

## Layout of the repository
"""

sys.path.insert(0, str(ROOT / "doc"))
from characteristics import BENCH_RUNS, Limits  # noqa: E402


def generate(runs, output, config=ROOT / "signoff" / "ladrix.toml"):
    arguments = [f"--{run}={runs / run}" for run in RUNS]
    arguments += [f"--output={output}", f"--model-output={output.with_name('model_parameters.rst')}",
                  f"--corners-output={output.with_name('corners.rst')}", f"--readme={runs / 'README.md'}",
                  f"--commit={runs / 'commit'}", f"--config={config}"]
    return subprocess.run([sys.executable, str(ROOT / "doc" / "characteristics.py"), *arguments],
                          capture_output=True, text=True)


def passing(row):
    """A value that meets the row, a quarter of the way into its range or a tenth inside its one limit."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return low + (high - low) / 4
    if high is not None:
        return high - abs(high) / 10 if high else -1.0
    return low + abs(low) / 10 if low else 1.0


def write_values(runs, changes=None, dropped=()):
    """spec/values.csv of every run, as signoff writes it, from the channel's own configuration.

    Every row gets a passing value at each of its corners, or at all four corners where it names tt
    alone, unless changes gives its values as [(value, where)].
    """
    limits = Limits(ROOT / "signoff" / "ladrix.toml")
    tables = {}
    for name, row in limits.rows.items():
        if name in dropped:
            continue
        run = BENCH_RUNS.get(row["figure"].split(".")[0], "extracted")
        if changes and name in changes:
            values = changes[name]
        else:
            values = [(passing(row), corner) for corner in row.get("corners", CORNERS)]
            if row.get("corners") == ["tt"] and run == "extracted":
                values += [(passing(row), corner) for corner in CORNERS[1:]]
        tables.setdefault(run, []).extend([name, where, value, row.get("unit", ""), "schematic"]
                                          for value, where in values)
    for run in RUNS:
        path = runs / run / "spec" / "values.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "w", newline="") as stream:
            table = csv.writer(stream)
            table.writerow(["row", "where", "value", "unit", "netlist"])
            table.writerows(tables.get(run, []))


def results(runs):
    """The README's results table as row -> (kind, limit, worst, unit, corner, margin, status)."""
    text = (runs / "README.md").read_text()
    assert text.count("<!-- results:") == 1 and text.count("<!-- end of results -->") == 1
    assert "| old | table |" not in text
    assert text.startswith("# Ladrix\n\nWhat the IP is") and text.endswith("## Layout of the repository\n")
    found = {}
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Row") and not line.startswith("|---"):
            cells = [cell.strip() for cell in line.strip("|").split(" | ")]
            found[cells[0].split(":", 1)[0]] = tuple(cells[1:8])
    return found


def table(text):
    """Rows of the list-table as (parameter, source) -> (conditions, min, typ, max, limit)."""
    rows, current = [], None
    for line in text.splitlines():
        if line.startswith("   * -"):
            current = [line[6:].strip()]
            rows.append(current)
        elif line.startswith("     -") and current is not None:
            current.append(line[6:].strip())
    found, parameter = {}, None
    for parameter_cell, conditions, source, low, typical, high, limit in rows[1:]:
        parameter = parameter_cell or parameter
        found[(parameter, source)] = (conditions, low, typical, high, limit)
    return found


@pytest.fixture
def runs(tmp_path):
    copy = tmp_path / "runs"
    shutil.copytree(CASES, copy)
    write_values(copy)
    (copy / "README.md").write_text(README)
    (copy / "commit").write_text("abc1234\n")
    return copy


def log(runs, run, bench, folder, name="run.log"):
    return runs / run / "spec" / bench / folder / name


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def fails(runs, tmp_path, message):
    output = tmp_path / "characteristics.rst"
    done = generate(runs, output)
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()


def test_known_runs(runs, tmp_path):
    output = tmp_path / "characteristics.rst"
    done = generate(runs, output)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert text.startswith(".. Generated by doc/characteristics.py")
    rows = table(text)

    # one value a corner, lowest and highest in both orders
    assert rows[("Input-referred noise (uVrms)", "extracted")][1:4] == ("20.0", "25.0", "30.0")
    assert rows[("Input-referred noise (uVrms)", "schematic")][1:4] == ("21.0", "24.0", "33.0")
    assert rows[("HD3 (dBc)", "extracted")][1:4] == ("-83.4", "-79.9", "-71.9")
    assert rows[("Supply current in power-down (uA)", "extracted")][1:4] == ("0.0500", "0.2500", "7.1250")
    assert rows[("Gain after wake-up (dB)", "extracted")][1:4] == ("-0.2000", "-0.0500", "0.1000")

    # one value a code: the typical column spans the codes at tt
    assert rows[("-3 dB bandwidth (MHz)", "extracted")][1:4] == ("16.4", "22.6 to 45.1", "50.7")
    assert rows[("-3 dB bandwidth (MHz)", "schematic")][1:4] == ("16.7", "22.9 to 44.7", "50.7")
    assert rows[("High-pass corner, normal mode (kHz)", "schematic")][1:4] == ("7.6", "12.0", "21.9")
    assert rows[("Gain, code 3 (dB)", "model")][1:4] == ("17.899", "17.965", "17.992")
    assert rows[("Gain step between adjacent codes (dB)", "extracted")][1:4] == ("5.962", "5.979 to 6.004", "6.006")
    assert rows[("High-pass peak (dB)", "schematic")][1:4] == ("0.00", "0.04", "0.36")
    assert rows[("In-band flatness (dB)", "extracted")][1:4] == ("0.100", "0.100 to 0.400", "0.955")
    assert rows[("Common-mode phase margin (deg)", "extracted")][1:4] == ("61.4", "70.2 to 71.1", "74.7")

    # tt code 0 has mean 1 and sigma 0.5 (2.5), slow_cold code 2 mean -2 and sigma 1 (5.0)
    offset = rows[("Output offset, mean and 3 sigma (mV)", "extracted")]
    assert offset == ("3 samples, worst code", "", "2.50", "5.00", "within 15")

    # the worst of both changes in every sample
    settle = rows[("Settle error 2 us after a code change (mV)", "extracted")]
    assert settle[1:4] == ("", "0.17", "0.97")
    assert settle[0].endswith("2 samples")

    assert rows[("Model gain error (dB)", "model")][1:4] == ("0.015", "0.015 to 0.033", "0.044")
    assert rows[("Model phase error (deg)", "model")][1:4] == ("0.10", "0.25 to 1.25", "2.00")
    assert rows[("Model bandwidth error (%)", "model")][1:4] == ("0.50", "1.50 to 4.80", "4.80")

    # limits as the configuration gives them
    assert rows[("Gain step between adjacent codes (dB)", "extracted")][4] == "5.77 to 6.27"
    assert rows[("Model phase error (deg)", "model")][4] == "at most 2"
    assert rows[("Input-referred noise (uVrms)", "extracted")][4] == "at most 45, at most 35 (stretch)"
    assert rows[("Supply current (mA)", "extracted")][4] == "at most 2.4 at tt"
    assert rows[("Wake-up time (us)", "extracted")][4] == "at most 8"
    assert rows[("Gain, code 0 (dB)", "model")][4] == ""
    assert rows[("Start-up from 0 V (us)", "extracted")][1:4] == ("0.72", "0.75 to 1.95", "2.61")


def test_corner_table(runs, tmp_path):
    assert generate(runs, tmp_path / "characteristics.rst").returncode == 0
    text = (tmp_path / "corners.rst").read_text()
    assert text.startswith(".. Generated by doc/characteristics.py")
    assert "   * - ibias pin voltage at 20 uA (V)\n     - 0.571\n     - 0.598\n     - 0.532\n     - 0.488\n" in text
    assert "   * - Current sunk by vcm in power-down (uA)\n     - 0.0020\n     - 0.0000\n     - 0.3500\n     - 1.0700\n" in text


def test_readme_results(runs, tmp_path):
    # the worst is the least margin, whichever order the corners come in
    noise = [(30.0, "tt"), (40.0, "slow_cold"), (35.0, "slow_hot"), (20.0, "fast_hot")]
    changes = {"noise": noise, "noise_stretch": noise,
               "bandwidth": [(11.5, "tt"), (16.0, "slow_cold"), (10.4, "slow_hot"), (30.0, "fast_hot")],
               "wakeup_gain": [(0.3, "tt"), (-0.4, "slow_cold"), (0.1, "slow_hot"), (0.0, "fast_hot")],
               "supply_current": [(1.1, "tt"), (3.0, "fast_hot"), (1.2, "slow_cold"), (1.0, "slow_hot")],
               "highpass": [(13.5, "tt"), (35.0, "fast_hot"), (10.0, "slow_cold"), (20.0, "slow_hot")],
               "offset_code2": [(4.5, "tt, 3sigma of 30 samples"), (-6.0, "slow_cold, 3sigma of 30 samples"),
                                (3.0, "slow_hot, 3sigma of 30 samples"), (5.0, "fast_hot, 3sigma of 30 samples")],
               "settle": [(0.5, "tt sample 3"), (0.9, "slow_cold sample 7"), (1.2, "fast_hot sample 1"),
                          (0.2, "slow_hot sample 2")]}
    for reverse in (False, True):
        write_values(runs, {name: values[::-1] if reverse else values for name, values in changes.items()})
        done = generate(runs, tmp_path / "characteristics.rst")
        assert done.returncode == 0, done.stderr
        found = results(runs)
        assert found["noise"][:6] == ("specification", "at most 45", "40", "uVrms", "slow_cold", "5")
        assert found["noise_stretch"][:7] == ("stretch", "at most 35 (stretch)", "40", "uVrms", "slow_cold", "-5",
                                             "unmet")
        assert found["bandwidth"][1:6] == ("at least 10", "10.4", "MHz", "slow_hot", "0.4")
        assert found["wakeup_gain"][:7] == ("project", "within 0.5", "-0.4", "dB", "slow_cold", "0.1", "met")
        assert found["supply_current"][1:7] == ("at most 2.4 at tt", "1.1", "mA", "tt", "1.3", "met")
        assert found["highpass"][2:7] == ("35", "kHz", "fast_hot", "-5", "unmet")
        assert found["offset_code2"][1:6] == ("within 15", "-6", "mV", "slow_cold", "9")
        assert found["settle"][2:6] == ("1.2", "mV", "fast_hot", "0.8")
    assert "commit abc1234" in (runs / "README.md").read_text()
    assert len(found) == len(Limits(ROOT / "signoff" / "ladrix.toml").rows)


def test_limits_come_from_the_configuration(runs, tmp_path):
    config = tmp_path / "ladrix.toml"
    text = (ROOT / "signoff" / "ladrix.toml").read_text()
    old = 'name = "flatness"\nfigure = "ac.flatness_db"\nmax = 1.0'
    assert old in text
    config.write_text(text.replace(old, old.replace("max = 1.0", "max = 0.9")))
    done = generate(runs, tmp_path / "characteristics.rst", config)
    assert done.returncode == 0, done.stderr
    assert results(runs)["flatness"][1] == "at most 0.9"
    assert table((tmp_path / "characteristics.rst").read_text())[("In-band flatness (dB)", "extracted")][4] == "at most 0.9"


def test_readme_row_missing_fails(runs, tmp_path):
    write_values(runs, dropped=("hd3",))
    fails(runs, tmp_path, "no figure of row hd3")


def test_readme_corner_missing_fails(runs, tmp_path):
    write_values(runs, {"wakeup": [(5.0, "tt"), (5.0, "slow_cold"), (5.0, "fast_hot")]})
    fails(runs, tmp_path, "row wakeup has no figure at slow_hot")


def test_readme_tt_row_missing_at_tt_fails(runs, tmp_path):
    write_values(runs, {"supply_current": [(1.0, corner) for corner in CORNERS[1:]]})
    fails(runs, tmp_path, "row supply_current has no figure at tt")


def test_readme_garbled_value_fails(runs, tmp_path):
    write_values(runs, {"hd3": [("-70 dBc", corner) for corner in CORNERS]})
    fails(runs, tmp_path, "garbled value")


def test_readme_values_missing_fails(runs, tmp_path):
    (runs / "logic" / "spec" / "values.csv").unlink()
    fails(runs, tmp_path, "values.csv: missing")


def test_readme_without_results_block_fails(runs, tmp_path):
    (runs / "README.md").write_text(README.replace("<!-- end of results -->\n", ""))
    fails(runs, tmp_path, "no single results block")
    assert "| old | table |" in (runs / "README.md").read_text()


def test_unknown_commit_fails(runs, tmp_path):
    (runs / "commit").unlink()
    fails(runs, tmp_path, "commit is unknown")


def test_model_parameters(runs, tmp_path):
    output = tmp_path / "characteristics.rst"
    assert generate(runs, output).returncode == 0
    text = (tmp_path / "model_parameters.rst").read_text()
    assert text.startswith(".. Generated by doc/characteristics.py")
    assert "   * - C1A, C1B (fF)\n     - 502.3, 501.6\n     - 551.9, 551.2\n" in text
    assert "   * - CP (fF)\n     - 1926\n" in text
    assert "   * - CM_ERROR (mV)\n     - -2.5\n     - 7.4\n     - -11.3\n     - -16.5\n" in text


def test_model_parameter_missing_fails(runs, tmp_path):
    edit(log(runs, "model", "model", "slow_cold", "command.log"), "cf_ff = 550.6\n", "")
    fails(runs, tmp_path, "cf_ff was not printed")


def test_model_figure_missing_at_every_corner_fails(runs, tmp_path):
    for corner in CORNERS:
        path = log(runs, "model", "model", corner, "command.log")
        path.write_text("\n".join(line for line in path.read_text().splitlines()
                                  if not line.startswith("model_phase_error_deg")) + "\n")
    fails(runs, tmp_path, "model_phase_error_deg was not printed")


def test_model_figure_missing_at_one_corner_fails(runs, tmp_path):
    edit(log(runs, "model", "model", "slow_hot", "command.log"), "model_phase_error_deg = 2.0\n", "")
    fails(runs, tmp_path, "3 values of model_phase_error_deg")


def test_model_error_missing_fails(runs, tmp_path):
    path = log(runs, "model", "model", "fast_hot", "command.log")
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("model_error_db")) + "\n")
    fails(runs, tmp_path, "model_error_db was not printed")


def test_missing_run_folder_fails(runs, tmp_path):
    shutil.rmtree(runs / "schematic")
    fails(runs, tmp_path, "no run folder")


def test_missing_log_fails(runs, tmp_path):
    log(runs, "powerdown", "powerdown", "fast_hot").unlink()
    fails(runs, tmp_path, "missing")


def test_missing_samples_fail(runs, tmp_path):
    for sample in (runs / "mismatch" / "spec" / "settle").glob("slow_hot_sample_*"):
        shutil.rmtree(sample)
    fails(runs, tmp_path, "no mismatch samples at slow_hot")


def test_unequal_sample_counts_fail(runs, tmp_path):
    shutil.rmtree(runs / "mismatch" / "spec" / "offset" / "fast_hot_sample_3")
    fails(runs, tmp_path, "unequal sample counts")


def test_missing_figure_fails(runs, tmp_path):
    edit(log(runs, "powerdown", "powerdown", "slow_cold", "post.log"), "wakeup_us = 7.4\n", "")
    fails(runs, tmp_path, "wakeup_us was not printed")


def test_missing_post_log_fails(runs, tmp_path):
    log(runs, "extracted", "stability", "slow_hot", "post.log").unlink()
    fails(runs, tmp_path, "dm_phase_margin_deg was not printed")


def test_garbled_post_log_fails(runs, tmp_path):
    edit(log(runs, "extracted", "hd3", "tt", "post.log"), "hd3_dbc = -79.9", "hd3_dbc = -79.9 dBc")
    fails(runs, tmp_path, "garbled")


def test_extra_value_fails(runs, tmp_path):
    edit(log(runs, "extracted", "ac", "tt"), "gain_db = 17.933\n", "gain_db = 17.933\ngain_db = 17.933\n")
    fails(runs, tmp_path, "5 values of gain_db, 4 expected")


@pytest.mark.parametrize("value", ["28.0.1", "", "nan", "inf"])
def test_garbled_figure_fails(runs, tmp_path, value):
    edit(log(runs, "extracted", "noise", "fast_hot"), "input_noise_uv = 28.0", f"input_noise_uv = {value}")
    fails(runs, tmp_path, "input_noise_uv")
