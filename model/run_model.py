#!/usr/bin/env python3
"""Batrel receiver runs on the real-number model."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["logic/batrel_logic.sv", "model/batrel_source.sv", "model/batrel_model.sv", "benches/model/tb_model.sv"]
EDGES = 16
PERIOD_NS = 62.5
OFFSETS_DEG = (0.0, 22.5, 45.0)
QUARTERS = (0.0, 0.25, 0.5, 0.75)
BETWEEN_OFFSETS_DEG = (0.0, 22.5, 45.0, 67.5)
LEVELS_MV = (30.0, 100.0)
SWEEP_DB = (16, 18, 20, 22, 24, 26, 28, 30)
CLOCK_START_NS = 13.0  # 50% point of the first clk16 edge, which starts at 12.5 ns with a 1 ns rise


class ModelError(Exception):
    pass


def read_parameters(path):
    """The plusargs that the block simulations wrote, one +name=value a line, # lines skipped."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"no parameter file {path}")
    arguments = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"\+(\w+)=([-+0-9.eE]+)", line.strip())
        if not match:
            raise ModelError(f"{path}:{number}: not a +name=number line: {line!r}")
        float(match[2])
        arguments.append(line.strip())
    if not arguments:
        raise ModelError(f"{path} holds no parameters")
    return arguments


SUMMARY_FIGURES = ("lock_symbols", "counted", "errors", "correct", "window_low", "window_high")


def parse_summary(text, required=SUMMARY_FIGURES):
    """The numbers of the testbench's summary line, by name, each required one present."""
    lines = [line for line in text.splitlines() if line.startswith("summary:")]
    if len(lines) != 1:
        raise ModelError(f"expected one summary line, found {len(lines)}")
    words = lines[0].split()[1:]
    if len(words) % 2 or not words:
        raise ModelError(f"garbled summary line: {lines[0]!r}")
    values = {}
    for name, value in zip(words[::2], words[1::2]):
        try:
            values[name] = float(value)
        except ValueError:
            raise ModelError(f"garbled value {value!r} for {name} in the summary line") from None
    for name in required:
        if name not in values:
            raise ModelError(f"the summary line has no {name}")
    return values


def lock_time(case, symbols):
    """Lock time in symbol periods, the whole run where lock never rose."""
    return symbols if case["lock_symbols"] < 0 else case["lock_symbols"]


def worst_lock(cases):
    """The case with the longest lock time."""
    if not cases:
        raise ModelError("no cases ran")
    return max(cases, key=lambda case: lock_time(case, case["symbols"]))


def fewest_correct(cases):
    """The case with the fewest correct bits."""
    if not cases:
        raise ModelError("no cases ran")
    return min(cases, key=lambda case: case["correct"])


def bit_errors(case):
    """Wrong or lost bits after lock, and each bit never read."""
    if "errors" not in case or "counted" not in case:
        raise ModelError("a case has no errors or counted figure")
    if case["counted"] > case["bits"]:
        raise ModelError(f"a case counted {case['counted']:g} of {case['bits']:g} bits")
    return case["errors"] + case["bits"] - case["counted"]


def total_bit_errors(cases):
    if not cases:
        raise ModelError("no cases ran")
    return sum(bit_errors(case) for case in cases)


def compile_model(folder, sources=SOURCES, name="tb_model"):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / name
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or not binary.is_file():
        raise ModelError(f"iverilog failed: {done.stderr.strip() or done.stdout.strip()}")
    return binary


