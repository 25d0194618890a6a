# ------------------------------------------------------------------------------
#  test_stress.py   netlist walk and terminal-pair stress
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import stress  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def found_devices():
    netlist = (CASES / "stress_netlist.spice").read_text()
    body, _ = stress.stimulus_body(CASES / "stress_stimulus.sp", CASES)
    return stress.devices(netlist, body)


# ------------------------------------------------------------------------------
#  Netlist walk
# ------------------------------------------------------------------------------

def test_walk_maps_ports_and_inner_nets():
    found = {device: (model, nets) for device, model, nets in found_devices()}
    assert set(found) == {f"xdut.{half}.{device}" for half in ("xfirst", "xsecond") for device in ("xmp", "xmn", "xmt")}
    assert found["xdut.xfirst.xmp"] == ("sky130_fd_pr__pfet_01v8", ["xdut.mid", "input", "supply", "supply"])
    assert found["xdut.xsecond.xmn"] == ("sky130_fd_pr__nfet_01v8", ["output", "xdut.mid", "0", "0"])
    assert found["xdut.xsecond.xmt"][1] == ["output", "xdut.mid", "xdut.xsecond.mid", "xdut.xsecond.well"]


def test_includes_are_read_in_with_root(tmp_path):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "inner.spice").write_text(".model logic d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n")
    (tmp_path / "deck.sp").write_text("title\n.include parts/inner.spice\nxdut a 0 b c pair\n.control\ntran 1n 5n\n.endc\n.end\n")
    body, tran = stress.stimulus_body(tmp_path / "deck.sp", tmp_path)
    assert f"{tmp_path}/build/x.vvp" in body
    assert ".include" not in body
    assert tran == "tran 1n 5n"


def test_stop_lines_are_kept_and_their_nets_saved(tmp_path):
    (tmp_path / "deck.sp").write_text("title\nxdut a 0 b c pair\n.control\nsave v(a)\nstop when v(timer) > 10\n"
                                      "tran 1n 5n\nwrdata x.dat v(a)\n.endc\n.end\n")
    body, tran = stress.stimulus_body(tmp_path / "deck.sp", tmp_path)
    assert tran == "stop when v(timer) > 10\ntran 1n 5n"
    deck = stress.write_deck(tmp_path, "header.spice", "netlist.spice", body, tran, ["a", "b"], "cells.spice").read_text()
    assert deck.index("stop when v(timer) > 10") < deck.index("tran 1n 5n")
    assert ".save v(a) v(b) v(timer)" in deck


