import math

import numpy as np
import pytest

from test_measure import F, figures, run_post, uneven_time, write_table

ENABLE_FALL, ENABLE_RISE = 23.0125e-6, 36.0125e-6
PD_RISE, PD_FALL = 23.014e-6, 36.05e-6
POWER_UP_END, HOLD_END = 4.3e-6, 40.05e-6
TONE = HOLD_END + 1.5e-6
COLUMNS = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(xdut.sum_p)", "v(xdut.sum_n)",
           "v(enable)", "v(pd)", "v(fast)", "i(vmeter)", "i(vreference)"]
STEP_COLUMNS = ["time", "v(outp)", "v(outn)", "v(xdut.sum_p)", "v(xdut.sum_n)", "v(enable)", "v(pd)", "v(fast)"]


def level(time, edges, start_high):
    """1.2 V or 0 V, toggled at each edge."""
    flips = sum((time >= edge).astype(int) for edge in edges) + np.zeros(len(time), int)
    return 1.2 * ((flips % 2 == 0) == start_high)


def decay(time, start, size, tau):
    after = time - start
    return np.where(after > 0, size * np.exp(-np.clip(after, 0, None) / tau), 0.0)


def powerdown_run(path, wake_gain=8.0, wake_offset=0.01, offset_tau=2e-6, pd_rises=True,
                  tone=TONE, tone_stops=None, vcm_current=-0.25e-6):
    time = uneven_time(54.7e-6, steps=60000)
    burst = ((time >= 10e-6) & (time < 22e-6)) | (time >= tone)
    if tone_stops is not None:
        burst &= time < tone_stops
    vin = np.where(burst, 0.025 * np.sin(2 * math.pi * F * time), 0.0)
    # the channel kicks its own input by 0.2 mV when pd falls
    vin += np.where((time >= PD_FALL) & (time < PD_FALL + 50e-9), 0.2e-3, 0.0)
    gain = np.where(time < 30e-6, 8.0, wake_gain)

    # a differential step as pd falls that decays into its band
    vout = gain * vin + decay(time, PD_FALL, wake_offset, offset_tau)

    # 0.5 uA from vdd while pd is high, 1 mA otherwise; vcm_current is the vcm source's branch current,
    # negative when it delivers into the channel
    asleep = (time >= PD_RISE) & (time < PD_FALL)
    supply = np.where(asleep, 0.5e-6, 1e-3)
    reference = np.where(asleep, vcm_current, 0.0)

    enable = level(time, [ENABLE_FALL, ENABLE_RISE], True)
    pd = level(time, [PD_RISE, PD_FALL] if pd_rises else [], False)
    fast = level(time, [POWER_UP_END, PD_RISE, HOLD_END], True)
    summing = np.full_like(time, 0.4)
    write_table(path, COLUMNS, [time, 0.6 + vin / 2, 0.6 - vin / 2, 0.4 + vout / 2, 0.4 - vout / 2, summing, summing,
                                enable, pd, fast, supply, reference])


def step_run(path, step_tau=1e-6, pd_rises=True, stop=44e-6):
    """The pd_step bench: the summing nodes' common mode jumps 90 mV as pd falls and decays."""
    time = uneven_time(stop, steps=40000)
    summing = 0.41 + decay(time, PD_FALL, 0.09, step_tau)
    out = np.full_like(time, 0.4)
    enable = level(time, [ENABLE_FALL, ENABLE_RISE], True)
    pd = level(time, [PD_RISE, PD_FALL] if pd_rises else [], False)
    fast = level(time, [POWER_UP_END, PD_RISE, HOLD_END], True)
    write_table(path, STEP_COLUMNS, [time, out, out, summing, summing, enable, pd, fast])


def run(tmp_path, **changes):
    powerdown_run(tmp_path / "powerdown.txt", **changes)
    return run_post("powerdown_post.py", tmp_path, "powerdown.txt")


