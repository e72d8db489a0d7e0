import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F = 1e6


def uneven_time(stop, steps=20000, seed=1):
    # ngspice steps unevenly, so the tests do too
    widths = np.random.default_rng(seed).uniform(0.5, 1.5, steps)
    return np.concatenate([[0.0], np.cumsum(widths)]) * stop / widths.sum()


def write_table(path, names, columns):
    lines = ["  ".join(names)] + ["  ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# reading wrdata

def test_read_table_of_ngspice_output():
    table = measure.read_table(CASES / "wrdata_sample.txt", ["time", "v(outp)"])
    assert list(table) == ["time", "v(inp,inn)", "v(outp)", "v(outn)"]
    assert len(table["time"]) == 59
    assert table["time"][-1] == pytest.approx(1e-6)
    assert np.allclose(table["v(outp)"] - 0.6, 0.6 - table["v(outn)"], atol=1e-8)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("damage", ["truncated row", "text", "nan", "header only", "empty", "time backwards", "repeated name"])
def test_read_table_garbled(tmp_path, damage):
    lines = (CASES / "wrdata_sample.txt").read_text().split("\n")
    if damage == "truncated row":
        lines[10] = " ".join(lines[10].split()[:2])
    elif damage == "text":
        lines[10] = lines[10].replace("e-", "x-", 1)
    elif damage == "nan":
        lines[10] = " ".join(["nan"] * 4)
    elif damage == "header only":
        lines = lines[:1]
    elif damage == "empty":
        lines = []
    elif damage == "time backwards":
        lines[10], lines[20] = lines[20], lines[10]
    elif damage == "repeated name":
        lines[0] = lines[0].replace("v(outn)", "v(outp)")
    path = tmp_path / "damaged.txt"
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError):
        measure.read_table(path)


def test_read_table_missing_column():
    with pytest.raises(ValueError, match="v\\(fast\\)"):
        measure.read_table(CASES / "wrdata_sample.txt", ["time", "v(fast)"])


def test_difference_from_pair_or_nodes():
    table = {"v(outp)": np.array([0.5, 0.7]), "v(outn)": np.array([0.3, 0.1])}
    assert np.allclose(measure.difference(table, "outp", "outn"), [0.2, 0.6])
    assert np.allclose(measure.difference(table, "outn", "outp"), [-0.2, -0.6])
    assert np.allclose(measure.difference({"v(inp,inn)": np.array([1.0])}, "inp", "inn"), [1.0])
    with pytest.raises(ValueError):
        measure.difference(table, "inp", "inn")


# sine fit and gain

def test_fit_tone_recovers_every_term():
    time = uneven_time(12e-6)
    signal = 0.2 * np.cos(2 * math.pi * F * time + 0.7) + 0.05 + 3e3 * (time - 6e-6)
    phasor, offset, slope = measure.fit_tone(time, signal, F, 1e-6, 10)
    assert abs(phasor) == pytest.approx(0.2, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-4)
    assert offset == pytest.approx(0.05, abs=1e-5)
    assert slope == pytest.approx(3e3, rel=1e-3)


def test_fit_tone_sine_has_its_phase():
    time = uneven_time(12e-6)
    phasor, *_ = measure.fit_tone(time, 0.1 * np.sin(2 * math.pi * F * time), F, 0, 10)
    assert np.angle(phasor) == pytest.approx(-math.pi / 2, abs=1e-4)


def test_fit_tone_ignores_a_decaying_offset():
    # opening the fast branch leaves a DC term of 0.68 of the tone, decaying in 6 us
    time = uneven_time(14e-6)
    signal = 0.1 * np.cos(2 * math.pi * F * time) + 0.068 * np.exp(-time / 6e-6)
    phasor, *_ = measure.fit_tone(time, signal, F, 2e-6, 10)
    assert 20 * math.log10(abs(phasor) / 0.1) == pytest.approx(0, abs=0.01)


def test_fit_tone_window_outside_data():
    time = uneven_time(12e-6)
    with pytest.raises(ValueError):
        measure.fit_tone(time, np.cos(2 * math.pi * F * time), F, 3e-6, 10)


def test_tone_gain_magnitude_and_sign():
    time = uneven_time(12e-6)
    vin = 0.025 * np.sin(2 * math.pi * F * time)
    assert measure.tone_gain(time, vin, 4 * vin + 0.01, F, 1e-6) == pytest.approx(4, rel=1e-5)
    assert measure.tone_gain(time, vin, -4 * vin, F, 1e-6) == pytest.approx(-4, rel=1e-5)


def test_tone_gain_needs_ten_cycles():
    time = uneven_time(12e-6)
    vin = np.sin(2 * math.pi * F * time)
    with pytest.raises(ValueError):
        measure.tone_gain(time, vin, vin, F, 1e-6, cycles=9)
    with pytest.raises(ValueError):
        measure.tone_gain(time, 0 * vin, vin, F, 1e-6)


