import cmath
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

PARAMETERS = {
    "C1A": 0.5e-12, "C1B": 0.5e-12, "C2": 1e-12, "C4": 2e-12, "CF": 0.5e-12, "CP": 0.0,
    "C_INPUT": 4e-12, "R_SOURCE": 0.0, "R_CONNECT": 0.0, "R_PARK": 0.0,
    "A0": 1e9, "F_UNITY": 1e15, "F_P2": 1e15,
    "RF": 1e12, "RF_BODY": 0.0, "RF_PIECES": 1, "C_TAP": 0.0, "RF_TAP": 0, "RFAST": 200e3, "OFFSET": 0.0,
    "CM_ERROR": 0.0,
}


def schematic_cells():
    cells = {}
    for cell in model_bench.CHANNEL_CELLS:
        cells.update(model_bench.subcircuits((ROOT / "circuits" / f"{cell}.spice").read_text()))
    return cells


def icarus():
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is needed for this test")


def run_model(folder, changes, frequencies, settle_ns=3000.0, cycles=6):
    icarus()
    model_bench.write_parameters(folder, dict(PARAMETERS, **changes))
    return model_bench.Model(folder).gains(frequencies, settle_ns=settle_ns, cycles=cycles)


def connected(code):
    return [0.5e-12, 1e-12, 2e-12, 4e-12][code]


# netlist reading

def test_side_network_is_the_p_side_without_the_ota():
    _, side, opened = model_bench.channel_parts(schematic_cells())
    lines = side.splitlines()
    assert lines[0] == ".subckt side in sum out vdd vss vcm en1 en2 en4 fast"
    names = sorted(line.split()[0] for line in lines[1:-1])
    assert names == sorted([
        "xarray_p", "xswitch_p1a", "xswitch_p1b", "xswitch_p2", "xswitch_p4", "xfeedback_p",
        "cwire_sum_p", "cwire_inp", "cwire_xp1a", "cwire_xp1b", "cwire_xp2", "cwire_xp4",
    ])
    assert "xarray_p in sum out x1a x1b x2 x4 vss vga_array" in lines
    assert "xfeedback_p vss sum out fast vga_feedback" in lines
    assert opened.splitlines()[0].split()[-4:] == ["ota_inp", "ota_inn", "sum_p", "sum_n"]
    assert "xota vdd vss ota_inp ota_inn outp outn cmfb pbias pd vga_ota" in opened.splitlines()


def test_fast_lane_holds_fast_high_and_nothing_else():
    lane, fast = model_bench.lanes()
    normal_lines = lane.splitlines()
    fast_lines = fast.splitlines()
    assert fast_lines[0] == ".subckt ac_lane_fast vdd en1 en2 en4 outp outn"
    changed = [(a, b) for a, b in zip(normal_lines[1:], fast_lines[1:]) if a != b]
    assert len(changed) == 1
    words = changed[0][1].split()
    assert words[1 + model_bench.CHANNEL_PINS.index("fast")] == "vdd"
    assert words[1 + model_bench.CHANNEL_PINS.index("pd")] == "0"


# ota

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


# rf's ladder and tap

def block_admittances(frequency, resistance, body, pieces, tap_capacitance=0.0, tap=0, ground=(0.0, 0),
                      ends=(2e-15, 30e-15), fast=(200e3, 20e-15)):
    """Currents into the feedback block's two ends for 1 V on either end, from its nodes.

    Nodes 0 to pieces run along rf from the summing node to the output, and the
    last is the open fast branch's far end. ground puts a capacitor from one
    node to ground, which no ladder with a tap has.
    """
    result = []
    for f in frequency:
        s = 2j * math.pi * f
        count = pieces + 2
        matrix = np.zeros((count, count), complex)

        def connect(a, b, admittance):
            matrix[a, a] += admittance
            matrix[b, b] += admittance
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance

        for k in range(pieces):
            connect(k, k + 1, pieces / resistance)
            matrix[k, k] += s * body / (2 * pieces)
            matrix[k + 1, k + 1] += s * body / (2 * pieces)
        connect(tap, pieces, s * tap_capacitance)
        matrix[ground[1], ground[1]] += s * ground[0]
        matrix[0, 0] += s * ends[0]
        matrix[pieces, pieces] += s * ends[1]
        connect(pieces, pieces + 1, 1 / fast[0])
        matrix[pieces + 1, pieces + 1] += s * fast[1]
        inner = [k for k in range(1, count) if k != pieces]
        two_port = np.zeros((2, 2), complex)
        for column, driven in enumerate((0, pieces)):
            # the driven end at 1 V, the other held at 0
            voltages = np.zeros(count, complex)
            voltages[driven] = 1.0
            voltages[inner] = np.linalg.solve(matrix[np.ix_(inner, inner)], -matrix[inner, driven])
            currents = matrix @ voltages
            two_port[:, column] = currents[[0, pieces]]
        result.append(two_port)
    return np.array(result)


