import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "common"))

import deck  # noqa: E402
from deck import BenchError  # noqa: E402
from mounch import figures, spectrum  # noqa: E402

# LEVELS
# Set for a linear chain. The squarer's decision goes with the square of the level, so the pilot also sets
# the detector's margin. Since the rescaled notch core lightened tank B's node the chain gains about 4 dB
# more, and at -21 dBm a third-order product at the amplifier held the null near 29 dB (a fixed error
# 29 dB under the notch path's gain, against 39 dB at -25 dBm), with the gain 1.0 to 1.2 dB under the
# gain without the pilot. At -25 dBm the residue at the detector is about what -21 dBm gave before.
PILOT_DBM = -25.0
TONE_EMF = 0.040           # 20 mV available differential at 900 MHz

# TRIM ESTIMATE
# The chain warms up at the logic's reset code, since the notch tank takes about seven time constants
# to start. The end of the warm-up is the first estimate window, at the reset code; the second code then
# settles from it. The fit is only as good as its windows are settled: the residue is the small difference
# of two branches, so a few hundredths of a degree in the notch branch's phase move the fitted best code.
# After a code step the branches' ratio settles in magnitude with the notch tank's time constant TAU, and
# in phase about twice as slowly; at 80 ns its phase was still 0.12 degrees (typical) and 0.18 degrees
# (slow_cold) from its settled value, and run R-10's estimate at typical read 17.80 where the same fit on
# settled windows reads 17.34 and the output's residues at 17 and 18 put 17 0.3 dB lower (design notes).
# So each code settles for six time constants, and the warm-up lasts eight.
WARMUP_CODE = 16
TAU = {"typical": 26e-9, "slow_cold": 34e-9, "fast_hot": 21e-9}
WARMUP_TAUS = 8
SETTLE_TAUS = 6
ESTIMATE_CODES = (WARMUP_CODE, 20)
WINDOW = 20e-9             # 850 and 900 MHz are whole bins of 20 ns, as are their LO products
# The preset code is set in the bench once the run has stopped after the estimate; its levels replace the
# last estimate code's 1 ns after the stop, and the logic loads it on the first clock edge at least this
# long after the stop. preset_en is sampled only on that edge.
PRESET_SETUP = 2e-9

# CALIBRATION FROM THE PRESET
# The preset lies one step from the estimated best, below it or above it by corner. From below the
# first trial wins and the logic is done 32 cycles after the preset edge; from above it loses and
# the down trial wins after 48.
PRESET_SIDE = {"typical": -1, "slow_cold": 1, "fast_hot": -1}
CLOCK_PERIOD = 1 / 56.25e6
# The bench's build of the search waits W0 = 12 cycles after the preset. The chain is warm, but the preset
# lies up to four codes from the last estimate code, and after 8 cycles hold A still rose about 0.6 mV a
# cycle as it closed at slow_cold, behind the notch tank's 45 to 55 ns phase settling. A hold A that
# closes low favours the preset in a down trial.
# A load must come before the wait and the sample after reset or after the last load run out (W0 plus
# SAMPLE), or the search would move the code for a trial.
SETTLE_CYCLES = 12
LOAD_GAP = 2
SAMPLE_CYCLES = 4
LONGEST_PATH_CYCLES = 48
LIBRARY = "cal_search_w12.so"

# GAIN WINDOW AFTER DONE (time since done)
# The tone starts at done. Its 900 MHz part through the notch path settles with the notch tank's
# time constant (21, 26 and 34 ns at fast_hot, typical and slow_cold) and moves the gain by up to
# 18% until it has, so the gain window waits 3.5 time constants. The pilot stays on, and the desense
# bench gives the gain without it. A later window after the pilot's removal still carried the notch
# tank's 850 MHz transient from the removal and read 0.7 dB over the gain window at fast_hot.
TONE_SETTLE = {"typical": 90e-9, "slow_cold": 120e-9, "fast_hot": 75e-9}

