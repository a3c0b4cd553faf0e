# ============================================================================
# test_sequencer.py
# Tests of the sequencer bench's log reading
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sequencer  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "sequencer"
BENCH_NAMES = ("failures", "checks")
RESET_NAMES = ("unknown_outputs", "reset_checks")


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

# The testbench log is the start and the end of seed 1 with the planted EQ fault.
def test_known_bench_log():
    log = (CASES / "haboc_seq_tb.log").read_text()
    assert sequencer.parse(log, BENCH_NAMES) == {"failures": 17553, "checks": 1356641}


def test_known_reset_log():
    log = (CASES / "haboc_seq_reset_tb.log").read_text()
    assert sequencer.parse(log, RESET_NAMES) == {"unknown_outputs": 0, "reset_checks": 43272}


def test_mismatch_lines_are_not_figures():
    log = "mismatch at 10 ps: failures = 7, model 0\nfailures = 2\nchecks = 30\n"
    assert sequencer.parse(log, BENCH_NAMES) == {"failures": 2, "checks": 30}


@pytest.mark.parametrize("log", [
    "failures = 1x\nchecks = 5\n",              # not a number
    "failures = -1\nchecks = 5\n",              # negative
    "failures = 2.5\nchecks = 5\n",             # not a count
    "failures = \nchecks = 5\n",                # no value
    "failures = 0\nfailures = 0\nchecks = 5\n", # printed twice
])
def test_garbled_log_fails(log):
    with pytest.raises(sequencer.SequencerError):
        sequencer.parse(log, BENCH_NAMES)


@pytest.mark.parametrize("log", [
    "",
    "checks = 5\n",
    "failures = 0\n",
    "failures 0\nchecks = 5\n",
])
def test_missing_figure_fails(log):
    with pytest.raises(sequencer.SequencerError):
        sequencer.parse(log, BENCH_NAMES)


# ----------------------------------------------------------------------------
# Sums over seeds
# ----------------------------------------------------------------------------

def test_runs_add_up_in_both_orders():
    first = {"failures": 3, "checks": 10}
    second = {"failures": 0, "checks": 7}
    want = {"failures": 3, "checks": 17}
    assert sequencer.total([first, second], BENCH_NAMES, "checks") == want
    assert sequencer.total([second, first], BENCH_NAMES, "checks") == want


@pytest.mark.parametrize("runs", [
    [],
    [{"failures": 0, "checks": 0}],
    [{"failures": 0, "checks": 9}, {"failures": 0, "checks": 0}],
])
def test_run_without_checks_fails(runs):
    with pytest.raises(sequencer.SequencerError):
        sequencer.total(runs, BENCH_NAMES, "checks")


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def bench(tmp_path, text, runs=("",)):
    source = tmp_path / "probe_tb.sv"
    source.write_text(text)
    return ("probe_tb", [source], list(runs), BENCH_NAMES)


def test_runs_are_read_and_added(tmp_path):
    text = """module probe_tb;
    int seed;
    initial begin
        void'($value$plusargs("seed=%d", seed));
        $display("failures = %0d", seed);
        $display("checks = %0d", 10 * seed);
        $finish;
    end
endmodule
"""
    compiler, simulator = sequencer.tools()
    figures = sequencer.run_bench(bench(tmp_path, text, ["+seed=1", "+seed=4"]), compiler, simulator, tmp_path)
    assert figures == {"failures": 5, "checks": 50}


@pytest.mark.parametrize("text", [
    "module probe_tb; initial begin $display(\"checks = 1\") end endmodule\n",        # syntax
    "module probe_tb; wire a; assign b = a; initial $display(\"checks = 1\"); endmodule\n",  # warning
    "module probe_tb; initial $fatal(1, \"stop\"); endmodule\n",                     # run fails
    "module probe_tb; initial $display(\"checks = 1\"); endmodule\n",                # no failures line
])
def test_broken_bench_fails(tmp_path, text):
    compiler, simulator = sequencer.tools()
    with pytest.raises(sequencer.SequencerError):
        sequencer.run_bench(bench(tmp_path, text), compiler, simulator, tmp_path)


def test_missing_source_fails(tmp_path):
    compiler, simulator = sequencer.tools()
    missing = ("probe_tb", [tmp_path / "absent.sv"], [""], BENCH_NAMES)
    with pytest.raises(sequencer.SequencerError):
        sequencer.run_bench(missing, compiler, simulator, tmp_path)


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setattr(sequencer.shutil, "which", lambda name: None)
    with pytest.raises(sequencer.SequencerError):
        sequencer.tools()
