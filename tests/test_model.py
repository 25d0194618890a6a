# ------------------------------------------------------------------------------
#  test_model.py   model fit from block runs
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import model  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"

VDD = 1.2
KNOWN = {"voc1": -1.1, "rout1": 90e3, "follow": 0.98, "drop2": -1.15, "rout2": 160e3, "draw": 1.07,
         "q_switch": 1.0e-12, "q_gain": 1.05, "idle": 40e-9}
LEVELS = {"a": (-0.72, -0.4), "b": (-0.3, -0.4), "c": (-0.72, -1.2), "d": (-0.3, -1.2)}


def core_log(known=KNOWN, levels=LEVELS, leave_out=None):
    """An ngspice log of model_core as the deck prints it, from known stages."""
    lines = ["c_reservoir = 5.0e-13",
             f"supply_idle         =  {-known['idle']:e} from=  1.4e-06 to=  1.9e-06"]
    for name, (vneg1, vbb) in levels.items():
        stage2 = (vbb - (known["follow"] * vneg1 + known["drop2"])) / known["rout2"]
        stage1 = (vneg1 - known["voc1"]) / known["rout1"]
        supply = known["idle"] + (known["q_switch"] + known["q_gain"] * (stage1 + stage2) * 100e-9) / 100e-9
        figures = {f"vneg1_{name}": vneg1, f"vbb_{name}": vbb, f"supply_{name}": -supply,
                   f"vneg1_source_{name}": known["draw"] * stage2 - stage1, f"vbb_source_{name}": -stage2}
        lines += [f"{key:<20}=  {value:e} from=  3.0e-06 to=  4.0e-06" for key, value in figures.items() if key != leave_out]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
#  ngspice output
# ------------------------------------------------------------------------------

def test_figures_read_meas_and_echo_lines():
    figures = model.read_figures("vbb_a               =  -1.200000e+00 from=  3.5e-06 to=  5e-06\n"
                                 "c_reservoir = 5.0562E-13\nNo. of Data Rows : 15765\n")
    assert figures == {"vbb_a": -1.2, "c_reservoir": 5.0562e-13}


