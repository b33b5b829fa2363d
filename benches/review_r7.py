import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "common"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import deck  # noqa: E402
import whole  # noqa: E402
from mounch import figures, spectrum  # noqa: E402

# COLD START AND A SECOND PRESET EDGE
# The search is preset one step below the estimate straight after the operating point, as a cold chip
# would be, and opens hold A on the preset code after its settle wait (12 cycles) and sample (4). A
# second edge with the same code, once hold B is tracking the trial, restarts the wait, so hold A
# opens on the same code again on a settled chain. The trial then runs to its two strobes.
SECOND_EDGE = 20
RUN_CYCLES = SECOND_EDGE + 16 + 12 + 4 + 2


def cold_start(env, folder, preset):
    vdd = float(env["vdd"])
    library = deck.ROOT / "build" / "cal_search_w12.so"
    if not library.is_file():
        raise deck.BenchError(f"{library} is missing; run make first")
    link = folder / "cal_search_w12.so"
    link.unlink(missing_ok=True)
    link.symlink_to(library)
    stop = whole.edge(RUN_CYCLES)
    (folder / "stimulus.txt").write_text(whole.stimulus([0, SECOND_EDGE], stop))
    nodes = "v(xdut.hold_a) v(xdut.hold_b) v(sample_a) v(sample_b) v(strobe) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)"
    lines = [*deck.chip_lines(env), *whole.pilot_lines(figures.emf_of_dbm(whole.PILOT_DBM)),
             "Vtone_p tone_p 0 0", "Vtone_n tone_n 0 0", deck.DUT, *whole.logic_lines(),
             *(f"Vpreset{bit} pc{bit}_a 0 {vdd * ((preset >> bit) & 1):.4g}" for bit in range(5)),
             ".control", "set num_threads=1", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames",
             f"save {nodes}", f"tran {whole.GRID} {stop:.9g} 0 {whole.STEP}", f"wrdata cold.txt {nodes}", ".endc"]
    deck.run("cold", lines, folder)
    return deck.load(folder, "cold.txt")


def main():
    env = deck.environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    fitted, *_ = whole.estimate(env, folder)
    best = fitted.best()
    preset = round(best) - 1
    print(f"code_estimate = {best:.4g}")
    print(f"code_preset = {preset}")
    wave = cold_start(env, folder, preset)

    openings = figures.falling_edges(wave.time, wave["sample_a"], vdd / 2)
    strobes = figures.rising_edges(wave.time, wave["strobe"], vdd / 2)
    if len(openings) < 2 or not strobes:
        raise deck.BenchError(f"the run shows {len(openings)} openings of hold A and {len(strobes)} strobes")
    early = figures.value_at(wave, "xdut.hold_a", openings[0] + 1e-9)
    late = figures.value_at(wave, "xdut.hold_a", openings[1] + 1e-9)
    decision = 1e3 * (figures.value_at(wave, "xdut.hold_a", strobes[0]) -
                      figures.value_at(wave, "xdut.hold_b", strobes[0]))
    print(f"hold_early_v = {early:.6g}")
    print(f"hold_late_v = {late:.6g}")
    print(f"hold_settle_mv = {1e3 * (early - late):.4g}")
    print(f"decision_mv = {decision:.4g}")
    print(f"hold_settle_ratio = {abs(1e3 * (early - late) / decision) if decision else float('inf'):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (deck.BenchError, spectrum.SpectrumError) as error:
        print(f"review_r7 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
