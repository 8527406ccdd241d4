"""Batrel model parameters"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches/model"
SLICER = ROOT / "circuits/slicer.spice"

# the same settings as every other simulation of the project
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# pair levels at the array input, differential
# The smaller one puts bus P 13 mV from the sign comparator's flip point. At 20 mV, 5 mV away, the
# comparator's decision at ff followed the transient's 0.25 ns step and not the input.
SMALL_MV = 50.0
LARGE_MV = 200.0

# a flip point is known once its last trials are this close
FLIP_TOLERANCE_MV = 0.5

# the fitted preamp is checked against the sweep over this band
FIT_BAND_HZ = (2e6, 40e6)

NAME_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) =(?: (.*))?$")


class FitError(ValueError):
    pass


def figures(text):
    """Every 'name = number' line of a log; a garbled or repeated one is an error."""
    found = {}
    for line in text.splitlines():
        match = NAME_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value or "")
        except ValueError:
            raise ValueError(f"'{line.strip()}' does not end in a number") from None
        if not math.isfinite(number):
            raise ValueError(f"'{line.strip()}' is not finite")
        if name in found:
            raise ValueError(f"{name} is printed twice")
        found[name] = number
    return found


def figure(values, name):
    if name not in values:
        raise ValueError(f"no figure {name}")
    return values[name]


def worst(errors):
    """The error of largest size, with its sign."""
    if not errors:
        raise ValueError("no errors to take the worst of")
    return max(errors, key=abs)


def slicer_subcircuit(text):
    """The slicer's subcircuit without its include of cmp, so that the netlist's cmp is used."""
    lines = [line for line in text.splitlines() if not re.match(r"(?i)^\s*\.include\s+cmp\.spice\s*$", line)]
    starts = [line for line in lines if re.match(r"(?i)^\.subckt\s+slicer\s", line)]
    ends = [line for line in lines if re.match(r"(?i)^\.ends\b", line)]
    if len(starts) != 1 or len(ends) != 1:
        raise ValueError("the slicer file does not hold exactly one subcircuit")
    if any(re.match(r"(?i)^\s*\.(include|lib)\b", line) for line in lines):
        raise ValueError("the slicer file includes a file other than cmp.spice")
    return "\n".join(lines) + "\n"


def array_is_flat(netlist):
    """True for an extracted array, whose units are nets named xuN_NODE rather than instances."""
    match = re.search(r"(?ims)^\.subckt\s+sc_array\s.*?^\.ends\b", netlist)
    if not match:
        raise ValueError("the netlist has no sc_array subcircuit")
    return not re.search(r"(?im)^x\S*\s.*\bsc_unit\s*$", match.group(0))


def assemble(template, header, netlist, slicer, parameters, flat_array):
    """A deck from its template: title, header, netlist, slicer, parameters and body."""
    lines = template.splitlines()
    if not lines or not lines[0].strip():
        raise ValueError("the template has no title line")
    body = "\n".join(lines[1:]) + "\n"
    if re.search(r"(?im)^\s*\.(include|lib)\b", body):
        raise ValueError("a template must not include files of its own")
    if flat_array:
        body = re.sub(r"\bxarray\.xu(\d+)\.", r"xarray.xu\1_", body)
    params = "".join(f".param {name}={value!r}\n" for name, value in parameters.items())
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{slicer}{params}{body}"


def run_deck(name, text, folder):
    """Run one deck with ngspice in batch and return its figures."""
    deck = folder / f"model_{name}.sp"
    log = folder / f"model_{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on the {name} deck (exit {done.returncode}), see {log}")
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise RuntimeError(f"the {name} deck reported '{errors[0].strip()}', see {log}")
    return figures(output)


# preamp response
def response(frequency, gain, highpass, pole, delay):
    """Gain (dB) and phase (degrees) of K (s/wh)/(1 + s/wh) / (1 + s/wl) exp(-s tau)."""
    x = frequency / highpass
    y = frequency / pole
    magnitude = abs(gain) * x / math.sqrt(1 + x * x) / math.sqrt(1 + y * y)
    phase = 90 - math.degrees(math.atan(x)) - math.degrees(math.atan(y)) - 360 * frequency * delay
    if gain < 0:
        phase += 180
    return 20 * math.log10(magnitude), phase


def fit_preamp(gain_1_db, phase_1_deg, gain_20_db, phase_20_deg, low=1e6, high=20e6):
    """K, high-pass and pole (Hz) and delay (s) through gain and phase at two frequencies.

    The equations do not change when the two corners are swapped, so each answer comes with a
    twin. The one whose high-pass corner lies below its pole is kept.
    """
    ratio = 10 ** ((gain_20_db - gain_1_db) / 20)
    atan = lambda value: math.degrees(math.atan(value))  # noqa: E731

    def highpass_for(pole):
        target = ratio * math.sqrt(1 + (high / pole) ** 2) / math.sqrt(1 + (low / pole) ** 2)
        if not 1 < target < high / low:
            return None
        share = (target * low / high) ** 2
        return math.sqrt((share * high ** 2 - low ** 2) / (1 - share))

    def mismatch(pole):
        highpass = highpass_for(pole)
        if highpass is None:
            return None
        lag_high = phase_20_deg - 90 + atan(high / highpass) + atan(high / pole)
        lag_low = phase_1_deg - 90 + atan(low / highpass) + atan(low / pole)
        return lag_high / high - lag_low / low

    # scan the pole over seven decades and bisect each crossing
    grid = [10 ** (5 + 7 * step / 700) for step in range(701)]
    values = [(pole, mismatch(pole)) for pole in grid]
    answers = []
    for (left, left_value), (right, right_value) in zip(values, values[1:]):
        if left_value is None or right_value is None or left_value * right_value > 0:
            continue
        for _ in range(200):
            middle = math.sqrt(left * right)
            middle_value = mismatch(middle)
            if middle_value is None:
                break
            if middle_value * left_value > 0:
                left, left_value = middle, middle_value
            else:
                right = middle
        pole = math.sqrt(left * right)
        highpass = highpass_for(pole)
        if highpass is None or highpass >= pole:
            continue
        delay = -(phase_1_deg - 90 + atan(low / highpass) + atan(low / pole)) / (360 * low)
        x, y = low / highpass, low / pole
        gain = 10 ** (gain_1_db / 20) / (x / math.sqrt(1 + x * x) / math.sqrt(1 + y * y))
        answers.append((gain, highpass, pole, delay))
    if len(answers) != 1:
        raise FitError(f"the preamp fit found {len(answers)} answers with the high-pass below the pole, not one")

    # check that the answer gives back the four numbers
    answer = answers[0]
    for frequency, gain_db, phase_deg in ((low, gain_1_db, phase_1_deg), (high, gain_20_db, phase_20_deg)):
        model_db, model_deg = response(frequency, *answer)
        if abs(model_db - gain_db) > 1e-6 or abs(model_deg - phase_deg) > 1e-6:
            raise FitError("the preamp fit did not converge")
    return answer


def read_sweep(text):
    """Frequency, gain (dB) and phase (degrees) from wrdata's columns."""
    sweep = []
    for line in text.splitlines():
        if not line.strip():
            continue
        columns = line.split()
        if len(columns) != 4:
            raise ValueError(f"sweep line '{line.strip()}' does not hold four columns")
        frequency, gain_db, again, phase_deg = (float(column) for column in columns)
        if frequency != again or frequency <= 0:
            raise ValueError(f"sweep line '{line.strip()}' is garbled")
        if sweep and frequency <= sweep[-1][0]:
            raise ValueError("the sweep's frequencies do not rise")
        sweep.append((frequency, gain_db, phase_deg))
    if not sweep:
        raise ValueError("the sweep is empty")
    return sweep