def run_case(binary, parameters, settings, log):
    command = ["vvp", "-n", str(binary)] + parameters + [f"+{name}={value}" for name, value in settings.items()]
    done = subprocess.run(command, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise ModelError(f"vvp failed ({done.returncode}), see {log}")
    case = parse_summary(done.stdout)
    case["symbols"] = settings["symbols"]
    case["bits"] = settings["bits"]
    return case


def edge_cases(base, extra):
    """Every edge position within a clock period grid and every carrier offset."""
    for offset in OFFSETS_DEG:
        for edge in range(EDGES):
            yield dict(base, edge_ns=edge * PERIOD_NS, carrier_offset_deg=offset, seed=edge + 1, **extra)


def between_edge_cases(base, extra):
    """Every grid edge and a quarter, half and three quarters of a sample later, at every carrier offset and level."""
    for level in LEVELS_MV:
        for offset in BETWEEN_OFFSETS_DEG:
            for edge in range(EDGES):
                for quarter in QUARTERS:
                    yield dict(base, edge_ns=(edge + quarter) * PERIOD_NS, carrier_offset_deg=offset,
                               data_mv=level, seed=edge + 1, **extra)


def place(settings, level=False):
    text = f"edge {settings['edge_ns']:g} ns, carrier {settings['carrier_offset_deg']:g} deg"
    return text + f", {settings['data_mv']:g} mV" if level else text


def run_cases(binary, parameters, cases, folder, label, level=False):
    results = []
    for index, settings in enumerate(cases):
        case = run_case(binary, parameters, settings, folder / f"{label}_{index}.log")
        case["settings"] = settings
        results.append(case)
        print(f"model: {label} {place(settings, level)}: "
              f"lock {case['lock_symbols']:g} symbols, {case['correct']:g} of {case['counted']:g} bits correct, "
              f"window {case['window_low']:g} to {case['window_high']:g} samples", flush=True)
    return results


def report_cases(results, label):
    slowest = worst_lock(results)
    poorest = fewest_correct(results)
    print(f"model: {label} slowest lock at edge {slowest['settings']['edge_ns']:g} ns, carrier {slowest['settings']['carrier_offset_deg']:g} deg")
    print(f"model: {label} fewest correct bits at edge {poorest['settings']['edge_ns']:g} ns, carrier {poorest['settings']['carrier_offset_deg']:g} deg")
    return lock_time(slowest, slowest["symbols"]), poorest["correct"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["lock", "noise", "interferer", "sweep"])
    parser.add_argument("parameters")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    parser.add_argument("--data-mv", type=float, default=30.0)
    arguments = parser.parse_args()

    folder = pathlib.Path(arguments.out)
    parameters = read_parameters(arguments.parameters) + [f"+clock_start_ns={CLOCK_START_NS}"]
    binary = compile_model(folder / "model")
    base = {"data_mv": arguments.data_mv, "preamble": 24, "data": "prbs", "bits": 1000, "symbols": 1060}

    if arguments.mode == "lock":
        print("model: alternating preamble then PRBS data, interferer at +12 dB, from every edge position", flush=True)
        results = run_cases(binary, parameters, list(edge_cases(base, {"interferer_db": 12})), folder, "lock")
        lock, correct = report_cases(results, "lock")
        print(f"lock_symbols = {lock:.3f}")
        print(f"correct_bits = {correct:.0f}")

        # run short cases between the grid edges
        print("model: the same between the grid edges, carrier up to 67.5 deg, 30 and 100 mV, 100 bits a run", flush=True)
        short = dict(base, bits=100, symbols=160)
        results = run_cases(binary, parameters, list(between_edge_cases(short, {"interferer_db": 12})), folder,
                            "edges", level=True)
        slowest = worst_lock(results)
        wrong = [f"{place(case['settings'], True)}: {bit_errors(case):g}" for case in results if bit_errors(case)]
        print(f"model: edges slowest lock at {place(slowest['settings'], True)}")
        print(f"model: edges runs with bit errors: {'; '.join(wrong) or 'none'}")
        print(f"edges_lock_symbols = {lock_time(slowest, slowest['symbols']):.3f}")
        print(f"edges_bit_errors = {total_bit_errors(results):.0f}")
    elif arguments.mode == "interferer":
        print("model: interferer at +18 dB, from every edge position", flush=True)
        results = run_cases(binary, parameters, list(edge_cases(base, {"interferer_db": 18})), folder, "interferer")
        lock, correct = report_cases(results, "interferer")
        print(f"lock_symbols = {lock:.3f}")
        print(f"correct_bits = {correct:.0f}")
    elif arguments.mode == "sweep":
        print("model: bit error rate against Eb/N0 at the pins, 100,000 bits a point, interferer at +12 dB", flush=True)
        for ebn0 in SWEEP_DB:
            settings = dict(base, bits=100000, symbols=100060, ebn0_db=ebn0, interferer_db=12,
                            edge_ns=0.0, carrier_offset_deg=0.0, seed=1)
            result = run_cases(binary, parameters, [settings], folder, f"sweep{ebn0}")[0]
            print(f"sweep: ebn0_db {ebn0} bits {result['counted']:.0f} errors {result['errors']:.0f} "
                  f"lock_symbols {result['lock_symbols']:.3f}", flush=True)
    else:
        print("model: 100,000 bits at 16 dB Eb/N0 at the pins, interferer at +12 dB", flush=True)
        settings = dict(base, bits=100000, symbols=100060, ebn0_db=16, interferer_db=12,
                        edge_ns=0.0, carrier_offset_deg=0.0, seed=1)
        results = run_cases(binary, parameters, [settings], folder, "noise")
        print(f"correct_bits = {results[0]['correct']:.0f}")
        print(f"bit_errors = {results[0]['errors']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
