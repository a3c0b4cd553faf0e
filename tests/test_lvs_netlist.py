# ============================================================================
# test_lvs_netlist.py
# Tests of the schematic rewrite for the kit's KLayout LVS
# ============================================================================

import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "lvs_netlist.py")


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)


def test_devices_includes_and_comments(tmp_path):
    (tmp_path / "leaf.spice").write_text(
        ".subckt leaf a b vss\n"
        "XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ a comment, with words\n"
        ".ends leaf\n")
    (tmp_path / "top.spice").write_text(
        ".include leaf.spice\n"
        ".subckt top a b vss\n"
        "XL a b vss leaf\n"
        "XC1 a b cap_cmim w=5u l=5u $ top plate on a\n"
        ".ends top\n")
    out = tmp_path / "out.spice"
    assert run(tmp_path / "top.spice", out).returncode == 0
    lines = out.read_text().splitlines()
    assert "MXM1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1" in lines
    assert "CXC1 a b cap_cmim w=5u l=5u" in lines
    assert "XL a b vss leaf" in lines
    assert not any("$" in line or ".include" in line for line in lines)
    assert lines.index(".subckt leaf a b vss") < lines.index(".subckt top a b vss")


def test_missing_schematic(tmp_path):
    result = run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_schematic_without_subcircuit(tmp_path):
    (tmp_path / "bad.spice").write_bytes(b"\x00\x01garbled\n")
    result = run(tmp_path / "bad.spice", tmp_path / "out.spice")
    assert result.returncode != 0


def test_missing_include(tmp_path):
    (tmp_path / "top.spice").write_text(".include gone.spice\n.subckt top a\n.ends top\n")
    assert run(tmp_path / "top.spice", tmp_path / "out.spice").returncode != 0