# Differential input of the envelope's squarer
RECTIFIER = ("xdut.xenvelope.qp", "xdut.xenvelope.qn")

STEP = 10e-12
GRID = 5e-12
PAIRS = {"notch": ("xdut.notch_p", "xdut.notch_n"), "reference": ("xdut.ref_p", "xdut.ref_n"),
         "output": ("out_p", "out_n")}


def pilot_lines(emf, gate="1"):
    return [f"Bpilot_p emf_p tone_p v = {gate}*{emf / 2:.6g}*sin(2*pi*850e6*time)",
            f"Bpilot_n emf_n tone_n v = -{gate}*{emf / 2:.6g}*sin(2*pi*850e6*time)"]


def edge(index):
    """Time of the logic's rising clock edge number index."""
    return (index + 0.5) * CLOCK_PERIOD


def first_edge_after(moment):
    return math.ceil(moment / CLOCK_PERIOD - 0.5)


# TRIM ESTIMATE

def tau(corner):
    """The notch tank's time constant at a corner; a corner without one takes the slowest."""
    return TAU.get(corner, max(TAU.values()))


def warmup(corner):
    return WARMUP_TAUS * tau(corner)


def code_settle(corner):
    return SETTLE_TAUS * tau(corner)


def estimate_plan(corner):
    """The clock edge that loads each estimate code and the start of its window, counted from a reset at
    time zero. The reset code's window closes the warm-up and needs no load (None); a load of the reset code
    with no window (None) only restarts the search's wait. Every load comes before the search's settle wait
    and sample run out, so it never starts a trial. The logic takes a load only on a rising preset_en, which it
    samples on the clock, so two loads are at least LOAD_GAP edges apart."""
    window = round(warmup(corner) / GRID) * GRID
    wait = SETTLE_CYCLES + SAMPLE_CYCLES
    plan, previous = [], 0
    while first_edge_after(window + WINDOW) - previous >= wait:
        previous += wait - 1
        plan.append((WARMUP_CODE, previous, None))
    # A reload on the edge before the next code's load would swallow that load
    if plan and first_edge_after(window + WINDOW) - previous < LOAD_GAP:
        previous -= LOAD_GAP
        plan[-1] = (WARMUP_CODE, previous, None)
    plan.append((WARMUP_CODE, None, window))
    moment = window + WINDOW
    for code in ESTIMATE_CODES[1:]:
        load = first_edge_after(moment)
        if load - previous >= wait:
            raise BenchError(f"code {code} would load {load - previous} cycles after the last, past the settle wait")
        window = round((edge(load) + 1e-9 + code_settle(corner)) / GRID) * GRID
        plan.append((code, load, window))
        moment, previous = window + WINDOW, load
    return plan, moment


def fit_windows(wave, plan):
    """The trim fit from the estimate windows, the reference branch's mean phasor and its drift between them."""
    found = {code: figures.pilot_phasors(wave, window, WINDOW, PAIRS) for code, _, window in plan if window is not None}
    references = [values["reference"] for values in found.values()]
    fitted = figures.fit_trim({code: (values["notch"] / values["reference"], values["output"] / values["reference"])
                               for code, values in found.items()})
    return fitted, sum(references) / len(references), abs(references[-1] / references[0] - 1)


def estimate(env, folder):
    """The estimate as a run of its own, on the chain without the detector and comparator, since the null
    does not depend on the amplifier's load. The review benches use it; the whole bench estimates inside
    its calibration run."""
    plan, stop = estimate_plan(env["corner"])
    segments = [(0.0, WARMUP_CODE), *((edge(load) + 1e-9, code) for code, load, _ in plan if load is not None)]
    nodes = " ".join(f"v({node})" for pair in PAIRS.values() for node in pair) + " v(emf_p) v(emf_n)"
    chain = deck.chain_without(["Xenvelope", "Xcomparator"], folder)
    lines = [*deck.chip_lines(env), f".include {chain}", *pilot_lines(figures.emf_of_dbm(PILOT_DBM)),
             "Vtone_p tone_p 0 0", "Vtone_n tone_n 0 0",
             deck.DUT.replace("cal_en sample_a sample_b strobe swap cmp mounch", f"0 0 0 0 0 0 {chain.stem}"),
             *deck.stepped_code(segments, float(env["vdd"])),
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {nodes}",
             f"tran {GRID} {stop:.6g} 0 {STEP}", f"linearize {nodes}", f"wrdata estimate.txt {nodes}", ".endc"]
    deck.run("estimate", lines, folder)
    return (*fit_windows(deck.load(folder, "estimate.txt"), plan), stop)


