#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

FREQUENCY = 1e6
CYCLES = 10
STEP = 15e-6
BEFORE = 5e-6
AFTER = STEP + 10e-6


def gain_change_db(path):
    """1 MHz gain 10 us after the step against the gain before it, in dB."""
    table = measure.read_table(path, ["time"])
    time = table["time"]
    vin = measure.difference(table, "source_p", "source_n")
    vout = measure.difference(table, "outp", "outn")
    before = measure.tone_gain(time, vin, vout, FREQUENCY, BEFORE, CYCLES)
    after = measure.tone_gain(time, vin, vout, FREQUENCY, AFTER, CYCLES)
    return 20 * math.log10(abs(after) / abs(before)), 20 * math.log10(abs(before))


def main(arguments):
    for name in arguments or ["cm_step_up.txt", "cm_step_down.txt"]:
        change, gain = gain_change_db(measure.run_file(name))
        print(f"gain_db = {gain:.4f}")
        print(f"gain_change_db = {abs(change):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"cm_step_post: {error}")