def write_feedback_table(path, frequency, admittance):
    lines = [" frequency real(sum_sum) imag(sum_sum) real(out_sum) imag(out_sum) real(sum_out) imag(sum_out)"
             " real(out_out) imag(out_out)"]
    for f, y in zip(frequency, admittance):
        values = [f, y[0, 0].real, y[0, 0].imag, y[1, 0].real, y[1, 0].imag, y[0, 1].real, y[0, 1].imag,
                  y[1, 1].real, y[1, 1].imag]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


SWEEP = 100 * 10 ** (np.arange(51) / 10)


@pytest.mark.parametrize("pieces, tap, tap_capacitance", [(8, 2, 0.14e-12), (6, 4, 0.05e-12), (8, 0, 0.0),
                                                          (4, 0, 0.0)])
def test_ladder_and_tap_from_known_admittances(tmp_path, pieces, tap, tap_capacitance):
    resistance, body = 22e6, 0.65e-12
    admittance = block_admittances(SWEEP, resistance, body, pieces, tap_capacitance, tap)
    write_feedback_table(tmp_path / "feedback.txt", SWEEP, admittance)
    ladder = model_bench.fit_ladder(*model_bench.feedback_admittances(tmp_path / "feedback.txt"), 200e3)
    assert ladder["pieces"] == pieces
    assert ladder["tap"] == tap
    assert ladder["body"] == pytest.approx(body, rel=1e-3)
    assert ladder["tap_capacitance"] == pytest.approx(tap_capacitance, rel=1e-3, abs=1e-18)
    assert ladder["resistance"] == pytest.approx(resistance, rel=1e-4)
    assert ladder["sum_capacitance"] == pytest.approx(2e-15, rel=1e-2)
    assert ladder["misfit"] < 1e-4


def test_ladder_two_port_passes_what_the_tap_takes():
    # at low frequency the tap takes Ct (1 - x)^2 from the body's (1 - 1/n^2) / 6
    body, tap_capacitance = 0.65e-12, 0.14e-12
    low = model_bench.ladder_two_port(22e6, body, 8, tap_capacitance, 2, 1.0)[0]
    transfer = low[1, 0].imag / (2 * math.pi)
    assert transfer == pytest.approx(body * (1 - 1 / 64) / 6 - tap_capacitance * 0.75 ** 2, rel=1e-4)
    assert low[1, 0].real == pytest.approx(-1 / 22e6, rel=1e-6)
    reference = block_admittances([1.0, 3e4], 22e6, body, 8, tap_capacitance, 2, ends=(0.0, 0.0), fast=(1e3, 0.0))
    found = model_bench.ladder_two_port(22e6, body, 8, tap_capacitance, 2, [1.0, 3e4])
    assert np.allclose(found, reference, rtol=1e-9, atol=0)


@pytest.mark.parametrize("damage", ["tap to ground", "second tap to ground", "not reciprocal", "sign", "narrow"])
def test_ladder_fit_refuses_what_no_ladder_with_a_tap_gives(damage):
    frequency = SWEEP
    if damage == "tap to ground":
        admittance = block_admittances(frequency, 22e6, 0.65e-12, 8, ground=(0.14e-12, 2))
    elif damage == "second tap to ground":
        admittance = block_admittances(frequency, 22e6, 0.65e-12, 8, 0.14e-12, 2, ground=(0.3e-12, 5))
    else:
        admittance = block_admittances(frequency, 22e6, 0.65e-12, 8, 0.14e-12, 2)
    if damage == "not reciprocal":
        admittance[:, 0, 1] *= 1.01
    elif damage == "sign":
        admittance = admittance.conj()
    elif damage == "narrow":
        frequency, admittance = frequency[20:40], admittance[20:40]
    with pytest.raises(model_bench.BenchError, match="rf's admittances"):
        model_bench.fit_ladder(frequency, admittance, 200e3)


