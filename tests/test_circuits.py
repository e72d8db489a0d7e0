"""The channel's netlists hold kit devices and the project's own blocks only."""

import re
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rhigh", "rppd"}
BLOCKS = ["vga_ota", "vga_cmfb", "vga_array", "vga_switch", "vga_feedback", "vga_bias", "vga_channel"]
CHANNEL_PORTS = "vdd vss inp inn outp outn vcm ibias en1 en2 en4 fast pd".split()


def cards(text):
    """Logical lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def problems(text, known_blocks):
    """Every element that is neither a kit device, a known block nor a marked wire estimate."""
    found, inside = [], None
    for line in cards(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            inside = words[1]
            continue
        if first == ".ends":
            inside = None
            continue
        if first.startswith("."):
            if first not in (".include", ".param"):
                found.append(f"control card {line}")
            continue
        if inside is None:
            found.append(f"element outside a subcircuit: {line}")
            continue
        kind = first[0]
        if kind == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1]
            if model not in KIT_DEVICES and model not in known_blocks:
                found.append(f"unknown subcircuit {model} in {inside}")
            if any(re.fullmatch(r"(?i)m=.*", word) for word in words):
                found.append(f"m copies share one mismatch draw: {line}")
            if model.startswith("sg13_") and not all(re.search(rf"\b{key}=", line) for key in ("w", "l")):
                found.append(f"transistor without w and l: {line}")
            if re.search(r"\b(as|ad|ps|pd)=", line):
                found.append(f"junction areas given by hand: {line}")
        elif kind == "c" and first.startswith("cwire_") and words[2].lower() in ("vss", "0"):
            continue
        else:
            found.append(f"ideal or unlisted element in {inside}: {line}")
    return found


def subcircuits(text):
    return [(match[1], match[2].split()) for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s*(.*)$", text)]


@pytest.mark.parametrize("block", BLOCKS)
def test_block_holds_only_kit_devices(block):
    text = (CIRCUITS / f"{block}.spice").read_text()
    assert problems(text, set(BLOCKS)) == []


@pytest.mark.parametrize("block", BLOCKS)
def test_one_block_a_file(block):
    names = [name for name, _ in subcircuits((CIRCUITS / f"{block}.spice").read_text())]
    assert names == [block]


def test_channel_ports_in_order():
    (name, ports), = subcircuits((CIRCUITS / "vga_channel.spice").read_text())
    assert [port for port in ports if "=" not in port] == CHANNEL_PORTS


@pytest.mark.parametrize("line", [
    "e1 out 0 in 0 100",
    "gm 0 out in 0 1m",
    "s1 a b c d sw",
    "r1 a b 10k",
    "c1 a b 1p",
    "v1 a 0 0.4",
    "b1 out 0 v=v(in)*2",
    "x1 a b 0 0 nmos_ideal",
    "x2 d g s b sg13_lv_nmos w=1u l=1u m=2",
    "x3 d g s b sg13_lv_nmos w=1u",
    "x4 d g s b sg13_lv_nmos w=1u l=1u as=1p",
])
def test_stand_ins_are_refused(line):
    assert problems(f".subckt block a b\n{line}\n.ends\n", set(BLOCKS)) != []


def test_kit_devices_pass():
    text = ".subckt block a b vss\nx1 a b vss vss sg13_lv_nmos w=2u l=0.3u\nxc a b cap_cmim w=5u l=5u\ncwire_a a vss 5f\n.ends\n"
    assert problems(text, set(BLOCKS)) == []
