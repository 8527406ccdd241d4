#!/usr/bin/env python3
"""Batrel's end-of-symbol integrator voltage, on transistors and on the model."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import run_model  # noqa: E402

ROOT = run_model.ROOT
PARENTS = ["circuits/receiver.spice", "circuits/slicer.spice", "circuits/logic_io.spice"]
RIG_INTERFERER_GAIN = 3.98
SYMBOL_NS = 1000.0
FIRST_COMPARED = 2
PAIRING_NS = 40.0


class AgreementError(Exception):
    pass


def circuit_text(path):
    """A parent subcircuit's file without its includes, whose cells come from the netlist."""
    text = (ROOT / path).read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")).replace("$ROOT", str(ROOT))


def deck(header, netlist):
    rig = circuit_text("benches/receiver_rig.sp")
    body = (ROOT / "benches/model/agreement.sp").read_text().splitlines()
    title, body = body[0], [line for line in body[1:] if line.strip().lower() != ".end"]
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"']
                     + [circuit_text(path) for path in PARENTS] + [rig] + body + [".end", ""])


def states(text):
    """The phase states s0, s1, ... of the deck's .param line, as +1 and -1."""
    found = dict(re.findall(r"\bs(\d+)\s*=\s*(-?1)\b", text))
    if "0" not in found:
        raise AgreementError("the deck sets no phase states")
    return [int(found[str(k)]) for k in range(len(found))]


def sent_bits(signs):
    return "".join("0" if k == 0 or signs[k] == signs[k - 1] else "1" for k in range(len(signs)))


def held_levels(text, pattern):
    """Each window's held level in mV and its time in ns, from lines that the pattern matches."""
    levels = [(float(time), float(level)) for level, time in re.findall(pattern, text)]
    if not levels:
        raise AgreementError("no held integrator level found")
    return levels


def figure(text, name):
    match = re.search(rf"(?m)^{name} = ([-+0-9.eE]+)\s*$", text)
    if not match:
        raise AgreementError(f"no figure {name}")
    return float(match[1])


def compare(transistor, model, bits, edge_ns):
    """Pair windows by time and compare the windows of counted symbols.

    Returns the largest difference on a 1 as a share of the transistor value, the largest
    difference on a 0 in mV, and the pairs."""
    pairs = []
    for time, level in transistor:
        symbol = int(math.floor((time - edge_ns) / SYMBOL_NS + 0.5)) - 1
        if symbol < FIRST_COMPARED or symbol >= len(bits):
            continue
        near = [entry for entry in model if abs(entry[0] - time) <= PAIRING_NS]
        if len(near) != 1:
            raise AgreementError(f"the model has {len(near)} held levels within {PAIRING_NS} ns of {time:.1f} ns")
        pairs.append((symbol, bits[symbol], level, near[0][1]))
    ones = [pair for pair in pairs if pair[1] == "1"]
    zeros = [pair for pair in pairs if pair[1] == "0"]
    if not ones:
        raise AgreementError("no window of a 1 to compare")
    share = max(abs(model_mv - level) / abs(level) * 100.0 for _, _, level, model_mv in ones)
    zero_mv = max((abs(model_mv - level) for _, _, level, model_mv in zeros), default=float("nan"))
    return share, zero_mv, pairs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="the model's parameter file")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/agreement"))
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise AgreementError(f"${name} is not set")

    # the whole receiver on transistors
    spice = folder / "agreement.sp"
    spice.write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    print("agreement: whole receiver on transistors, 5 us at 30 mV", flush=True)
    done = subprocess.run(["ngspice", "-b", spice.name], cwd=folder, capture_output=True, text=True)
    (folder / "agreement.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise AgreementError(f"ngspice failed ({done.returncode}), see {folder / 'agreement.log'}")
    transistor = held_levels(done.stdout, r"window \d+ held ([-+0-9.eE]+) mV at ([-+0-9.eE]+) ns")
    carrier_deg = figure(done.stdout, "carrier_deg")
    edge_ns = figure(done.stdout, "edge_shift_ns")

    # the model with the same stimulus
    bits = sent_bits(states((ROOT / "benches/model/agreement.sp").read_text()))
    parameters = run_model.read_parameters(arguments.parameters) + [f"+clock_start_ns={run_model.CLOCK_START_NS}"]
    binary = run_model.compile_model(folder / "model")
    settings = {"data_mv": 30, "carrier_deg": carrier_deg, "interferer_db": 20 * math.log10(RIG_INTERFERER_GAIN),
                "edge_ns": edge_ns, "data": "given", "sent": bits, "symbols": len(bits) - 1, "bits": 0,
                "pd_ns": 0.5, "trace": 1}
    print(f"agreement: model with carrier at {carrier_deg:g} deg, edges {edge_ns:g} ns, bits {bits}", flush=True)
    command = ["vvp", "-n", str(binary)] + parameters + [f"+{name}={value}" for name, value in settings.items()]
    modelled = subprocess.run(command, capture_output=True, text=True, timeout=600)
    (folder / "model.log").write_text(modelled.stdout + modelled.stderr)
    if modelled.returncode:
        raise AgreementError(f"vvp failed ({modelled.returncode}), see {folder / 'model.log'}")
    model = [entry for entry in held_levels(modelled.stdout, r"model: held ([-+0-9.eE]+) mV at ([-+0-9.eE]+) ns")
             if entry[0] <= transistor[-1][0] + PAIRING_NS]

    share, zero_mv, pairs = compare(transistor, model, bits, edge_ns)
    for symbol, bit, level, model_mv in pairs:
        print(f"agreement: symbol {symbol} ({bit}): transistors {level:.2f} mV, model {model_mv:.2f} mV")
    print(f"integrator_error_pct = {share:.2f}")
    print(f"zero_difference_mv = {zero_mv:.2f}")
    print(f"compared_symbols = {len(pairs)}")


if __name__ == "__main__":
    try:
        main()
    except (AgreementError, run_model.ModelError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