@pytest.mark.parametrize("damage", ["missing", "text", "nan", "short row", "frequency falls"])
def test_feedback_table_refuses_garbled_input(tmp_path, damage):
    path = tmp_path / "feedback.txt"
    if damage != "missing":
        write_feedback_table(path, SWEEP, block_admittances(SWEEP, 22e6, 0.65e-12, 8, 0.14e-12, 2))
        lines = path.read_text().splitlines()
        if damage == "text":
            lines[10] = lines[10].replace("e", "x", 1)
        elif damage == "nan":
            lines[10] = " ".join(["nan"] * 9)
        elif damage == "short row":
            lines[10] = " ".join(lines[10].split()[:5])
        elif damage == "frequency falls":
            lines[10], lines[20] = lines[20], lines[10]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.feedback_admittances(path)


# transistor channel's response

def write_channel_table(path, frequency, responses):
    names = ["frequency"] + [f"{part}({lane})" for lane in range(8) for part in ("real", "imag")]
    lines = [" ".join(names)]
    for k, f in enumerate(frequency):
        values = [f]
        for response in responses:
            values += [response[k].real, response[k].imag]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def band(frequency, gain, highpass, lowpass, delay=0.0):
    s = 1j * frequency
    return gain * (s / highpass) / (1 + s / highpass) / (1 + s / lowpass) * np.exp(-s * 2 * math.pi * delay)


def known_channel(tmp_path, lowpass, highpass, fast_highpass):
    frequency = np.logspace(2, 9, 561)
    gains = [1, 2, 4, 8]
    responses = [band(frequency, g, highpass[k], lowpass[k]) for k, g in enumerate(gains)]
    responses += [band(frequency, g, fast_highpass[k], lowpass[k]) for k, g in enumerate(gains)]
    write_channel_table(tmp_path / "channel.txt", frequency, responses)


def test_channel_figures_of_first_order_sections(tmp_path):
    lowpass = [40e6, 31e6, 27e6, 20e6]
    highpass = [12e3, 14e3, 11e3, 13e3]
    fast_highpass = [1.3e6, 1.6e6, 1.5e6, 1.4e6]
    known_channel(tmp_path, lowpass, highpass, fast_highpass)
    figures = model_bench.channel_figures(tmp_path)
    for code in model_bench.CODES:
        expected = band(np.array([1e6]), [1, 2, 4, 8][code], highpass[code], lowpass[code])[0]
        assert figures["gain"][code] == pytest.approx(20 * math.log10(abs(expected)), abs=1e-3)
        assert figures["phase"][code] == pytest.approx(math.degrees(cmath.phase(expected)), abs=0.02)
        # -3 dB from the 1 MHz gain, which each section lowers a little
        assert figures["bandwidth"][code] == pytest.approx(lowpass[code], rel=0.01)
        assert figures["highpass"][code] == pytest.approx(highpass[code], rel=0.01)
    # the fast corner is 3 dB under the normal 1 MHz gain, below the fast response's peak
    for code in model_bench.CODES:
        frequency = np.logspace(5, 7.5, 20001)
        fast = 20 * np.log10(np.abs(band(frequency, [1, 2, 4, 8][code], fast_highpass[code], lowpass[code])))
        level = figures["gain"][code] - 3
        expected = frequency[np.nonzero(fast >= level)[0][0]]
        assert figures["highpass_fast"][code] == pytest.approx(expected, rel=2e-3)
        assert figures["highpass_fast"][code] > fast_highpass[code]


def test_channel_phase_follows_a_delay(tmp_path):
    frequency = np.logspace(2, 9, 561)
    responses = [band(frequency, 1, 12e3, 40e6, delay=1e-9) for _ in range(8)]
    write_channel_table(tmp_path / "channel.txt", frequency, responses)
    figures = model_bench.channel_figures(tmp_path)
    undelayed = math.degrees(cmath.phase(band(np.array([1e6]), 1, 12e3, 40e6)[0]))
    assert figures["phase"][0] == pytest.approx(undelayed - 0.36, abs=0.02)