def test_stimulus_needs_a_tran_line(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxdut a 0 b c pair\n.control\nop\n.endc\n.end\n")
    with pytest.raises(stress.StressError):
        stress.stimulus_body(deck, tmp_path)


def test_missing_ends_fails():
    with pytest.raises(stress.StressError):
        stress.read_subcircuits((CASES / "stress_no_ends.spice").read_text())


def test_port_count_mismatch_fails():
    netlist = (CASES / "stress_short_instance.spice").read_text()
    with pytest.raises(stress.StressError):
        stress.devices(netlist, "xdut supply 0 a y pair\n")


def test_no_project_instance_fails():
    netlist = (CASES / "stress_netlist.spice").read_text()
    with pytest.raises(stress.StressError):
        stress.devices(netlist, "xdut supply 0 a y inverter\n")


# ------------------------------------------------------------------------------
#  Worst pair
# ------------------------------------------------------------------------------

def waves(mid_first, output_first):
    time = np.linspace(0, 1e-6, 101)
    table = {"time": time, "input": np.full_like(time, 0.6), "supply": np.full_like(time, 1.2)}
    table["xdut.mid"] = np.where(time < 0.5e-6, mid_first, 0.3)
    table["output"] = np.where(time < 0.5e-6, output_first, 0.1)
    table["xdut.xfirst.mid"] = np.zeros_like(time)
    table["xdut.xsecond.mid"] = np.full_like(time, -3.0)
    table["xdut.xfirst.well"] = np.zeros_like(time)
    table["xdut.xsecond.well"] = np.full_like(time, -3.0)
    return table


def test_worst_pair_known_answer_and_sign():
    value, device, pair, at = stress.worst_pair(waves(-0.9, 0.2), found_devices())
    assert value == pytest.approx(2.1)
    assert device == "xdut.xfirst.xmp" and pair in ("ds", "db")
    assert at < 0.5e-6


def test_worst_pair_in_both_orders():
    early = stress.worst_pair(waves(-0.9, 0.2), found_devices())
    late_table = waves(0.0, 0.2)
    late_table["xdut.mid"] = np.where(late_table["time"] < 0.5e-6, 0.0, -0.9)
    late = stress.worst_pair(late_table, found_devices())
    assert early[0] == pytest.approx(late[0])
    assert late[3] >= 0.5e-6


def test_thick_devices_are_left_out():
    value, device, _, _ = stress.worst_pair(waves(0.0, 0.0), found_devices())
    assert "xmt" not in device
    assert value == pytest.approx(1.2)


def test_well_forward_of_nmos_only():
    table = waves(0.0, 0.0)
    table["xdut.xsecond.well"] = np.full_like(table["time"], 0.4)
    value, device, _ = stress.worst_well_forward(table, found_devices())
    assert device == "xdut.xsecond.xmt"
    assert value == pytest.approx(3.4)


# ------------------------------------------------------------------------------
#  Substrate n+ and n-wells
# ------------------------------------------------------------------------------

def well_devices():
    netlist = (CASES / "stress_wells.spice").read_text()
    return stress.devices(netlist, "xdut supply 0 input output nwell pwell cell\n")


def well_waves(low_dip, thick_dip):
    time = np.linspace(0, 1e-6, 101)
    table = {"time": time}
    for net in ("supply", "input", "output", "nwell", "xdut.pout", "xdut.sunk", "xdut.deep", "pwell"):
        table[net] = np.full_like(time, 0.6)
    table["xdut.low"] = np.where(abs(time - 0.3e-6) < 1e-9, low_dip, 0.2)
    table["xdut.thick"] = np.where(abs(time - 0.7e-6) < 1e-9, thick_dip, 0.2)
    return table


def test_substrate_nodes_follow_the_body():
    nodes = set(stress.substrate_nplus(well_devices()))
    assert nodes == {("output", "xdut.xmn"), ("xdut.low", "xdut.xmn"),
                     ("xdut.thick", "xdut.xmh"), ("0", "xdut.xmh"), ("nwell", "xdut.xmp")}


def test_lowest_nplus_known_answer():
    value, net, device, at = stress.lowest_substrate_nplus(well_waves(-0.42, 0.1), well_devices())
    assert value == pytest.approx(-0.42)
    assert (net, device) == ("xdut.low", "xdut.xmn")
    assert at == pytest.approx(0.3e-6)


def test_lowest_nplus_in_both_orders():
    first = stress.lowest_substrate_nplus(well_waves(-0.3, -0.5), well_devices())
    second = stress.lowest_substrate_nplus(well_waves(-0.5, -0.3), well_devices())
    assert first[:3] == (pytest.approx(-0.5), "xdut.thick", "xdut.xmh")
    assert first[3] == pytest.approx(0.7e-6)
    assert second[:3] == (pytest.approx(-0.5), "xdut.low", "xdut.xmn")
    assert second[3] == pytest.approx(0.3e-6)


def test_pmos_body_counts_and_its_drain_does_not():
    table = well_waves(0.1, 0.1)
    table["xdut.pout"] = np.full_like(table["time"], -1.5)
    table["nwell"] = np.where(table["time"] > 0.8e-6, -0.05, 0.6)
    value, net, device, at = stress.lowest_substrate_nplus(table, well_devices())
    assert (value, net, device) == (pytest.approx(-0.05), "nwell", "xdut.xmp")
    assert at > 0.8e-6


def test_pwell_nmos_is_left_out():
    table = well_waves(0.1, 0.1)
    for net in ("xdut.sunk", "xdut.deep", "pwell"):
        table[net] = np.full_like(table["time"], -2.0)
    value, net, _, _ = stress.lowest_substrate_nplus(table, well_devices())
    assert value == pytest.approx(0.0)
    assert net == "0"


def test_missing_waveform_fails():
    table = well_waves(-0.3, -0.5)
    del table["xdut.low"]
    with pytest.raises(stress.StressError):
        stress.lowest_substrate_nplus(table, well_devices())


def test_no_substrate_node_fails():
    found = [device for device in well_devices() if device[0] == "xdut.xmw"]
    with pytest.raises(stress.StressError):
        stress.lowest_substrate_nplus(well_waves(0.1, 0.1), found)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def test_missing_environment_fails(monkeypatch):
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert stress.main([str(CASES / "stress_stimulus.sp")]) == 1


def test_garbled_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "stress_no_ends.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stress.main([str(CASES / "stress_stimulus.sp")]) == 1
