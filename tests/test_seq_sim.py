import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import seq_sim  # noqa: E402

CASES = Path(__file__).parent / "cases" / "seq_sim"


def bench(top, figures, must_be_zero=()):
    return {"top": top, "sources": [str(CASES / f"{top}.sv")], "figures": figures,
            "must_be_zero": list(must_be_zero)}


# reading

def test_read_figures_known_answer():
    text = "FAIL at 5.000 ns: sin is 0011, expected 0001\nfailures = 3\nunknown_outputs = -2.5e-3\n"
    assert seq_sim.read_figures(text, ["failures", "unknown_outputs"]) == {
        "failures": 3.0, "unknown_outputs": -0.0025}


def test_read_figures_ignores_other_names():
    assert seq_sim.read_figures("held = 7\nfailures = 0\n", ["failures"]) == {"failures": 0.0}


def test_missing_figure_fails():
    with pytest.raises(seq_sim.BenchError, match="no figure line for unknown_outputs"):
        seq_sim.read_figures("failures = 0\n", ["failures", "unknown_outputs"])


@pytest.mark.parametrize("line", ["failures = 3 of 7", "failures =", "failures = x",
                                  "failures = 1..2"])
def test_garbled_figure_fails(line):
    with pytest.raises(seq_sim.BenchError, match="garbled"):
        seq_sim.read_figures(line + "\n", ["failures"])


def test_figure_printed_twice_fails():
    with pytest.raises(seq_sim.BenchError, match="twice"):
        seq_sim.read_figures("failures = 0\nfailures = 4\n", ["failures"])


# running in Icarus

def test_run_passes_figures_through(tmp_path, capsys):
    figures = seq_sim.run_bench(bench("figures", ["failures", "unknown_outputs"]), tmp_path)
    assert figures == {"failures": 3.0, "unknown_outputs": 0.0}
    assert "failures = 3" in capsys.readouterr().out
    assert (tmp_path / "figures.log").is_file()


def test_nonzero_gated_figure_fails(tmp_path):
    with pytest.raises(seq_sim.BenchError, match="failures 3"):
        seq_sim.run_bench(bench("figures", ["failures"], must_be_zero=["failures"]), tmp_path)


def test_gated_figure_at_zero_passes(tmp_path):
    gated = bench("figures", ["unknown_outputs"], must_be_zero=["unknown_outputs"])
    figures = seq_sim.run_bench(gated, tmp_path)
    assert figures == {"unknown_outputs": 0.0}


@pytest.mark.parametrize("top, message", [
    ("broken", "iverilog failed"),
    ("fatal", "exit code"),
    ("garbled", "garbled"),
    ("absent", "missing source"),
])
def test_failed_runs_fail(tmp_path, top, message):
    with pytest.raises(seq_sim.BenchError, match=message):
        seq_sim.run_bench(bench(top, ["failures"]), tmp_path)


def test_main_exits_nonzero_without_work_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq_sim.main(["seq_reset"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
