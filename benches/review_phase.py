import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "common"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import deck  # noqa: E402
import whole  # noqa: E402
from mounch import figures, spectrum  # noqa: E402

# PILOT PHASE AGAINST THE 850 MHZ LO
# The images at 4 f_LO - f turn by four times the pilot's phase against the LO, so these four phases
# put them at 0, 90, 180 and 270 degrees against the residue's harmonics.
PHASES = (0.0, 22.5, 45.0, 67.5)
SPAN = 2

# DECISIONS BETWEEN NEIGHBOURING CODES
# As the search makes them: the tracking hold follows the new code for the wait and the sample
# (12 cycles), opens, and after a guard cycle the comparator strobes twice with the swap between.
# The two holds take turns, so each code is tracked once and compared with both neighbours.
TRACK_CYCLES = 12
DECISION_CYCLES = 16
FIRST_TRACK_CYCLES = 8
EDGE = 80e-12


def pulses(intervals, vdd):
    """PWL points for a control that is high over each (start, end)."""
    points = ["0 0"] if intervals[0][0] > 0 else [f"0 {vdd}"]
    for start, end in intervals:
        if start > 0:
            points += [f"{start:.6g} 0", f"{start + EDGE:.6g} {vdd}"]
        points += [f"{end:.6g} {vdd}", f"{end + EDGE:.6g} 0"]
    return " ".join(points)


def schedule(corner, codes):
    """Start of the decisions, the code segments, the controls' high intervals and the stop."""
    period = whole.CLOCK_PERIOD
    first = whole.warmup(corner) + FIRST_TRACK_CYCLES * period
    starts = [first + index * DECISION_CYCLES * period for index in range(len(codes) - 1)]
    segments = [(0.0, codes[0]), *((start, code) for start, code in zip(starts, codes[1:]))]
    tracks = {"a": [(0.0, first)], "b": []}
    strobes, swaps = [], []
    for index, start in enumerate(starts):
        tracker = "b" if index % 2 == 0 else "a"
        opening = start + TRACK_CYCLES * period
        tracks[tracker].append((0.0 if index == 0 else start, opening))
        strobes += [(opening + period, opening + 2 * period), (opening + 3 * period, opening + 4 * period)]
        swaps.append((opening + 2 * period, opening + 4 * period))
    stop = starts[-1] + DECISION_CYCLES * period + 2e-9
    return starts, segments, tracks, strobes, swaps, stop


def phase_deck(env, codes, phase_deg, folder):
    vdd = float(env["vdd"])
    _, segments, tracks, strobes, swaps, stop = schedule(env["corner"], codes)
    emf = figures.emf_of_dbm(whole.PILOT_DBM)
    rectifier = " ".join(f"v({node})" for node in whole.RECTIFIER)
    nodes = (f"v(out_p) v(out_n) v(emf_p) v(emf_n) v(xdut.hold_a) v(xdut.hold_b) v(sample_a) v(sample_b) "
             f"v(strobe) v(swap) v(cmp) {rectifier}")
    controls = {"sample_a": tracks["a"], "sample_b": tracks["b"], "strobe": strobes, "swap": swaps}
    lines = [*deck.chip_lines(env),
             f"Bpilot_p emf_p tone_p v = {emf / 2:.6g}*sin(2*pi*850e6*time+{phase_deg:.6g}*pi/180)",
             f"Bpilot_n emf_n tone_n v = -{emf / 2:.6g}*sin(2*pi*850e6*time+{phase_deg:.6g}*pi/180)",
             "Vtone_p tone_p 0 0", "Vtone_n tone_n 0 0", deck.DUT, "Vcal cal_en 0 {vdd}", "Vlogic vdd vdd_logic 0",
             *(f"V{name}_src {name}_src 0 pwl({pulses(intervals, vdd)})" for name, intervals in controls.items()),
             *(f"Xbuf_{name} {name} {name}_src vdd_logic 0 sg13g2_buf_1" for name in controls),
             *deck.stepped_code(segments, vdd),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {nodes}",
             f"tran {whole.GRID} {stop:.6g} 0 {whole.STEP}", f"wrdata phase.txt {nodes}", ".endc"]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "phase.sp"
    path.write_text("\n".join(["Mounch pilot phase", *lines, ".end", ""]))
    return path


def run_all(decks):
    """Runs the decks, a few at a time, each ngspice on one thread in its own folder."""
    jobs = max(1, int(os.environ.get("REVIEW_JOBS", "4")))
    waiting, running, failed = list(decks), [], []
    while waiting or running:
        while waiting and len(running) < jobs:
            path = waiting.pop(0)
            log = open(path.with_suffix(".log"), "w")
            running.append((path, log, subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=log,
                                                        stderr=subprocess.STDOUT)))
        path, log, process = running.pop(0)
        process.wait()
        log.close()
        text = path.with_suffix(".log").read_text(errors="replace")
        if process.returncode or deck.FAILURE.search(text):
            failed.append(path)
    if failed:
        raise deck.BenchError(f"ngspice failed in {', '.join(str(path) for path in failed)}")


