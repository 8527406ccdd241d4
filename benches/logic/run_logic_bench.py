#!/usr/bin/env python3
"""Batrel logic bench: the product logic on the real-number model, every case self-checking."""

import argparse
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "model"))
from run_model import ModelError as BenchError  # noqa: E402
from run_model import compile_model, read_parameters  # noqa: E402
from run_model import parse_summary as parse_model_summary  # noqa: E402

SOURCES = ["logic/batrel_logic.sv", "model/batrel_source.sv", "model/batrel_model.sv", "benches/logic/tb_logic.sv"]
PARAMETERS = "tests/cases/logic_bench.args"
MISSES = "tests/cases/logic_bench.misses"
PERIOD_NS = 62.5
CLOCK_START_NS = 13.0


def parse_summary(text):
    """Checks, failures and unknown outputs from the bench's one summary line."""
    return parse_model_summary(text, required=("checks", "failures", "unknown_outputs"))


def read_misses(path, names):
    """Listed misses as case name and reason, every name one of the bench's cases."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no list of misses {path}")
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        if name not in names:
            raise BenchError(f"{path}:{number}: {name!r} is not a case of the bench")
        if not reason.strip():
            raise BenchError(f"{path}:{number}: {name} has no reason")
        misses[name] = reason.strip()
    return misses


def clean(result):
    return result["failures"] == 0 and result["unknown_outputs"] == 0


def totals(results, misses=()):
    """Checks and unknown outputs over every case, failures over the cases not listed as misses.

    A listed miss that passes counts as one failure, so that the list is kept true.
    """
    if not results:
        raise BenchError("no cases ran")
    total = {name: sum(result[name] for result in results.values()) for name in ("checks", "unknown_outputs")}
    total["failures"] = sum(result["failures"] for name, result in results.items() if name not in misses)
    total["failures"] += sum(1 for name, result in results.items() if name in misses and clean(result))
    total["listed_misses"] = sum(1 for name, result in results.items() if name in misses and not clean(result))
    return total


def cases():
    """Every case as its plusargs, by name."""
    base = {"data_mv": 30, "interferer_db": 12, "preamble": 24, "data": "prbs", "bits": 200, "symbols": 260}
    listed = {}

    # alternating preamble then PRBS, several edges, carrier phases and seeds
    for index, edge in enumerate((0, 187.5, 375, 562.5, 750, 937.5)):
        for offset in (0, 22.5, 45):
            listed[f"prbs_edge{edge:g}_carrier{offset:g}"] = dict(
                base, edge_ns=edge, carrier_offset_deg=offset, seed=3 * index + int(offset / 22.5) + 1)

    # 0011 pairs with no preamble
    for edge in (0, 250, 500, 750):
        for offset in (0, 45):
            listed[f"pairs_edge{edge:g}_carrier{offset:g}"] = dict(
                base, preamble=0, data="pairs", edge_ns=edge, carrier_offset_deg=offset)

    # idle carrier, then data: lock stays low while idle
    listed["idle_then_data"] = dict(base, preamble=0, idle=60, symbols=320, edge_ns=312.5,
                                    carrier_offset_deg=22.5, idle_from=1, idle_to=61)

    # a single transition on an idle carrier never locks
    listed["single_transition"] = dict(base, preamble=0, data="single", single_at=40, symbols=120, bits=1,
                                       edge_ns=125, carrier_offset_deg=0, idle_from=1, idle_to=120,
                                       lock_by_symbols=-1)

    # zeros after lock with noise at the pins, then data
    sent = "0" + "01" * 12 + prbs_bits(100, 5) + "0" * 1000 + prbs_bits(200, 9)
    listed["zeros_after_lock"] = dict(base, preamble=0, data="given", sent=sent, symbols=len(sent) - 1,
                                      bits=len(sent) - 60, ebn0_db=26, edge_ns=437.5, carrier_offset_deg=0)

    # transmitter 200 ppm fast over 1,000 bits
    listed["ppm200"] = dict(base, ppm=200, bits=1000, symbols=1060, edge_ns=62.5, carrier_offset_deg=0)

    # reset: pd low from time zero, and ready falling during a run
    listed["reset_pd_low_at_start"] = dict(base, pd_ns=0, edge_ns=0, carrier_offset_deg=22.5, bits=100)
    listed["reset_ready_falls"] = dict(base, symbols=200, bits=100, edge_ns=687.5, carrier_offset_deg=45,
                                       ready_low_ns=40000, ready_low_length_ns=500)
    return listed


def prbs_bits(count, seed):
    """PRBS-15 bits as the stimulus writes them."""
    state = seed | 1
    bits = []
    for _ in range(count):
        bit = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | bit) & 0x7FFF
        bits.append(str(bit))
    return "".join(bits)


def run_case(binary, parameters, settings, log):
    command = ["vvp", "-n", str(binary)] + parameters + [f"+{name}={value}" for name, value in settings.items()]
    done = subprocess.run(command, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"vvp failed ({done.returncode}), see {log}")
    return parse_summary(done.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", default=str(ROOT / PARAMETERS))
    parser.add_argument("--misses", default=str(ROOT / MISSES))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic_bench"))
    arguments = parser.parse_args()

    folder = pathlib.Path(arguments.out)
    parameters = read_parameters(arguments.parameters) + [f"+clock_start_ns={CLOCK_START_NS}"]
    listed = cases()
    misses = read_misses(arguments.misses, listed)
    binary = compile_model(folder / "logic_bench", SOURCES, "tb_logic")
    results = {}
    for name, settings in listed.items():
        result = run_case(binary, parameters, settings, folder / f"{name}.log")
        results[name] = result
        if clean(result):
            verdict = "FAILED, passes but is listed as a miss" if name in misses else "passed"
        else:
            verdict = f"listed miss ({misses[name]})" if name in misses else "FAILED"
        print(f"logic_bench: {name} {verdict}: {result['failures']:.0f} failures in {result['checks']:.0f} checks, "
              f"{result['unknown_outputs']:.0f} unknown outputs, lock at {result.get('lock_ns', -1):.0f} ns", flush=True)

    total = totals(results, misses)
    print(f"checks = {total['checks']:.0f}")
    print(f"failures = {total['failures']:.0f}")
    print(f"unknown_outputs = {total['unknown_outputs']:.0f}")
    print(f"listed_misses = {total['listed_misses']:.0f}")

if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
