#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

BANDS = {"output common mode": 10e-3, "differential output": 2e-3, "summing-node common mode": 50e-3}

# The run cannot take a separate operating point, so the final values are the
# means over its last microsecond, and the signals must already hold within
# half their bands over the last 5 us.
FINAL_SPAN = 1e-6
STEADY_SPAN = 5e-6


def main(arguments):
    # startup.txt counts from the supply at 90 %; --from T counts from T seconds, for a supply
    # that is already up (the recovery bench)
    # --pd also prints the settling from pd's last fall, for a run that saves v(pd)
    start = None
    if "--from" in arguments:
        place = arguments.index("--from")
        start = float(arguments[place + 1])
        del arguments[place:place + 2]
    from_pd = "--pd" in arguments
    if from_pd:
        arguments.remove("--pd")
    path = measure.run_file(arguments[0] if arguments else "startup.txt")
    figure = arguments[1] if len(arguments) > 1 else "startup_us"
    columns = ["time", "v(vdd)", "v(outp)", "v(outn)", "v(xdut.sum_p)", "v(xdut.sum_n)"] + ["v(pd)"] * from_pd
    table = measure.read_table(path, columns)
    time, supply = table["time"], table["v(vdd)"]
    vdd = float(os.environ.get("SIGNOFF_VDD") or supply.max())
    signals = {
        "output common mode": (table["v(outp)"] + table["v(outn)"]) / 2,
        "differential output": table["v(outp)"] - table["v(outn)"],
        "summing-node common mode": (table["v(xdut.sum_p)"] + table["v(xdut.sum_n)"]) / 2,
    }
    ready = start if start is not None else measure.first_crossing(time, supply, 0.9 * vdd, rising=True)
    end = time[-1]

    # final values, and a check that the run was long enough to know them
    settling = []
    for name, signal in signals.items():
        final = measure.average(time, signal, end - FINAL_SPAN, end)
        steady = time >= end - STEADY_SPAN
        drift = abs(signal[steady] - final).max()
        if drift > BANDS[name] / 2:
            raise ValueError(f"the {name} still moves {drift * 1e3:.3g} mV over the last {STEADY_SPAN * 1e6:g} us")
        settling.append((signal, final, BANDS[name]))

    settled = measure.settling_time(time, settling, start=ready)
    print(f"{figure} = {(settled - ready) * 1e6:.3f}")
    if from_pd:
        falls = measure.crossings(time, table["v(pd)"], vdd / 2, rising=False)
        if len(falls) == 0 or falls[-1] < ready:
            raise ValueError("pd does not fall after the start")
        print(f"pd_settle_us = {(max(settled, falls[-1]) - falls[-1]) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"startup_post: {error}")
