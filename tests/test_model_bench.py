import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "model.py"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

specification = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(model_bench)


def schematic_cells():
    cells = {}
    for cell in model_bench.CHANNEL_CELLS:
        cells.update(model_bench.subcircuits((ROOT / "circuits" / f"{cell}.spice").read_text()))
    return cells


def test_side_network_is_the_p_side_without_the_ota():
    _, _, side, opened, open_pins = model_bench.channel_parts(schematic_cells())
    lines = side.splitlines()
    assert lines[0] == ".subckt side in sum out vdd vss vcm en1 en2 en4 fast"
    names = sorted(line.split()[0] for line in lines[1:-1])
    assert names == sorted([
        "xarray_p", "xswitch_p1a", "xswitch_p1b", "xswitch_p2", "xswitch_p4", "xfeedback_p",
        "cwire_sum_p", "cwire_xp1a", "cwire_xp1b", "cwire_xp2", "cwire_xp4",
    ])
    assert "xarray_p in sum out x1a x1b x2 x4 vss vga_array" in lines
    assert "xfeedback_p vss sum out fast vga_feedback" in lines
    assert open_pins[-4:] == ["ota_inp", "ota_inn", "sum_p", "sum_n"]
    assert "xota vdd vss ota_inp ota_inn outp outn cmfb pbias pd vga_ota" in opened.splitlines()

    # the ota deck powers the channel up: a floating pd left the ota off at slow_cold and slow_hot
    deck = model_bench.ota_deck("", opened, open_pins, 1.2)
    instance = next(line.split() for line in deck.splitlines() if line.startswith("xdut "))
    assert instance[1 + open_pins.index("pd")] == "0"


def write_ota_table(path, frequency, gain, admittance):
    lines = [" frequency gain_re gain_im admittance_re admittance_im"]
    for f, a, y in zip(frequency, gain, admittance):
        lines.append(f" {f:.10e} {a.real:.10e} {a.imag:.10e} {y.real:.10e} {y.imag:.10e}")
    path.write_text("\n".join(lines) + "\n")


def test_ota_fit_returns_two_poles(tmp_path):
    gain_dc, pole1, pole2, capacitance = 1500.0, 2e5, 250e6, 1.7e-12
    frequency = np.logspace(1, 10, 361)
    s = 1j * frequency
    gain = gain_dc / ((1 + s / pole1) * (1 + s / pole2))
    admittance = 2j * math.pi * frequency * capacitance
    write_ota_table(tmp_path / "ota.txt", frequency, gain, admittance)
    ota = model_bench.ota_figures(tmp_path)
    assert ota["gain_dc"] == pytest.approx(gain_dc, rel=1e-6)
    assert ota["gain_unity"] == pytest.approx(gain_dc * pole1, rel=2e-3)
    assert ota["pole2"] == pytest.approx(pole2, rel=2e-2)
    assert ota["input_capacitance"] == pytest.approx(capacitance, rel=1e-6)


def test_model_bench_returns_capacitor_ratios(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is needed for this test")
    parameters = {
        "C1A": 0.5e-12, "C1B": 0.5e-12, "C2": 1e-12, "C4": 2e-12, "CF": 0.5e-12, "CP": 0.0,
        "A0": 1e9, "F_UNITY": 1e15, "F_P2": 1e15, "RF": 1e12, "RFAST": 200e3, "OFFSET": 0.0, "CM_ERROR": 0.0,
    }
    model_bench.write_parameters(tmp_path, parameters)
    gains = model_bench.model_gains(tmp_path)
    expected = [20 * math.log10(units) for units in (1, 2, 4, 8)]
    assert gains == pytest.approx(expected, abs=2e-3)


def test_failed_simulation_prints_no_error_figure(tmp_path):
    if not (KIT_MODELS / "cornerMOSlv.lib").is_file():
        pytest.fail(f"the kit's models are needed for this test: {KIT_MODELS}")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {KIT_MODELS / 'cornerMOSlv.lib'} mos_tt\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vga_ota vdd vss inp inn outp outn cmfb pbias\nxbroken outp inp vss no_such_cell\n.ends\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "model_error_db" not in result.stdout
    assert "ota" in result.stderr
