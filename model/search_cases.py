#!/usr/bin/env python3
"""Batrel edge search cases on the real-number model."""

import argparse
import concurrent.futures
import datetime
import hashlib
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from run_model import (CLOCK_START_NS, EDGES, OFFSETS_DEG, PERIOD_NS, ROOT, ModelError,  # noqa: E402
                       compile_model, read_parameters, run_case)

LOCK_LIMIT = 24.0
EBN0_DB = 30.0
IDLE_SYMBOLS = 200
QUIET_SYMBOLS = 1000
SINGLE_AT = 30
SETTLING_WINDOWS = 8
WINDOW_LINE = re.compile(r"tb: window from the sample at [-0-9.]+ ns, symbol -?\d+ edge [-0-9.]+ ns, error (-?\d+)")
PRBS_SEEDS = (101, 202, 303)


class Case:
    """One kind of stimulus, run from every edge position and carrier offset."""

    def __init__(self, name, title, settings, needs_lock=True, lock_limit=None, lock_after=0,
                 judge_bits=True, seed=1, lock_forbidden=False, new_noise=True):
        self.name = name
        self.new_noise = new_noise
        self.lock_forbidden = lock_forbidden
        self.title = title
        self.settings = settings
        self.needs_lock = needs_lock
        self.lock_limit = lock_limit
        self.lock_after = lock_after
        self.judge_bits = judge_bits
        self.seed = seed

    def runs(self):
        for index, offset in enumerate(OFFSETS_DEG):
            for edge in range(EDGES):
                run = dict(self.settings, edge_ns=edge * PERIOD_NS, carrier_offset_deg=offset,
                           seed=self.seed + edge, interferer_db=12, data_mv=30, trace=1)

                # draw new noise for each run, except in the runs of the specification's lock row
                if self.new_noise:
                    run["noise_seed"] = 1000 + self.seed + EDGES * index + edge
                yield run


def cases():
    base = {"preamble": 0, "idle": 0, "data": "prbs"}
    listed = [
        Case("alternating", "alternating preamble of 24, then PRBS data",
             dict(base, preamble=24, bits=1000, symbols=1060), lock_limit=LOCK_LIMIT, new_noise=False),
        Case("pairs", "0011 data", dict(base, data="pairs", bits=300, symbols=360)),
        Case("idle", f"idle carrier for {IDLE_SYMBOLS} symbols, then PRBS data",
             dict(base, idle=IDLE_SYMBOLS, bits=300, symbols=IDLE_SYMBOLS + 360), lock_after=IDLE_SYMBOLS),
        Case("single", f"a single 1 at symbol {SINGLE_AT} among zeros",
             dict(base, data="single", single_at=SINGLE_AT, bits=100, symbols=200),
             needs_lock=False, judge_bits=False),
        Case("idle_only", "idle carrier, no data", dict(base, data="zeros", bits=100, symbols=600),
             lock_forbidden=True, judge_bits=False),
        Case("quiet", f"alternating preamble, {QUIET_SYMBOLS} zeros, then PRBS data, at {EBN0_DB:g} dB Eb/N0",
             dict(base, preamble=24, idle=QUIET_SYMBOLS, ebn0_db=EBN0_DB, bits=QUIET_SYMBOLS + 200,
                  symbols=QUIET_SYMBOLS + 260), judge_bits=False),
        Case("fast", "alternating preamble, then PRBS data, transmitter 200 ppm fast",
             dict(base, preamble=24, ppm=200, bits=1000, symbols=1060), lock_limit=LOCK_LIMIT),
        Case("slow", "alternating preamble, then PRBS data, transmitter 200 ppm slow",
             dict(base, preamble=24, ppm=-200, bits=1000, symbols=1060), lock_limit=LOCK_LIMIT),
    ]
    for seed in PRBS_SEEDS:
        listed.insert(1 + PRBS_SEEDS.index(seed),
                      Case(f"prbs{seed}", f"PRBS data from seed {seed} and up, no preamble",
                           dict(base, bits=300, symbols=360), seed=seed))
    return listed