def test_gain_errors_against_nominal():
    nominal = [0, 6, 12, 18]
    gains = [10 ** ((level + error) / 20) for level, error in zip(nominal, [0.1, -0.2, 0.05, 0.0])]
    assert measure.gain_errors_db(gains, nominal) == pytest.approx([0.1, 0.2, 0.05, 0.0], abs=1e-9)
    assert measure.worst_gain_error_db(gains, nominal) == pytest.approx(0.2)


@pytest.mark.parametrize("errors", [[0.1, 0.4], [0.4, 0.1], [-0.4, 0.1], [0.1, -0.4]])
def test_worst_gain_error_in_either_order(errors):
    nominal = [6, 12]
    gains = [10 ** ((level + error) / 20) for level, error in zip(nominal, errors)]
    assert measure.worst_gain_error_db(gains, nominal) == pytest.approx(0.4)


def test_gain_error_rejects_an_inverted_channel():
    with pytest.raises(ValueError, match="inverted"):
        measure.gain_errors_db([1.0, -2.0], [0, 6])
    with pytest.raises(ValueError):
        measure.gain_errors_db([1.0, 2.0j], [0, 6])


@pytest.mark.parametrize("gains", [[1.0, 2.0, 4.0], [1.0, float("nan")], [1.0, 0.0], []])
def test_gain_error_rejects_bad_input(gains):
    with pytest.raises(ValueError):
        measure.gain_errors_db(gains, [0, 6])


# harmonic distortion

def test_third_harmonic_level():
    time = uneven_time(12e-6, steps=40000)
    phase = 2 * math.pi * F * time
    # a larger second harmonic must not be read as the third
    signal = 0.4 * np.cos(phase) + 0.04 * np.cos(2 * phase) + 0.004 * np.cos(3 * phase + 1) + 0.3
    assert measure.harmonic_dbc(time, signal, F, 3, skip=2e-6) == pytest.approx(-40, abs=0.05)
    assert measure.harmonic_dbc(time, signal, F, 2, skip=2e-6) == pytest.approx(-20, abs=0.05)
    assert measure.fundamental_amplitude(time, signal, F, skip=2e-6) == pytest.approx(0.4, rel=1e-3)


def test_third_harmonic_over_whole_cycles_of_a_ragged_run():
    time = uneven_time(10.37e-6, steps=40000)
    phase = 2 * math.pi * F * time
    signal = np.sin(phase) + 1e-3 * np.sin(3 * phase)
    assert measure.harmonic_dbc(time, signal, F, 3) == pytest.approx(-60, abs=0.1)


def test_third_harmonic_under_a_slow_trend():
    time = uneven_time(12e-6, steps=40000)
    phase = 2 * math.pi * F * time
    tone = 0.4 * np.sin(phase) + 0.4 * 10 ** (-74 / 20) * np.sin(3 * phase + 0.5)
    # the high-pass settling seen at fast_hot: about 9 mV over the window, bending
    trend = 0.01 * np.exp(-time / 6e-6)
    assert measure.harmonic_dbc(time, tone + trend, F, 3, skip=2e-6) == pytest.approx(-74, abs=0.3)
    assert measure.fundamental_amplitude(time, tone + trend, F, skip=2e-6) == pytest.approx(0.4, rel=1e-3)

    # with the mean removed alone the trend leaks into the third harmonic's bin
    grid = np.linspace(2e-6, 12e-6, 2560, endpoint=False)
    plain = np.interp(grid, time, tone + trend)
    spectrum = np.fft.rfft(plain - plain.mean())
    assert abs(20 * math.log10(abs(spectrum[30]) / abs(spectrum[10])) + 74) > 1


def test_third_harmonic_needs_a_whole_cycle():
    time = uneven_time(0.9e-6)
    with pytest.raises(ValueError):
        measure.harmonic_dbc(time, np.sin(2 * math.pi * F * time), F)
    with pytest.raises(ValueError):
        measure.harmonic_dbc(time, np.zeros_like(time), F, cycles=None, skip=-1)


def test_third_harmonic_rejects_nan():
    time = uneven_time(5e-6)
    signal = np.sin(2 * math.pi * F * time)
    signal[100] = np.nan
    with pytest.raises(ValueError):
        measure.harmonic_dbc(time, signal, F)


# edges, levels and settling

def test_crossings_tell_rising_from_falling():
    time = np.array([0, 1, 2, 3, 4, 5.0])
    pulse = np.array([0, 0, 1, 1, 0, 0.0])
    assert measure.crossings(time, pulse, 0.5, rising=True) == pytest.approx([1.5])
    assert measure.crossings(time, pulse, 0.5, rising=False) == pytest.approx([3.5])
    assert measure.first_crossing(time, pulse, 0.25, rising=True) == pytest.approx(1.25)
    with pytest.raises(ValueError):
        measure.first_crossing(time, pulse, 2, rising=True)


