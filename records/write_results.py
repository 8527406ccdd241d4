#!/usr/bin/env python3
"""Batrel record results writer"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
BIT = re.compile(r"^bit of symbol (\d+): sent (\d), read (\d) at dclk (\S+) ns, one edge (\d)$")
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$")


ABOUT = {
    "window_offset": "The receiver at 100 mV with the interferer at +12 dB and the extracted array. The first window "
    "is one sample early (offset -1, its guard slot on the last sample before the symbol edge) or one sample late "
    "(+1), and the carrier sits on the placement for samples on zero crossings or 45 degrees from it. Each level is "
    "the integrator's at the slicer's trk fall, and each margin is taken on the side of the bit sent.",
    "startup_phase": "The receiver at tt from enable to 2.2 us after pd's release, the release placed over one clock "
    "period. A pointer error is a period in which not exactly one keep and one compare unit are written or read, the "
    "keep unit written is not one on from the last, the compare units do not alternate, or a compare does not read "
    "the compare unit written in that period and the keep unit written 16 periods before.",
    "array_mismatch": "The extracted array, the sign comparator, the chopper and the integrator with mismatch "
    "(seeds 1 to 30), 30 mV data with the interferer at +12 dB, over a 0 and then a 1. Each level is the "
    "integrator's at the ph1e fall after the window's last integrated pair, against the bias taps' threshold.",
}


SOURCE = {
    "window_offset": "Figures come from ngspice on the array as extracted from its layout (capacitance only, "
    "couplings under 0.1 fF moved to ground) and every other block from its schematic, with the logic "
    "co-simulated through Verilator.",
    "startup_phase": "Figures come from ngspice on the array as extracted from its layout (capacitance only, "
    "couplings under 0.1 fF moved to ground) and every other block from its schematic, with the logic "
    "co-simulated through Verilator.",
    "array_mismatch": "Figures come from ngspice on the array as extracted from its layout (capacitance only, "
    "couplings under 0.1 fF moved to ground) and the bias, clock generator, preamp, sign comparator, chopper "
    "and integrator from their schematics, with the selects and integrator controls driven by sources.",
}


class RecordError(Exception):
    pass


def read_figures(text):
    """Every `name = value` line of a run log, the last value of each name kept."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def number(figures, name):
    if name not in figures:
        raise RecordError(f"no figure {name}")
    value = figures[name]
    if not NUMBER.match(value):
        raise RecordError(f"figure {name} reads '{value}', not a number")
    result = float(value)
    if not math.isfinite(result):
        raise RecordError(f"figure {name} is not finite")
    return result


def read_bits(text):
    bits = {}
    for line in text.splitlines():
        match = BIT.match(line.strip())
        if match:
            symbol, sent, got, at, one_edge = match.groups()
            bits[int(symbol)] = (int(sent), int(got), int(one_edge))
    return bits


def analysis_seconds(text):
    times = [float(m.group(1)) for m in map(ANALYSIS.match, text.splitlines()) if m]
    if not times:
        raise RecordError("no analysis time in the run log")
    return sum(times)


def least(values):
    """The smallest value of (key, value) pairs and its key, whatever their order."""
    if not values:
        raise RecordError("nothing to take the least of")
    key, value = min(values, key=lambda pair: pair[1])
    return key, value


def user_seconds(time_file):
    if not time_file.is_file():
        raise RecordError(f"no CPU time file {time_file}")
    fields = time_file.read_text().split()
    if len(fields) != 3 or not all(NUMBER.match(field) for field in fields):
        raise RecordError(f"CPU time file {time_file} is garbled")
    return float(fields[0])


def run_log(folder, bench, corner):
    path = folder / "runs" / "spec" / bench / corner / "run.log"
    if not path.is_file():
        raise RecordError(f"no run log {path}")
    return path.read_text(errors="replace")


# DR1: every end-of-symbol level against the threshold, and the bits read
def window_case(text, symbols=range(2, 10)):
    figures = read_figures(text)
    wanted = number(figures, "window_offset_wanted")
    seen = number(figures, "first_window_offset")
    threshold = number(figures, "threshold_mv")
    bits = read_bits(text)
    rows = []
    for k in symbols:
        if k not in bits:
            raise RecordError(f"no bit read for symbol {k}")
        sent, got, one_edge = bits[k]
        level = number(figures, f"level{k}_mv")
        margin = level - threshold if sent else threshold - level
        rows.append((k, sent, got, one_edge, level, margin))
    correct = sum(1 for k, sent, got, one_edge, level, margin in rows if got == sent and one_edge)
    if correct != number(figures, "correct_bits"):
        raise RecordError("the bits read disagree with correct_bits")
    symbol, worst = least([(row[0], row[5]) for row in rows])
    lines = [f"first window offset {seen:g} (wanted {wanted:g}), carrier "
             f"{number(figures, 'carrier_deg'):g} deg ({number(figures, 'carrier_step_deg'):g} from the placement), "
             f"symbol edges shifted {number(figures, 'edge_shift_ns'):g} ns, threshold {threshold:.1f} mV",
             "| symbol | sent | read on dclk | level (mV) | margin (mV) |", "|---|---|---|---|---|"]
    for k, sent, got, one_edge, level, margin in rows:
        read = str(got) if one_edge else f"{got}, not one dclk edge"
        lines.append(f"| {k} | {sent} | {read} | {level:.1f} | {margin:.1f} |")
    holds = seen == wanted and correct == len(rows) and worst > 0
    if seen != wanted:
        verdict = f"FAILS: the first window sits at {seen:g}, not {wanted:g}, so the case was not run"
    else:
        verdict = (f"{'holds' if holds else 'FAILS'}: {correct} of {len(rows)} bits read, "
                   f"least margin {worst:.1f} mV at symbol {symbol}")
    return holds, lines, verdict