@pytest.mark.parametrize("damage", ["missing", "text", "nan", "short row", "frequency falls", "zero gain", "no corner"])
def test_channel_figures_refuse_garbled_input(tmp_path, damage):
    if damage == "no corner":
        frequency = np.logspace(2, 9, 561)
        write_channel_table(tmp_path / "channel.txt", frequency, [np.ones_like(frequency, complex)] * 8)
    elif damage != "missing":
        known_channel(tmp_path, [40e6] * 4, [12e3] * 4, [1.5e6] * 4)
        path = tmp_path / "channel.txt"
        lines = path.read_text().splitlines()
        if damage == "text":
            lines[100] = lines[100].replace("e", "x", 1)
        elif damage == "nan":
            lines[100] = " ".join(["nan"] * 17)
        elif damage == "short row":
            lines[100] = " ".join(lines[100].split()[:9])
        elif damage == "frequency falls":
            lines[100], lines[200] = lines[200], lines[100]
        elif damage == "zero gain":
            words = lines[100].split()
            words[1:3] = ["0", "0"]
            lines[100] = " ".join(words)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises((model_bench.BenchError, OSError)):
        model_bench.channel_figures(tmp_path)


# the model's records

def write_lane(path, frequency, gain, offset=0.0, slope=0.0, count=400, header=True):
    time = 1e-6 + np.arange(count) / (40 * frequency)
    angle = 2 * math.pi * frequency * time
    source = 0.01 * np.sin(angle)
    output = abs(gain) * 0.01 * np.sin(angle + cmath.phase(gain)) + offset + slope * (time - time[0])
    lines = [f"frequency {frequency:.12e}"] if header else []
    lines += [f"{t:.12e} {a:.12e} {b:.12e}" for t, a, b in zip(time, source, output)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("gain", [cmath.rect(2.5, math.radians(-30)), cmath.rect(0.5, math.radians(150))])
def test_fit_tone_returns_gain_and_phase(tmp_path, gain):
    write_lane(tmp_path / "lane0.txt", 1.3e6, gain, offset=0.02, slope=1e3)
    frequency, found = model_bench.fit_tone(tmp_path / "lane0.txt")
    assert frequency == pytest.approx(1.3e6)
    assert abs(found) == pytest.approx(abs(gain), rel=1e-6)
    assert math.degrees(cmath.phase(found / gain)) == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("damage", ["missing", "no header", "text", "nan", "short", "two columns", "time backwards",
                                    "no tone"])
def test_fit_tone_refuses_garbled_record(tmp_path, damage):
    path = tmp_path / "lane0.txt"
    if damage != "missing":
        write_lane(path, 1e6, 2.0, header=damage != "no header", count=20 if damage == "short" else 400)
        lines = path.read_text().splitlines()
        if damage == "text":
            lines[50] = lines[50].replace("e", "x", 1)
        elif damage == "nan":
            lines[50] = "nan nan nan"
        elif damage == "two columns":
            lines[50] = " ".join(lines[50].split()[:2])
        elif damage == "time backwards":
            lines[50], lines[60] = lines[60], lines[50]
        elif damage == "no tone":
            lines[1:] = [f"{1e-6 + k * 1e-8:.12e} 0 0" for k in range(200)]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_tone(path)


def test_crossings_of_a_known_response():
    corners = [10e6, 20e6, 30e6, 45e6]

    def measure(frequencies):
        return [1 / complex(1, f / c) for f, c in zip(frequencies, corners)]

    found = model_bench.find_crossings(measure, [4e6, 40e6, 15e6, 90e6], [-3.0103] * 4, rising=False)
    assert found == pytest.approx(corners, rel=2e-3)


def test_crossings_of_a_known_highpass():
    corners = [12e3, 9e3, 26e3, 14e3]

    def measure(frequencies):
        return [complex(0, f / c) / complex(1, f / c) for f, c in zip(frequencies, corners)]

    found = model_bench.find_crossings(measure, [40e3, 5e3, 10e3, 14e3], [-3.0103] * 4, rising=True)
    assert found == pytest.approx(corners, rel=2e-3)


def test_crossing_that_never_comes_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.find_crossings(lambda frequencies: [1.0] * 4, [1e6] * 4, [-3.0] * 4, rising=False)


# the model in icarus

def test_model_returns_capacitor_ratios(tmp_path):
    gains = run_model(tmp_path, {}, [1e6] * 4, settle_ns=200.0, cycles=3)
    for code, gain in enumerate(gains):
        assert 20 * math.log10(abs(gain)) == pytest.approx(20 * math.log10(connected(code) / 0.5e-12), abs=2e-3)
        assert math.degrees(cmath.phase(gain)) == pytest.approx(0.0, abs=0.05)


def closed_loop(frequency, code, parameters):
    """The channel's gain from the nodes of its half circuit with an ota of two poles."""
    s = 2j * math.pi * frequency
    p = parameters
    amplifier = p["A0"] / ((1 + s * p["A0"] / (2 * math.pi * p["F_UNITY"])) * (1 + s / (2 * math.pi * p["F_P2"])))
    linked = connected(code)
    units = [1, 2, 4, 8][code]
    parked = 4e-12 - linked
    # input, connected plates, parked plates and summing node; a zero resistance
    # is a conductance too large to matter
    source = 1 / max(p["R_SOURCE"], 1e-6)
    connect = units / max(p["R_CONNECT"], 1e-6)
    park = (8 - units) / max(p["R_PARK"], 1e-6) if units < 8 else 1.0
    matrix = np.array([
        [source + s * (p["C_INPUT"] - 4e-12) + s * linked + s * parked, -s * linked, -s * parked, 0],
        [-s * linked, s * linked + connect, 0, -connect],
        [-s * parked, 0, s * parked + park, 0],
        [0, -connect, 0, connect + s * p["CF"] * (1 + amplifier) + s * p["CP"]],
    ])
    nodes = np.linalg.solve(matrix, np.array([source, 0, 0, 0]))
    return amplifier * nodes[3]


FINITE = {"A0": 40.0, "F_UNITY": 80e6, "F_P2": 60e6, "CP": 0.5e-12}


@pytest.mark.parametrize("changes", [FINITE, dict(FINITE, R_SOURCE=2e3),
                                     dict(FINITE, R_SOURCE=2e3, R_CONNECT=6e3, R_PARK=12e3)])
def test_model_with_finite_gain_follows_the_closed_loop(tmp_path, changes):
    parameters = dict(PARAMETERS, **changes)
    for frequency in (1e6, 4e6, 12e6):
        gains = run_model(tmp_path, changes, [frequency] * 4, settle_ns=300.0, cycles=3)
        for code, gain in enumerate(gains):
            expected = closed_loop(frequency, code, parameters)
            assert 20 * math.log10(abs(gain)) == pytest.approx(20 * math.log10(abs(expected)), abs=0.02)
            assert math.degrees(cmath.phase(gain / expected)) == pytest.approx(0.0, abs=0.3)


def test_closed_loop_formula_tells_a0_and_sign_apart():
    # what the test above must catch: a factor of 2 in A0, and an inverted output
    parameters = dict(PARAMETERS, **FINITE)
    halved = dict(parameters, A0=20.0)
    for code in range(4):
        right = closed_loop(1e6, code, parameters)
        assert abs(20 * math.log10(abs(right / closed_loop(1e6, code, halved)))) > 0.2
        assert abs(math.degrees(cmath.phase(right / -right))) > 90


def ladder_gain(frequency, code, parameters):
    """The ideal channel with rf as its ladder of pieces and its tap, from the ladder's nodes.

    The summing node is a virtual ground, so the output drives the ladder's far
    end and the tap capacitor, and the current of the first piece flows into Cf.
    """
    s = 2j * math.pi * frequency
    p = parameters
    pieces = p["RF_PIECES"]
    conductance = pieces / p["RF"]
    inner = pieces - 1
    matrix = np.zeros((inner, inner), complex)
    for k in range(inner):
        matrix[k, k] = 2 * conductance + s * p["RF_BODY"] / pieces
        if k > 0:
            matrix[k, k - 1] = -conductance
        if k < inner - 1:
            matrix[k, k + 1] = -conductance
    drive = np.zeros(inner, complex)
    drive[-1] = conductance
    if p["C_TAP"]:
        matrix[p["RF_TAP"] - 1, p["RF_TAP"] - 1] += s * p["C_TAP"]
        drive[p["RF_TAP"] - 1] += s * p["C_TAP"]
    nodes = np.linalg.solve(matrix, drive)
    transfer = nodes[0] * conductance
    return connected(code) / p["CF"] / (1 + transfer / (s * p["CF"]))


def test_rf_body_lifts_the_highpass_response(tmp_path):
    changes = {"RF": 0.2e6, "RF_BODY": 0.6e-12, "RF_PIECES": 8}
    parameters = dict(PARAMETERS, **changes)
    for frequency in (1.6e6, 6e6):
        gains = run_model(tmp_path, changes, [frequency] * 4, settle_ns=1500.0, cycles=3)
        for code, gain in enumerate(gains):
            expected = ladder_gain(frequency, code, parameters)
            assert 20 * math.log10(abs(gain)) == pytest.approx(20 * math.log10(abs(expected)), abs=0.02)
            assert math.degrees(cmath.phase(gain / expected)) == pytest.approx(0.0, abs=0.3)
    # the body makes the peak that a plain resistor lacks
    assert 20 * math.log10(abs(ladder_gain(6e6, 0, parameters))) > 0.5


TAPPED = {"RF": 0.2e6, "RF_BODY": 0.6e-12, "RF_PIECES": 8, "C_TAP": 0.13e-12, "RF_TAP": 2}


def test_model_with_a_tap_follows_the_half_circuit(tmp_path):
    parameters = dict(PARAMETERS, **TAPPED)
    for frequency in (1.2e6, 2.5e6, 6e6):
        gains = run_model(tmp_path, TAPPED, [frequency] * 4, settle_ns=1500.0, cycles=3)
        for code, gain in enumerate(gains):
            expected = ladder_gain(frequency, code, parameters)
            assert 20 * math.log10(abs(gain)) == pytest.approx(20 * math.log10(abs(expected)), abs=0.02)
            assert math.degrees(cmath.phase(gain / expected)) == pytest.approx(0.0, abs=0.3)


def test_tap_moves_the_half_circuit_more_than_the_tolerance():
    # what the test above must catch: the tap left out, doubled, or a node off
    parameters = dict(PARAMETERS, **TAPPED)
    right = [ladder_gain(f, 0, parameters) for f in (1.2e6, 2.5e6, 6e6)]
    for change in ({"C_TAP": 0.0}, {"C_TAP": 0.26e-12}, {"RF_TAP": 3}):
        wrong = [ladder_gain(f, 0, dict(parameters, **change)) for f in (1.2e6, 2.5e6, 6e6)]
        assert max(max(abs(20 * math.log10(abs(a / b))) for a, b in zip(right, wrong)) / 0.02,
                   max(abs(math.degrees(cmath.phase(a / b))) for a, b in zip(right, wrong)) / 0.3) > 3


@pytest.mark.parametrize("changes", [dict(TAPPED, RF_TAP=8), dict(TAPPED, RF_TAP=0), dict(TAPPED, RF_BODY=0.0),
                                     dict(TAPPED, C_TAP=-0.1e-12)])
def test_model_refuses_a_tap_off_the_ladder(tmp_path, changes):
    icarus()
    model_bench.write_parameters(tmp_path, dict(PARAMETERS, **changes))
    model = model_bench.Model(tmp_path)
    with pytest.raises(model_bench.BenchError):
        model.command(["vvp", "-n", str(model.programs[model_bench.STEP_NS]), "+frequency0=1e6", "+frequency1=1e6",
                       "+frequency2=1e6", "+frequency3=1e6", "+settle_ns=100.0", "+cycles=2"], "vvp")


def test_model_refuses_a_missing_frequency(tmp_path):
    icarus()
    model_bench.write_parameters(tmp_path, PARAMETERS)
    model = model_bench.Model(tmp_path)
    with pytest.raises(model_bench.BenchError):
        model.command(["vvp", "-n", str(model.programs[model_bench.STEP_NS]), "+settle_ns=100.0", "+cycles=2"], "vvp")


# the whole bench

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
    assert "error_pct" not in result.stdout
    assert "ota" in result.stderr
