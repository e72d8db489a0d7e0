import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "figure.sh"


def figure(name, text, tmp_path):
    log = tmp_path / "bench.log"
    log.write_text(text)
    result = subprocess.run(["bash", "-c", f'source "{SCRIPT}"; figure {name} "{log}"'],
                            capture_output=True, text=True)
    return result.returncode, result.stdout.strip()


def test_reads_its_own_line(tmp_path):
    text = "checks = 13075\nfailures = 7\nreset_unknowns = 0\n"
    assert figure("failures", text, tmp_path) == (0, "7")
    assert figure("checks", text, tmp_path) == (0, "13075")


@pytest.mark.parametrize("text", ["", "checks = 10\n", "failures = \n", "failures = -1\n",
                                  "failures = 2.5\n", "failures = x\n", "failures = 0\nfailures = 0\n",
                                  "FAIL at 10 ns\nfailures=0\n"])
def test_missing_garbled_or_repeated_fails(text, tmp_path):
    code, printed = figure("failures", text, tmp_path)
    assert code != 0 and printed == ""
