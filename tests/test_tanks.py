import numpy as np
import pytest

from mounch import spectrum, tanks
from mounch.spectrum import SpectrumError

STEP = 5e-12
STOP = 220e-9


def wave_of(columns, stop=STOP):
    time = np.arange(0, stop + STEP / 2, STEP)
    return spectrum.Waveform(time, {f"v({name})": function(time) for name, function in columns.items()})


def cosine(amplitude, frequency, phase_deg=0.0, offset=0.0):
    return lambda time: offset + amplitude * np.cos(2 * np.pi * frequency * time + np.radians(phase_deg))


def pulse(low, high, frequency, delay):
    """A 25% gate pulse of one LO phase."""
    return lambda time: np.where(((time * frequency - delay) % 1.0) < 0.25, high, low)


# GAIN

def test_node_gain_of_a_known_differential_tone():
    wave = wave_of({"a": cosine(0.25, 900e6, 10), "b": cosine(-0.25, 900e6, 10)})
    # 0.5 V differential over a 0.25 V reference is a factor of 2
    assert tanks.node_gain_db(wave, "a", "b", 0.25, 900e6) == pytest.approx(6.0206, abs=1e-3)
    assert tanks.node_gain_db(wave, "a", None, 0.25, 900e6) == pytest.approx(0.0, abs=1e-3)


def test_tank_b_selectivity_sign_and_size():
    wave = wave_of({
        "in_p": lambda t: cosine(0.04, 900e6)(t) + cosine(0.01, 850e6)(t),
        "in_n": lambda t: cosine(-0.04, 900e6)(t) + cosine(-0.01, 850e6)(t),
    })
    figures = tanks.tank_b(wave)
    assert figures["gain_900_db"] == pytest.approx(20 * np.log10(0.08 / 0.01), abs=1e-3)
    assert figures["gain_850_db"] == pytest.approx(20 * np.log10(0.02 / 0.01), abs=1e-3)
    assert figures["selectivity_db"] == pytest.approx(12.041, abs=1e-3)


# THRESHOLD

def test_threshold_of_a_linear_sweep():
    gate = np.linspace(0, 1, 201)
    target = tanks.THRESHOLD_CURRENT * tanks.SWITCH_WIDTH / tanks.SWITCH_LENGTH
    current = target * gate / 0.4  # reaches the target at exactly 0.4 V
    assert tanks.threshold(gate, current) == pytest.approx(0.4, abs=1e-9)


def test_threshold_refuses_a_falling_or_flat_sweep():
    gate = np.linspace(0, 1, 11)
    with pytest.raises(SpectrumError):
        tanks.threshold(gate[::-1], np.linspace(0, 1, 11))
    with pytest.raises(SpectrumError):
        tanks.threshold(gate, np.zeros(11))


# SWITCH STRESS

def test_switch_stress_finds_the_worst_switch_in_either_order():
    gentle = {"g0": pulse(0.0, 1.0, 900e6, 0.0), "s0": lambda t: 0 * t, "d0": lambda t: 0 * t}
    harsh = {"g1": pulse(0.1, 1.2, 900e6, 0.25), "s1": lambda t: -0.05 + 0 * t, "d1": lambda t: 0 * t}
    wave = wave_of({**gentle, **harsh})
    first = [("g0", "s0", "d0"), ("g1", "s1", "d1")]
    for order in (first, first[::-1]):
        largest, open_vgs = tanks.switch_stress(wave, order)
        assert largest == pytest.approx(1.25, abs=1e-9)
        assert open_vgs == pytest.approx(0.15, abs=1e-9)


def test_switch_stress_refuses_a_gate_that_is_not_clocked():
    wave = wave_of({"g": lambda t: 0.24 + 0.1 * np.sin(2 * np.pi * 900e6 * t), "s": lambda t: 0 * t})
    with pytest.raises(SpectrumError):
        tanks.switch_stress(wave, [("g", "s", "s")])


# FILES

def test_missing_and_garbled_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tanks.main(["tank_b"]) == 1
    (tmp_path / "tank_b.txt").write_text("time v(in_p) v(in_n)\n0 1 2\n1e-12 x 2\n")
    assert tanks.main(["tank_b"]) == 1
    assert "Error" in capsys.readouterr().err
    assert tanks.main(["tank_c"]) == 2


def test_sweep_file_needs_its_own_scale(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep id_probe\n0 0\n0.5 1e-4\n1 1e-3\n")
    assert spectrum.load(path, scale="v-sweep").time[-1] == 1
    with pytest.raises(SpectrumError):
        spectrum.load(path)


def test_stress_is_read_in_the_settled_window_only():
    kick = lambda t: pulse(0.0, 1.0, 900e6, 0.0)(t) + np.where(t < 10e-9, 0.5, 0.0)
    wave = wave_of({"g": kick, "s": lambda t: 0 * t})
    largest, _ = tanks.switch_stress(tanks.settled(wave), [("g", "s", "s")])
    assert largest == pytest.approx(1.0, abs=1e-9)
    with pytest.raises(SpectrumError):
        tanks.settled(wave_of({"g": kick}, stop=100e-9))
