import cmath
import math

import numpy as np
import pytest

from mounch import figures, spectrum
from mounch.figures import FigureError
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


# LEVELS

def test_pilot_level_round_trip():
    # -27 dBm available into 100 ohm is 40 mV of peak differential EMF
    assert figures.emf_of_dbm(-27.0) == pytest.approx(0.03995, rel=1e-3)
    assert figures.dbm_of_emf(figures.emf_of_dbm(-12.5)) == pytest.approx(-12.5)


# BLOCKER DESENSITISATION

@pytest.mark.parametrize("order", [1, -1])
def test_desense_interpolates_between_straddling_levels(order):
    levels, gains = [-25.0, -20.0, -15.0, -10.0][::order], [14.9, 14.6, 13.8, 12.0][::order]
    # drops of 0.1, 0.4, 1.2 and 3.0 dB below 15 dB: 1 dB lies 3/4 of the way from -20 to -15 dBm
    assert figures.desense_dbm(levels, gains, 15.0) == pytest.approx(-16.25)


def test_desense_refuses_levels_that_miss_the_point():
    with pytest.raises(FigureError, match="straddle"):
        figures.desense_dbm([-25.0, -20.0], [14.9, 14.8], 15.0)


def test_desense_refuses_garbled_input():
    with pytest.raises(FigureError):
        figures.desense_dbm([-25.0], [14.9], 15.0)
    with pytest.raises(FigureError, match="not a number"):
        figures.desense_dbm([-25.0, -20.0], [14.9, math.nan], 15.0)


# UNEVEN STEPS, EDGES AND HELD VALUES

def test_resample_keeps_a_tone():
    steps = np.concatenate([np.full(3000, 7e-12), np.full(3000, 3e-12), np.full(6000, 9e-12)])
    time = np.concatenate([[0.0], np.cumsum(steps)])
    wave = spectrum.Waveform(time, {"v(out_p)": 0.2 * np.cos(2 * np.pi * 900e6 * time), "v(out_n)": 0 * time})
    uniform = figures.resample(wave, 5e-12)
    found = spectrum.tones(uniform, "out_p", "out_n", [900e6], 40e-9, 40e-9)[900e6]
    assert found.amplitude == pytest.approx(0.2, rel=1e-3)


def test_resample_refuses_a_time_axis_that_goes_back():
    wave = spectrum.Waveform(np.array([0.0, 2e-12, 1e-12]), {"v(a)": np.zeros(3)})
    with pytest.raises(FigureError, match="does not increase"):
        figures.resample(wave, 1e-12)


def test_resample_drops_a_repeated_time_point():
    # Two points that ngspice printed with the same time: the first value stands.
    wave = spectrum.Waveform(np.array([0.0, 1e-12, 1e-12, 2e-12]), {"v(a)": np.array([0.0, 1.0, 5.0, 2.0])})
    uniform = figures.resample(wave, 0.5e-12)
    assert list(uniform["a"]) == pytest.approx([0.0, 0.5, 1.0, 1.5, 2.0])


def test_rising_edges_and_held_values():
    time = np.linspace(0, 100e-9, 1001)
    strobe = np.where((time % 20e-9) > 15e-9, 1.2, 0.0)
    wave = spectrum.Waveform(time, {"v(strobe)": strobe, "v(hold_a)": 0.5 + time * 1e6})
    edges = figures.rising_edges(time, strobe, 0.6)
    assert len(edges) == 5
    assert edges[0] == pytest.approx(15.05e-9, abs=0.06e-9)
    # hold_a rises 1 mV per ns, read at the first edge
    assert figures.value_at(wave, "hold_a", edges[0]) == pytest.approx(0.5 + edges[0] * 1e6, abs=1e-9)
    with pytest.raises(FigureError, match="outside"):
        figures.value_at(wave, "hold_a", 200e-9)


# TRIM FIT

def branch_model(null_code, codes, phase_deg=0.0):
    """A notch branch whose conductance grows by 2% of code 16's per code, and an output that nulls at null_code."""
    a, b = complex(0.68, 0.05), complex(0.02, -0.001)
    notch = {code: 1 / (a + b * code) for code in codes}
    scale = cmath.exp(1j * math.radians(phase_deg))
    return {code: (notch[code], scale * (1 / (a + b * null_code) - notch[code])) for code in codes}


@pytest.mark.parametrize("codes", [(12, 20), (20, 12), (8, 16, 24), (24, 8, 16)])
@pytest.mark.parametrize("null_code", [6.4, 12.9, 25.3])
def test_trim_fit_finds_the_null(codes, null_code):
    fitted = figures.fit_trim(branch_model(null_code, codes, phase_deg=40))
    assert fitted.best() == pytest.approx(null_code, abs=2e-3)
    assert fitted.spread < 1e-9
    # the residue grows on both sides of the null
    nearest = round(null_code)
    assert fitted.residue_db(nearest) < fitted.residue_db(nearest - 1)
    assert fitted.residue_db(nearest) < fitted.residue_db(nearest + 1)


