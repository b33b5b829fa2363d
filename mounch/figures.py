"""Bench figures from the waveforms that the decks write, printed as 'name = value' for signoff."""

import math
import os
import sys
from pathlib import Path

from . import spectrum

WINDOW = 160e-9
MAIN = 900e6
PILOT = 850e6
SUPPLY_PRODUCTS = (50e6, 850e6, 950e6)
IIP3_TONES = (1.0e9, 1.1e9)


def available(wave, frequencies, start):
    """The available differential input (half the EMF) at each frequency."""
    return spectrum.tones(wave, "emf_p", "emf_n", frequencies, start, WINDOW)


def output(wave, frequencies, start):
    return spectrum.tones(wave, "out_p", "out_n", frequencies, start, WINDOW)


def gain_db(wave, frequency, start):
    emf = available(wave, [frequency], start)[frequency]
    half = spectrum.Tone(frequency, emf.amplitude / 2, emf.phase_deg)
    return spectrum.gain_db(output(wave, [frequency], start)[frequency], half)


def supply(wave, start):
    """Products of the supply tone at the output, against the 900 MHz tone's output."""
    found = output(wave, [MAIN, *SUPPLY_PRODUCTS], start)
    main = found[MAIN]
    figures = {"gain_db": gain_db(wave, MAIN, start)}
    for frequency in SUPPLY_PRODUCTS:
        figures[f"p{frequency / 1e6:.0f}_dbc"] = spectrum.gain_db(found[frequency], main)
    figures["product_rejection_db"], _ = spectrum.worst_rejection_db(main, [found[f] for f in SUPPLY_PRODUCTS])
    return figures


def rejection(wave, start):
    """Gain at 900 MHz and at 850 MHz in one window, and their difference."""
    gain_main, gain_pilot = gain_db(wave, MAIN, start), gain_db(wave, PILOT, start)
    return {"gain_db": gain_main, "gain_850_db": gain_pilot, "rejection_db": gain_main - gain_pilot}


def iip3(two_tone, single, start, source_ohms=100.0):
    """Out-of-band IIP3 from two equal tones at 1.0 and 1.1 GHz. Their 900 MHz product is referred to the input
    by the in-band gain, taken from a second run with a small 900 MHz tone alone."""
    low, high = IIP3_TONES
    product = 2 * low - high
    emf = available(two_tone, [low], start)[low]
    out = output(two_tone, [product], start)[product]
    gain = gain_db(single, product, start)
    tone_dbm = 10 * math.log10(emf.amplitude ** 2 / (8 * source_ohms) / 1e-3)
    product_in = out.amplitude / 10 ** (gain / 20)
    ratio_db = spectrum.gain_db(spectrum.Tone(low, emf.amplitude / 2, 0), spectrum.Tone(product, product_in, 0))
    return {"tone_dbm": tone_dbm, "im3_ratio_db": ratio_db, "inband_gain_db": gain, "oob_iip3_dbm": tone_dbm + ratio_db / 2}


BENCHES = {
    "supply": (supply, ["supply.txt"], 90e-9),
    "iip3": (iip3, ["two_tone.txt", "single.txt"], 90e-9),
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m mounch.figures {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    compute, names, start = BENCHES[arguments[0]]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = compute(*[spectrum.load(folder / name) for name in names], start)
    except spectrum.SpectrumError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
