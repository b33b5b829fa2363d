import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mounch import spectrum
from mounch.spectrum import SpectrumError

NOTCH, MAIN = 850e6, 900e6
STOP = 280e-9
CODES = range(32)
# Codes 0, 16 and 31 are simulated and fit the tank. Every other code is computed from that fit
# and the leg admittances of the AC run. Code 1 is simulated as well, to check the fit where the
# step is largest.
FIT_CODES = (0, 16, 31)
CHECK_CODE = 1
PRINTED_CODES = (0, 16, 31)
# Calibration reaches codes 8 to 24, and the phase must hold there and at the best code
PHASE_CODES = (8, 16, 24)

# The notch tank settles with a time constant near 30 ns at slow_cold, so only the last 80 ns
# are read. 850 and 900 MHz are whole bins of that window.
WINDOW = 80e-9

# A fit that misses the check code by more than this cannot be trusted for the steps
FIT_TOLERANCE_PCT = 0.5
FIT_TOLERANCE_DEG = 0.5


def phasor(found):
    return found.amplitude * complex(math.cos(math.radians(found.phase_deg)), math.sin(math.radians(found.phase_deg)))


def branch_phasors(wave, start=STOP - WINDOW):
    """Differential phasors of V_n, V_r, the output and the bandpass node at 850 and 900 MHz."""
    pairs = {"notch": ("nout_p", "nout_n"), "reference": ("rout_p", "rout_n"),
             "output": ("out_p", "out_n"), "band": ("band_p", "band_n")}
    result = {}
    for name, (positive, negative) in pairs.items():
        found = spectrum.tones(wave, positive, negative, [NOTCH, MAIN], start, WINDOW)
        result[name] = {frequency: phasor(tone) for frequency, tone in found.items()}
    for frequency in (NOTCH, MAIN):
        for name in ("notch", "reference", "band"):
            if result[name][frequency] == 0:
                raise SpectrumError(f"the {name} node has no {frequency / 1e6:.0f} MHz tone")
    return result


