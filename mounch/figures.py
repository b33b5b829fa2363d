"""Bench figures from the waveforms that the decks write, printed as 'name = value' for signoff."""

import cmath
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spectrum

WINDOW = 160e-9
# Every tone of the supply and iip3 benches and every LO product lies on the 50 MHz grid, so 20 ns is
# coherent. On run R-8's supply waveforms one 20 ns window read the products within 0.25 dB and the gain
# within 0.02 dB of a 40 ns one. iip3 keeps two periods, since its third-order product is some 67 dB
# under the tones: 40 ns read 0.3 dB under R-8's 160 ns.
SUPPLY_WINDOW = 20e-9
IIP3_WINDOW = 40e-9
MAIN = 900e6
PILOT = 850e6
# The notch tank's staircase images of the pilot (3 and 5 times 850 MHz) and tank B's (4 x 900 - 850 MHz)
IMAGES = (2550e6, 4250e6, 2750e6)
# Lines at the filter output that are no tank image: the pilot beats with the two LOs onto odd multiples
# of 50 MHz, the largest at 650 and 1050 MHz (the 4250 and 2550 MHz images moved by tank B's 3600 MHz),
# and one at 50 MHz (the pilot against the 900 MHz LO) that a chain with gain at low frequency lifts.
# The detector's chain must not lift them to the residue, so they count with the images at the
# squarer. 850 MHz is the residue itself.
BEATS = tuple(k * 50e6 for k in range(1, 22, 2) if k != 17)
SUPPLY_PRODUCTS = (50e6, 850e6, 950e6)
IIP3_TONES = (1.0e9, 1.1e9)
SOURCE_OHMS = 100.0
CODES = range(32)


class FigureError(spectrum.SpectrumError):
    """Measured values that cannot give a figure."""


# LEVELS

def emf_of_dbm(dbm, source_ohms=SOURCE_OHMS):
    """Peak differential EMF whose available power into source_ohms is dbm."""
    return math.sqrt(8 * source_ohms * 1e-3 * 10 ** (dbm / 10))


def dbm_of_emf(emf, source_ohms=SOURCE_OHMS):
    return 10 * math.log10(emf ** 2 / (8 * source_ohms) / 1e-3)


# GAIN AND REJECTION

def available(wave, frequencies, start, length=WINDOW):
    """The available differential input (half the EMF) at each frequency."""
    return spectrum.tones(wave, "emf_p", "emf_n", frequencies, start, length)


def output(wave, frequencies, start, length=WINDOW):
    return spectrum.tones(wave, "out_p", "out_n", frequencies, start, length)


def gain_db(wave, frequency, start, length=WINDOW):
    emf = available(wave, [frequency], start, length)[frequency]
    half = spectrum.Tone(frequency, emf.amplitude / 2, emf.phase_deg)
    return spectrum.gain_db(output(wave, [frequency], start, length)[frequency], half)


def supply(wave, start, length=SUPPLY_WINDOW):
    """Products of the supply tone at the output, against the 900 MHz tone's output."""
    found = output(wave, [MAIN, *SUPPLY_PRODUCTS], start, length)
    main = found[MAIN]
    figures = {"gain_db": gain_db(wave, MAIN, start, length)}
    for frequency in SUPPLY_PRODUCTS:
        figures[f"p{frequency / 1e6:.0f}_dbc"] = spectrum.gain_db(found[frequency], main)
    figures["product_rejection_db"], _ = spectrum.worst_rejection_db(main, [found[f] for f in SUPPLY_PRODUCTS])
    return figures


def rejection(wave, start, length=WINDOW):
    """Gain at 900 MHz and at 850 MHz in one window, and their difference."""
    gain_main, gain_pilot = gain_db(wave, MAIN, start, length), gain_db(wave, PILOT, start, length)
    return {"gain_db": gain_main, "gain_850_db": gain_pilot, "rejection_db": gain_main - gain_pilot}


def tx_image_db(wave, start, length, passband_gain_db):
    """Gain from the available pilot to the output's 2550 MHz image, less the passband gain."""
    emf = available(wave, [PILOT], start, length)[PILOT]
    image = output(wave, [IMAGES[0]], start, length)[IMAGES[0]]
    return spectrum.gain_db(image, spectrum.Tone(PILOT, emf.amplitude / 2, emf.phase_deg)) - passband_gain_db


def image_margins(wave, positive, negative, start, length):
    """How far the 850 MHz residue lies above each image and beat at a pair of nodes, in dB, and the tones
    themselves."""
    found = spectrum.tones(wave, positive, negative, [PILOT, *IMAGES, *BEATS], start, length)
    # A residue under a nanovolt is leakage of the window, not a tone.
    if found[PILOT].amplitude < 1e-9:
        raise FigureError(f"no 850 MHz residue at {positive}")
    return {image: spectrum.gain_db(found[PILOT], found[image]) if found[image].amplitude > 0 else math.inf
            for image in (*IMAGES, *BEATS)}, found


