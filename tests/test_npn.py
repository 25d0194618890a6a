# ------------------------------------------------------------------------------
#  test_npn.py   NPNs placed at the p-well diffusions
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import npn  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def npn_lines(text):
    return [line for line in text.splitlines() if line.lower().startswith("xnpn_")]


def test_npns_at_p_well_diffusions_scaled_to_area():
    text, added = npn.with_npns((CASES / "npn_netlist.spice").read_text())
    lines = {line.split()[0]: line.split() for line in npn_lines(text)}
    # a diffusion on the body net itself is no emitter
    assert set(lines) == {"xnpn_xwell_a_d", "xnpn_xwell_b_s"}
    assert lines["xnpn_xwell_a_d"][1:6] == ["vdda", "pw", "a", "gnd", npn.NPN]
    assert lines["xnpn_xwell_a_d"][6] == "m=0.12"
    assert lines["xnpn_xwell_b_s"][3] == "b" and lines["xnpn_xwell_b_s"][6] == "m=0.2"
    assert ("cell", "xnpn_xwell_a_d") in added


def test_npns_stay_inside_their_subcircuit():
    text, _ = npn.with_npns((CASES / "npn_netlist.spice").read_text())
    lines = text.splitlines()
    assert lines.index(".ends cell") > max(index for index, line in enumerate(lines) if line.startswith("xnpn_"))


def test_missing_area_fails():
    text = (CASES / "npn_netlist.spice").read_text().replace("+ ad=0.12 as=0.3", "+ as=0.3")
    with pytest.raises(npn.NpnError):
        npn.with_npns(text)


def test_p_well_device_without_a_vdda_port_fails():
    text = (CASES / "npn_netlist.spice").read_text().replace(".subckt cell vdda gnd a b", ".subckt cell supply gnd a b")
    with pytest.raises(npn.NpnError):
        npn.with_npns(text)


def test_netlist_without_p_well_devices_fails():
    text = ".subckt only vdda gnd a\nxn a a gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1\n.ends only\n"
    with pytest.raises(npn.NpnError):
        npn.with_npns(text)