def fit_errors(sweep, answer, band=FIT_BAND_HZ):
    """Worst gain and phase error of the fitted form against the sweep inside the band."""
    gains, phases = [], []
    for frequency, gain_db, phase_deg in sweep:
        if band[0] <= frequency <= band[1]:
            model_db, model_deg = response(frequency, *answer)
            gains.append(model_db - gain_db)
            phases.append(model_deg - phase_deg)
    if len(gains) < 2:
        raise ValueError("the sweep has too few points in the fit band")
    return worst(gains), worst(phases)


# array, sign and integrator
def least_squares(rows, targets):
    """Solve the normal equations of a small linear fit."""
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-12 * max(1.0, max(abs(value) for value in matrix[pivot])):
            raise FitError("the fit is singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(size):
            if row != column:
                scale = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - scale * b for a, b in zip(matrix[row], matrix[column])]
                vector[row] -= scale * vector[column]
    return [vector[i] / matrix[i][i] for i in range(size)]


def polarities(differences, bits):
    """Chopper polarity of each unequal pair, +1 where it follows the difference's sign.

    Every positive difference must give one decision and every negative one the other.
    """
    positive = {bit for difference, bit in zip(differences, bits) if difference > 0}
    negative = {bit for difference, bit in zip(differences, bits) if difference < 0}
    if len(positive) != 1 or len(negative) != 1 or positive == negative:
        raise FitError("the sign comparator did not decide every unequal pair by its difference")
    straight = positive.pop()
    return straight, [1 if bit == straight else -1 for bit in bits]


