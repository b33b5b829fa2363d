"""Tone amplitudes and phases from settled ngspice transients with coherent windows."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Coherence and sampling tolerances
BIN_TOLERANCE = 1e-6
STEP_TOLERANCE = 1e-3


class SpectrumError(Exception):
    """A waveform that cannot give a figure."""


@dataclass
class Waveform:
    time: np.ndarray
    signals: dict

    def __getitem__(self, name):
        key = name if name in self.signals else f"v({name})"
        if key not in self.signals:
            raise SpectrumError(f"no signal {name!r} in the waveform; it has {', '.join(self.signals)}")
        return self.signals[key]


@dataclass
class Tone:
    frequency: float
    amplitude: float
    phase_deg: float

    @property
    def dbv(self):
        return 20 * math.log10(self.amplitude) if self.amplitude > 0 else -math.inf


def load(path, scale="time"):
    """Read a file from ngspice's wrdata with wr_singlescale and wr_vecnames set. A DC sweep names its
    scale after the swept source (v-sweep), which the caller gives as scale."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split() if lines else []
    if len(names) < 2 or names[0].lower() != scale:
        raise SpectrumError(f"{path}: the first line must name the columns, starting with {scale} (set wr_vecnames)")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise SpectrumError(f"{path}: no samples")
    if any(len(row) != len(names) for row in rows):
        raise SpectrumError(f"{path}: a row does not have {len(names)} columns (set wr_singlescale)")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise SpectrumError(f"{path}: a sample is not a number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise SpectrumError(f"{path}: the waveform holds NaN or infinite samples")
    return Waveform(data[:, 0], {name: data[:, column] for column, name in enumerate(names) if column})


def window(wave, start, length):
    """The uniformly sampled part [start, start + length) of a waveform, as (time step, index slice)."""
    time = wave.time
    if length <= 0:
        raise SpectrumError("the window length must be positive")
    if time[0] > start + 1e-15 or time[-1] < start + length - 1e-15:
        raise SpectrumError(f"the waveform spans {time[0]:.4g} to {time[-1]:.4g} s and does not cover the window "
                            f"{start:.4g} to {start + length:.4g} s")
    steps = np.diff(time)
    step = float(np.median(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise SpectrumError("the waveform is not uniformly sampled (run linearize before wrdata)")
    first = int(round((start - time[0]) / step))
    if abs(time[first] - start) > 0.01 * step:
        raise SpectrumError(f"the window start {start:.6g} s is not on the sample grid of step {step:.4g} s")
    count = int(round(length / step))
    if first + count > len(time):
        raise SpectrumError("the window runs past the last sample")
    return step, slice(first, first + count)


def tone(samples, step, frequency):
    """Amplitude and phase (cosine reference) of one coherent tone in a rectangular window."""
    count = len(samples)
    cycles = frequency * count * step
    if abs(cycles - round(cycles)) > BIN_TOLERANCE * max(1.0, cycles) or round(cycles) == 0:
        raise SpectrumError(f"{frequency:.6g} Hz is not a whole number of cycles in a {count * step:.6g} s window "
                            f"({cycles:.6f} cycles)")
    bin_index = int(round(cycles))
    if 2 * bin_index >= count:
        raise SpectrumError(f"{frequency:.6g} Hz is above half the sample rate of the window")
    phasor = np.sum(samples * np.exp(-2j * np.pi * bin_index * np.arange(count) / count)) * 2 / count
    return Tone(frequency, float(abs(phasor)), float(np.degrees(np.angle(phasor))))


def tones(wave, positive, negative, frequencies, start, length):
    """Tones of v(positive) - v(negative), or of v(positive) alone when negative is None."""
    step, part = window(wave, start, length)
    signal = wave[positive][part] - (wave[negative][part] if negative else 0)
    return {frequency: tone(signal, step, frequency) for frequency in frequencies}


def gain_db(output, reference):
    """Ratio of two tones in dB."""
    if reference.amplitude <= 0:
        raise SpectrumError(f"the reference tone at {reference.frequency:.6g} Hz has no amplitude")
    if output.amplitude <= 0:
        return -math.inf
    return 20 * math.log10(output.amplitude / reference.amplitude)


def worst_rejection_db(main, products):
    """How far the largest of the products lies below the main tone, in dB, and its frequency."""
    if not products:
        raise SpectrumError("no products to compare")
    largest = max(products, key=lambda product: product.amplitude)
    return -gain_db(largest, main), largest.frequency


def phase_difference_deg(first, second):
    """Phase of first against second, wrapped to (-180, 180]."""
    difference = (first.phase_deg - second.phase_deg) % 360
    return difference - 360 if difference > 180 else difference