# DR3: the pointer check and the first window, one release point
def startup_case(text):
    figures = read_figures(text)
    errors = number(figures, "pointer_errors")
    written = number(figures, "periods_written")
    read = number(figures, "periods_read")
    integ = number(figures, "first_integ_ns")
    row = (f"| {number(figures, 'release_ns'):.2f} | {number(figures, 'release_to_clock_ns'):+.2f} "
           f"| {number(figures, 'ready_ns'):.1f} | {number(figures, 'ready_to_lclk_ns'):+.2f} "
           f"| {number(figures, 'first_write_ns'):.1f} | {written:g} | {read:g} | {errors:g} | {integ:.1f} |")
    holds = errors == 0 and written >= 17 and read >= 1 and integ > 0
    verdict = (f"{'holds' if holds else 'FAILS'}: {errors:g} pointer errors in {written:g} periods written "
               f"and {read:g} read, first integration at {integ:.1f} ns")
    return holds, row, verdict


# DR6: both levels of one mismatch sample
def mismatch_case(text):
    figures = read_figures(text)
    zero = number(figures, "zero_level_mv")
    one = number(figures, "one_level_mv")
    threshold = number(figures, "threshold_mv")
    zero_margin, one_margin = threshold - zero, one - threshold
    row = (f"| {zero:.1f} | {one:.1f} | {threshold:.1f} | {zero_margin:.1f} | {one_margin:.1f} "
           f"| {number(figures, 'carrier_off_deg'):.1f} |")
    return (zero_margin, one_margin), row