@pytest.mark.parametrize("line", ["Error: measure  vbb_a  : out of interval", "meas vbb_a failed!",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_figures_fail_on_an_error_line(line):
    with pytest.raises(model.ModelError):
        model.read_figures(f"vbb_a = -1.2\n{line}\n")


# ------------------------------------------------------------------------------
#  Pump core fit
# ------------------------------------------------------------------------------

def test_core_fit_returns_the_known_stages():
    fitted = model.fit_core(model.read_figures(core_log()), VDD)
    assert fitted["stage1_gain"] * -VDD == pytest.approx(KNOWN["voc1"], rel=1e-6)
    assert fitted["stage1_rout"] == pytest.approx(KNOWN["rout1"], rel=1e-6)
    assert fitted["stage2_follow"] == pytest.approx(KNOWN["follow"], rel=1e-6)
    assert fitted["stage2_gain"] * -VDD == pytest.approx(KNOWN["drop2"], rel=1e-6)
    assert fitted["stage2_rout"] == pytest.approx(KNOWN["rout2"], rel=1e-6)
    assert fitted["stage2_draw"] == pytest.approx(KNOWN["draw"], rel=1e-6)
    assert fitted["switch_charge"] == pytest.approx(KNOWN["q_switch"], rel=1e-6)
    assert fitted["charge_gain"] == pytest.approx(KNOWN["q_gain"], rel=1e-6)
    assert fitted["idle_current"] == pytest.approx(KNOWN["idle"], rel=1e-6)
    assert fitted["stage2_residual"] < 1e-9


def test_core_fit_takes_the_source_current_signs():
    # a VBB source that delivers instead of absorbing flips stage 2
    text = core_log().replace("vbb_source_a        =  -", "vbb_source_a        =  +")
    with pytest.raises(model.ModelError, match="negative"):
        model.fit_core(model.read_figures(text), VDD)


def test_core_fit_needs_every_segment():
    with pytest.raises(model.ModelError, match="vbb_source_c"):
        model.fit_core(model.read_figures(core_log(leave_out="vbb_source_c")), VDD)


def test_core_fit_needs_two_levels_of_each():
    flat = {name: (-0.72, vbb) for name, (_, vbb) in LEVELS.items()}
    with pytest.raises(model.ModelError, match="separate"):
        model.fit_core(model.read_figures(core_log(levels=flat)), VDD)


# ------------------------------------------------------------------------------
#  Node capacitance
# ------------------------------------------------------------------------------

def test_node_capacitance_adds_mims_by_area_and_wires():
    netlist = (CASES / "model_core_netlist.spice").read_text()
    reservoir = 0.5e-12
    vneg1 = model.node_capacitance(netlist, "pump_core", "vneg1", reservoir)
    assert vneg1 == pytest.approx(0.5e-12 + 0.25e-12 + 100e-15 + 0.5e-12, rel=1e-9)
    assert model.node_capacitance(netlist, "pump_core", "vbb", reservoir) == pytest.approx(0.5e-12 + 2.5e-15, rel=1e-9)


def test_node_capacitance_needs_the_cell():
    with pytest.raises(model.ModelError, match="no subcircuit"):
        model.node_capacitance((CASES / "model_core_netlist.spice").read_text(), "nokit_core", "vneg1", 0.5e-12)


# ------------------------------------------------------------------------------
#  Comparator fit
# ------------------------------------------------------------------------------

def comparator_table(offset, coarse_vbb, fine=(-1.476, -1.524), coarse=(-1.33, -1.43), vdd=1.2):
    """Strobes each microsecond over a falling set-point sweep and a falling
    coarse sweep, decided by an ideal comparator."""
    step = 1e-9
    time = np.arange(0, 69e-6, step)
    vref = np.full_like(time, 0.75)
    vbb = np.where(time < 36e-6, np.interp(time, [0, 3e-6, 35e-6], [fine[0], fine[0], fine[1]]),
                   np.interp(time, [36e-6, 69e-6], [coarse[0], coarse[1]]))
    phase = np.mod(time, 1e-6)
    strobe = np.where((time >= 1e-6) & (phase < 100e-9), vdd, 0.0)
    coarse_on = np.where((time >= 36.9e-6) & ((phase >= 0.9e-6) | (phase < 100e-9)), vdd, 0.0)
    below = np.zeros_like(time)
    shift = (2 * 0.75 + coarse_vbb) / 3 - offset
    for start in np.arange(1e-6, 69e-6, 1e-6):
        index = int(round(start / step))
        tap = (2 * vref[index] + vbb[index]) / 3
        decided = tap < offset + (shift if coarse_on[index + 50] > 0 else 0.0)
        below[index + 10:index + 1000] = vdd if decided else 0.0
    return {"time": time, "vref": vref, "vbb": vbb, "strobe": strobe, "coarse": coarse_on, "below": below}


COMPARATOR_FIGURES = {"comparator_supply": -130e-9, "divider_source": -100e-9, "divider_top": 0.75,
                      "divider_bottom": -1.5}


@pytest.mark.parametrize("offset", [1.3e-3, -2.2e-3])
def test_comparator_fit_finds_offset_and_coarse_threshold(offset):
    fitted = model.fit_comparator(comparator_table(offset, -1.38), COMPARATOR_FIGURES)
    assert fitted["offset"] == pytest.approx(offset, abs=0.3e-3)
    assert fitted["coarse_threshold"] == pytest.approx(-1.38, abs=2e-3)
    assert fitted["coarse_shift"] == pytest.approx((2 * 0.75 - 1.38) / 3 - offset, abs=1e-3)
    assert fitted["divider_resistance"] == pytest.approx(22.5e6, rel=1e-9)
    assert fitted["comparator_current"] == pytest.approx(130e-9, rel=1e-9)


def test_comparator_fit_fails_when_the_trip_is_outside_the_sweep():
    with pytest.raises(model.ModelError, match="outside"):
        model.fit_comparator(comparator_table(12e-3, -1.38), COMPARATOR_FIGURES)


def test_comparator_fit_fails_on_a_decision_that_reads_0_again():
    decisions = [(0.002, 0, False, False), (0.001, 0, False, True), (0.0, 0, False, False), (-0.001, 0, False, True)]
    with pytest.raises(model.ModelError, match="again"):
        model.falling_trip(decisions, 0)


def test_comparator_fit_needs_the_divider_figures():
    figures = dict(COMPARATOR_FIGURES)
    del figures["divider_source"]
    with pytest.raises(model.ModelError, match="divider_source"):
        model.fit_comparator(comparator_table(0.0, -1.38), figures)


# ------------------------------------------------------------------------------
#  Figures and command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model_time, transistor_time, error", [(7.3, 7.18, 1.6713), (7.18, 7.3, 1.6438)])
def test_pumpdown_error_is_relative_to_the_transistors(model_time, transistor_time, error):
    assert model.pumpdown_error(model_time, transistor_time) == pytest.approx(error, abs=1e-3)


def test_pumpdown_error_needs_a_transistor_time():
    with pytest.raises(model.ModelError):
        model.pumpdown_error(7.3, 0.0)


def test_bench_fails_without_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert model.main(["bench"]) == 1
    assert " = " not in capsys.readouterr().out
