import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def run(script, text, tmp_path):
    log = tmp_path / "flow.log"
    log.write_text(text)
    result = subprocess.run(["awk", "-f", str(BENCHES / script), str(log)], capture_output=True, text=True)
    return result.returncode, result.stdout.strip()


# antenna count
ROUTE = """[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
Took 54 seconds: detailed_route
[INFO ANT-0002] Found 7 net violations.
[INFO ANT-0001] Found 9 pin violations.
"""


def test_last_antenna_check_counts(tmp_path):
    assert run("antennas.awk", ROUTE, tmp_path) == (0, "7")


def test_nets_not_pins(tmp_path):
    text = "[INFO ANT-0001] Found 4 pin violations.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert run("antennas.awk", text, tmp_path) == (0, "0")


@pytest.mark.parametrize("text", ["", "[INFO GRT-0012] Found 0 antenna violations.\n",
                                  ROUTE + "[INFO ANT-0002] Found net violations.\n",
                                  ROUTE + "[INFO ANT-0002] Found -1 net violations.\n",
                                  ROUTE + "[INFO ANT-0002] Found 2.5 net violations.\n"])
def test_missing_or_garbled_antenna_count_fails(text, tmp_path):
    code, printed = run("antennas.awk", text, tmp_path)
    assert code != 0 and printed == ""


def test_missing_route_log_fails(tmp_path):
    result = subprocess.run(["awk", "-f", str(BENCHES / "antennas.awk"), str(tmp_path / "none.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


# constraint findings
CLEAN = """Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
Startpoint: settle_cycles[5] (input port clocked by clk)
setup_slack_ns = 17.065
"""


def test_clean_log_passes(tmp_path):
    assert run("constraints.awk", CLEAN, tmp_path) == (0, "")


@pytest.mark.parametrize("line", ["[WARNING STA-0366] port 'enabel' not found.",
                                  "[WARNING STA-0363] pin 'nosuch/A' not found.",
                                  "[WARNING STA-0351] clock 'nclk' not found.",
                                  "[WARNING STA-0471] no valid objects specified for -from.",
                                  "Warning: There is 1 input port missing set_input_delay.",
                                  "Warning: There are 2 unconstrained endpoints."])
def test_each_finding_fails(line, tmp_path):
    assert run("constraints.awk", CLEAN + line + "\n  pd\n", tmp_path) == (1, line)


def test_missing_log_fails(tmp_path):
    result = subprocess.run(["awk", "-f", str(BENCHES / "constraints.awk"), str(tmp_path / "none.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0
