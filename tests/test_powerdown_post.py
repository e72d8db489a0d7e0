import math

import numpy as np
import pytest

from test_measure import F, figures, run_post, uneven_time, write_table

ENABLE_FALL, ENABLE_RISE = 23.0125e-6, 36.0125e-6
PD_RISE, PD_FALL = 23.025e-6, 36.025e-6
POWER_UP_END, HOLD_END = 6.6e-6, 42.4e-6
COLUMNS = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(xdut.sum_p)", "v(xdut.sum_n)",
           "v(enable)", "v(pd)", "v(fast)", "i(vmeter)", "i(vreference)"]


def level(time, edges, start_high):
    """1.2 V or 0 V, toggled at each edge."""
    flips = sum((time >= edge).astype(int) for edge in edges) + np.zeros(len(time), int)
    return 1.2 * ((flips % 2 == 0) == start_high)


def powerdown_run(path, wake_gain=8.0, wake_offset=0.01, offset_tau=2e-6, pd_rises=True):
    time = uneven_time(54.7e-6, steps=60000)
    burst = ((time >= 10e-6) & (time < 22e-6)) | (time >= 44e-6)
    vin = np.where(burst, 0.025 * np.sin(2 * math.pi * F * time), 0.0)
    # the channel kicks its own input by 0.2 mV when pd falls
    vin += np.where((time >= PD_FALL) & (time < PD_FALL + 50e-9), 0.2e-3, 0.0)
    gain = np.where(time < 30e-6, 8.0, wake_gain)

    # a differential step at the wake-up that decays into its band
    after = time - ENABLE_RISE
    vout = gain * vin + np.where(after > 0, wake_offset * np.exp(-np.clip(after, 0, None) / offset_tau), 0.0)

    # 0.5 uA from vdd and 0.25 uA from the vcm source while pd is high, 1 mA from vdd otherwise
    asleep = (time >= PD_RISE) & (time < PD_FALL)
    supply = np.where(asleep, 0.5e-6, 1e-3)
    reference = np.where(asleep, -0.25e-6, 0.0)

    enable = level(time, [ENABLE_FALL, ENABLE_RISE], True)
    pd = level(time, [PD_RISE, PD_FALL] if pd_rises else [], False)
    fast = level(time, [POWER_UP_END, PD_RISE, HOLD_END], True)
    summing = np.full_like(time, 0.4)
    write_table(path, COLUMNS, [time, 0.6 + vin / 2, 0.6 - vin / 2, 0.4 + vout / 2, 0.4 - vout / 2, summing, summing,
                                enable, pd, fast, supply, reference])


def test_powerdown_post_on_a_known_run(tmp_path):
    # 10 mV decaying with 2.5 us meets the 2 mV band 2.5 ln 5 = 4.02 us after enable, before the hold ends
    powerdown_run(tmp_path / "powerdown.txt", wake_gain=8.0 * 10 ** (-0.2 / 20), offset_tau=2.5e-6)
    done = run_post("powerdown_post.py", tmp_path, "powerdown.txt")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["pd_current_ua"] == pytest.approx([0.75], abs=1e-3)
    assert values["wakeup_us"] == pytest.approx([(HOLD_END - ENABLE_RISE) * 1e6], abs=0.01)
    assert values["steady_gain_db"] == pytest.approx([20 * math.log10(8)], abs=1e-3)
    assert values["wakeup_gain_db"] == pytest.approx([-0.2], abs=1e-3)


def test_powerdown_post_waits_for_the_band(tmp_path):
    # the 2 mV band is met 2.8 ln 10 = 6.45 us after enable, past the end of the hold
    powerdown_run(tmp_path / "powerdown.txt", wake_offset=0.02, offset_tau=2.8e-6)
    done = run_post("powerdown_post.py", tmp_path, "powerdown.txt")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["wakeup_us"] == pytest.approx([2.8 * math.log(10)], abs=0.01)


@pytest.mark.parametrize("case", ["never settles", "pd never rises", "absent"])
def test_powerdown_post_fails(tmp_path, case):
    if case == "never settles":
        powerdown_run(tmp_path / "powerdown.txt", offset_tau=20e-6)
    elif case == "pd never rises":
        powerdown_run(tmp_path / "powerdown.txt", pd_rises=False)
    done = run_post("powerdown_post.py", tmp_path, "powerdown.txt")
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_powerdown_post_fails_on_garbled_data(tmp_path):
    powerdown_run(tmp_path / "powerdown.txt")
    lines = (tmp_path / "powerdown.txt").read_text().splitlines()
    lines[5000] = lines[5000].replace("e-", "x-", 1)
    (tmp_path / "powerdown.txt").write_text("\n".join(lines) + "\n")
    done = run_post("powerdown_post.py", tmp_path, "powerdown.txt")
    assert done.returncode != 0
    assert " = " not in done.stdout
