import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import detector_post  # noqa: E402
from mounch import spectrum  # noqa: E402
from mounch.spectrum import SpectrumError  # noqa: E402

STEP = 20e-12
START = 300e-9


def rectifier(kick, tau, stop=700e-9):
    """A rectifier output at 0.3 V that jumps by kick at START and decays with tau."""
    time = np.arange(0, stop, STEP)
    after = np.clip(time - START, 0, None)
    values = 0.3 + np.where(time >= START, kick * np.exp(-after / tau), 0.0)
    return spectrum.Waveform(time, {"v(xenv.rect)": values})


def test_excursion_of_a_decaying_kick():
    move, returned = detector_post.excursion(rectifier(0.05, 20e-9), START, START + 300e-9)
    # The trailing 10 ns average of a 20 ns decay from 50 mV is 64.9 exp(-t / 20 ns) mV once the window is
    # past the kick, so it peaks at 39.3 mV and falls under 1 mV 20 ln(64.9) ns after the kick.
    assert move == pytest.approx(0.0393, rel=0.02)
    assert returned == pytest.approx(83.5e-9, abs=2e-9)


def test_excursion_tells_a_slower_decay():
    _, fast = detector_post.excursion(rectifier(0.05, 20e-9), START, START + 300e-9)
    _, slow = detector_post.excursion(rectifier(0.05, 40e-9), START, START + 300e-9)
    assert slow == pytest.approx(2 * fast, rel=0.1)


def test_excursion_fails_when_the_rectifier_never_returns():
    with pytest.raises(SpectrumError):
        detector_post.excursion(rectifier(0.05, 500e-9), START, START + 300e-9)


def test_excursion_fails_without_samples_before_the_start():
    with pytest.raises(SpectrumError):
        detector_post.excursion(rectifier(0.05, 20e-9), 0.0, 200e-9)


def test_post_fails_without_its_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert detector_post.main() == 1
    assert "no such waveform" in capsys.readouterr().err
