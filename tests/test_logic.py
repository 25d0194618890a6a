# ------------------------------------------------------------------------------
#  test_logic.py   figures of the Icarus benches of burst_ctrl
# ------------------------------------------------------------------------------

import os
import pathlib
import stat
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import logic  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

MAIN = """logic: 1773 decisions, 1773 burst windows checked
FAIL 12.300 us: vbb_ok 1, expected 0 by the band rule
failures = 3
"""

RESET = """logic reset: pump-down at 5.387 us, VBB -0.902 V
reset_unknowns = 2
failures = 1
"""


# ------------------------------------------------------------------------------
#  Figure lines
# ------------------------------------------------------------------------------

def test_counts_read_from_their_lines():
    assert logic.figures(MAIN, ["failures"], "main") == {"failures": 3}
    assert logic.figures(RESET, ["reset_unknowns", "failures"], "reset") == {"reset_unknowns": 2, "failures": 1}


def test_failures_add_up_in_either_order():
    main = logic.figures(MAIN, ["failures"], "main")
    reset = logic.figures(RESET, ["reset_unknowns", "failures"], "reset")
    assert logic.totals([main, reset]) == {"failures": 4, "reset_unknowns": 2}
    assert logic.totals([reset, main]) == {"failures": 4, "reset_unknowns": 2}


@pytest.mark.parametrize("text", [
    "logic: 10 decisions\n",
    "failures =\n",
    "failures = three\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(logic.LogicError):
        logic.figures(text, ["failures"], "main")


def test_reset_unknowns_missing_fails():
    with pytest.raises(logic.LogicError):
        logic.figures("failures = 0\n", ["reset_unknowns", "failures"], "reset")
    with pytest.raises(logic.LogicError):
        logic.totals([{"failures": 0}])


# ------------------------------------------------------------------------------
#  Whole command, with stand-in simulators
# ------------------------------------------------------------------------------

def tool(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


def run_with(tmp_path, monkeypatch, capsys, iverilog, vvp, model=True):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    tool(bin_folder, "iverilog", iverilog)
    tool(bin_folder, "vvp", vvp)
    model_file = tmp_path / "analog_top_model.sv"
    model_file.write_text("module analog_top_model; endmodule\n")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.chdir(ROOT)
    arguments = ["--out", str(tmp_path / "run")]
    if model:
        arguments += ["--model", str(model_file)]
    else:
        monkeypatch.chdir(tmp_path)
    status = logic.main(arguments)
    return status, capsys.readouterr().out


# The stand-in vvp prints the main bench's lines or the reset test's, by the
# name of the program it is given.
VVP = """case "$2" in
  *reset*) printf 'reset_unknowns = 2\\nfailures = 1\\n' ;;
  *) printf 'logic: checked\\nfailures = 3\\n' ;;
esac
"""


def test_figures_of_both_benches(tmp_path, monkeypatch, capsys):
    status, out = run_with(tmp_path, monkeypatch, capsys, "exit 0\n", VVP)
    assert status == 0
    assert out.splitlines()[-2:] == ["failures = 4", "reset_unknowns = 2"]
    assert "logic: checked" in out


def test_compile_failure_gives_no_figures(tmp_path, monkeypatch, capsys):
    status, out = run_with(tmp_path, monkeypatch, capsys, "echo syntax error >&2; exit 2\n", VVP)
    assert status != 0
    assert "failures =" not in out and "reset_unknowns =" not in out


def test_simulation_failure_gives_no_figures(tmp_path, monkeypatch, capsys):
    status, out = run_with(tmp_path, monkeypatch, capsys, "exit 0\n", "echo 'failures = 0'; exit 1\n")
    assert status != 0
    assert "failures =" not in out


def test_missing_figure_line_gives_no_figures(tmp_path, monkeypatch, capsys):
    status, out = run_with(tmp_path, monkeypatch, capsys, "exit 0\n", "echo 'logic: cut short'\n")
    assert status != 0
    assert "failures =" not in out


def test_missing_model_fails(tmp_path, monkeypatch, capsys):
    status, out = run_with(tmp_path, monkeypatch, capsys, "exit 0\n", VVP, model=False)
    assert status != 0
    assert "failures =" not in out


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.chdir(ROOT)
    assert logic.main(["--out", str(tmp_path / "run"), "--model", str(ROOT / "rtl/burst_ctrl.sv")]) != 0
    assert "failures =" not in capsys.readouterr().out
