import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PERIOD_US = 0.025


def only(pattern, path):
    found = re.findall(pattern, (ROOT / path).read_text(), re.MULTILINE)
    assert len(found) == 1, f"{path}: {len(found)} matches of {pattern}"
    return int(found[0])


@pytest.fixture(scope="module")
def hold():
    return only(r"^\s*localparam logic \[7:0\] HOLD_CYCLES = 8'd(\d+);", "rtl/vga_control.sv")


def test_power_down_bench_places_its_tone_after_the_controllers_hold(hold):
    assert only(r"^\.param hold_cycles = (\d+)$", "benches/powerdown.sp") == hold


def test_settling_rows_follow_the_hold(hold):
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "ladrix.toml").read_text())["spec"]}
    assert rows["pd_settle"]["max"] == pytest.approx(hold * PERIOD_US / 2)
    assert rows["pd_step_settle"]["max"] == pytest.approx(hold * PERIOD_US)
    for name in ("pd_settle", "pd_step_settle"):
        assert f"{hold} cycles" in rows[name]["about"]
