#!/usr/bin/env python3
import os
import re
import signal
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lenif import model, sweep
from lenif.measure import MeasureError

RTL = ROOT / "rtl/lenif_counter.sv"
COUNTER_BENCH = ROOT / "benches/lenif_counter_tb.sv"
RESET_BENCH = ROOT / "benches/lenif_counter_reset_tb.sv"
STIMULUS = "stimulus.svh"

# the model at tt, from its committed table; 2 uA lies past the busy-time limit
MODEL = ROOT / "doc/model_parameters.csv"
CURRENTS = (1e-9, 10e-9, 100e-9, 1e-6, 2e-6)
FULL_SCALE = 1e-6

# the slowest clock with at least this many periods in a mean pulse interval, else the fastest
CLOCKS = (100e3, 10e6)
PERIODS_PER_PULSE = 4

# windows of about 100 counts, as the decision bench uses
WINDOWS = (500, 5000)
TARGET_COUNT = 50
JITTER = 0.05

# mean rate of each window over the case's rate; the first decision has no previous window
STEPS = (1.0, 1.0, 1.04, 1.04 * 0.96, 1.04 * 0.96 * 1.01, 1.04 * 0.96 * 1.01 * 0.99)

MAX_WINDOWS = 16
TIMEOUT = 120

COUNTER_SUMMARY = re.compile(
    r"lenif_counter_tb: checks = (\d+), failures = (\d+), windows = (\d+), "
    r"rising = (\d+), falling = (\d+), equal = (\d+)")
RESET_SUMMARY = re.compile(r"lenif_counter_reset_tb: checks = (\d+), failures = (\d+), decisions = (\d+)")
CASE_LINE = re.compile(r"case \d+: clock \d+ ps, window \d+, windows \d+, failures \d+")
FAIL_LINE = re.compile(r"FAIL\b.*")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    clock_ps: int
    window: int
    jitter: float
    periods_ps: tuple


@dataclass(frozen=True)
class CounterResult:
    checks: int
    failures: int
    windows: int
    rising: int
    falling: int
    equal: int
    messages: tuple


@dataclass(frozen=True)
class ResetResult:
    checks: int
    failures: int
    decisions: int
    messages: tuple


def stimulus_rates():
    """Pulse rates in Hz, one case each."""
    try:
        parameters = sweep.read_parameters(MODEL, "tt")
    except MeasureError as error:
        raise BenchError(str(error))
    return [float(model.rate(current, parameters)) for current in CURRENTS]


def clock_for(rate):
    for clock in CLOCKS:
        if clock >= PERIODS_PER_PULSE * rate:
            return clock
    return CLOCKS[-1]


def window_for(rate, clock):
    for window in WINDOWS:
        if rate * window / clock >= TARGET_COUNT:
            return window
    return WINDOWS[-1]


def equal_period(rate, clock_ps, window):
    """A period that divides the window exactly, so that every window counts the same."""
    span = clock_ps * window
    target = max(1, round(rate * span * 1e-12))
    counts = sorted(range(1, 2 * target + 1), key=lambda count: (abs(count - target), count))
    for count in counts:
        if span % count == 0:
            return span / count
    raise BenchError(f"no pulse period divides a window of {span} ps")


def schedule(rates):
    """Every rate with its steps, an equal-count case, a short and a full-width window."""
    if len(rates) != len(CURRENTS):
        raise BenchError(f"{len(rates)} stimulus rates for {len(CURRENTS)} currents")
    cases = []
    for rate in rates:
        if not rate > 0:
            raise BenchError(f"stimulus rate {rate!r} is not positive")
        clock = clock_for(rate)
        clock_ps = round(1e12 / clock)
        window = window_for(rate, clock)
        cases.append(Case(clock_ps, window, JITTER, tuple(1e12 / (rate * step) for step in STEPS)))

    fastest = max(rates)
    full_scale = rates[CURRENTS.index(FULL_SCALE)]
    clock_ps = round(1e12 / clock_for(full_scale))
    cases.append(Case(clock_ps, 500, 0.0, (equal_period(full_scale, clock_ps, 500),) * 4))
    cases.append(Case(clock_ps, 3, JITTER, (1e12 / full_scale,) * 12))
    cases.append(Case(clock_ps, 65535, JITTER, (1e12 / fastest, 1e12 / (fastest * 0.99), 1e12 / fastest)))
    return cases