def test_trim_fit_is_not_a_straight_line():
    # Through codes 12 and 20 a straight line in V_n misplaces a null at 6.4 by most of a code.
    samples = branch_model(6.4, (12, 20))
    (low, (notch_low, out_low)), (high, (notch_high, out_high)) = sorted(samples.items())
    slope = (out_high - out_low) / (high - low)
    straight = low - (out_low * slope.conjugate()).real / abs(slope) ** 2
    assert abs(straight - 6.4) > 0.3
    assert figures.fit_trim(samples).best() == pytest.approx(6.4, abs=2e-3)


def test_trim_fit_shows_a_bad_third_code():
    samples = branch_model(12.9, (8, 16, 24))
    notch, out = samples[16]
    samples[16] = (notch, out * 1.5)
    assert figures.fit_trim(samples).spread > 0.01


def test_trim_fit_refuses_garbled_input():
    with pytest.raises(FigureError, match="two or more"):
        figures.fit_trim({16: (0.5 + 0j, 0.01 + 0j)})
    with pytest.raises(FigureError, match="does not move"):
        figures.fit_trim({12: (0.5 + 0j, 0.01 + 0j), 20: (0.5 + 0j, 0.02 + 0j)})
    with pytest.raises(FigureError, match="not a number"):
        figures.fit_trim({12: (complex(math.nan, 0), 0.01 + 0j), 20: (0.5 + 0j, 0.02 + 0j)})


def test_pilot_phasors_refer_to_half_the_emf():
    wave = wave_of(source(0.040, 850e6) | {"out_p": tone(0.010, 850e6, 90), "out_n": tone(-0.010, 850e6, 90)})
    found = figures.pilot_phasors(wave, START, 40e-9, {"output": ("out_p", "out_n")})
    # 20 mV differential out over 20 mV available, a quarter turn ahead
    assert found["output"] == pytest.approx(1j, abs=1e-4)


# DETECTOR MINIMUM

@pytest.mark.parametrize("shift", [0, 3])
def test_lowest_codes_in_both_orders(shift):
    codes = [10, 11, 12, 13, 14]
    held = {code: 0.30 + 0.001 * abs(code - 12 - shift) for code in codes}
    residues = {code: 0.01 * abs(code - 13) + 0.001 for code in codes}
    found = figures.lowest_codes(held, residues)
    assert found == (min(12 + shift, 14), 13)


def test_lowest_codes_refuses_unmatched_codes():
    with pytest.raises(FigureError, match="same codes"):
        figures.lowest_codes({10: 0.3, 11: 0.2}, {10: 0.01})
    with pytest.raises(FigureError, match="not a number"):
        figures.lowest_codes({10: 0.3, 11: math.nan}, {10: 0.01, 11: 0.02})


# HOLDS THROUGH THE STROBES

def step(level, moment, before=0.0):
    return lambda time: np.where(time < moment, before, level)


def hold_wave(kicks, vdd=1.2):
    """Hold A opens at 100 ns and hold B at 200 ns; each (strobe start, kick on A, kick on B) strobes for 10 ns
    and moves the holds by its kicks halfway through."""
    hold_a = [lambda t: 0.30 + 0 * t]
    hold_b = [lambda t: 0.31 + 0 * t]
    strobe = [lambda t: 0 * t]
    for start, kick_a, kick_b in kicks:
        hold_a.append(step(kick_a, start + 5e-9))
        hold_b.append(step(kick_b, start + 5e-9))
        strobe.append(lambda t, s=start: np.where((t >= s) & (t < s + 10e-9), vdd, 0.0))
    return wave_of({"sample_a": step(0.0, 100e-9, vdd), "sample_b": step(0.0, 200e-9, vdd),
                    "xdut.hold_a": add(*hold_a), "xdut.hold_b": add(*hold_b), "strobe": add(*strobe)}, stop=300e-9)


def test_hold_record_reads_openings_and_moves():
    values, strobes = figures.hold_record(hold_wave([(210e-9, 0.5e-3, -0.2e-3)]), 1.2)
    assert [moment for moment, _ in values["a"]] == pytest.approx([100e-9], abs=20e-12)
    assert values["b"][0][1] == pytest.approx(0.31)
    only = strobes[0]
    assert only.hold_a_move == pytest.approx(0.5e-3, abs=1e-9)
    assert only.difference_move == pytest.approx(0.7e-3, abs=1e-9)
    assert only.decision == pytest.approx(-0.01, abs=1e-9)


# Kicks add up from strobe to strobe, so hold A ends 0.1 and -0.3 mV from its opening, or -0.4 and -0.3 mV.
@pytest.mark.parametrize("kicks, largest", [
    ([(210e-9, 0.1e-3, 0.0), (240e-9, -0.4e-3, 0.0)], -0.3e-3),
    ([(210e-9, -0.4e-3, 0.0), (240e-9, 0.1e-3, 0.0)], -0.4e-3),
])
def test_largest_move_in_either_order(kicks, largest):
    _, strobes = figures.hold_record(hold_wave(kicks), 1.2)
    moved_a, moved_difference = figures.largest_moves(strobes)
    assert moved_a == pytest.approx(largest, abs=1e-9)
    assert moved_difference == pytest.approx(largest, abs=1e-9)


