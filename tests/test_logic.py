import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lenif import model, sweep

spec = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

# schedule() on rates of 0.5 pC packets, so the clocks and windows have known answers
IDEAL = [2e3, 20e3, 200e3, 2e6, 2.6e6]
CASES = logic.schedule(IDEAL)
PLANNED = sum(len(case.periods_ps) for case in CASES)


def counter_output(checks=1200, failures=0, windows=PLANNED, rising=5, falling=4, equal=2, lines=()):
    return "\n".join([
        "case 1: clock 10000000 ps, window 5000, windows 6, failures 0",
        *lines,
        f"lenif_counter_tb: checks = {checks}, failures = {failures}, windows = {windows}, "
        f"rising = {rising}, falling = {falling}, equal = {equal}",
    ]) + "\n"


def reset_output(checks=551, failures=0, decisions=44, lines=()):
    return "\n".join([*lines, f"lenif_counter_reset_tb: checks = {checks}, failures = {failures}, "
                              f"decisions = {decisions}"]) + "\n"


def test_rates_come_from_the_model_at_tt():
    parameters = sweep.read_parameters(logic.MODEL, "tt")
    rates = logic.stimulus_rates()
    assert rates == pytest.approx([float(model.rate(current, parameters)) for current in logic.CURRENTS])

    # within a few percent of 0.5 pC a packet, and the last at the busy-time limit
    for current, rate in zip(logic.CURRENTS[:4], rates):
        assert rate == pytest.approx(current / 0.5e-12, rel=0.06)
    assert rates[-1] == pytest.approx(1 / parameters.busy_time)


def test_rates_without_the_model_table_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "MODEL", tmp_path / "model_parameters.csv")
    with pytest.raises(logic.BenchError, match="make model"):
        logic.stimulus_rates()


def test_schedule_clocks_and_windows():
    by_rate = {round(1e12 / case.periods_ps[0]): case for case in CASES[:5]}
    assert [by_rate[rate].clock_ps for rate in (2000, 20000, 200000, 2000000, 2600000)] == \
        [10_000_000, 10_000_000, 100_000, 100_000, 100_000]
    assert [by_rate[rate].window for rate in (2000, 20000, 200000, 2000000, 2600000)] == \
        [5000, 500, 5000, 500, 500]

    # +4% then -4% from the +4% level
    periods = by_rate[2000000].periods_ps
    assert periods[1] / periods[2] == pytest.approx(1.04)
    assert periods[2] / periods[3] == pytest.approx(0.96)
    assert {case.window for case in CASES} >= {3, 500, 5000, 65535}


def test_equal_case_divides_its_window():
    equal = [case for case in CASES if case.jitter == 0]
    assert len(equal) == 1
    span = equal[0].clock_ps * equal[0].window
    assert span / equal[0].periods_ps[0] == 100
    assert logic.equal_period(1.93e6, 100_000, 500) == pytest.approx(span / 100)


def test_stimulus_text():
    text = logic.stimulus_text([logic.Case(100_000, 500, 0.05, (500000.0, 480769.25))])
    assert text == "begin_case(100000, 500, 0.05);\nadd_window(500000.000000);\nadd_window(480769.250000);\nrun_case();\n"
    with pytest.raises(logic.BenchError):
        logic.stimulus_text([logic.Case(100_000, 70000, 0.05, (500000.0,))])
    with pytest.raises(logic.BenchError):
        logic.schedule([2e3, 2e4])


def test_counter_known_answer():
    result = logic.parse_counter(counter_output(checks=1200, failures=2, rising=5, falling=4, equal=2, lines=[
        "FAIL case 2: window 4 counted 102, reference 101 at 325150004000 ps",
        "FAIL case 4: window 5 rise is 1 after 100 then 100 at 333491508000 ps",
    ]), CASES)
    assert (result.checks, result.failures, result.windows) == (1200, 2, PLANNED)
    assert (result.rising, result.falling, result.equal) == (5, 4, 2)
    assert len(result.messages) == 2


def test_reset_known_answer():
    result = logic.parse_reset(reset_output(checks=551, failures=0, decisions=44))
    assert (result.checks, result.failures, result.decisions) == (551, 0, 44)


@pytest.mark.parametrize("text", [
    "",
    "case 1: clock 10000000 ps, window 5000, windows 6, failures 0\n",
    counter_output().replace("checks = 1200", "checks = 12x0"),
    counter_output().replace("failures = 0,", "failures 0,"),
    counter_output() + counter_output(),
    counter_output() + "VCD info: dumpfile waves.vcd opened\n",
    counter_output(failures=3),
    counter_output(failures=0, lines=["FAIL case 1: valid is 0 where 1 is due at 5 ps"]),
    counter_output(windows=PLANNED - 1),
    counter_output(equal=0),
    counter_output(checks=0),
])
def test_counter_bad_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_counter(text, CASES)


@pytest.mark.parametrize("text", [
    "",
    reset_output().replace("decisions = 44", "decisions = "),
    reset_output(checks=0),
    reset_output(failures=1),
    "lenif_counter_tb: checks = 1, failures = 0, windows = 1, rising = 1, falling = 1, equal = 1\n",
])
def test_reset_bad_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def fake_run(outputs):
    def run(command, **options):
        name = Path(command[0]).name
        stdout, code = outputs[name]
        return subprocess.CompletedProcess(command, code, stdout, "")
    return run


@pytest.mark.parametrize("outputs", [
    {"iverilog": ("", 0), "vvp": ("garbled\n", 0)},
    {"iverilog": ("", 1), "vvp": (counter_output(), 0)},
    {"iverilog": ("bench.sv:3: warning: implicit definition\n", 0), "vvp": (counter_output(), 0)},
    {"iverilog": ("", 0), "vvp": (counter_output(), 134)},
])
def test_main_prints_no_figure_on_failure(outputs, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic.subprocess, "run", fake_run(outputs))
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert "failures =" not in captured.out + captured.err
    assert captured.err.startswith("logic: ")


def test_timeout_fails(monkeypatch, tmp_path):
    def hang(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"])
    monkeypatch.setattr(logic.subprocess, "run", hang)
    with pytest.raises(logic.BenchError, match="no end"):
        logic.run(["vvp", "-n", "bench.vvp"], tmp_path, "lenif_counter_tb")


def test_main_reports_failures(monkeypatch, tmp_path, capsys):
    fail_line = "FAIL case 1: window 3 counted 12, reference 11 at 5 ps"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    counter = logic.parse_counter(counter_output(checks=900, failures=1, lines=[fail_line]), CASES)
    reset = logic.parse_reset(reset_output(checks=551, failures=2, lines=[
        "FAIL: an output is not 0 during reset at 450001 ps", "FAIL: count xxxx, rise 0, valid 0 at 500001 ps"]))
    monkeypatch.setattr(logic, "simulate", lambda folder, cases: (counter, reset))
    assert logic.main() == 0
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    assert figures["failures"] == "3"
    assert figures["checks"] == "1451"
    assert figures["windows"] == str(PLANNED)
    assert fail_line in captured.err
