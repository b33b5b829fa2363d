import math
from pathlib import Path

import numpy as np
import pytest

from mounch import spectrum
from mounch.spectrum import SpectrumError

CASES = Path(__file__).parent / "cases"
STEP = 10e-12
WINDOW = 160e-9


def write_wave(path, columns, start=0.0, stop=200e-9, step=STEP):
    time = np.arange(start, stop + step / 2, step)
    names = ["time", *columns]
    data = np.column_stack([time] + [columns[name](time) for name in columns])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in data) + "\n")
    return path


def cosine(amplitude, frequency, phase_deg=0.0, offset=0.0):
    return lambda time: offset + amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase_deg))


# KNOWN TONES

def test_amplitude_and_phase_of_known_tones(tmp_path):
    wave = spectrum.load(write_wave(tmp_path / "w.txt", {
        "v(out_p)": lambda t: cosine(0.30, 900e6, 30)(t) + cosine(0.010, 850e6, -60)(t) + 0.6,
        "v(out_n)": lambda t: cosine(-0.20, 900e6, 30)(t) + 0.6,
    }))
    found = spectrum.tones(wave, "out_p", "out_n", [900e6, 850e6, 950e6], 20e-9, WINDOW)
    assert found[900e6].amplitude == pytest.approx(0.50, rel=1e-4)
    assert found[900e6].phase_deg == pytest.approx(30, abs=0.05)
    assert found[850e6].amplitude == pytest.approx(0.010, rel=1e-3)
    assert found[850e6].phase_deg == pytest.approx(-60, abs=0.1)
    assert found[950e6].amplitude < 1e-6


def test_single_ended_reads_one_side(tmp_path):
    wave = spectrum.load(write_wave(tmp_path / "w.txt", {"v(a)": cosine(0.25, 50e6, 90)}))
    found = spectrum.tones(wave, "a", None, [50e6], 0.0, WINDOW)
    assert found[50e6].amplitude == pytest.approx(0.25, rel=1e-4)
    assert found[50e6].phase_deg == pytest.approx(90, abs=0.05)


def test_sign_of_difference(tmp_path):
    wave = spectrum.load(write_wave(tmp_path / "w.txt", {"v(p)": cosine(0.1, 900e6), "v(n)": cosine(0.1, 900e6, 180)}))
    forward = spectrum.tones(wave, "p", "n", [900e6], 0.0, WINDOW)[900e6]
    backward = spectrum.tones(wave, "n", "p", [900e6], 0.0, WINDOW)[900e6]
    assert forward.amplitude == pytest.approx(0.2, rel=1e-4)
    assert abs(spectrum.phase_difference_deg(forward, backward)) == pytest.approx(180, abs=0.05)


def test_gain_db_catches_factor_of_two(tmp_path):
    wave = spectrum.load(write_wave(tmp_path / "w.txt", {"v(out)": cosine(0.2, 900e6), "v(ref)": cosine(0.1, 900e6)}))
    out = spectrum.tones(wave, "out", None, [900e6], 0.0, WINDOW)[900e6]
    reference = spectrum.tones(wave, "ref", None, [900e6], 0.0, WINDOW)[900e6]
    assert spectrum.gain_db(out, reference) == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert spectrum.gain_db(reference, out) == pytest.approx(-20 * math.log10(2), abs=1e-3)


def test_window_start_moves_phase(tmp_path):
    wave = spectrum.load(write_wave(tmp_path / "w.txt", {"v(a)": cosine(0.1, 850e6)}))
    early = spectrum.tones(wave, "a", None, [850e6], 0.0, WINDOW)[850e6]
    late = spectrum.tones(wave, "a", None, [850e6], 300e-12, WINDOW)[850e6]
    assert spectrum.phase_difference_deg(late, early) == pytest.approx(360 * 850e6 * 300e-12, abs=0.05)


def test_window_off_the_grid_fails(tmp_path):
    wave = spectrum.load(write_wave(tmp_path / "w.txt", {"v(a)": cosine(0.1, 850e6)}))
    with pytest.raises(SpectrumError, match="sample grid"):
        spectrum.tones(wave, "a", None, [850e6], 305e-12, WINDOW)


# WORST PICK, BOTH ORDERS

@pytest.mark.parametrize("order", [(50e6, 850e6, 950e6), (950e6, 850e6, 50e6)])
def test_worst_product_in_either_order(order):
    main = spectrum.Tone(900e6, 0.5, 0.0)
    sizes = {50e6: 0.001, 850e6: 0.004, 950e6: 0.002}
    products = [spectrum.Tone(frequency, sizes[frequency], 0.0) for frequency in order]
    rejection, frequency = spectrum.worst_rejection_db(main, products)
    assert frequency == 850e6
    assert rejection == pytest.approx(20 * math.log10(0.5 / 0.004), abs=1e-9)


def test_phase_difference_wraps():
    assert spectrum.phase_difference_deg(spectrum.Tone(1, 1, 170), spectrum.Tone(1, 1, -170)) == pytest.approx(-20)
    assert spectrum.phase_difference_deg(spectrum.Tone(1, 1, -170), spectrum.Tone(1, 1, 170)) == pytest.approx(20)


# BROKEN INPUTS

def test_missing_file_fails(tmp_path):
    with pytest.raises(SpectrumError, match="no such waveform"):
        spectrum.load(tmp_path / "absent.txt")


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "columns|not a number"),
    ("no_header.txt", "first line"),
    ("nan.txt", "NaN"),
])
def test_garbled_files_fail(name, message):
    with pytest.raises(SpectrumError, match=message):
        spectrum.load(CASES / name)


def test_truncated_waveform_fails():
    wave = spectrum.load(CASES / "truncated.txt")
    with pytest.raises(SpectrumError, match="does not cover"):
        spectrum.tones(wave, "out", None, [100e6], 0.0, 30e-9)


def test_nonuniform_waveform_fails():
    wave = spectrum.load(CASES / "nonuniform.txt")
    with pytest.raises(SpectrumError, match="uniformly"):
        spectrum.tones(wave, "out", None, [100e6], 0.0, 30e-9)


def test_incoherent_tone_fails(tmp_path):
    wave = spectrum.load(write_wave(tmp_path / "w.txt", {"v(a)": cosine(0.1, 900e6)}))
    with pytest.raises(SpectrumError, match="whole number"):
        spectrum.tones(wave, "a", None, [903e6], 0.0, WINDOW)


def test_unknown_signal_fails(tmp_path):
    wave = spectrum.load(write_wave(tmp_path / "w.txt", {"v(a)": cosine(0.1, 900e6)}))
    with pytest.raises(SpectrumError, match="no signal"):
        spectrum.tones(wave, "b", None, [900e6], 0.0, WINDOW)


def test_silent_reference_fails():
    with pytest.raises(SpectrumError, match="no amplitude"):
        spectrum.gain_db(spectrum.Tone(1, 0.1, 0), spectrum.Tone(1, 0.0, 0))
