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


# the reset test against a controller that leaves pd out of reset
def test_finds_an_output_left_out_of_reset(tmp_path):
    iverilog, vvp, patch = tool("iverilog"), tool("vvp"), tool("patch")
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "vga_control.sv", tmp_path / "rtl")
    subprocess.run([patch, "-p1", "--fuzz=0", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    assert (tmp_path / "rtl" / "vga_control.sv").read_text() != (ROOT / "rtl" / "vga_control.sv").read_text()

    subprocess.run([iverilog, "-g2012", "-I", str(ROOT / "tb"), "-o", "reset.vvp", "rtl/vga_control.sv",
                    str(ROOT / "rtl" / "vga_channel_model.sv"), str(ROOT / "tb" / "vga_reset_tb.sv")],
                   cwd=tmp_path, check=True, capture_output=True)
    run = subprocess.run([vvp, "-n", "reset.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)

    counts = re.findall(r"^reset_unknowns = (\d+)$", run.stdout, re.M)
    assert len(counts) == 1
    assert int(counts[0]) > 0
    assert set(re.findall(r"^UNKNOWN at [0-9.]+ ns: (\w+),", run.stdout, re.M)) == {"pd"}
