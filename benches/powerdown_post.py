#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
from startup_post import BANDS

FREQUENCY = 1e6
CYCLES = 10

# the power-down current is the mean over this window after pd rises
CURRENT_DELAY = 10e-6
CURRENT_SPAN = 2e-6

# The steady gain is fitted from this long after the first burst starts, and the wake-up gain from
# this long after the wake-up hold ends. The wake-up burst must start within TONE_DELAY of the hold's
# end, so that the fit window is filled and the wake-up is judged on a quiet input.
STEADY_DELAY = 1e-6
WAKE_DELAY = 2e-6
TONE_DELAY = (1.3e-6, 1.7e-6)
# The tone must be on this long before the fit window opens, many time constants of the closed loop.
TONE_LEAD = 0.25e-6
# The fit window's input must carry the steady burst's amplitude within this fraction.
FILLED = 0.02

# The operating point before power-down is the mean over this window after the power-up hold, with
# the input quiet. It is the final value of the wake-up, because the tone that follows the wake-up
# leaves no quiet stretch in which the channel could be seen at rest again.
REFERENCE_WINDOW = (1.5e-6, 3.0e-6)
# The input counts as quiet within 1 mV, above the 0.2 mV kick that the channel itself gives it when
# pd moves. Settling is judged until a guard time before the tone returns, because the outputs
# follow its first nanoseconds at eight times its slope, and needs this much quiet time after it.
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


def tone_start(time, vin, after):
    """The first time after `after` at which the differential input leaves the quiet band."""
    found = (time >= after) & (abs(vin) > QUIET)
    if not found.any():
        raise ValueError(f"no tone after {after:.6g} s")
    return float(time[found][0])


def currents(table, start, stop):
    """Power-down current and the current that the vcm source sinks, in amperes.

    vmeter passes the supply on to the channel, so its branch current is the current drawn. The vcm
    source delivers the negative of its branch current: what it delivers is added, and what it sinks
    has already come from vdd, so it is only reported.
    """
    time = table["time"]
    drawn = measure.average(time, table["i(vmeter)"], start, stop)
    delivered = measure.average(time, -table["i(vreference)"], start, stop)
    return drawn + max(delivered, 0.0), max(-delivered, 0.0)


def channel_signals(table):
    outp, outn = table["v(outp)"], table["v(outn)"]
    return {
        "output common mode": (outp + outn) / 2,
        "differential output": outp - outn,
        "summing-node common mode": (table["v(xdut.sum_p)"] + table["v(xdut.sum_n)"]) / 2,
    }


def settled_at(time, signals, reference, start, quiet_end):
    """When every signal stays in its start-up band around its mean over the reference window, judged until quiet_end."""
    inside = (time >= start) & (time <= quiet_end)
    settling = []
    for name, signal in signals.items():
        final = measure.average(time, signal, *reference)
        settling.append((signal[inside], final, BANDS[name]))
    settled = measure.settling_time(time[inside], settling, start=start)
    if quiet_end - settled < EVIDENCE:
        raise ValueError(f"the input is quiet for only {(quiet_end - settled) * 1e6:.3g} us after the channel settles")
    return settled


def sequence(table):
    """The times of the power-down sequence: power-up hold, enable low, pd high, enable high, pd low, wake-up hold."""
    time = table["time"]
    threshold = float(os.environ.get("SIGNOFF_VDD") or table["v(enable)"].max()) / 2

    def edges(name, rising):
        return measure.crossings(time, table[name], threshold, rising=rising)

    found = {"enable_fall": single(edges("v(enable)", False), "fall of enable"),
             "enable_rise": single(edges("v(enable)", True), "rise of enable")}
    if found["enable_rise"] < found["enable_fall"]:
        raise ValueError("enable rises before it falls")
    found["pd_rise"] = single([t for t in edges("v(pd)", True) if found["enable_fall"] < t < found["enable_rise"]],
                              "rise of pd while enable is low")
    found["pd_fall"] = single([t for t in edges("v(pd)", False) if t > found["enable_rise"]],
                              "fall of pd after enable rises")
    fast_falls = edges("v(fast)", False)
    found["power_up_end"] = single([t for t in fast_falls if t < found["enable_fall"]], "end of the power-up hold")
    found["hold_end"] = single([t for t in fast_falls if t > found["pd_fall"]], "end of the wake-up hold")
    if measure.value_at(time, table["v(pd)"], found["power_up_end"]) > threshold:
        raise ValueError("pd is high when the power-up hold ends")
    found["reference"] = (found["power_up_end"] + REFERENCE_WINDOW[0], found["power_up_end"] + REFERENCE_WINDOW[1])
    return found