def read_phase(wave, codes, corner, vdd):
    """Held value, residue and rectifier spectrum of each code, and each decision's strobes."""
    starts, *_ = schedule(corner, codes)
    period = whole.CLOCK_PERIOD
    openings = {0: (whole.warmup(corner) + FIRST_TRACK_CYCLES * period, "a")}
    for index, start in enumerate(starts):
        openings[index + 1] = (start + TRACK_CYCLES * period, "b" if index % 2 == 0 else "a")
    held, residues, margins = {}, {}, {}
    for index, (opening, hold) in openings.items():
        code = codes[index]
        held[code] = figures.value_at(wave, f"xdut.hold_{hold}", opening + 1e-9)
        window = round((opening - 1e-9 - whole.WINDOW) / whole.GRID) * whole.GRID
        residues[code] = figures.gain_db(wave, figures.PILOT, window, whole.WINDOW)
        margins[code] = figures.image_margins(wave, *whole.RECTIFIER, window, whole.WINDOW)
    decisions = []
    for index, start in enumerate(starts):
        opening = start + TRACK_CYCLES * period
        first = figures.value_at(wave, "cmp", opening + 2 * period - 1e-9) > vdd / 2
        second = figures.value_at(wave, "cmp", opening + 4 * period - 1e-9) > vdd / 2
        tracker = "b" if index % 2 == 0 else "a"
        codes_on = {tracker: codes[index + 1], ("a" if tracker == "b" else "b"): codes[index]}
        lower_hold = "b" if first else "a"
        lower, upper = codes_on[lower_hold], codes_on["a" if lower_hold == "b" else "b"]
        good, bad = sorted(codes_on.values(), key=residues.get)
        decisions.append({"agree": first != second, "right": residues[lower] < residues[upper],
                          "quantity_mv": 1e3 * (held[bad] - held[good]), "pair": (codes[index], codes[index + 1])})
    return held, residues, margins, decisions


def main():
    env = deck.environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    fitted, *_ = whole.estimate(env, folder)
    best = fitted.best()
    centre = min(31 - SPAN, max(SPAN, round(best)))
    codes = list(range(centre - SPAN, centre + SPAN + 1))
    print(f"code_estimate = {best:.4g}")
    decks = [phase_deck(env, codes, phase, folder / f"phase{index}") for index, phase in enumerate(PHASES)]
    run_all(decks)

    wrong = split = offset = 0
    smallest_margin = smallest_beats = None
    for index, (phase, path) in enumerate(zip(PHASES, decks)):
        wave = figures.resample(deck.load(path.parent, "phase.txt"), whole.GRID)
        held, residues, margins, decisions = read_phase(wave, codes, env["corner"], vdd)
        print(f"phase{index}_deg = {phase:.4g}")
        for code in codes:
            print(f"phase{index}_held_c{code}_v = {held[code]:.6g}")
            print(f"phase{index}_residue_c{code}_db = {residues[code]:.4g}")
            found = margins[code][1]
            for frequency in (figures.PILOT, *figures.IMAGES):
                print(f"phase{index}_rectifier_c{code}_{frequency / 1e6:.0f}_dbv = {found[frequency].dbv:.4g}")
        for number, decision in enumerate(decisions):
            low, high = decision["pair"]
            print(f"phase{index}_decision_c{low}_c{high}_mv = {decision['quantity_mv']:.4g}")
            print(f"phase{index}_decision_c{low}_c{high}_agree = {int(decision['agree'])}")
            print(f"phase{index}_decision_c{low}_c{high}_right = {int(decision['right'])}")
            split += not decision["agree"]
            wrong += decision["agree"] and not decision["right"]
        lowest_held, lowest_residue = figures.lowest_codes(held, residues)
        print(f"phase{index}_lowest_held_code = {lowest_held}")
        print(f"phase{index}_lowest_residue_code = {lowest_residue}")
        offset = max(offset, abs(lowest_held - lowest_residue))
        margin = min(figures.smallest_margin(margins[code][0], figures.IMAGES) for code in codes)
        beats = min(figures.smallest_margin(margins[code][0], figures.BEATS) for code in codes)
        print(f"phase{index}_image_margin_db = {margin:.4g}")
        print(f"phase{index}_beat_margin_db = {beats:.4g}")
        smallest_margin = margin if smallest_margin is None else min(smallest_margin, margin)
        smallest_beats = beats if smallest_beats is None else min(smallest_beats, beats)
    print(f"decisions_split = {split}")
    print(f"decisions_wrong = {wrong}")
    print(f"minimum_offset_steps = {offset}")
    print(f"image_margin_db = {smallest_margin:.4g}")
    print(f"beat_margin_db = {smallest_beats:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, spectrum.SpectrumError) as error:
        print(f"review_phase bench failed: {error}", file=sys.stderr)
        sys.exit(1)
