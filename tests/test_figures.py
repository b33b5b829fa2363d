import math

import numpy as np
import pytest

from mounch import figures, spectrum
from mounch.spectrum import SpectrumError

STEP = 10e-12
START = 90e-9


def wave_of(columns, stop=250e-9):
    time = np.arange(0, stop + STEP / 2, STEP)
    return spectrum.Waveform(time, {f"v({name})": function(time) for name, function in columns.items()})


def tone(amplitude, frequency, phase_deg=0.0):
    return lambda time: amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase_deg))


def add(*parts):
    return lambda time: sum(part(time) for part in parts)


def source(amplitude, frequency):
    """Differential EMF of the given amplitude, split over both sides."""
    return {"emf_p": tone(amplitude / 2, frequency), "emf_n": tone(-amplitude / 2, frequency)}


# GAIN AND REJECTION

def test_gain_refers_to_half_the_emf():
    wave = wave_of(source(0.040, 900e6) | {"out_p": tone(0.10, 900e6), "out_n": tone(-0.10, 900e6)})
    # output 0.2 V differential over 0.02 V available
    assert figures.gain_db(wave, 900e6, START) == pytest.approx(20.0, abs=1e-3)


def test_rejection_is_gain_difference():
    emf = add(tone(0.020, 900e6), tone(0.020, 850e6))
    wave = wave_of({"emf_p": emf, "emf_n": lambda t: -emf(t),
                    "out_p": add(tone(0.05, 900e6), tone(0.0005, 850e6)), "out_n": lambda t: 0 * t})
    found = figures.rejection(wave, START)
    assert found["rejection_db"] == pytest.approx(40.0, abs=1e-3)
    assert found["gain_db"] - found["gain_850_db"] == pytest.approx(found["rejection_db"])


# SUPPLY PRODUCTS

@pytest.mark.parametrize("sizes, worst", [
    ({50e6: 1e-3, 850e6: 4e-3, 950e6: 2e-3}, 850e6),
    ({50e6: 4e-3, 850e6: 2e-3, 950e6: 1e-3}, 50e6),
    ({50e6: 1e-3, 850e6: 2e-3, 950e6: 4e-3}, 950e6),
])
def test_supply_takes_the_largest_product(sizes, worst):
    out = add(tone(0.4, 900e6), *(tone(size, frequency) for frequency, size in sizes.items()))
    wave = wave_of(source(0.04, 900e6) | {"out_p": out, "out_n": lambda t: 0 * t})
    found = figures.supply(wave, START)
    assert found["product_rejection_db"] == pytest.approx(20 * math.log10(0.4 / 4e-3), abs=1e-3)
    assert found[f"p{worst / 1e6:.0f}_dbc"] == pytest.approx(-40.0, abs=1e-3)


def test_supply_needs_the_output():
    wave = wave_of(source(0.04, 900e6))
    with pytest.raises(SpectrumError, match="no signal"):
        figures.supply(wave, START)


# OUT-OF-BAND IIP3

def test_iip3_of_a_cubic():
    gain, cubic, available = 5.0, -2.0, 0.02
    low, high = figures.IIP3_TONES
    drive = add(tone(available, low), tone(available, high))

    def response(time):
        x = drive(time)
        return gain * x + cubic * x ** 3

    two_tone = wave_of({"emf_p": lambda t: drive(t), "emf_n": lambda t: -drive(t), "out_p": response, "out_n": lambda t: 0 * t})
    single = wave_of(source(0.002, 900e6) | {"out_p": tone(gain * 0.001, 900e6), "out_n": lambda t: 0 * t})
    found = figures.iip3(two_tone, single, START)
    intercept = math.sqrt(4 / 3 * gain / abs(cubic))
    # available power A^2 / (2 R) with R = 100 ohm differential
    assert found["oob_iip3_dbm"] == pytest.approx(10 * math.log10(intercept ** 2 / 200 / 1e-3), abs=0.05)
    assert found["tone_dbm"] == pytest.approx(10 * math.log10(available ** 2 / 200 / 1e-3), abs=1e-3)
