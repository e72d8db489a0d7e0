import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "worst.awk"


def worst(text):
    result = subprocess.run(["awk", "-v", "corners=2", "-f", str(SCRIPT)], input=text,
                            capture_output=True, text=True)
    return result.returncode, result.stdout.strip()


@pytest.mark.parametrize("line", [" 17.2864 -0.1061", " -0.1061 17.2864"])
def test_lowest_in_either_order(line):
    assert worst(line) == (0, "-0.1061")


def test_exponent_form():
    assert worst(" 1.5e-1 2") == (0, "0.1500")


@pytest.mark.parametrize("line", ["", " 17.2864", " 17.2864 -0.1 0.3", " 17.2864 nan",
                                  " 17.2864 inf", " 17.2864 1e30", " 17.2864 abc"])
def test_missing_or_garbled_fails(line):
    code, printed = worst(line)
    assert code != 0 and printed == ""