# CALIBRATION RUN

def stimulus(loads, stop):
    """d_source rows for clk, rst_n, start and preset_en. The reset edge at 0.1 ns makes the logic drive its
    reset levels at once, and preset_en is high around each load edge. Times are written in ns with a
    unit: with exponents (1.0e-10) d_source held its first row throughout."""
    events = {0.0: {"clk": 0, "rst_n": 1, "start": 0, "preset_en": 0}, 0.1e-9: {"rst_n": 0}, 1e-9: {"rst_n": 1}}
    index = 0
    while edge(index) < stop:
        events.setdefault(edge(index), {})["clk"] = 1
        events.setdefault(edge(index) + CLOCK_PERIOD / 2, {})["clk"] = 0
        index += 1
    for load in loads:
        events.setdefault(edge(load) - CLOCK_PERIOD / 4, {})["preset_en"] = 1
        events.setdefault(edge(load) + CLOCK_PERIOD / 4, {})["preset_en"] = 0
    columns = ["clk", "rst_n", "start", "preset_en"]
    state, rows = {}, []
    for moment in sorted(events):
        state.update(events[moment])
        rows.append(f"{moment * 1e9:.6f}n " + " ".join(f"{state[name]}s" for name in columns))
    return "\n".join(rows) + "\n"


def code_lines(plan, estimate_stop, vdd):
    """preset_code as analog levels: a PWL with each estimate code set half a cycle ahead of its load edge,
    in series with a source that the bench sets to the preset once the estimate is known."""
    lines = []
    for bit in range(5):
        points, level = ["0 0"], 0.0
        for code, load, _ in plan:
            if load is None:
                continue
            new = vdd * ((code >> bit) & 1)
            change = edge(load) - CLOCK_PERIOD / 2
            points += [f"{change:.6g} {level:.4g}", f"{change + 80e-12:.6g} {new:.4g}"]
            level = new
        points += [f"{estimate_stop + 1e-9:.6g} {level:.4g}", f"{estimate_stop + 1.08e-9:.6g} 0"]
        lines += [f"Vplan{bit} plan{bit} 0 pwl({' '.join(points)})", f"Vpreset{bit} pc{bit}_a plan{bit} dc 0"]
    return lines


def gate(start, ramp, rising=True):
    """A raised-cosine gate on v(since), the time since done in microseconds."""
    begin, length = start * 1e6, ramp * 1e6
    phase = f"min(max((v(since)-{begin:.6g})/{length:.6g},0),1)"
    shape = f"(0.5-0.5*cos(pi*{phase}))"
    return shape if rising else f"(1-{shape})"


