import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "pd_out_of_reset.patch"


def tool(name):
    path = shutil.which(name)
    assert path is not None, f"{name} is not installed"
    return path


def run_reset_test(controller, work, *plusargs):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    subprocess.run([iverilog, "-g2012", "-o", "reset.vvp", str(controller),
                    str(ROOT / "rtl" / "vga_channel_model.sv"), str(ROOT / "tb" / "vga_reset_tb.sv")],
                   cwd=work, check=True, capture_output=True)
    run = subprocess.run([vvp, "-n", "reset.vvp", *plusargs], cwd=work, check=True, capture_output=True, text=True)
    counts = re.findall(r"^reset_unknowns = (\d+)$", run.stdout, re.M)
    assert len(counts) == 1
    reports = re.findall(r"^UNKNOWN at [0-9.]+ ns: (\w+), (.*)$", run.stdout, re.M)
    assert len(reports) == int(counts[0])
    return reports


# the reset test against a controller that leaves pd out of reset
def test_finds_an_output_left_out_of_reset(tmp_path):
    patch = tool("patch")
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "vga_control.sv", tmp_path / "rtl")
    subprocess.run([patch, "-p1", "--fuzz=0", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    assert (tmp_path / "rtl" / "vga_control.sv").read_text() != (ROOT / "rtl" / "vga_control.sv").read_text()

    reports = run_reset_test(tmp_path / "rtl" / "vga_control.sv", tmp_path)
    assert {name for name, _ in reports} == {"pd", "fast"}
    assert ("pd", "reset at power-up, clock and inputs unknown") in reports


# an enable that is never driven must show on pd, and only once reset lets go
def test_finds_an_undriven_enable(tmp_path):
    reports = run_reset_test(ROOT / "rtl" / "vga_control.sv", tmp_path, "+undriven_enable")
    names = {name for name, _ in reports}
    assert "pd" in names and names <= {"pd", "fast"}
    assert ("pd", "after the power-up reset") in reports
    assert all(phase.startswith(("after", "powered down")) for _, phase in reports)