def test_value_at_and_average():
    time = np.array([0, 1, 3.0])
    ramp = np.array([0, 2, 6.0])
    assert measure.value_at(time, ramp, 2) == pytest.approx(4)
    assert measure.average(time, ramp, 1, 3) == pytest.approx(4)
    assert measure.average(time, ramp, 0, 1) == pytest.approx(1)
    with pytest.raises(ValueError):
        measure.value_at(time, ramp, 4)
    with pytest.raises(ValueError):
        measure.average(time, ramp, 2, 1)


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 50e-6, 50001)
    signal = 0.4 + 0.1 * np.exp(-time / 5e-6)
    settled = measure.settling_time(time, [(signal, 0.4, 1e-3)])
    assert settled == pytest.approx(5e-6 * math.log(100), rel=1e-4)


def test_settling_time_waits_for_a_late_excursion():
    time = np.linspace(0, 10, 1001)
    signal = np.where((time > 6) & (time < 7), 1.0, 0.0)
    assert measure.settling_time(time, [(signal, 0, 0.5)]) == pytest.approx(7, abs=0.011)


@pytest.mark.parametrize("order", [1, -1])
def test_settling_time_takes_the_slowest_signal(order):
    time = np.linspace(0, 10, 10001)
    fast = np.exp(-time)
    slow = np.exp(-time / 2)
    pairs = [(fast, 0, 0.01), (slow, 0, 0.01)][::order]
    assert measure.settling_time(time, pairs) == pytest.approx(2 * math.log(100), rel=1e-3)


def test_settling_time_counts_from_start():
    time = np.linspace(0, 10, 101)
    assert measure.settling_time(time, [(np.zeros_like(time), 0, 0.1)], start=3) == 3


def test_settling_time_fails_on_a_signal_that_never_settles():
    time = np.linspace(0, 10, 101)
    with pytest.raises(ValueError):
        measure.settling_time(time, [(time, 0, 0.5)])
    with pytest.raises(ValueError):
        measure.settling_time(time, [])


def test_code_from_enables():
    time = np.array([0, 1.0])
    high, low = np.array([1.2, 1.2]), np.array([0, 0.0])
    assert measure.code_at(time, [low, low, low], 0.5, 0.6) == 0
    assert measure.code_at(time, [high, low, low], 0.5, 0.6) == 1
    assert measure.code_at(time, [high, high, low], 0.5, 0.6) == 2
    assert measure.code_at(time, [high, high, high], 0.5, 0.6) == 3
    with pytest.raises(ValueError):
        measure.code_at(time, [low, low, high], 0.5, 0.6)


# post scripts on made-up runs

def run_post(script, folder, *arguments, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments],
                          env=environment, capture_output=True, text=True, cwd=ROOT)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def function_run(path, inverted=False, codes=(0, 1, 2, 3)):
    time = uneven_time(54e-6, steps=60000)
    vin = 0.025 * np.sin(2 * math.pi * F * time)
    gain = np.ones_like(time)
    enables = np.zeros((3, len(time)))
    fast = np.where(time < 7.4e-6, 1.2, 0.0)
    for code, change in zip(codes[1:], (18e-6, 30e-6, 42e-6)):
        after = time >= change
        gain[after] = 2.0 ** code
        for bit in range(3):
            enables[bit, after] = 1.2 * (bit < code)
        fast[after & (time < change + 1e-6)] = 1.2
    gain[time < 18e-6] = 2.0 ** codes[0]
    vout = (-1 if inverted else 1) * gain * vin
    write_table(path, ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(en1)", "v(en2)", "v(en4)", "v(fast)"],
                [time, 0.6 + vin / 2, 0.6 - vin / 2, 0.4 + vout / 2, 0.4 - vout / 2, *enables, fast])


def test_function_post_on_an_ideal_channel(tmp_path):
    function_run(tmp_path / "function.txt")
    done = run_post("function_post.py", tmp_path, "function.txt")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["gain_db"] == pytest.approx([0, 6.0206, 12.0412, 18.0618], abs=1e-3)
    assert values["gain_error_db"] == pytest.approx([0.0618], abs=1e-3)


@pytest.mark.parametrize("case", ["inverted", "code missing", "absent"])
def test_function_post_fails(tmp_path, case):
    if case != "absent":
        function_run(tmp_path / "function.txt", inverted=case == "inverted",
                     codes=(0, 1, 1, 3) if case == "code missing" else (0, 1, 2, 3))
    done = run_post("function_post.py", tmp_path, "function.txt")
    assert done.returncode != 0
    assert " = " not in done.stdout