def logic_lines():
    """cal_search through d_cosim. The clock, reset and start come from a digital source; cmp and the
    preset code cross an adc_bridge, and the outputs reach the ports through kit buffers with real edges."""
    ports = {"t4": "trim4", "t3": "trim3", "t2": "trim2", "t1": "trim1", "t0": "trim0", "sa": "sample_a",
             "sb": "sample_b", "st": "strobe", "sw": "swap", "ce": "cal_en"}
    return [
        "Vlogic vdd vdd_logic 0",
        "Astim [clk rst_n start preset_en] stimulus",
        '.model stimulus d_source input_file="stimulus.txt"',
        "Xcmpbuf cmp_a cmp vdd_logic 0 sg13g2_buf_1",
        "Abridge_in [cmp_a pc4_a pc3_a pc2_a pc1_a pc0_a] [cmp_d pc4 pc3 pc2 pc1 pc0] to_logic",
        ".model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}",
        "Alogic [clk rst_n start cmp_d preset_en pc4 pc3 pc2 pc1 pc0] [t4 t3 t2 t1 t0 sa sb st sw ce dn] search",
        f'.model search d_cosim simulation="./{LIBRARY}"',
        "Abridge_out [t4 t3 t2 t1 t0 sa sb st sw ce dn] [t4_a t3_a t2_a t1_a t0_a sa_a sb_a st_a sw_a ce_a done] from_logic",
        ".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p",
        *(f"Xbuf_{net} {port} {net}_a vdd_logic 0 sg13g2_buf_1" for net, port in ports.items()),
        # Time since done, 1 V per microsecond, for the bench's own gates
        "Bsince 0 since i = 1u*0.5*(1+tanh((v(done)-0.5*vdd)/0.02))",
        "Csince since 0 1p",
        "Rsince since 0 1e12",
    ]


def after_done(corner):
    """Start of the gain window and the end of the run, since done."""
    start = TONE_SETTLE.get(corner, max(TONE_SETTLE.values()))
    return start, start + WINDOW


def calibrate(env, folder, side):
    """One run: the estimate codes, a stop to place the preset one step from the estimated best, then the
    search from that preset until it is done, and the passband windows. Starting the search on a chain
    that the estimate has warmed stands for a calibration restarted on a powered chip with the pilot on."""
    library = deck.ROOT / "build" / LIBRARY
    if not library.is_file():
        raise BenchError(f"{library} is missing; run make first")
    link = folder / LIBRARY
    link.unlink(missing_ok=True)
    link.symlink_to(library)
    vdd = float(env["vdd"])
    plan, estimate_stop = estimate_plan(env["corner"])
    final_load = first_edge_after(estimate_stop + PRESET_SETUP)
    last_load = max(load for _, load, _ in plan if load is not None) if any(load is not None for _, load, _ in plan) else 0
    if final_load - last_load >= SETTLE_CYCLES + SAMPLE_CYCLES:
        raise BenchError(f"the preset would load {final_load - last_load} cycles after the last estimate code, past the settle wait")
    _, end = after_done(env["corner"])
    limit = edge(final_load + LONGEST_PATH_CYCLES + 1) + end + 20e-9
    stop = limit + 200e-9
    (folder / "stimulus.txt").write_text(stimulus([load for _, load, _ in plan if load is not None] + [final_load], stop))

    tone = gate(0.0, 2e-9)
    estimate_nodes = " ".join(f"v({node})" for pair in PAIRS.values() for node in pair) + " v(emf_p) v(emf_n)"
    nodes = (f"{estimate_nodes} v(done) v(since) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.hold_a) "
             "v(xdut.hold_b) v(strobe) v(sample_a) v(sample_b) " + " ".join(f"v({node})" for node in RECTIFIER))
    lines = [*deck.chip_lines(env), *pilot_lines(figures.emf_of_dbm(PILOT_DBM)),
             f"Btone_p tone_p 0 v = {tone}*{TONE_EMF / 2:.6g}*sin(2*pi*900e6*time)",
             f"Btone_n tone_n 0 v = -{tone}*{TONE_EMF / 2:.6g}*sin(2*pi*900e6*time)",
             deck.DUT, *logic_lines(), *code_lines(plan, estimate_stop, vdd)]
    (folder / "calibrate.sp").write_text("\n".join(["Mounch calibrate", *lines, ".end", ""]))

    # The operating point is taken with cal_en low, as the logic leaves it before its reset, and the
    # detector powers up at the reset. Holding cal_en high there by an initial condition fought the
    # kit buffer that drives it, and at slow_cold every operating-point method then failed.
    session = deck.Session("calibrate", folder)
    try:
        # ngspice cuts trtol to 1 when any XSPICE device is present, which nearly doubles the time points.
        for command in ["source calibrate.sp", "set num_threads=1", "set xtrtol=7", "set wr_singlescale",
                        "set wr_vecnames", f"save {nodes}", f"stop when time = {estimate_stop:.9g}"]:
            session.send(command)
        if "interrupted" not in session.send(f"tran {GRID} {stop:.9g} 0 {STEP}"):
            raise BenchError("the run did not stop after the estimate")
        session.send(f"wrdata estimate.txt {estimate_nodes}")
        fitted, reference, drift = fit_windows(figures.resample(deck.load(folder, "estimate.txt"), GRID), plan)
        nearest = round(fitted.best())
        preset = nearest + side
        if not 0 <= preset <= 31:
            raise BenchError(f"the estimate {fitted.best():.2f} leaves no preset one step from it")
        for bit in range(5):
            session.send(f"alter vpreset{bit} dc = {vdd * ((preset >> bit) & 1):.4g}")
        # A resumed run that reaches its final time fails there with a zero timestep, so it always ends
        # on a stop: when the windows after done are complete, or past the longest search. A stop at an
        # equal time only works when set before the run starts, which places a breakpoint there.
        session.send(f"stop when v(since) > {end * 1e6 + 1e-3:.6g}")
        session.send(f"stop when time > {limit:.9g}")
        session.send("resume")
        session.send(f"wrdata calibrate.txt {nodes}")
    finally:
        session.close()
    return fitted, reference, drift, preset, deck.load(folder, "calibrate.txt")