def smallest_margin(margins, lines):
    """The smallest of the margins of image_margins over the given lines."""
    return min(margins[line] for line in lines)


def iip3(two_tone, single, start, length=IIP3_WINDOW, source_ohms=SOURCE_OHMS):
    """Out-of-band IIP3 from two equal tones at 1.0 and 1.1 GHz. Their 900 MHz product is referred to the input
    by the in-band gain, taken from a second run with a small 900 MHz tone alone."""
    low, high = IIP3_TONES
    product = 2 * low - high
    emf = available(two_tone, [low], start, length)[low]
    out = output(two_tone, [product], start, length)[product]
    gain = gain_db(single, product, start, length)
    tone_dbm = dbm_of_emf(emf.amplitude, source_ohms)
    product_in = out.amplitude / 10 ** (gain / 20)
    ratio_db = spectrum.gain_db(spectrum.Tone(low, emf.amplitude / 2, 0), spectrum.Tone(product, product_in, 0))
    return {"tone_dbm": tone_dbm, "im3_ratio_db": ratio_db, "inband_gain_db": gain, "oob_iip3_dbm": tone_dbm + ratio_db / 2}


def desense_dbm(levels_dbm, gains_db, clean_gain_db, drop_db=1.0):
    """The blocker level at which the gain has fallen drop_db below clean_gain_db, interpolated linearly in dB
    between the two measured levels that straddle it."""
    if len(levels_dbm) != len(gains_db) or len(levels_dbm) < 2:
        raise FigureError("the desensitisation needs a gain at two or more blocker levels")
    pairs = sorted(zip(levels_dbm, gains_db))
    drops = [(level, clean_gain_db - gain) for level, gain in pairs]
    if not all(math.isfinite(value) for pair in drops for value in pair):
        raise FigureError("a blocker level or gain is not a number")
    for (low, low_drop), (high, high_drop) in zip(drops, drops[1:]):
        if low_drop < drop_db <= high_drop:
            return low + (drop_db - low_drop) * (high - low) / (high_drop - low_drop)
    raise FigureError(f"the gain drops {drops[0][1]:.3g} to {drops[-1][1]:.3g} dB over {drops[0][0]:.4g} to "
                      f"{drops[-1][0]:.4g} dBm, which does not straddle {drop_db} dB")


# WAVEFORMS FROM UNEVEN STEPS

def resample(wave, step, start=None, stop=None):
    """The waveform linearly interpolated onto a uniform grid, for runs that a stop condition ended early."""
    time = wave.time
    # ngspice writes two points closer than its printed digits with the same time; the later one goes.
    kept = np.concatenate(([True], np.diff(time) != 0))
    time = time[kept]
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise FigureError("the waveform's time axis does not increase")
    first = time[0] if start is None else start
    last = time[-1] if stop is None else stop
    if first < time[0] - 1e-15 or last > time[-1] + 1e-15 or last <= first:
        raise FigureError(f"the waveform spans {time[0]:.4g} to {time[-1]:.4g} s, not {first:.4g} to {last:.4g} s")
    grid = first + step * np.arange(int(math.floor((last - first) / step + 1e-6)) + 1)
    return spectrum.Waveform(grid, {name: np.interp(grid, time, values[kept]) for name, values in wave.signals.items()})