def settled_window(log_text, skip=SETTLING_WINDOWS):
    """Lowest and highest window error after the first windows that follow lock, None without them.

    A move to an earlier phase takes one sample a window, so the first windows after lock can
    still be on their way to the chosen phase."""
    errors = [int(match[1]) for match in WINDOW_LINE.finditer(log_text)]
    if len(errors) <= skip:
        return None
    return min(errors[skip:]), max(errors[skip:])


def attach_settled(result, log_text):
    """Add the settled window to a run's figures, and check it against the bench's own range."""
    settled = settled_window(log_text)
    windows = int(result["windows"])
    if windows and len(WINDOW_LINE.findall(log_text)) != windows:
        raise ModelError(f"the trace holds {len(WINDOW_LINE.findall(log_text))} windows, the summary {windows}")
    result["settled_low"], result["settled_high"] = settled if settled else (None, None)
    return result


def verdict(case, result):
    """The reasons that a run misses, empty when it holds."""
    reasons = []
    locked = result["lock_symbols"] >= 0
    if case.lock_forbidden:
        if locked:
            reasons.append(f"locked at {result['lock_symbols']:.2f} symbols without evidence")
        return reasons
    if not case.needs_lock and not locked:
        return reasons
    if not locked:
        return ["never locked"]
    if result["lock_symbols"] < case.lock_after:
        reasons.append(f"locked at {result['lock_symbols']:.2f} symbols, before data began")
    if case.lock_limit is not None and result["lock_symbols"] > case.lock_limit:
        reasons.append(f"locked at {result['lock_symbols']:.2f} symbols, over {case.lock_limit:g}")
    if result["settled_low"] is not None and (result["settled_low"] < -1 or result["settled_high"] > 1):
        reasons.append(f"window {result['settled_low']:g} to {result['settled_high']:g} samples once settled")
    if case.judge_bits and result["errors"] > 0:
        reasons.append(f"{result['errors']:g} errors in {result['counted']:g} bits")
    if case.judge_bits and result["counted"] < result["settings"]["bits"]:
        reasons.append(f"only {result['counted']:g} of {result['settings']['bits']:g} bits counted before the run ended")
    return reasons


def summarise(results):
    """Slowest lock, widest window errors and total bit errors over one case's runs."""
    if not results:
        raise ModelError("no runs to summarise")
    locked = [r for r in results if r["lock_symbols"] >= 0]
    windows = [r for r in locked if r["windows"] > 0]
    return {
        "runs": len(results),
        "locked": len(locked),
        "lock_fastest": min((r["lock_symbols"] for r in locked), default=None),
        "lock_slowest": max((r["lock_symbols"] for r in locked), default=None),
        "window_low": min((r["window_low"] for r in windows), default=None),
        "window_high": max((r["window_high"] for r in windows), default=None),
        "settled_low": min((r["settled_low"] for r in windows if r["settled_low"] is not None), default=None),
        "settled_high": max((r["settled_high"] for r in windows if r["settled_high"] is not None), default=None),
        "errors": sum(r["errors"] for r in results),
        "counted": sum(r["counted"] for r in results),
    }


def figure(value, form="{:.2f}"):
    return "-" if value is None else form.format(value)


def run_label(result):
    settings = result["settings"]
    return f"edge {settings['edge_ns']:6.1f} ns, carrier {settings['carrier_offset_deg']:4.1f} deg"


def describe(result):
    lock = "none" if result["lock_symbols"] < 0 else f"{result['lock_symbols']:.2f}"
    window = "-" if result["windows"] == 0 else f"{result['window_low']:g} to {result['window_high']:g}"
    settled = "-" if result["settled_low"] is None else f"{result['settled_low']:g} to {result['settled_high']:g}"
    return (f"lock {lock}, window {window}, settled {settled}, errors {result['errors']:g} of {result['counted']:g}")


def table(listed, results, misses):
    lines = ["| Case | Runs | Locked | Lock, symbols | Window error, samples | Once settled | Bit errors | Misses |",
             "|---|---|---|---|---|---|---|---|"]
    for case in listed:
        summary = summarise(results[case.name])
        lock = f"{figure(summary['lock_fastest'])} to {figure(summary['lock_slowest'])}"
        window = f"{figure(summary['window_low'], '{:g}')} to {figure(summary['window_high'], '{:g}')}"
        settled = f"{figure(summary['settled_low'], '{:g}')} to {figure(summary['settled_high'], '{:g}')}"
        lines.append(f"| {case.name}: {case.title} | {summary['runs']} | {summary['locked']} | {lock} | {window} | {settled} | "
                     f"{summary['errors']:g} of {summary['counted']:g} | {len(misses[case.name])} |")
    return lines