def code_at(wave, moment, vdd):
    return sum(int(figures.value_at(wave, f"trim{bit}", moment) > vdd / 2) << bit for bit in range(5))


def held_residues(wave, vdd):
    """The output's residue at the pilot, in dB over the available pilot, in the window just ahead of each
    closing of a hold, by the code held there; a code held twice keeps its later window. These are the
    residues that the detector compared, read where the rejection is read."""
    closings = sorted(figures.falling_edges(wave.time, wave["sample_a"], vdd / 2) +
                      figures.falling_edges(wave.time, wave["sample_b"], vdd / 2))
    held = {}
    for moment in closings:
        end = moment - 1e-9
        code = code_at(wave, end, vdd)
        if code != code_at(wave, end - WINDOW, vdd):
            raise BenchError(f"the code moved in the window before the hold at {moment * 1e9:.4g} ns")
        held[code] = figures.gain_db(wave, figures.PILOT, round((end - WINDOW) / GRID) * GRID, WINDOW)
    if not held:
        raise BenchError("no hold closed")
    return held


def residue_window(wave, final, vdd):
    """The window just ahead of the last opening of a hold on the final code, whether hold A of the preset
    or hold B of a trial. The code has settled there, and no tone is on."""
    holds = sorted(figures.falling_edges(wave.time, wave["sample_a"], vdd / 2) +
                   figures.falling_edges(wave.time, wave["sample_b"], vdd / 2))
    for moment in reversed(holds):
        end = moment - 1e-9
        if code_at(wave, end, vdd) == final and code_at(wave, end - WINDOW, vdd) == final:
            return round((end - WINDOW) / GRID) * GRID
    raise BenchError(f"the final code {final} was never held")


