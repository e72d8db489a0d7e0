#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure

FREQUENCY = 1e6
SKIP = 2e-6
TARGET_VPP = 0.8
TOLERANCE = 0.02


def main(arguments):
    path = measure.run_file(arguments[0] if arguments else "hd3.txt")
    table = measure.read_table(path, ["time"])
    time = table["time"]
    output = table["out"] if "out" in table else measure.difference(table, "outp", "outn")

    # whole cycles after the start from the operating point
    hd3 = measure.harmonic_dbc(time, output, FREQUENCY, 3, skip=SKIP)
    vpp = 2 * measure.fundamental_amplitude(time, output, FREQUENCY, skip=SKIP)

    # HD3 grows with the square of the amplitude, so a figure at the wrong level is refused
    if abs(vpp / TARGET_VPP - 1) > TOLERANCE:
        raise ValueError(f"output is {vpp:.4f} Vpp, more than {TOLERANCE:.0%} from {TARGET_VPP} Vpp")
    print(f"hd3_dbc = {hd3:.3f}")
    print(f"output_vpp = {vpp:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"hd3_post: {error}")