def test_powerdown_post_on_a_known_run(tmp_path):
    # 10 mV decaying with 1 us meets the 2 mV band ln 5 = 1.609 us after pd falls, inside the hold
    done = run(tmp_path, wake_gain=8.0 * 10 ** (-0.2 / 20), offset_tau=1e-6)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["pd_current_ua"] == pytest.approx([0.75], abs=1e-3)
    assert values["vcm_sink_ua"] == pytest.approx([0.0], abs=1e-4)
    assert values["settle_us"] == pytest.approx([math.log(5)], abs=0.01)
    assert values["hold_us"] == pytest.approx([(HOLD_END - PD_FALL) * 1e6], abs=0.01)
    assert values["wakeup_us"] == pytest.approx([(HOLD_END - ENABLE_RISE) * 1e6], abs=0.01)
    assert values["steady_gain_db"] == pytest.approx([20 * math.log10(8)], abs=1e-3)
    assert values["wakeup_gain_db"] == pytest.approx([-0.2], abs=1e-3)


def test_powerdown_post_with_a_sinking_vcm_source(tmp_path):
    # vcm sinks 1.5 uA that vdd has already delivered: only vdd's 0.5 uA counts, and the sink is reported
    done = run(tmp_path, vcm_current=1.5e-6)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["pd_current_ua"] == pytest.approx([0.5], abs=1e-3)
    assert values["vcm_sink_ua"] == pytest.approx([1.5], abs=1e-3)


def test_powerdown_post_waits_for_the_band(tmp_path):
    # the 2 mV band is met 1.5 ln 10 = 3.45 us after pd falls, so 3.49 us after enable, inside the hold
    # the wake-up stays the hold; at 2.0 ln 10 = 4.61 us it runs past the hold's end
    done = run(tmp_path, wake_offset=0.02, offset_tau=1.5e-6)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["settle_us"] == pytest.approx([1.5 * math.log(10)], abs=0.01)
    assert values["wakeup_us"] == pytest.approx([(HOLD_END - ENABLE_RISE) * 1e6], abs=0.01)
    done = run(tmp_path, wake_offset=0.02, offset_tau=2.0e-6)
    assert done.returncode != 0
    assert "quiet for only" in done.stderr


@pytest.mark.parametrize("case", ["never settles", "pd never rises", "tone too late", "tone too early",
                                  "tone stops in the window", "absent"])
def test_powerdown_post_fails(tmp_path, case):
    changes = {"never settles": {"offset_tau": 20e-6}, "pd never rises": {"pd_rises": False},
               "tone too late": {"tone": HOLD_END + 2.2e-6}, "tone too early": {"tone": HOLD_END + 0.5e-6},
               "tone stops in the window": {"tone_stops": HOLD_END + 6e-6}}
    if case == "absent":
        done = run_post("powerdown_post.py", tmp_path, "powerdown.txt")
    else:
        done = run(tmp_path, **changes[case])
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


def test_step_post_on_a_known_run(tmp_path):
    # 90 mV decaying with 1.2 us meets the 50 mV band 1.2 ln 1.8 = 0.705 us after pd falls
    step_run(tmp_path / "pd_step.txt", step_tau=1.2e-6)
    done = run_post("powerdown_post.py", tmp_path, "pd_step.txt", "--step")
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["step_settle_us"] == pytest.approx([1.2 * math.log(1.8)], abs=0.01)
    assert values["hold_us"] == pytest.approx([(HOLD_END - PD_FALL) * 1e6], abs=0.01)


@pytest.mark.parametrize("case", ["never settles", "settles too late to show it", "pd never rises", "absent"])
def test_step_post_fails(tmp_path, case):
    # with 3.6 us the band is met 2.1 us after pd falls, under 1 us before the data ends at 39 us
    changes = {"never settles": {"step_tau": 40e-6}, "settles too late to show it": {"step_tau": 3.6e-6, "stop": 39e-6},
               "pd never rises": {"pd_rises": False}}
    if case != "absent":
        step_run(tmp_path / "pd_step.txt", **changes[case])
    done = run_post("powerdown_post.py", tmp_path, "pd_step.txt", "--step")
    assert done.returncode != 0
    assert " = " not in done.stdout