def main():
    env = deck.environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])
    side = PRESET_SIDE.get(env["corner"], -1)
    print(f"pilot_dbm = {PILOT_DBM:.2f}")

    fitted, reference, drift, preset, wave = calibrate(env, folder, side)
    best = fitted.best()
    nearest = round(best)
    scale = 20 * math.log10(abs(reference))
    print(f"code_estimate = {best:.4g}")
    print(f"estimate_reference_drift_pct = {100 * drift:.4g}")
    for code in ESTIMATE_CODES:
        print(f"residue_c{code}_db = {fitted.residue_db(code) + scale:.4g}")
    print(f"code_preset = {preset}")

    done = figures.rising_edges(wave.time, wave["done"], vdd / 2)
    if not done:
        raise BenchError("done never rose")
    done_at = done[0]
    final = code_at(wave, wave.time[-1], vdd)
    print(f"done_ns = {done_at * 1e9:.4g}")
    print(f"code_final = {final}")
    print(f"code_error_steps = {final - best:.4g}")
    for offset, name in ((-1, "m1"), (0, "0"), (1, "p1")):
        if 0 <= final + offset <= 31:
            print(f"residue_final_{name}_db = {fitted.residue_db(final + offset) + scale:.4g}")
    print(f"residue_gap_db = {fitted.residue_db(final) - fitted.residue_db(nearest):.4g}")

    # HOLDS THROUGH THE DECISIONS
    # Each decision is two strobes; the first of a down trial's pair is the third strobe.
    openings, strobes = figures.hold_record(wave, vdd)
    for name in ("a", "b"):
        for index, (_, value) in enumerate(openings[name], 1):
            print(f"hold_{name}_open{index}_v = {value:.6g}")
    for index, strobe in enumerate(strobes, 1):
        print(f"hold_a_move_s{index}_mv = {1e3 * strobe.hold_a_move:.4g}")
        print(f"difference_move_s{index}_mv = {1e3 * strobe.difference_move:.4g}")
    moved_a, moved_difference = figures.largest_moves(strobes)
    decision = strobes[0].decision
    print(f"decision_mv = {1e3 * decision:.4g}")
    if len(strobes) > 2:
        print(f"decision_down_mv = {1e3 * strobes[2].decision:.4g}")
    print(f"hold_a_move_mv = {1e3 * moved_a:.4g}")
    print(f"difference_move_mv = {1e3 * moved_difference:.4g}")
    smallest = min(abs(strobe.decision) for strobe in strobes[::2])
    print(f"hold_move_ratio = {max(abs(moved_a), abs(moved_difference)) / smallest if smallest else math.inf:.4g}")

    # GAIN AND REJECTION AT THE CODE THAT THE LOGIC LEFT
    # The residue is read ahead of the final code's hold, with the detector powered, since the tone's
    # start leaves an 850 MHz transient in the notch tank for far longer than the search takes.
    uniform = figures.resample(wave, GRID)
    start, _ = after_done(env["corner"])
    pilot_window = residue_window(uniform, final, vdd)
    residue = figures.gain_db(uniform, figures.PILOT, pilot_window, WINDOW)
    gain = figures.gain_db(uniform, figures.MAIN, round((done_at + start) / GRID) * GRID, WINDOW)
    print(f"gain_db = {gain:.5g}")
    print(f"gain_850_db = {residue:.5g}")
    print(f"rejection_db = {gain - residue:.5g}")
    print(f"tx_image_db = {figures.tx_image_db(uniform, pilot_window, WINDOW, gain):.4g}")
    margins, found = figures.image_margins(uniform, *RECTIFIER, pilot_window, WINDOW)
    for frequency in (figures.PILOT, *figures.IMAGES, *figures.BEATS):
        print(f"rectifier_{frequency / 1e6:.0f}_dbv = {found[frequency].dbv:.4g}")
    for frequency, margin in margins.items():
        print(f"image_margin_{frequency / 1e6:.0f}_db = {margin:.4g}")
    print(f"image_margin_db = {figures.smallest_margin(margins, figures.IMAGES):.4g}")
    print(f"beat_margin_db = {figures.smallest_margin(margins, figures.BEATS):.4g}")
    print(f"simulated_ns = {1e9 * wave.time[-1]:.1f}")
    # DIRECTION
    # The logic must leave the preset, and for the code whose residue is the least of those it held, as the
    # output reads them. The estimate only places the preset; a preset that is itself the least fails here.
    held = held_residues(uniform, vdd)
    for code, value in sorted(held.items()):
        print(f"residue_held_c{code}_db = {value:.4g}")
    least = min(held, key=held.get)
    print(f"code_least_held = {least}")
    print(f"moved_toward_best = {int(final != preset and final == least)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spectrum.SpectrumError) as error:
        print(f"whole bench failed: {error}", file=sys.stderr)
        sys.exit(1)
