import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "common"))

import deck  # noqa: E402
from mounch import figures, spectrum  # noqa: E402

# BLOCKER SCHEDULE
# Each level ramps in over RAMP with a raised cosine and is read in one window after SETTLE. A slower
# ramp than the notch tank's time constant keeps its 850 MHz transient out of the 900 MHz bin.
LEVELS_DBM = (-27.0, -21.0, -15.0, -9.0)
TONE_EMF = 0.040
CODE = 16
CLEAN_START = 80e-9
RAMP = 30e-9
SETTLE = 10e-9
WINDOW = 40e-9
STEP = 10e-12
GRID = 5e-12


def schedule():
    """(level in dBm or None, window start) for the clean window and each blocker level."""
    windows = [(None, CLEAN_START)]
    ramp_start = CLEAN_START + WINDOW
    for level in LEVELS_DBM:
        windows.append((level, ramp_start + RAMP + SETTLE))
        ramp_start += RAMP + SETTLE + WINDOW
    return windows, ramp_start


def envelope_source(windows):
    """Blocker amplitude per side, as a PWL of raised-cosine steps sampled every 2 ns."""
    points, amplitude = [(0.0, 0.0)], 0.0
    for level, start in windows[1:]:
        target = figures.emf_of_dbm(level) / 2
        ramp_start = start - SETTLE - RAMP
        for index in range(16):
            fraction = 0.5 - 0.5 * math.cos(math.pi * index / 15)
            points.append((ramp_start + RAMP * index / 15, amplitude + (target - amplitude) * fraction))
        amplitude = target
    return "Vlevel level 0 pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def main():
    env = deck.environment()
    folder = Path(env["dir"])
    windows, stop = schedule()
    nodes = "v(out_p) v(out_n) v(emf_p) v(emf_n)"
    lines = [*deck.chip_lines(env), envelope_source(windows),
             "Bblock_p emf_p tone_p v = v(level)*sin(2*pi*850e6*time)",
             f"Vtone_p tone_p 0 sin(0 {TONE_EMF / 2} 900e6)",
             "Bblock_n emf_n tone_n v = -v(level)*sin(2*pi*850e6*time)",
             f"Vtone_n tone_n 0 sin(0 {-TONE_EMF / 2} 900e6)",
             deck.DUT.replace("cal_en sample_a sample_b strobe swap cmp", "0 0 0 0 0 cmp"),
             f"Xcode vdd 0 trim0 trim1 trim2 trim3 trim4 fixed_code code={CODE}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {nodes}",
             f"tran {GRID} {stop:.6g} 0 {STEP}", f"linearize {nodes}", f"wrdata desense.txt {nodes}", ".endc"]
    deck.run("desense", lines, folder)
    wave = deck.load(folder, "desense.txt")

    clean = figures.gain_db(wave, figures.MAIN, windows[0][1], WINDOW)
    print(f"gain_clean_db = {clean:.4f}")
    levels, gains = [], []
    for level, start in windows[1:]:
        gain = figures.gain_db(wave, figures.MAIN, start, WINDOW)
        levels.append(level)
        gains.append(gain)
        print(f"drop_m{-level:.0f}dbm_db = {clean - gain:.4f}")
    print(f"tx_desense_dbm = {figures.desense_dbm(levels, gains, clean):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, spectrum.SpectrumError) as error:
        print(f"desense bench failed: {error}", file=sys.stderr)
        sys.exit(1)
