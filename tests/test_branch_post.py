import cmath
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from mounch.spectrum import SpectrumError

SOURCE = Path(__file__).resolve().parent.parent / "benches" / "branch_post.py"
spec = importlib.util.spec_from_file_location("branch_post", SOURCE)
branch_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(branch_post)

STEP = 10e-12
LSB = 1e-4
THETA = math.radians(1.0)

# Tank seen as a Norton source: h(c) = 64 e^(j theta) / (48 + c) with a 28 LSB base leg and
# 20 LSB fixed at the node, so k(16) = 1, the first step is 1/48 and the span 79/48.
B = 1 / (64 * LSB * cmath.exp(1j * THETA))
A = 20 * LSB * B


def model(code, a=A, b=B):
    return 1 / (a + b * (28 + code) * LSB)


def cosine(amplitude, frequency, phase_rad):
    return lambda time: amplitude * np.cos(2 * np.pi * frequency * time + phase_rad)


def write_legs(folder):
    values = [28 * LSB] + [(28 + 2 ** bit) * LSB for bit in range(5)]
    for leg, conductance in enumerate(values):
        (folder / f"branch_leg{leg}.txt").write_text(f"frequency g b\n8.5e8 {conductance:.12e} 0.0\n")


def write_branch(folder, code, ratio, stop=branch_post.STOP):
    time = np.arange(200e-9, stop + STEP / 2, STEP)
    reference = {850e6: (0.05, math.radians(30)), 900e6: (0.005, math.radians(-10))}
    notch = {850e6: (0.05 * abs(ratio), math.radians(30) + cmath.phase(ratio)),
             900e6: (0.1 * 0.005 * abs(ratio), math.radians(-10) + cmath.phase(ratio))}

    def pair(tones):
        whole = sum(cosine(amplitude, frequency, phase)(time) for frequency, (amplitude, phase) in tones.items())
        return whole / 2, -whole / 2

    columns = {}
    columns["v(nout_p)"], columns["v(nout_n)"] = pair(notch)
    columns["v(rout_p)"], columns["v(rout_n)"] = pair(reference)
    columns["v(out_p)"], columns["v(out_n)"] = pair({900e6: (0.04, 0.0)})
    columns["v(band_p)"], columns["v(band_n)"] = pair({900e6: (0.01, 0.5)})
    data = np.column_stack([time, *columns.values()])
    header = "time " + " ".join(columns)
    np.savetxt(folder / f"branch_c{code}.txt", data, fmt="%.12e", header=header, comments="")


def write_bench(folder, ratios=None):
    write_legs(folder)
    for code in (0, 1, 16, 31):
        write_branch(folder, code, (ratios or {}).get(code, model(code)))


# KNOWN ANSWER

def test_known_tank(tmp_path):
    write_bench(tmp_path)
    found = branch_post.figures(tmp_path)
    assert found["k_c16"] == pytest.approx(1.0, abs=1e-5)
    assert found["k_c0"] == pytest.approx(64 / 48, rel=1e-5)
    assert found["k_c31"] == pytest.approx(64 / 79, rel=1e-5)
    assert found["phase_deg_c16"] == pytest.approx(1.0, abs=1e-3)
    assert found["h900_rel_db_c16"] == pytest.approx(-20.0, abs=1e-3)
    assert found["span"] == pytest.approx(79 / 48, rel=1e-5)
    assert found["max_step_pct"] == pytest.approx(100 / 48, rel=1e-4)
    assert found["max_step_code"] == 0
    assert found["step_pct_c0_c1"] == pytest.approx(100 / 48, rel=1e-4)
    assert found["best_code"] == 16
    assert found["phase_deg_best"] == pytest.approx(1.0, abs=1e-6)
    assert found["fit_error_pct_c1"] == pytest.approx(0, abs=1e-4)
    assert found["fixed_g_lsb"] == pytest.approx(20, rel=1e-6)
    assert found["base_g_lsb"] == pytest.approx(28, rel=1e-6)
    assert found["lsb_ms"] == pytest.approx(0.1, rel=1e-6)
    assert found["passband_db_c16"] == pytest.approx(12.041, abs=1e-3)


def test_lagging_notch_reads_negative(tmp_path):
    write_bench(tmp_path, {code: model(code).conjugate() for code in (0, 1, 16, 31)})
    found = branch_post.figures(tmp_path)
    assert found["phase_deg_c16"] == pytest.approx(-1.0, abs=1e-3)
    assert found["phase_deg_best"] == pytest.approx(-1.0, abs=1e-6)


