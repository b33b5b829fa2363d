"""Tank bench figures: gain and selectivity of the 4-path tanks, and the switch gate checks."""

import os
import sys
from pathlib import Path

import numpy as np

from . import spectrum

START = 60e-9
WINDOW = 160e-9
MAIN = 900e6
PILOT = 850e6

# TANK A SOURCE
# Peak differential EMF of the tank bench: the pilot at -10 dBm available into 100 ohm, and the tone.
TANK_EMF = {PILOT: 0.283, MAIN: 0.02}
SWITCH_WIDTH = 96e-6
SWITCH_LENGTH = 0.13e-6
THRESHOLD_CURRENT = 100e-9  # per square, the constant-current threshold
OPEN_BAND = 0.05  # a gate within this of its lowest level counts as open
LEAST_SWING = 0.3  # a gate that moves less than this is not being clocked

# TANK B INPUT
# Peak differential input of the tank B bench at each tone.
TANK_B_INPUT = {PILOT: 0.01, MAIN: 0.01}


def node_gain_db(wave, positive, negative, reference, frequency):
    """Gain of a differential node over a reference amplitude at one frequency, in the settled window."""
    found = spectrum.tones(wave, positive, negative, [frequency], START, WINDOW)[frequency]
    return spectrum.gain_db(found, spectrum.Tone(frequency, reference, 0.0))


def threshold(gate, current, width=SWITCH_WIDTH, length=SWITCH_LENGTH):
    """Gate voltage at which the drain current reaches THRESHOLD_CURRENT times W/L in a rising sweep."""
    gate, current = np.asarray(gate, dtype=float), np.asarray(current, dtype=float)
    if gate.size < 2 or gate.shape != current.shape:
        raise spectrum.SpectrumError("the threshold sweep needs matching gate and current columns")
    if np.any(np.diff(gate) <= 0):
        raise spectrum.SpectrumError("the threshold sweep's gate voltage must rise")
    target = THRESHOLD_CURRENT * width / length
    above = np.nonzero(current >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise spectrum.SpectrumError(f"the drain current does not rise through {target:.3g} A in the sweep")
    high = above[0]
    low = high - 1
    share = (target - current[low]) / (current[high] - current[low])
    return float(gate[low] + share * (gate[high] - gate[low]))


def settled(wave):
    """The settled window of a waveform, so that the LO coupling's first charge is left out."""
    _, part = spectrum.window(wave, START, WINDOW)
    return spectrum.Waveform(wave.time[part], {name: values[part] for name, values in wave.signals.items()})


def switch_stress(wave, switches):
    """Largest gate-to-terminal voltage of the switches, and the highest gate-source voltage of any switch
    while its gate is open. Each switch is (gate, one terminal, other terminal)."""
    largest, open_vgs = 0.0, -np.inf
    for gate, first, second in switches:
        vgate, vfirst, vsecond = wave[gate], wave[first], wave[second]
        largest = max(largest, float(np.max(np.abs(vgate - vfirst))), float(np.max(np.abs(vgate - vsecond))))
        if np.ptp(vgate) < LEAST_SWING:
            raise spectrum.SpectrumError(f"{gate} swings {np.ptp(vgate):.3g} V and is not being clocked")
        closed = vgate >= vgate.min() + OPEN_BAND
        vgs = vgate - np.minimum(vfirst, vsecond)
        open_vgs = max(open_vgs, float(np.max(vgs[~closed])))
    return largest, open_vgs


def tank(wave, sweep):
    """Tank A at its input node: centre gain, gain at the pilot, selectivity and the switch checks."""
    gain = {frequency: node_gain_db(wave, "in_p", "in_n", emf / 2, frequency) for frequency, emf in TANK_EMF.items()}
    vth = threshold(sweep.time, sweep["id_probe"])
    switches = [(f"xdut.g{index}", "in_p", f"xdut.cp{index}") for index in range(4)]
    switches += [(f"xdut.g{(index + 2) % 4}", "in_n", f"xdut.cn{index}") for index in range(4)]
    largest, open_vgs = switch_stress(settled(wave), switches)
    return {
        "max_gate_v": largest,
        "vth_v": vth,
        "open_vgs_max_v": open_vgs,
        "open_vgs_margin_v": vth - open_vgs,
        "centre_gain_db": gain[MAIN],
        "gain_850_db": gain[PILOT],
        "selectivity_db": gain[MAIN] - gain[PILOT],
    }


def tank_b(wave):
    """Tank B behind the transconductor: gain over the input tone at 900 and 850 MHz."""
    gain = {frequency: node_gain_db(wave, "in_p", "in_n", level, frequency) for frequency, level in TANK_B_INPUT.items()}
    return {"gain_900_db": gain[MAIN], "gain_850_db": gain[PILOT], "selectivity_db": gain[MAIN] - gain[PILOT]}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("tank", "tank_b"):
        print("usage: python3 -m mounch.tanks {tank,tank_b}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if arguments[0] == "tank":
            figures = tank(spectrum.load(folder / "tank.txt"), spectrum.load(folder / "tank_vth.txt", scale="v-sweep"))
        else:
            figures = tank_b(spectrum.load(folder / "tank_b.txt"))
    except spectrum.SpectrumError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