def fit_share(differences, buses):
    """Bus P per volt of sampled difference, and the bus P left at no difference."""
    gain, residue = least_squares([[difference, 1.0] for difference in differences], buses)
    return gain, residue


def fit_integrator(differences, steps, signs, weights=None):
    """g, r and o of step = g (|d| + r s) + o, with s the chopper polarity, each pair weighted."""
    weights = weights or [1.0] * len(steps)
    gain, following, offset = least_squares([[w * abs(d), w * s, w] for d, s, w in zip(differences, signs, weights)],
                                            [w * step for step, w in zip(steps, weights)])
    if gain == 0:
        raise FitError("the integrator fit has no gain")
    return gain, following / gain, offset


def flip_point(trials):
    """Middle of the closest pair of trials that decided 0 and 1; they must not overlap."""
    zeros = [level for level, bit in trials if bit == 0]
    ones = [level for level, bit in trials if bit == 1]
    if not zeros or not ones:
        raise FitError("the search never crossed its flip point")
    below, above = max(zeros), min(ones)
    if below >= above:
        raise FitError(f"the decisions overlap ({below:.3f} mV gave 0 and {above:.3f} mV gave 1)")
    if above - below > FLIP_TOLERANCE_MV:
        raise FitError(f"the search did not close in ({below:.3f} to {above:.3f} mV)")
    return (below + above) / 2


def trials(values, prefix, count):
    found = []
    for n in range(1, count + 1):
        bit = figure(values, f"{prefix}_trial_bit_{n}")
        if bit not in (0, 1):
            raise ValueError(f"{prefix}_trial_bit_{n} is not a bit")
        found.append((figure(values, f"{prefix}_trial_mv_{n}"), int(bit)))
    return found


def preamp_parameters(values, sweep_text):
    gain_1 = figure(values, "gain_1mhz_db")
    phase_1 = figure(values, "phase_1mhz_deg")
    gain_20 = figure(values, "gain_20mhz_db")
    phase_20 = figure(values, "phase_20mhz_deg")
    answer = fit_preamp(gain_1, phase_1, gain_20, phase_20)
    gain_error, phase_error = fit_errors(read_sweep(sweep_text), answer)
    gain, highpass, pole, delay = answer
    if delay < 0:
        print(f"preamp: the fitted delay is negative ({delay * 1e9:.3f} ns), so the two-pole form cannot follow the phase")
    return {
        "gain_20mhz_db": gain_20,
        "phase_20mhz_deg": phase_20,
        "gain_1mhz_db": gain_1,
        "phase_1mhz_deg": phase_1,
        "preamp_gain": gain,
        "preamp_highpass_hz": highpass,
        "preamp_pole_hz": pole,
        "preamp_delay_ns": delay * 1e9,
        "preamp_fit_gain_error_db": gain_error,
        "preamp_fit_phase_error_deg": phase_error,
    }


