import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "common"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import deck  # noqa: E402
import whole  # noqa: E402
from mounch import figures, spectrum  # noqa: E402

# CODE SWEEP
# Each code is held as the search holds it: hold A tracks through the W cycles of the wait and the
# SAMPLE cycles of the sample, and opens when the code changes.
SPAN = 4
SETTLE_CYCLES = 8
SAMPLE_CYCLES = 4


def sweep(env, folder, codes):
    vdd = float(env["vdd"])
    period = whole.CLOCK_PERIOD
    segment = (SETTLE_CYCLES + SAMPLE_CYCLES) * period
    warmup = whole.warmup(env["corner"])
    starts = [warmup + index * segment for index in range(len(codes))]
    stop = starts[-1] + segment + 2e-9
    points = ["0 0"]
    for start in starts:
        opens, closes = start + 1e-9, start + segment - 1e-9
        points += [f"{opens:.6g} 0", f"{opens + 80e-12:.6g} {vdd}", f"{closes:.6g} {vdd}", f"{closes + 80e-12:.6g} 0"]
    nodes = "v(out_p) v(out_n) v(emf_p) v(emf_n) v(xdut.hold_a)"
    lines = [*deck.chip_lines(env), *whole.pilot_lines(figures.emf_of_dbm(whole.PILOT_DBM)),
             "Vtone_p tone_p 0 0", "Vtone_n tone_n 0 0",
             deck.DUT.replace("cal_en sample_a sample_b strobe swap cmp", "cal_en sample_a 0 0 0 cmp"),
             "Vcal cal_en 0 {vdd}", "Vlogic vdd vdd_logic 0",
             f"Vsample sample_src 0 pwl({' '.join(points)})", "Xsample sample_a sample_src vdd_logic 0 sg13g2_buf_1",
             *deck.stepped_code([(0.0, codes[0]), *zip(starts[1:], codes[1:])], vdd),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {nodes}",
             f"tran {whole.GRID} {stop:.6g} 0 {whole.STEP}", f"linearize {nodes}", f"wrdata sweep.txt {nodes}", ".endc"]
    deck.run("sweep", lines, folder)
    wave = deck.load(folder, "sweep.txt")
    held, residues = {}, {}
    for code, start in zip(codes, starts):
        end = start + segment - 1e-9
        held[code] = figures.value_at(wave, "xdut.hold_a", end + 1.5e-9)
        moment = round((end - whole.WINDOW) / whole.GRID) * whole.GRID
        residues[code] = figures.gain_db(wave, figures.PILOT, moment, whole.WINDOW)
    return held, residues


def main():
    env = deck.environment()
    folder = Path(env["dir"])
    fitted, *_ = whole.estimate(env, folder)
    best = fitted.best()
    centre = min(31 - SPAN, max(SPAN, round(best)))
    codes = list(range(centre - SPAN, centre + SPAN + 1))
    print(f"code_estimate = {best:.4g}")
    held, residues = sweep(env, folder, codes)
    for code in codes:
        print(f"held_c{code}_v = {held[code]:.6g}")
        print(f"residue_c{code}_db = {residues[code]:.4g}")
    lowest_held, lowest_residue = figures.lowest_codes(held, residues)
    print(f"lowest_held_code = {lowest_held}")
    print(f"lowest_residue_code = {lowest_residue}")
    print(f"minimum_offset_steps = {abs(lowest_held - lowest_residue)}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, spectrum.SpectrumError) as error:
        print(f"review_r5 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