def stimulus_text(cases):
    lines = []
    for case in cases:
        if not 1 <= len(case.periods_ps) <= MAX_WINDOWS:
            raise BenchError(f"a case has {len(case.periods_ps)} windows, not 1 to {MAX_WINDOWS}")
        if not 1 <= case.window <= 0xFFFF:
            raise BenchError(f"window {case.window} does not fit 16 bits")
        lines.append(f"begin_case({case.clock_ps}, {case.window}, {case.jitter!r});")
        lines += [f"add_window({period:.6f});" for period in case.periods_ps]
        lines.append("run_case();")
    return "\n".join(lines) + "\n"


def strict_lines(text, summary, name):
    """The summary's numbers and the failure lines; any other line fails."""
    found, messages = [], []
    for line in text.splitlines():
        line = line.strip()
        if not line or CASE_LINE.fullmatch(line):
            continue
        if FAIL_LINE.fullmatch(line):
            messages.append(line)
            continue
        match = summary.fullmatch(line)
        if not match:
            raise BenchError(f"{name}: unexpected line {line[:160]!r}")
        found.append(tuple(int(value) for value in match.groups()))
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} summary lines, not one")
    numbers = found[0]
    checks, failures = numbers[0], numbers[1]
    if checks == 0:
        raise BenchError(f"{name}: no check ran")
    if bool(failures) != bool(messages) or len(messages) > failures:
        raise BenchError(f"{name}: {failures} failures in the summary against {len(messages)} failure lines")
    return numbers, tuple(messages)


def parse_counter(text, cases):
    numbers, messages = strict_lines(text, COUNTER_SUMMARY, "lenif_counter_tb")
    checks, failures, windows, rising, falling, equal = numbers
    planned = sum(len(case.periods_ps) for case in cases)
    if windows != planned:
        raise BenchError(f"lenif_counter_tb: {windows} windows checked of {planned} planned")
    if min(rising, falling, equal) == 0:
        raise BenchError(
            f"lenif_counter_tb: the reference saw {rising} rising, {falling} falling and {equal} equal windows; "
            "the stimulus must give each")
    return CounterResult(checks, failures, windows, rising, falling, equal, messages)


def parse_reset(text):
    numbers, messages = strict_lines(text, RESET_SUMMARY, "lenif_counter_reset_tb")
    return ResetResult(*numbers, messages)


def run(command, folder, name):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, errors="replace",
                              stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError(f"{name}: {error}")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: no end after {TIMEOUT} s")
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        first = (done.stderr or done.stdout).strip().splitlines()[:1]
        raise BenchError(f"{name} exited with {done.returncode} ({first[0][:160] if first else 'no output'}); "
                         f"see {folder / (name + '.log')}")
    return done


def compile_bench(folder, bench, name):
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    done = run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(image), str(bench), str(RTL)],
               folder, f"{name}_compile")

    # a warning of -Wall in a self-checking bench can hide a check that never runs
    if (done.stdout + done.stderr).strip():
        raise BenchError(f"iverilog warned on {bench.name}; see {folder / (name + '_compile.log')}")
    return image


def simulate(folder, cases):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / STIMULUS).write_text(stimulus_text(cases))
    counter = compile_bench(folder, COUNTER_BENCH, "lenif_counter_tb")
    reset = compile_bench(folder, RESET_BENCH, "lenif_counter_reset_tb")
    counter_text = run(["vvp", "-n", str(counter)], folder, "lenif_counter_tb").stdout
    reset_text = run(["vvp", "-n", str(reset)], folder, "lenif_counter_reset_tb").stdout
    return parse_counter(counter_text, cases), parse_reset(reset_text)


def report(counter, reset, stream):
    print(f"failures = {counter.failures + reset.failures}", file=stream)
    print(f"checks = {counter.checks + reset.checks}", file=stream)
    print(f"windows = {counter.windows}", file=stream)
    print(f"counter_failures = {counter.failures}", file=stream)
    print(f"reset_failures = {reset.failures}", file=stream)
    print(f"rising_windows = {counter.rising}", file=stream)
    print(f"falling_windows = {counter.falling}", file=stream)
    print(f"equal_windows = {counter.equal}", file=stream)
    print(f"reset_checks = {reset.checks}", file=stream)


def stop_on_signal(number, frame):
    raise SystemExit(128 + number)


def main():
    signal.signal(signal.SIGTERM, stop_on_signal)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic").resolve()
    try:
        counter, reset = simulate(folder, schedule(stimulus_rates()))
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for message in counter.messages + reset.messages:
        print(f"logic: {message}", file=sys.stderr)
    report(counter, reset, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