def load_leg(path):
    """Admittance of one probe setting at 850 MHz, from its AC run."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no leg admittance file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 2 or lines[0] != ["frequency", "g", "b"]:
        raise SpectrumError(f"{path}: expected a header 'frequency g b' and one row")
    try:
        values = [float(value) for value in lines[1]]
    except ValueError as error:
        raise SpectrumError(f"{path}: a value is not a number ({error})") from None
    if len(values) != 3 or not all(math.isfinite(value) for value in values):
        raise SpectrumError(f"{path}: the row does not hold three finite values")
    if abs(values[0] - NOTCH) > 1:
        raise SpectrumError(f"{path}: the AC run is at {values[0]:.6g} Hz, not {NOTCH:.6g} Hz")
    return complex(values[1], values[2])


def load_legs(folder):
    """Admittance of the base leg (every bit off) and what each bit adds to it."""
    base = load_leg(Path(folder) / "branch_leg0.txt")
    bits = [load_leg(Path(folder) / f"branch_leg{bit + 1}.txt") - base for bit in range(5)]
    if base.real <= 0 or any(bit.real <= 0 for bit in bits):
        raise SpectrumError(f"{folder}: a leg has no conductance")
    return base, bits


def load_admittance(base, bits, code):
    return base + sum(bits[bit] for bit in range(5) if code >> bit & 1)


def fit_tank(ratios, admittance):
    """Fits 1/h = a + b Y over the simulated codes, with h = V_n / V_r and Y the trim load.

    This stands for the tank as a Norton source at nout whose own admittance a/b does not move
    with the code. It returns a and b."""
    if len(ratios) < 2:
        raise SpectrumError("the tank fit needs at least two codes")
    codes = sorted(ratios)
    matrix = np.array([[1, admittance[code]] for code in codes], dtype=complex)
    target = np.array([1 / ratios[code] for code in codes], dtype=complex)
    (a, b), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if b == 0:
        raise SpectrumError("the notch branch does not move with the trim load")
    return a, b


def largest_step(gains):
    """Largest relative change of k between neighbouring codes, in percent, and the lower code."""
    steps = [abs(gains[code] / gains[code + 1] - 1) * 100 for code in range(len(gains) - 1)]
    code = int(np.argmax(steps))
    return steps[code], code


def best_code(ratios):
    """The code whose residue 1 - h is smallest, which calibration looks for."""
    return min(ratios, key=lambda code: abs(1 - ratios[code]))


def figures(folder):
    folder = Path(folder)
    base, bits = load_legs(folder)
    admittance = {code: load_admittance(base, bits, code) for code in CODES}

    simulated = {}
    for code in (*FIT_CODES, CHECK_CODE):
        simulated[code] = branch_phasors(spectrum.load(folder / f"branch_c{code}.txt"))
    ratio = {code: found["notch"][NOTCH] / found["reference"][NOTCH] for code, found in simulated.items()}

    result = {}
    for code in PRINTED_CODES:
        found = simulated[code]
        h900 = found["notch"][MAIN] / found["reference"][MAIN]
        result[f"k_c{code}"] = abs(ratio[code])
        result[f"phase_deg_c{code}"] = math.degrees(np.angle(ratio[code]))
        result[f"h900_rel_db_c{code}"] = 20 * math.log10(abs(h900) / abs(ratio[code]))
    result["span"] = abs(ratio[0]) / abs(ratio[31])
    result["step_pct_c0_c1"] = abs(abs(ratio[0]) / abs(ratio[1]) - 1) * 100

    centre = simulated[16]
    result["vn_mv_c16"] = abs(centre["notch"][NOTCH]) * 1e3
    result["vr_mv_c16"] = abs(centre["reference"][NOTCH]) * 1e3
    result["passband_db_c16"] = 20 * math.log10(abs(centre["output"][MAIN]) / abs(centre["band"][MAIN]))

    # COMPUTED OVER EVERY CODE
    a, b = fit_tank({code: ratio[code] for code in FIT_CODES}, admittance)
    model = {code: 1 / (a + b * admittance[code]) for code in CODES}
    gains = [abs(model[code]) for code in CODES]
    phases = [math.degrees(np.angle(model[code])) for code in CODES]
    best = best_code(model)
    result["fit_error_pct_c1"] = (abs(model[CHECK_CODE]) / abs(ratio[CHECK_CODE]) - 1) * 100
    result["fit_error_deg_c1"] = math.degrees(np.angle(model[CHECK_CODE] / ratio[CHECK_CODE]))
    result["max_step_pct"], result["max_step_code"] = largest_step(gains)
    result["best_code"] = best
    result["k_best"] = gains[best]
    result["phase_deg_best"] = phases[best]
    result["null_db_best"] = -20 * math.log10(abs(1 - model[best]))
    result["phase_drift_deg"] = max(phases) - min(phases)
    result["phase_drift_deg_c8_c24"] = max(phases[8:25]) - min(phases[8:25])
    for code in PHASE_CODES:
        result[f"phase_deg_fit_c{code}"] = phases[code]
    result["phase_worst_deg"] = max(abs(phases[code]) for code in (*PHASE_CODES, best))

    # RE-CENTRING
    lsb = bits[0].real
    fixed = a / b
    result["fixed_g_lsb"] = fixed.real / lsb
    result["fixed_b_lsb"] = fixed.imag / lsb
    result["base_g_lsb"] = base.real / lsb
    result["lsb_ms"] = lsb * 1e3
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except SpectrumError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if abs(result["fit_error_pct_c1"]) > FIT_TOLERANCE_PCT or abs(result["fit_error_deg_c1"]) > FIT_TOLERANCE_DEG:
        print(f"Error: the tank fit misses code {CHECK_CODE} by {result['fit_error_pct_c1']:.3f}% and "
              f"{result['fit_error_deg_c1']:.3f} degrees, so the computed steps are not trusted", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