def timing_parameters(values):
    found = {"ready_delay_ns": figure(values, "ready_delay_ns")}
    spread = 0.0
    for name in ("lclk_delay_ns", "lclk_fall_ns", "sample_delay_ns", "strobe_delay_ns"):
        found[name] = figure(values, f"{name}_2")
        spread = max(spread, abs(found[name] - figure(values, f"{name}_1")))
    print(f"timing: clock edges from the first period after ready, within {spread:.3f} ns of the period before it")
    return found


def array_parameters(values):
    differences = [SMALL_MV, -SMALL_MV, LARGE_MV, -LARGE_MV, 0.0]
    buses = [figure(values, f"bus_mv_{n}") for n in range(1, 6)]
    bits = [figure(values, f"sign_{n}") for n in range(1, 6)]
    levels = [figure(values, f"integrator_mv_{n}") for n in range(1, 7)]
    held = [figure(values, f"compare_mv_{n}") - figure(values, f"keep_mv_{n}") for n in range(1, 6)]
    steps = [after - before for before, after in zip(levels, levels[1:])]
    print("array: held differences " + ", ".join(f"{value:+.2f}" for value in held)
          + " mV for " + ", ".join(f"{value:+.0f}" for value in differences)
          + " mV at the array input, keep units 1 to 5 with compare units 19 and 18")

    # share and chopper polarity
    share_gain, bus_residue = fit_share(differences, buses)
    straight, signs = polarities(differences[:4], bits[:4])
    print(f"array: bus P reads {bus_residue:+.3f} mV at no difference")

    # integrator steps, the equal pair weighted ten times
    # A 0 integrates differences near zero, so the step there must be right. Fitted on the unequal
    # pairs alone, the intercept missed the equal pair's step by 3.7 mV at tt, which put the model's
    # 0 level 42 mV below the transistors' in the agreement run.
    equal_sign = 1 if bits[4] == straight else -1
    gain, residue, offset = fit_integrator(differences, steps[:5], signs + [equal_sign], [1.0] * 4 + [10.0])
    misfit = worst([gain * (abs(d) + residue * s) + offset - step
                    for d, s, step in zip(differences[:4], signs, steps[:4])])
    print(f"integrator: the fit leaves {misfit:+.3f} mV at worst on the unequal pairs")
    predicted = gain * residue * equal_sign + offset
    print(f"integrator: the equal pair stepped {steps[4]:+.3f} mV, the fit gives {predicted:+.3f} mV")
    return {
        "share_gain": share_gain,
        "integrator_gain": gain,
        "integrator_offset_mv": offset,
        "array_residue_mv": residue,
        "integrator_reset_mv": levels[0],
    }, list(zip(buses, bits))


def check_decisions(decisions, flip_mv):
    """Progress line on whether the array run's decisions agree with the flip point."""
    against = [(bus, bit) for bus, bit in decisions if (bus > flip_mv) != (bit == 1)]
    if not against:
        print("sign comparator: every decision of the array run agrees with the flip point")
    for bus, bit in against:
        print(f"sign comparator: the array run decided {int(bit)} at {bus:+.3f} mV, "
              f"{bus - flip_mv:+.3f} mV from the flip point")