def startup_run(path, tail=0.0):
    time = uneven_time(45e-6, steps=20000)
    supply = 1.2 * np.clip(time / 10e-6, 0, 1)
    after = np.clip(time - 9e-6, 0, None)
    common = 0.4 - 0.4 * np.exp(-after / 1e-6)
    differential = 0.02 * np.exp(-after / 2e-6) + tail * time / 45e-6
    summing = 0.42 - 0.42 * np.exp(-after / 3e-6)
    write_table(path, ["time", "v(vdd)", "v(outp)", "v(outn)", "v(xdut.sum_p)", "v(xdut.sum_n)"],
                [time, supply, common + differential / 2, common - differential / 2, summing, summing])


def test_startup_post_takes_the_slowest_band(tmp_path):
    # output common mode in band after 3.69 us, differential after 4.61 us, summing nodes after 6.38 us
    startup_run(tmp_path / "startup.txt")
    done = run_post("startup_post.py", tmp_path, "startup.txt")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["startup_us"] == pytest.approx([3e-6 * math.log(0.42 / 0.05) * 1e6], abs=0.01)


@pytest.mark.parametrize("case", ["drifting", "absent"])
def test_startup_post_fails(tmp_path, case):
    if case == "drifting":
        startup_run(tmp_path / "startup.txt", tail=0.05)
    done = run_post("startup_post.py", tmp_path, "startup.txt")
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_hd3_post_reads_the_difference(tmp_path):
    time = uneven_time(12e-6, steps=20000)
    phase = 2 * math.pi * F * time
    out = 0.4 * np.sin(phase) + 0.4e-3 * np.sin(3 * phase)
    write_table(tmp_path / "hd3.txt", ["time", "out"], [time, out])
    done = run_post("hd3_post.py", tmp_path, "hd3.txt")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["hd3_dbc"] == pytest.approx([-60], abs=0.05)
    assert values["output_vpp"] == pytest.approx([0.8], rel=1e-3)


@pytest.mark.parametrize("amplitude", [0.39, 0.2, 0.41, 0.8])
def test_hd3_post_refuses_an_output_off_its_amplitude(tmp_path, amplitude):
    time = uneven_time(12e-6, steps=20000)
    phase = 2 * math.pi * F * time
    out = amplitude * np.sin(phase) + 0.4e-3 * np.sin(3 * phase)
    write_table(tmp_path / "hd3.txt", ["time", "out"], [time, out])
    done = run_post("hd3_post.py", tmp_path, "hd3.txt")
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_hd3_post_fails_on_garbled_data(tmp_path):
    (tmp_path / "hd3.txt").write_text("time out\n0 0\n1e-6 x\n")
    assert run_post("hd3_post.py", tmp_path, "hd3.txt").returncode != 0
    assert run_post("hd3_post.py", tmp_path, "other.txt").returncode != 0


def cm_step_run(path, after_db, sign=1):
    time = uneven_time(35e-6, steps=40000)
    vin = 0.025 * np.sin(2 * math.pi * F * time)
    gain = np.where(time < 15e-6, 8.0, 8.0 * 10 ** (after_db / 20)) * sign
    # the summing nodes' recovery shows as a slow common-mode and differential drift
    drift = np.where(time < 15e-6, 0.0, 0.02 * np.exp(-(time - 15e-6) / 40e-6))
    out = gain * vin + drift
    write_table(path, ["time", "v(source_p)", "v(source_n)", "v(outp)", "v(outn)"],
                [time, 0.6 + vin / 2, 0.6 - vin / 2, 0.4 + out / 2, 0.4 - out / 2])


def test_cm_step_post_reads_the_change_either_way(tmp_path):
    cm_step_run(tmp_path / "up.txt", -0.4)
    cm_step_run(tmp_path / "down.txt", 0.1)
    done = run_post("cm_step_post.py", tmp_path, "up.txt", "down.txt")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["gain_change_db"] == pytest.approx([0.4, 0.1], abs=0.01)
    assert values["gain_db"] == pytest.approx([18.06, 18.06], abs=0.01)


@pytest.mark.parametrize("case", ["missing", "garbled", "short"])
def test_cm_step_post_fails(tmp_path, case):
    if case == "garbled":
        (tmp_path / "up.txt").write_text("time v(source_p)\n0 0.6\n1e-6 nan\n")
    if case == "short":
        time = np.linspace(0, 20e-6, 2001)
        write_table(tmp_path / "up.txt", ["time", "v(source_p)", "v(source_n)", "v(outp)", "v(outn)"],
                    [time, time, time, time, time])
    done = run_post("cm_step_post.py", tmp_path, "up.txt")
    assert done.returncode != 0
    assert " = " not in done.stdout
