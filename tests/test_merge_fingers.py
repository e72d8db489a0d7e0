import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import merge_fingers  # noqa: E402

EXTRACTED = """* vga_example, extracted by Magic
.subckt vga_example vdd vss in out
X0 out in vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=3p pd=8u as=0 ps=0 w=2u l=0.13u pre_layout=0
X2 out in vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.13u pre_layout=0
X3 out in vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=1u l=0.13u pre_layout=0
X5 out vss cap_cmim w=10u l=10u
Cw0 in out 1.5e-16
.ends vga_example
"""


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("xmerged"):
            found[tuple(words[1:6]) + (words[6],)] = dict(word.split("=") for word in words[7:])
    return found


def test_fingers_in_either_orientation_merge():
    merged = merge_fingers.merge(EXTRACTED.splitlines())
    found = devices(merged)
    assert len(found) == 4
    # X1 runs the other way round, so its drain area is out's source-side area
    nmos = found[("out", "in", "vss", "vss", "sg13_lv_nmos", "l=0.13u")]
    assert int(nmos["ng"]) == 2
    assert float(nmos["w"]) == pytest.approx(4e-6)
    assert float(nmos["ad"]) == pytest.approx(1e-12)
    assert float(nmos["as"]) == pytest.approx(5e-12)
    assert float(nmos["ps"]) == pytest.approx(14e-6)
    # another length or another model never merges
    assert ("out", "in", "vss", "vss", "sg13_lv_nmos", "l=1u") in found
    assert float(found[("out", "in", "vdd", "vdd", "sg13_lv_pmos", "l=0.13u")]["w"]) == pytest.approx(4e-6)


def test_other_elements_pass_unchanged():
    merged = merge_fingers.merge(EXTRACTED.splitlines())
    assert "X5 out vss cap_cmim w=10u l=10u" in merged
    assert "Cw0 in out 1.5e-16" in merged
    assert merged[-1] == ".ends vga_example"


@pytest.mark.parametrize("damage", [
    ("w=2u l=0.13u pre_layout=0\nX1", "l=0.13u pre_layout=0\nX1"),
    ("ad=1p pd=4u as=2p", "ad=1q pd=4u as=2p"),
    (".ends vga_example", ""),
    ("ad=1p pd=4u as=2p ps=6u", "ad=1p pd=4u as ps=6u"),
])
def test_garbled_netlist_fails(damage):
    with pytest.raises(ValueError):
        merge_fingers.merge(EXTRACTED.replace(*damage, 1).splitlines())


def test_command_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "merge_fingers.py"),
                           str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()