def test_reset_spike_is_left_out_but_a_lasting_step_is_not():
    wave = hold_wave([(210e-9, 0.0, 0.0), (240e-9, 0.0, 0.0)])
    time = wave.time
    spike = np.where((time >= 220e-9) & (time < 220.8e-9), -2e-3, 0.0)
    lasting = np.where(time >= 250.2e-9, 0.3e-3, 0.0)
    wave.signals["v(xdut.hold_a)"] = wave.signals["v(xdut.hold_a)"] + spike + lasting
    _, strobes = figures.hold_record(wave, 1.2)
    assert strobes[0].hold_a_move == pytest.approx(0.0, abs=1e-9)
    assert strobes[1].hold_a_move == pytest.approx(0.0, abs=1e-9)
    wave.signals["v(xdut.hold_a)"] = wave.signals["v(xdut.hold_a)"] + np.where(time >= 221e-9, 0.3e-3, 0.0)
    _, strobes = figures.hold_record(wave, 1.2)
    assert strobes[1].hold_a_move == pytest.approx(0.3e-3, abs=1e-9)


def test_a_hold_may_close_as_the_strobe_falls():
    wave = hold_wave([(210e-9, 0.0, 0.0)])
    time = wave.time
    wave.signals["v(sample_b)"] = wave.signals["v(sample_b)"] + np.where(time >= 219.9e-9, 1.2, 0.0)
    _, strobes = figures.hold_record(wave, 1.2)
    assert len(strobes) == 1
    wave.signals["v(sample_b)"] = wave.signals["v(sample_b)"] + np.where(time >= 215e-9, 1.2, 0.0)
    with pytest.raises(FigureError):
        figures.hold_record(wave, 1.2)


def test_hold_record_refuses_a_run_without_strobes():
    with pytest.raises(FigureError):
        figures.hold_record(hold_wave([]), 1.2)


def test_hold_record_refuses_a_strobe_before_the_holds_open():
    with pytest.raises(FigureError):
        figures.hold_record(hold_wave([(150e-9, 0.0, 0.0)]), 1.2)


def test_hold_record_refuses_a_missing_hold():
    wave = hold_wave([(210e-9, 0.0, 0.0)])
    del wave.signals["v(xdut.hold_b)"]
    with pytest.raises((FigureError, SpectrumError, KeyError)):
        figures.hold_record(wave, 1.2)


# IMAGES

def test_image_margins_against_the_residue():
    side = add(tone(0.5e-3, 850e6), tone(5e-3, 2550e6), tone(1.5e-3, 4250e6), tone(0.25e-3, 2750e6))
    wave = wave_of({"rect_p": side, "rect_n": lambda t: -side(t)})
    margins, found = figures.image_margins(wave, "rect_p", "rect_n", START, 20e-9)
    assert margins[2550e6] == pytest.approx(-20.0, abs=0.01)
    assert margins[4250e6] == pytest.approx(-9.54, abs=0.01)
    assert margins[2750e6] == pytest.approx(6.02, abs=0.01)
    assert found[850e6].amplitude == pytest.approx(1e-3, rel=1e-3)


def test_image_margins_count_the_lo_beats():
    side = add(tone(0.5e-3, 850e6), tone(0.05e-3, 2550e6), tone(2e-3, 50e6), tone(0.1e-3, 650e6))
    wave = wave_of({"rect_p": side, "rect_n": lambda t: -side(t)})
    margins, _ = figures.image_margins(wave, "rect_p", "rect_n", START, 20e-9)
    assert margins[50e6] == pytest.approx(-12.04, abs=0.01)
    assert margins[650e6] == pytest.approx(13.98, abs=0.01)
    assert margins[1050e6] > 200
    assert figures.smallest_margin(margins, figures.BEATS) == margins[50e6]
    assert figures.smallest_margin(margins, figures.IMAGES) == margins[2550e6]


def test_image_margins_refuse_a_silent_residue():
    wave = wave_of({"rect_p": tone(5e-3, 2550e6), "rect_n": lambda t: 0 * t})
    with pytest.raises(FigureError):
        figures.image_margins(wave, "rect_p", "rect_n", START, 20e-9)


def test_tx_image_against_the_passband():
    wave = wave_of(source(0.04, 850e6) | {"out_p": tone(0.002, 2550e6), "out_n": lambda t: 0 * t})
    # 2 mV of image over 20 mV available is -20 dB, 14 dB of passband gain below that
    assert figures.tx_image_db(wave, START, 20e-9, 14.0) == pytest.approx(-34.0, abs=0.01)
