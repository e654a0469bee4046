"""cells/pulsegen.sch, netlisted afresh by xschem, holds the same devices as tests/cases/pulsegen.devices.

The schematic is drawn for reading (signal left to right, supplies at top and bottom, wires); the
reference was written from the netlist of the schematic before it was redrawn, so a device whose
nets, model or size moved fails here.
"""

import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import netlist_devices  # noqa: E402

XSCHEMRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/xschem/xschemrc")
REFERENCE = os.path.join(HERE, "cases", "pulsegen.devices")


def netlist(tmp_path, cell):
    """The netlist that xschem writes for cells/CELL.sch, as `make netlists` builds it."""
    assert shutil.which("xschem"), "xschem is not on PATH: the schematic can't be netlisted"
    os.makedirs(os.path.join(os.environ.get("HOME", "/root"), ".xschem"), exist_ok=True)
    run = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "--rcfile", XSCHEMRC,
                          "-o", str(tmp_path), "-N", f"{cell}.spice", os.path.join(ROOT, "cells", f"{cell}.sch")],
                         capture_output=True, text=True, timeout=120)
    path = tmp_path / f"{cell}.spice"
    assert path.exists() and path.stat().st_size, f"xschem wrote no netlist: {run.stdout[-800:]} {run.stderr[-800:]}"
    return path.read_text()


def test_pulsegen_devices_match_reference(tmp_path):
    built = netlist_devices.device_lines(netlist(tmp_path, "pulsegen"))
    reference = netlist_devices.read_reference(REFERENCE)
    assert len(reference) == 45
    missing = sorted(set(reference) - set(built))
    extra = sorted(set(built) - set(reference))
    assert not missing and not extra, f"not in the built netlist: {missing}; not in the reference: {extra}"
    assert built == reference


def test_pulsegen_ports_in_order(tmp_path):
    text = netlist(tmp_path, "pulsegen")
    assert "**.subckt pulsegen VDD VSS ref_ck ib samp rst\n" in text


def test_device_lines_known_answer():
    text = ("** a comment\n**.subckt top a b\n*.ipin a\nxb  n2 n1 VDD VSS sg13g2_inv_1\n"
            "XMa d g s b sg13_lv_nmos w=2u\n+ l=0.13u ng=1\n**.ends\n.end\n")
    assert netlist_devices.device_lines(text) == ["XMa d g s b sg13_lv_nmos w=2u l=0.13u ng=1",
                                                  "xb n2 n1 VDD VSS sg13g2_inv_1"]


def test_changed_device_is_seen():
    reference = netlist_devices.read_reference(REFERENCE)
    changed = [line.replace("w=4u", "w=8u") if line.startswith("XMsw ") else line for line in reference]
    assert sorted(changed) != reference
    swapped = [line.replace("XMcs ns vbn", "XMcs vbn ns") for line in reference]
    assert sorted(swapped) != reference


def test_reference_without_header_fails(tmp_path):
    path = tmp_path / "bad.devices"
    path.write_text("XCb vbn VSS cap_cmim w=12u l=12u m=1\n")
    with pytest.raises(ValueError):
        netlist_devices.read_reference(str(path))