def test_phase_drift_of_a_capacitive_node(tmp_path):
    a = (20 + 10j) * LSB * B
    write_bench(tmp_path, {code: model(code, a=a) for code in (0, 1, 16, 31)})
    found = branch_post.figures(tmp_path)
    drift = math.degrees(math.atan(10 / 48) - math.atan(10 / 79))
    assert found["phase_drift_deg"] == pytest.approx(drift, abs=1e-4)
    assert found["phase_drift_deg_c8_c24"] == pytest.approx(math.degrees(math.atan(10 / 56) - math.atan(10 / 72)), abs=1e-4)
    assert found["phase_deg_c0"] < found["phase_deg_c16"] < found["phase_deg_c31"]
    for code in (8, 16, 24):
        assert found[f"phase_deg_fit_c{code}"] == pytest.approx(1.0 - math.degrees(math.atan(10 / (48 + code))), abs=1e-4)
    assert found["phase_worst_deg"] == pytest.approx(abs(1.0 - math.degrees(math.atan(10 / 56))), abs=1e-4)
    assert found["fixed_b_lsb"] == pytest.approx(10, rel=1e-6)
    assert found["best_code"] == 17


def test_phase_at_the_reached_codes_follows_the_bits(tmp_path):
    # Bit 3 read as twice its weight moves code 8 by 8 LSB and code 24 not at all against code 16
    write_bench(tmp_path, {code: model(code, a=(20 + 10j) * LSB * B) for code in (0, 1, 16, 31)})
    found = branch_post.figures(tmp_path)
    (tmp_path / "branch_leg4.txt").write_text(f"frequency g b\n8.5e8 {(28 + 16) * LSB:.12e} 0.0\n")
    doubled = branch_post.figures(tmp_path)
    assert doubled["phase_deg_fit_c8"] != pytest.approx(found["phase_deg_fit_c8"], abs=0.05)


def test_phase_with_a_missing_tone_fails(tmp_path):
    write_bench(tmp_path, {31: 0j})
    with pytest.raises(SpectrumError, match="notch node has no 850 MHz tone"):
        branch_post.figures(tmp_path)


def test_load_admittance_adds_the_bits_that_are_set():
    base, bits = 3 + 1j, [1, 2, 4, 8, 16]
    assert branch_post.load_admittance(base, bits, 0) == base
    assert branch_post.load_admittance(base, bits, 5) == base + 5
    assert branch_post.load_admittance(base, bits, 31) == base + 31


# WORST AND BEST, BOTH ORDERS

@pytest.mark.parametrize("gains, worst", [([1.30, 1.25, 1.24, 1.23], 0), ([1.30, 1.29, 1.28, 1.20], 2)])
def test_largest_step_is_found_anywhere(gains, worst):
    step, code = branch_post.largest_step(gains)
    assert code == worst
    assert step == pytest.approx(abs(gains[worst] / gains[worst + 1] - 1) * 100)


@pytest.mark.parametrize("ratios, best", [({0: 1.002, 5: 0.98, 9: 0.90}, 0), ({0: 0.90, 5: 0.98, 9: 1.002}, 9)])
def test_best_code_has_the_smallest_residue(ratios, best):
    assert branch_post.best_code(ratios) == best


def test_best_code_counts_phase():
    ratios = {3: cmath.rect(1.0, math.radians(4)), 4: cmath.rect(0.99, 0.0)}
    assert branch_post.best_code(ratios) == 4


# MISSING OR GARBLED INPUT

def test_missing_code_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "branch_c1.txt").unlink()
    with pytest.raises(SpectrumError, match="no such waveform"):
        branch_post.figures(tmp_path)


def test_short_transient_fails(tmp_path):
    write_bench(tmp_path)
    write_branch(tmp_path, 16, model(16), stop=250e-9)
    with pytest.raises(SpectrumError, match="does not cover"):
        branch_post.figures(tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "frequency g\n8.5e8 1e-3\n",
    "frequency g b\n8.5e8 1e-3 nan\n",
    "frequency g b\n8.5e8 1e-3 x\n",
    "frequency g b\n8.5e8 1e-3 0\n8.5e8 1e-3 0\n",
    "frequency g b\n9.0e8 1e-3 0\n",
])
def test_garbled_leg_fails(tmp_path, text):
    write_bench(tmp_path)
    (tmp_path / "branch_leg3.txt").write_text(text)
    with pytest.raises(SpectrumError):
        branch_post.figures(tmp_path)


def test_missing_leg_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "branch_leg5.txt").unlink()
    with pytest.raises(SpectrumError, match="no leg admittance file"):
        branch_post.figures(tmp_path)


def test_bit_without_conductance_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "branch_leg2.txt").write_text(f"frequency g b\n8.5e8 {27 * LSB:.12e} 0.0\n")
    with pytest.raises(SpectrumError, match="no conductance"):
        branch_post.figures(tmp_path)


def test_silent_notch_fails(tmp_path):
    write_bench(tmp_path, {16: 0j})
    with pytest.raises(SpectrumError, match="notch node has no 850 MHz tone"):
        branch_post.figures(tmp_path)


def test_main_fails_without_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert branch_post.main() == 1
    assert "Error" in capsys.readouterr().err


def test_main_fails_when_the_fit_misses_the_check_code(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, {1: model(1) * 1.01})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert branch_post.main() == 1
    printed = capsys.readouterr()
    assert "fit_error_pct_c1 = -0.99" in printed.out
    assert "not trusted" in printed.err


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert branch_post.main() == 0
    assert "best_code = 16" in capsys.readouterr().out