def step_figures(path):
    """The pd_step bench: a quiet input whose common mode steps as enable rises, settling judged to the end."""
    table = measure.read_table(path, ["time", "v(enable)", "v(pd)", "v(fast)", "v(outp)", "v(outn)",
                                      "v(xdut.sum_p)", "v(xdut.sum_n)"])
    events = sequence(table)
    settled = settled_at(table["time"], channel_signals(table), events["reference"], events["pd_fall"],
                         float(table["time"][-1]))
    print(f"step_settle_us = {(settled - events['pd_fall']) * 1e6:.3f}")
    print(f"hold_us = {(events['hold_end'] - events['pd_fall']) * 1e6:.3f}")


def main(arguments):
    # --step reads the pd_step bench
    if "--step" in arguments:
        arguments.remove("--step")
        step_figures(measure.run_file(arguments[0] if arguments else "pd_step.txt"))
        return
    path = measure.run_file(arguments[0] if arguments else "powerdown.txt")
    columns = ["time", "v(enable)", "v(pd)", "v(fast)", "v(outp)", "v(outn)", "v(xdut.sum_p)", "v(xdut.sum_n)",
               "i(vmeter)", "i(vreference)"]
    table = measure.read_table(path, columns)
    time = table["time"]
    vin = measure.difference(table, "inp", "inn")
    vout = measure.difference(table, "outp", "outn")
    events = sequence(table)
    enable_fall, enable_rise, pd_fall, hold_end = (events[name] for name in ("enable_fall", "enable_rise", "pd_fall",
                                                                               "hold_end"))
    reference = events["reference"]

    # supply current in power-down
    start = events["pd_rise"] + CURRENT_DELAY
    stop = start + CURRENT_SPAN
    if stop > enable_rise:
        raise ValueError(f"enable rises at {enable_rise:.6g} s, inside the current window")
    current, sunk = currents(table, start, stop)

    # the channel's own settling after pd falls, and the wake-up
    around = (time >= reference[0]) & (time <= reference[1])
    if not around.any() or abs(vin[around]).max() > QUIET:
        raise ValueError("the input is not quiet over the reference window")
    burst = tone_start(time, vin, enable_rise)
    if not TONE_DELAY[0] <= burst - hold_end <= TONE_DELAY[1]:
        raise ValueError(f"the wake-up tone starts {(burst - hold_end) * 1e6:.3g} us after the hold ends, outside "
                         f"{TONE_DELAY[0] * 1e6:g} to {TONE_DELAY[1] * 1e6:g} us")
    settled = settled_at(time, channel_signals(table), reference, pd_fall, burst - GUARD)
    wakeup = max(settled, hold_end) - enable_rise

    # 1 mhz gain, steady and after the wake-up, each over a window that the tone fills
    steady_start = tone_start(time, vin, reference[1]) + STEADY_DELAY
    if steady_start + CYCLES / FREQUENCY > enable_fall:
        raise ValueError("the steady window runs past the fall of enable")
    windows = [steady_start, hold_end + WAKE_DELAY]
    if windows[1] < burst + TONE_LEAD or windows[1] + CYCLES / FREQUENCY > time[-1]:
        raise ValueError("the wake-up tone does not fill the wake-up fit window")
    levels = [np.sqrt(measure.average(time, vin ** 2, begin, begin + CYCLES / FREQUENCY)) for begin in windows]
    if abs(levels[1] / levels[0] - 1) > FILLED:
        raise ValueError(f"the wake-up fit window's input is {levels[1] / levels[0]:.3g} of the steady burst's")
    gains = [measure.tone_gain(time, vin, vout, FREQUENCY, begin, CYCLES) for begin in windows]
    for gain in gains:
        if gain.real <= 0:
            raise ValueError(f"gain {gain:.4g} is inverted or in quadrature")
    steady_db, wake_db = (20 * math.log10(abs(gain)) for gain in gains)

    print(f"pd_current_ua = {current * 1e6:.4f}")
    print(f"vcm_sink_ua = {sunk * 1e6:.4f}")
    print(f"settle_us = {(settled - pd_fall) * 1e6:.3f}")
    print(f"hold_us = {(hold_end - pd_fall) * 1e6:.3f}")
    print(f"wakeup_us = {wakeup * 1e6:.3f}")
    print(f"steady_gain_db = {steady_db:.4f}")
    print(f"wakeup_gain_db = {wake_db - steady_db:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"powerdown_post: {error}")