def read_corners(config):
    """The corners of a record's configuration, in its order."""
    try:
        corners = tomllib.loads(Path(config).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {config}: {error}")
    if not corners or not all("name" in corner for corner in corners):
        raise RecordError(f"no corners in {config}")
    return corners


def corner_text(corner):
    text = f"{corner.get('process', '?')}, {corner.get('vdd', '?')} V, {corner.get('temp', '?')} C"
    if "res" in corner:
        text += f", resistors {corner['res']} and capacitors {corner.get('cap', '?')}"
    params = corner.get("params", {})
    if params:
        text += ", " + ", ".join(f"{name} = {value}" for name, value in params.items())
    return text


def not_run(folder):
    """A case that the run never started, or cut off before signoff finished it."""
    return not (folder / "status.txt").is_file()


def write_window(args, out):
    lines, failed, missing = [], [], []
    for settings in read_corners(args.config):
        corner = settings["name"]
        folder = Path(args.runs) / corner
        lines.append("")
        lines.append(f"## {corner}")
        lines.append(f"corner {corner}: {corner_text(settings)}")
        if not_run(folder):
            missing.append(corner)
            lines.append(f"verdict {corner}: not run")
            continue
        try:
            text = run_log(folder, args.bench, corner)
            holds, table, verdict = window_case(text)
            cpu = user_seconds(folder / "time.txt")
            lines.extend(table)
            lines.append(f"CPU time {cpu/60:.1f} min (user), ngspice analysis {analysis_seconds(text)/60:.1f} min")
        except RecordError as error:
            holds, verdict = False, f"FAILS: the run gave no result ({error})"
        if not holds:
            failed.append(corner)
        lines.append(f"verdict {corner}: {verdict}")
    return lines, failed, missing


def write_startup(args, out):
    lines, failed, verdicts, missing = [], [], [], []
    corners = read_corners(args.config)
    shared = {corner_text({**settings, "params": {}}) for settings in corners}
    if len(shared) != 1:
        raise RecordError(f"the points of {args.config} are not all at one corner")
    lines.append("")
    lines.append(f"corner of every point: {shared.pop()}, pd released release_offset_ns after the clock's second rise")
    lines.append("")
    lines.append("| point | release_offset_ns | pd release (ns) | from clk16 rise (ns) | ready after release (ns) | ready from lclk rise (ns) "
                 "| first write (ns) | periods written | periods read | pointer errors | first integ rise (ns) | CPU (min) |")
    lines.append("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for settings in corners:
        corner = settings["name"]
        offset = settings.get("params", {}).get("release_offset_ns", "?")
        folder = Path(args.runs) / corner
        if not_run(folder):
            missing.append(corner)
            lines.append(f"| {corner} | {offset} | not run | | | | | | | | | |")
            verdicts.append(f"verdict {corner}: not run")
            continue
        try:
            text = run_log(folder, args.bench, corner)
            holds, row, verdict = startup_case(text)
            cpu = user_seconds(folder / "time.txt")
            lines.append(f"| {corner} | {offset} {row} {cpu/60:.1f} |")
        except RecordError as error:
            holds, verdict = False, f"FAILS: the run gave no result ({error})"
            lines.append(f"| {corner} | {offset} | no result | | | | | | | | | |")
        if not holds:
            failed.append(corner)
        verdicts.append(f"verdict {corner}: {verdict}")
    lines.append("")
    lines.extend(verdicts)
    return lines, failed, missing


def write_mismatch(args, out):
    lines, failed, margins, missing = [], [], [], []
    settings = [corner for corner in read_corners(args.config) if corner["name"] == args.corner]
    if not settings:
        raise RecordError(f"no corner {args.corner} in {args.config}")
    lines.append("")
    lines.append(f"corner {args.corner}: {corner_text(settings[0])}")
    lines.append("")
    lines.append("| sample | 0 level (mV) | 1 level (mV) | threshold (mV) | 0 margin (mV) | 1 margin (mV) "
                 "| carrier off zero crossings (deg) | ngspice analysis (min) |")
    lines.append("|---|---|---|---|---|---|---|---|")
    verdicts = []
    folder = Path(args.runs) / "runs" / "spec" / args.bench
    for sample in range(1, args.samples + 1):
        path = sample_log(folder, args.corner, sample)
        if path is None:
            missing.append(f"sample {sample}")
            lines.append(f"| {sample} | not run | | | | | | |")
            verdicts.append(f"verdict sample {sample}: not run")
            continue
        try:
            text = path.read_text(errors="replace")
            (zero_margin, one_margin), row = mismatch_case(text)
            lines.append(f"| {sample} {row} {analysis_seconds(text)/60:.1f} |")
            margins.append((f"sample {sample}, 0", zero_margin))
            margins.append((f"sample {sample}, 1", one_margin))
            holds = zero_margin > 0 and one_margin > 0
            verdict = f"{'holds' if holds else 'FAILS'}: margins {zero_margin:.1f} mV for the 0 and {one_margin:.1f} mV for the 1"
        except RecordError as error:
            holds, verdict = False, f"FAILS: the run gave no result ({error})"
            lines.append(f"| {sample} | no result | | | | | | |")
        if not holds:
            failed.append(f"sample {sample}")
        verdicts.append(f"verdict sample {sample}: {verdict}")
    lines.append("")
    if margins:
        where, worst = least(margins)
        lines.append(f"worst margin against the threshold: {worst:.1f} mV ({where})")
    else:
        lines.append("worst margin against the threshold: none, no sample gave a result")
    lines.extend(verdicts)
    return lines, failed, missing


def sample_log(folder, corner, sample):
    """The run log of one mismatch sample, none before signoff starts it."""
    path = folder / f"{corner}_sample_{sample}" / "run.log"
    return path if path.is_file() else None


def main():
    parser = argparse.ArgumentParser(description="write a record's results file from its runs")
    parser.add_argument("kind", choices=["window_offset", "startup_phase", "array_mismatch"])
    parser.add_argument("runs", help="folder of the runs")
    parser.add_argument("results", help="results file to write")
    parser.add_argument("--config", required=True)
    parser.add_argument("--bench", required=True)
    parser.add_argument("--header", required=True, help="first line of the results file")
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--total", help="/usr/bin/time file of the whole target")
    args = parser.parse_args()

    writer = {"window_offset": write_window, "startup_phase": write_startup, "array_mismatch": write_mismatch}[args.kind]
    try:
        lines, failed, missing = writer(args, args.results)
        total = user_seconds(Path(args.total)) if args.total else None
    except RecordError as error:
        print(f"write_results: {error}")
        return 1
    text = [args.header, ""]
    text.append(ABOUT[args.kind])
    text.append(SOURCE[args.kind])
    text.extend(lines)
    if total is not None:
        text.append("")
        text.append(f"CPU time of the whole target: {total/60:.1f} min (user)")
    text.append("")
    text.append(f"{len(failed)} failing case{'s' if len(failed) != 1 else ''}"
                + (f": {', '.join(failed)}" if failed else ""))
    text.append(f"{len(missing)} case{'s' if len(missing) != 1 else ''} not run"
                + (f": {', '.join(missing)}" if missing else ""))
    Path(args.results).write_text("\n".join(text) + "\n")
    print(f"write_results: {args.results} written, {len(failed)} failing, {len(missing)} not run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