def rising_edges(time, values, level):
    """Times where values rise through level, interpolated between samples."""
    below = values[:-1] < level
    index = np.nonzero(below & (values[1:] >= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return list(time[index] + fraction * (time[index + 1] - time[index]))


def falling_edges(time, values, level):
    """Times where values fall through level, interpolated between samples."""
    return rising_edges(time, -np.asarray(values), -level)


@dataclass
class Strobe:
    start: float
    end: float
    hold_a_move: float     # hold A at the strobe's end less hold A just after its last opening, in V
    difference_move: float  # (A - B) at the strobe's end less (A - B) just after hold B's last opening, in V
    decision: float        # A - B as the strobe rises, in V


def hold_record(wave, vdd, hold_a="xdut.hold_a", hold_b="xdut.hold_b", after=1e-9, before=0.5e-9):
    """Each hold's openings with its value just after each, and every strobe with the moves of hold A and of the
    held difference since the holds last opened. The moves are read just before the strobe falls, since the
    latch's reset kicks the holds for about a nanosecond there, and what that leaves shows at the next strobe.
    A strobe while a hold is closed, or before both have opened, is refused."""
    half = vdd / 2
    opened = {name: falling_edges(wave.time, wave[f"sample_{name}"], half) for name in ("a", "b")}
    rises = rising_edges(wave.time, wave["strobe"], half)
    falls = falling_edges(wave.time, wave["strobe"], half)
    if not rises:
        raise FigureError("the run has no strobe")
    values = {name: [(moment, value_at(wave, node, moment + after)) for moment in opened[name]]
              for name, node in (("a", hold_a), ("b", hold_b))}
    strobes = []
    for start in rises:
        end = next((moment for moment in falls if moment > start), None)
        if end is None:
            raise FigureError(f"the strobe at {start * 1e9:.4g} ns never ends")
        last = {name: max((moment for moment in opened[name] if moment < start), default=None) for name in opened}
        if None in last.values():
            raise FigureError(f"the strobe at {start * 1e9:.4g} ns comes before both holds have opened")
        for name in ("a", "b"):
            if value_at(wave, f"sample_{name}", start) > half or value_at(wave, f"sample_{name}", end - before) > half:
                raise FigureError(f"hold {name.upper()} is closed during the strobe at {start * 1e9:.4g} ns")
        a_open, b_open = (value_at(wave, node, last[name] + after) for name, node in (("a", hold_a), ("b", hold_b)))
        a_end, b_end = value_at(wave, hold_a, end - before), value_at(wave, hold_b, end - before)
        a_then = value_at(wave, hold_a, last["b"] + after)
        strobes.append(Strobe(start, end, a_end - a_open, (a_end - b_end) - (a_then - b_open),
                              value_at(wave, hold_a, start) - value_at(wave, hold_b, start)))
    return values, strobes


def largest_moves(strobes):
    """The largest move of hold A and of the held difference over the strobes, by size, with their signs."""
    if not strobes:
        raise FigureError("no strobes to read")
    return (max((strobe.hold_a_move for strobe in strobes), key=abs),
            max((strobe.difference_move for strobe in strobes), key=abs))


def value_at(wave, name, moment):
    """A signal read at one moment on the waveform's own time axis."""
    if not wave.time[0] <= moment <= wave.time[-1]:
        raise FigureError(f"{moment:.6g} s is outside the waveform ({wave.time[0]:.4g} to {wave.time[-1]:.4g} s)")
    return float(np.interp(moment, wave.time, wave[name]))


# TRIM ESTIMATE

def phasor(tone):
    return tone.amplitude * cmath.exp(1j * math.radians(tone.phase_deg))


def pilot_phasors(wave, start, length, pairs):
    """Phasors at the pilot frequency of each named differential pair, over the available pilot."""
    emf = phasor(available(wave, [PILOT], start, length)[PILOT]) / 2
    if emf == 0:
        raise FigureError("the pilot has no amplitude")
    return {name: phasor(spectrum.tones(wave, positive, negative, [PILOT], start, length)[PILOT]) / emf
            for name, (positive, negative) in pairs.items()}


@dataclass
class TrimFit:
    """The notch branch as 1 / V_n = a + b * code, since the trim conductance is linear in the code, and the
    output residue as p + q * V_n. Both are over the available pilot."""
    a: complex
    b: complex
    p: complex
    q: complex
    spread: float  # largest misfit of a measured residue, relative to the residue at code 0

    def notch(self, code):
        return 1 / (self.a + self.b * code)

    def residue(self, code):
        return self.p + self.q * self.notch(code)

    def residue_db(self, code):
        return 20 * math.log10(max(abs(self.residue(code)), 1e-12))

    def best(self, resolution=1e-3):
        """The code, continuous over 0 to 31, where the residue is least."""
        codes = np.arange(0, CODES[-1] + resolution / 2, resolution)
        sizes = np.abs(self.p + self.q / (self.a + self.b * codes))
        return float(codes[int(np.argmin(sizes))])


def fit_trim(samples):
    """TrimFit from {code: (V_n, output)} at two or more codes, by least squares."""
    codes = sorted(samples)
    if len(codes) < 2:
        raise FigureError("the trim fit needs two or more codes")
    notch = np.array([samples[code][0] for code in codes], dtype=complex)
    out = np.array([samples[code][1] for code in codes], dtype=complex)
    if not (np.all(np.isfinite(notch)) and np.all(np.isfinite(out))) or np.any(notch == 0):
        raise FigureError("a branch phasor is zero or not a number")
    column = np.array(codes, dtype=float)
    (a, b), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(column), column]), 1 / notch, rcond=None)
    if abs(b) < 1e-6 * abs(a):
        raise FigureError("the notch branch does not move with the code")
    (p, q), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(notch), notch]), out, rcond=None)
    fitted = TrimFit(complex(a), complex(b), complex(p), complex(q), 0.0)
    scale = abs(fitted.residue(0))
    fitted.spread = max(abs(fitted.residue(code) - samples[code][1]) for code in codes) / scale
    return fitted


# DETECTOR

def lowest_codes(held, residues):
    """The code with the lowest held detector voltage and the code with the lowest residue, from {code: value}."""
    if not held or set(held) != set(residues):
        raise FigureError("the held values and the residues must cover the same codes")
    values = [*held.values(), *residues.values()]
    if not all(math.isfinite(value) for value in values):
        raise FigureError("a held value or a residue is not a number")
    return min(held, key=held.get), min(residues, key=residues.get)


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
