"""Batrel logic power"""

import os
import re
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = {"tt": KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def figure(text, name):
    """The last value printed as 'name = number'; a missing or garbled one is an error."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise ValueError(f"no line '{name} = number'")
    if not re.fullmatch(NUMBER, found[-1]):
        raise ValueError(f"'{name} = {found[-1]}' is not a number")
    return float(found[-1])


def annotated_pins(report):
    """Pins that read_vcd annotated; none means that the activity was not read."""
    found = re.findall(r"(?m)^Annotated (\d+) pin activities", report)
    if len(found) != 1 or int(found[0]) == 0:
        raise ValueError("read_vcd annotated no pin activity")
    return int(found[0])


def total_watts(report):
    """Total power from OpenSTA's report_power, in watts."""
    found = re.findall(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\b", report)
    if len(found) != 1:
        raise ValueError("report_power has no single Total line")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if abs(internal + switching + leakage - total) > 0.02 * max(abs(total), 1e-12):
        raise ValueError("report_power's Total is not the sum of its parts")
    return total


def run(command, folder, log):
    print("running", " ".join(str(part) for part in command[:2]), flush=True)
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{command[0]} failed, see {log}")
    return done.stdout


def logic_watts(root, folder, corner):
    if corner not in LIBERTY:
        raise KeyError(f"no Liberty for corner {corner}")
    liberty = LIBERTY[corner]
    netlist = root / "build/flow/batrel_pins.routed.v"
    parasitics = root / "build/flow/results/sky130hd/batrel_pins/base/6_final.spef"
    for path in (netlist, parasitics):
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; run make first")

    # gate-level activity over the same 2.6 us
    models = KIT / "verilog"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "activity",
         str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"), str(netlist),
         str(root / "model/batrel_channel.sv"), str(root / "benches/power/tb_activity.sv")], folder, "iverilog.log")
    run(["vvp", "-n", "activity"], folder, "activity.log")

    # power of the netlist with that activity
    script = folder / "power.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        "link_design batrel_pins",
        "create_clock -name lclk -period 62.5 [get_ports {in_bits[0]}]",
        "set_propagated_clock [all_clocks]",
        f"read_spef {parasitics}",
        "read_vcd -scope tb_activity/dut activity.vcd",
        "report_power",
        ""]))
    report = run(["sta", "-no_init", "-exit", str(script)], folder, "sta.log")
    print(f"annotated_pins = {annotated_pins(report)}")
    return total_watts(report)


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    analog_mw = figure((folder / "run.log").read_text(errors="replace"), "analog_mw")
    logic_mw = logic_watts(root, folder, os.environ["SIGNOFF_CORNER"]) * 1000
    print(f"logic_mw = {logic_mw:.4f}")
    print(f"active_mw = {analog_mw + logic_mw:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"logic power: {error}", file=sys.stderr)
        sys.exit(1)