def source_state():
    """The commit of the logic and the model, and whether either has local changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        clean = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "logic", "model", "benches/model"],
                               cwd=ROOT).returncode == 0
    except (OSError, subprocess.CalledProcessError) as error:
        raise ModelError(f"git could not name the commit: {error}") from None
    return commit + ("" if clean else " with local changes")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="plusarg file of the model's parameters")
    parser.add_argument("results", help="results file to write")
    parser.add_argument("--out", default="build/search", help="folder for the logs")
    parser.add_argument("--only", action="append", help="run only this case (repeatable)")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--note", default="", help="a sentence on where the parameters came from")
    arguments = parser.parse_args()

    parameter_file = pathlib.Path(arguments.parameters)
    parameters = read_parameters(parameter_file) + [f"+clock_start_ns={CLOCK_START_NS}"]
    digest = hashlib.sha256(parameter_file.read_bytes()).hexdigest()[:16]
    listed = [case for case in cases() if not arguments.only or case.name in arguments.only]
    if not listed:
        raise ModelError(f"no case named {arguments.only}")
    state = source_state()
    folder = pathlib.Path(arguments.out)
    binary = compile_model(folder / "model")

    # run two simulations at a time, each case's runs in order
    results, misses = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for case in listed:
            print(f"search: {case.name}, {case.title}, {EDGES * len(OFFSETS_DEG)} runs", flush=True)
            runs = list(case.runs())
            futures = [pool.submit(run_case, binary, parameters, settings, folder / f"{case.name}_{index}.log")
                       for index, settings in enumerate(runs)]
            results[case.name] = []
            misses[case.name] = []
            for index, (settings, future) in enumerate(zip(runs, futures)):
                result = future.result()
                result["settings"] = settings
                attach_settled(result, (folder / f"{case.name}_{index}.log").read_text())
                results[case.name].append(result)
                reasons = verdict(case, result)
                if reasons:
                    misses[case.name].append((result, reasons))
                print(f"search: {case.name} {run_label(result)}: {describe(result)}"
                      + (f", miss: {'; '.join(reasons)}" if reasons else ""), flush=True)

    lines = [f"Generated by `make search` (model/search_cases.py), {datetime.date.today().isoformat()}.",
             f"Parameters: {parameter_file} (sha256 {digest}). Logic and model at commit {state}.",
             *([arguments.note] if arguments.note else []),
             "Every case runs from the 16 edge positions at 0, 22.5 and 45 degrees of carrier off the zero",
             "crossings, with 30 mV of data and the interferer at +12 dB. Lock is in symbol periods from",
             "enable. The window error is over every window after lock, 0 when the first integrated sample is",
             f"the first one after the symbol edge, and once settled leaves out the first {SETTLING_WINDOWS} windows after lock",
             "(a move to an earlier phase takes one sample a window). A run misses when lock is absent or late,",
             "when it rises on an idle carrier or before data, when the settled window leaves -1 to +1, or when",
             "a judged case makes a bit error. The single transition and the long zeros judge no bits.",
             "", *table(listed, results, misses), "", "Listed misses", ""]
    for case in listed:
        for result, reasons in misses[case.name]:
            lines.append(f"- {case.name}, {run_label(result)}: {'; '.join(reasons)}")
    if not any(misses.values()):
        lines.append("- none")
    lines += ["", "Every run", ""]
    for case in listed:
        for result in results[case.name]:
            lines.append(f"- {case.name}, {run_label(result)}: {describe(result)}")
    pathlib.Path(arguments.results).write_text("\n".join(lines) + "\n")

    total = sum(len(m) for m in misses.values())
    print("\n".join(table(listed, results, misses)))
    print(f"search: {total} listed misses, table in {arguments.results}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"search: {error}", file=sys.stderr)
        sys.exit(1)
