#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
from startup_post import BANDS

FREQUENCY = 1e6
CYCLES = 10

# the power-down current is the mean over this window after pd rises
CURRENT_DELAY = 10e-6
CURRENT_SPAN = 2e-6

# The steady gain is fitted this long after the power-up hold, and the wake-up gain this long after
# the wake-up hold.
STEADY_DELAY = 4e-6
WAKE_DELAY = 2e-6

# The operating point before power-down is the mean over this window after the power-up hold, with
# the input quiet. It serves as the final value of the wake-up, because the tone that follows the
# wake-up leaves no quiet stretch in which the channel could be seen at rest again.
REFERENCE_WINDOW = (1.5e-6, 3.0e-6)
# The input counts as quiet within 1 mV, above the 0.2 mV kick that the channel itself gives it when
# pd moves. The wake-up is judged until a guard time before the tone returns, because the outputs
# follow its first nanoseconds at eight times its slope.
QUIET = 1e-3
GUARD = 0.1e-6
EVIDENCE = 1e-6


def single(found, what):
    if len(found) != 1:
        raise ValueError(f"expected one {what}, found {len(found)}")
    return float(found[0])


def quiet_until(time, vin, start):
    """A guard time before the differential input first leaves the quiet band after start, or the end of the data."""
    after = (time >= start) & (abs(vin) > QUIET)
    if not after.any():
        return float(time[-1])
    return float(time[after][0]) - GUARD


def supply_current(table, start, stop):
    """Mean of the currents drawn from vdd and from the vcm source together, in amperes.

    vmeter passes the supply on to the channel, so its branch current is the current drawn; vreference
    delivers the negative of its own.
    """
    drawn = table["i(vmeter)"] - table["i(vreference)"]
    return measure.average(table["time"], drawn, start, stop)


def wakeup_time(table, reference, enable_rise, hold_end, quiet_end):
    """Time from enable rising until the outputs and summing nodes stay in their bands and fast has fallen."""
    time = table["time"]
    signals = {
        "output common mode": (table["v(outp)"] + table["v(outn)"]) / 2,
        "differential output": table["v(outp)"] - table["v(outn)"],
        "summing-node common mode": (table["v(xdut.sum_p)"] + table["v(xdut.sum_n)"]) / 2,
    }
    inside = (time >= enable_rise) & (time <= quiet_end)
    settling = []
    for name, signal in signals.items():
        final = measure.average(time, signal, *reference)
        settling.append((signal[inside], final, BANDS[name]))
    settled = max(measure.settling_time(time[inside], settling, start=enable_rise), hold_end)
    if quiet_end - settled < EVIDENCE:
        raise ValueError(f"the input is quiet for only {(quiet_end - settled) * 1e6:.3g} us after the wake-up")
    return settled - enable_rise


def main(arguments):
    path = measure.run_file(arguments[0] if arguments else "powerdown.txt")
    columns = ["time", "v(enable)", "v(pd)", "v(fast)", "v(outp)", "v(outn)", "v(xdut.sum_p)", "v(xdut.sum_n)",
               "i(vmeter)", "i(vreference)"]
    table = measure.read_table(path, columns)
    time = table["time"]
    threshold = float(os.environ.get("SIGNOFF_VDD") or table["v(enable)"].max()) / 2
    vin = measure.difference(table, "inp", "inn")
    vout = measure.difference(table, "outp", "outn")

    # the sequence: power-up hold, enable low, pd high, enable high, pd low, wake-up hold
    enable_fall = single(measure.crossings(time, table["v(enable)"], threshold, rising=False), "fall of enable")
    enable_rise = single(measure.crossings(time, table["v(enable)"], threshold, rising=True), "rise of enable")
    pd_rises = measure.crossings(time, table["v(pd)"], threshold, rising=True)
    pd_falls = measure.crossings(time, table["v(pd)"], threshold, rising=False)
    fast_falls = measure.crossings(time, table["v(fast)"], threshold, rising=False)
    if enable_rise < enable_fall:
        raise ValueError("enable rises before it falls")
    pd_rise = single([t for t in pd_rises if enable_fall < t < enable_rise], "rise of pd while enable is low")
    pd_fall = single([t for t in pd_falls if t > enable_rise], "fall of pd after enable rises")
    power_up_end = single([t for t in fast_falls if t < enable_fall], "end of the power-up hold")
    hold_end = single([t for t in fast_falls if t > pd_fall], "end of the wake-up hold")
    if measure.value_at(time, table["v(pd)"], power_up_end) > threshold:
        raise ValueError("pd is high when the power-up hold ends")

    # supply current in power-down
    start = pd_rise + CURRENT_DELAY
    stop = start + CURRENT_SPAN
    if stop > enable_rise:
        raise ValueError(f"enable rises at {enable_rise:.6g} s, inside the current window")
    current = supply_current(table, start, stop)

    # wake-up against the operating point before power-down
    reference = (power_up_end + REFERENCE_WINDOW[0], power_up_end + REFERENCE_WINDOW[1])
    around = (time >= reference[0]) & (time <= reference[1])
    if not around.any() or abs(vin[around]).max() > QUIET:
        raise ValueError("the input is not quiet over the reference window")
    if abs(vin[(time >= enable_rise) & (time <= hold_end)]).max() > QUIET:
        raise ValueError("the input is not quiet during the wake-up hold")
    wakeup = wakeup_time(table, reference, enable_rise, hold_end, quiet_until(time, vin, enable_rise))

    # 1 mhz gain, steady and after the wake-up
    steady_start = power_up_end + STEADY_DELAY
    if steady_start + CYCLES / FREQUENCY > enable_fall:
        raise ValueError("the steady window runs past the fall of enable")
    gains = [measure.tone_gain(time, vin, vout, FREQUENCY, steady_start, CYCLES),
             measure.tone_gain(time, vin, vout, FREQUENCY, hold_end + WAKE_DELAY, CYCLES)]
    for gain in gains:
        if gain.real <= 0:
            raise ValueError(f"gain {gain:.4g} is inverted or in quadrature")
    steady_db, wake_db = (20 * math.log10(abs(gain)) for gain in gains)

    print(f"pd_current_ua = {current * 1e6:.4f}")
    print(f"wakeup_us = {wakeup * 1e6:.3f}")
    print(f"steady_gain_db = {steady_db:.4f}")
    print(f"wakeup_gain_db = {wake_db - steady_db:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"powerdown_post: {error}")