def noise_parameters(values):
    sampled = figure(values, "sign_sampled_mv")
    integrating = figure(values, "integrating_mv")
    released = figure(values, "slicer_released_mv")
    comparing = figure(values, "slicer_comparing_mv")
    front = figure(values, "slicer_front_gain")
    if front <= 0:
        raise ValueError("the slicer's front end has no gain")
    return {
        "sign_noise_mv": math.sqrt(sampled ** 2 + integrating ** 2),
        "slicer_noise_mv": math.sqrt(released ** 2 + comparing ** 2 + integrating ** 2) / front,
    }


def environment():
    found = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise KeyError(f"{name} is not set")
        found[name] = Path(os.environ[name])
    return found


def main(arguments):
    if len(arguments) != 1:
        raise ValueError("usage: parameters.py ARGS_FILE")
    places = environment()
    folder = places["SIGNOFF_DIR"]
    (folder / ".spiceinit").write_text(SPICEINIT)
    netlist = places["SIGNOFF_NETLIST"].read_text()
    flat = array_is_flat(netlist)
    slicer = slicer_subcircuit(SLICER.read_text())
    print(f"model parameters: corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, "
          f"{'extracted' if flat else 'schematic'} array")

    def deck(name, parameters=None):
        template = (DECKS / f"{name}.sp").read_text()
        text = assemble(template, places["SIGNOFF_HEADER"], places["SIGNOFF_NETLIST"], slicer,
                        parameters or {}, flat)
        print(f"model parameters: running the {name} deck")
        return run_deck(name, text, folder)

    found = {}

    # preamp into the array, and its sampled noise
    values = deck("preamp")
    found.update(preamp_parameters(values, (folder / "preamp_sweep.txt").read_text()))
    found["sample_noise_mv"] = figure(values, "sample_noise_mv")
    if figure(values, "poly_noise_mv") <= 0:
        raise ValueError("the preamp's poly resistors make no noise")
    print("preamp: sample_noise_mv is an estimate, the noise of the tracking sample in ph1 from 1 kHz to "
          "10 GHz, because ngspice has no periodic noise analysis")
    print(f"preamp: its poly resistors give {figure(values, 'poly_noise_mv'):.3f} mV of it")
    found["threshold_mv"] = figure(values, "threshold_mv")
    common = figure(values, "preamp_common_v")

    # start-up and clock edges
    found.update(timing_parameters(deck("timing")))

    # pairs through the array, sign comparator, chopper and integrator
    values = deck("array", {"pre_common": common, "small": SMALL_MV / 1e3, "large": LARGE_MV / 1e3})
    array, decisions = array_parameters(values)
    found.update(array)

    # flip points of the sign comparator and the slicer
    values = deck("flip")
    found["sign_offset_mv"] = flip_point(trials(values, "sign", 9))
    flip_16 = flip_point(trials(values, "slicer16", 9))
    flip_17 = flip_point(trials(values, "slicer17", 9))
    found["slicer_flip_mv"] = flip_16
    found["slicer_trim_mv"] = flip_17 - flip_16
    check_decisions(decisions, found["sign_offset_mv"])
    integration = figure(values, "sign_integration_ns")
    if integration <= 0:
        raise ValueError("the comparator's integration time is not positive")

    # comparator noise
    band = 1 / (2 * integration * 1e-9)
    found.update(noise_parameters(deck("noise", {"band": band})))
    print(f"comparators: sign_noise_mv and slicer_noise_mv are estimates from .noise, the gates' sampled "
          f"noise from 1 kHz to 10 GHz and the input pair's with its stage nodes held 0.25 V below the "
          f"supply from 1 kHz to {band / 1e6:.0f} MHz, 1/(2 T) for its {integration:.2f} ns integration")

    # report and write the plusargs
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    Path(arguments[0]).write_text("".join(f"+{name}={value:.6g}\n" for name, value in found.items()))
    print(f"model parameters: {len(found)} written to {arguments[0]}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"model parameters: {error}", file=sys.stderr)
        sys.exit(1)
