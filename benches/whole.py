"""Whole Mounch circuit at one corner: a short trim estimate, then the calibration logic through d_cosim
from a preset code, then the 900 MHz tone beside the pilot. Run by signoff as a command bench."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mounch import figures, spectrum  # noqa: E402

PILOT_EMF = 0.283          # -10 dBm available into 100 ohm differential, as a peak differential EMF
TONE_EMF = 0.040           # 20 mV available differential at 900 MHz
ESTIMATE_CODES = (12, 20)
ESTIMATE_STOP = 100e-9     # settle, then a 40 ns window (34 cycles of 850 MHz)
BRANCH_DRIVE = 0.1         # 850 MHz per side at the bandpass node, near the pilot's level there
ESTIMATE_WINDOW = 40e-9
# The preset lies three steps off the estimate, below it at typical and slow_cold and above it at
# fast_hot, and the logic must move one step towards it. From below the first trial (c + 1) wins
# after 33 clock cycles; from above it loses and c - 1 wins after 49.
PRESET_OFFSET = {"typical": -3, "slow_cold": -3, "fast_hot": 3}
RESET_RELEASE = 40e-9
DECISION_CYCLES = {-3: 33, 3: 49}
TONE_SETTLE = 60e-9
MARGIN = 30e-9
STEP = 10e-12
CLOCK_PERIOD = 1 / 56.25e6


class BenchError(Exception):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "corner", "vdd")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; signoff runs this bench") from None


def chip_lines():
    """The IP, its drivers and the LNA load, as deck lines that follow the header and the cells."""
    cells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return [
        f".include {cells}",
        f".include {ROOT}/spice/transconductors.spice",
        f".include {ROOT}/spice/mounch.spice",
        f".include {ROOT}/benches/common/chip_drive.spice",
        "Vdd vdd 0 {vdd}",
        "Rs_p emf_p rf_p 50",
        "Rs_n emf_n rf_n 50",
        "Xdrive vdd 0 lo900_0 lo900_1 lo900_2 lo900_3 lo850_0 lo850_1 lo850_2 lo850_3 out_p out_n chip_drive",
    ]


DUT = ("Xdut vdd 0 rf_p rf_n out_p out_n lo900_0 lo900_1 lo900_2 lo900_3 lo850_0 lo850_1 lo850_2 lo850_3 "
       "trim0 trim1 trim2 trim3 trim4 cal_en sample_a sample_b strobe swap cmp mounch")


def run(name, lines, folder):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"Mounch whole bench: {name}", *lines, ".end", ""]))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted", text):
        raise BenchError(f"ngspice failed in {name}; see {log}")
    return text


# TRIM ESTIMATE

def estimate(env, folder):
    """Complex 850 MHz residue at the amplifier output for two codes of one short branch run, and the code
    where the straight line through them comes closest to zero. Only the branches, the amplifier and its
    load are simulated, since the null does not depend on the bandpass ahead of them."""
    cells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    lines = [f".include {env['header']}", f".include {env['netlist']}", f".include {cells}",
             f".include {ROOT}/spice/transconductors.spice", f".include {ROOT}/benches/common/chip_drive.spice",
             "Vdd vdd 0 {vdd}", "Vdrive vdd vdd_drive 0",
             "Xlo850 vdd_drive 0 lo0 lo1 lo2 lo3 lo_drive period={1/850e6}",
             "Xbias vdd 0 vbp vbn vlo bias",
             f"Vsp emf_p 0 sin(0 {BRANCH_DRIVE} 850e6)", f"Vsn emf_n 0 sin(0 {-BRANCH_DRIVE} 850e6)",
             "Rbp emf_p band_p 250", "Rbn emf_n band_n 250",
             "Xgm2n vdd 0 vbp band_p band_n nin_p nin_n gm2",
             "Xgm2r vdd 0 vbp band_p band_n rin_p rin_n gm2",
             "Xnotch vdd 0 vlo lo0 lo1 lo2 lo3 trim0 trim1 trim2 trim3 trim4 nin_p nin_n notch_p notch_n "
             "rin_p rin_n ref_p ref_n notch_core",
             "Xdda vdd 0 vbp ref_p ref_n notch_p notch_n out_p out_n dda",
             "XCp out_p 0 cap_cmim w=12.85u l=12.85u", "XCn out_n 0 cap_cmim w=12.85u l=12.85u",
             "XRl out_p out_n 0 rppd w=1u l=19.2u b=0",
             f".param trimcode={ESTIMATE_CODES[0]}",
             "Xcode vdd 0 trim0 trim1 trim2 trim3 trim4 fixed_code code={trimcode}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(out_p) v(out_n) v(emf_p) v(emf_n)"]
    for code in ESTIMATE_CODES:
        lines += [f"alterparam trimcode={code}", "reset", f"tran 5p {ESTIMATE_STOP} 0 {STEP}",
                  "linearize v(out_p) v(out_n) v(emf_p) v(emf_n)", f"wrdata estimate_{code}.txt v(out_p) v(out_n) v(emf_p) v(emf_n)"]
    lines += [".endc"]
    run("estimate", lines, folder)
    residues = {}
    start = ESTIMATE_STOP - ESTIMATE_WINDOW
    for code in ESTIMATE_CODES:
        wave = spectrum.load(folder / f"estimate_{code}.txt")
        out = spectrum.tones(wave, "out_p", "out_n", [850e6], start, ESTIMATE_WINDOW)[850e6]
        emf = spectrum.tones(wave, "emf_p", "emf_n", [850e6], start, ESTIMATE_WINDOW)[850e6]
        ratio, angle = out.amplitude / emf.amplitude, math.radians(out.phase_deg - emf.phase_deg)
        residues[code] = complex(ratio * math.cos(angle), ratio * math.sin(angle))
    low, high = ESTIMATE_CODES
    slope = (residues[high] - residues[low]) / (high - low)
    if abs(slope) == 0:
        raise BenchError("the residue does not move with the code")
    best = low - (residues[low] * slope.conjugate()).real / abs(slope) ** 2
    return best, residues


# CALIBRATION FROM A PRESET, THEN THE 900 MHZ TONE

def logic_lines(preset):
    """cal_search through d_cosim, bridged with real edges, its outputs through kit buffers."""
    bits = [(preset >> index) & 1 for index in range(5)]
    lines = [
        f"Vclk clk_src 0 pulse(0 {{vdd}} 20n 80p 80p {CLOCK_PERIOD / 2 - 80e-12:.6g} {CLOCK_PERIOD:.6g})",
        "Xclk clk_a clk_src vdd_logic 0 sg13g2_buf_1",
        "Vlogic vdd vdd_logic 0",
        f"Vrst rst_a 0 pwl(0 {{vdd}} 100p {{vdd}} 180p 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + 80e-12:.6g} {{vdd}})",
        "Vstart start_a 0 0",
        "Vpreset preset_a 0 {vdd}",
        *(f"Vp{index} p{index}_a 0 {{{bit}*vdd}}" for index, bit in enumerate(bits)),
        "Xcmpbuf cmp_a cmp vdd_logic 0 sg13g2_buf_1",
        "Abridge_in [clk_a rst_a start_a cmp_a preset_a p4_a p3_a p2_a p1_a p0_a]",
        "+ [clk rst_n start cmp_d preset_en pc4 pc3 pc2 pc1 pc0] to_logic",
        ".model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}",
        "Alogic [clk rst_n start cmp_d preset_en pc4 pc3 pc2 pc1 pc0]",
        "+ [t4 t3 t2 t1 t0 sa sb st sw ce dn] search",
        '.model search d_cosim simulation="./cal_search_w12.so"',
        "Abridge_out [t4 t3 t2 t1 t0 sa sb st sw ce dn]",
        "+ [t4_a t3_a t2_a t1_a t0_a sa_a sb_a st_a sw_a ce_a dn_a] from_logic",
        ".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p",
    ]
    ports = {"t4": "trim4", "t3": "trim3", "t2": "trim2", "t1": "trim1", "t0": "trim0", "sa": "sample_a",
             "sb": "sample_b", "st": "strobe", "sw": "swap", "ce": "cal_en", "dn": "done"}
    lines += [f"Xbuf_{net} {port} {net}_a vdd_logic 0 sg13g2_buf_1" for net, port in ports.items()]
    return lines


def calibrate(env, folder, preset, stop):
    """The whole circuit with the logic acting, from the preset until the logic is done, pilot only.
    The run restarts a powered chip: the operating point is taken with cal_en high, and a reset edge
    at 0.1 ns makes the logic drive its reset levels at once. Without this the detector powers up from
    zero at the first clock edge and is still settling when the short preset wait ends."""
    library = ROOT / "build" / "cal_search_w12.so"
    if not library.is_file():
        raise BenchError(f"{library} is missing; run make first")
    link = folder / "cal_search_w12.so"
    link.unlink(missing_ok=True)
    link.symlink_to(library)
    pilot = f"{PILOT_EMF / 2}*sin(2*pi*850e6*time)"
    nodes = "v(done) v(cal_en) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(xdut.hold_a) v(xdut.hold_b) v(strobe) v(swap) v(cmp)"
    lines = [f".include {env['header']}", f".include {env['netlist']}", *chip_lines(),
             f"Vrf_p emf_p 0 sin(0 {PILOT_EMF / 2} 850e6)", f"Vrf_n emf_n 0 sin(0 {-PILOT_EMF / 2} 850e6)",
             DUT, *logic_lines(preset), f".ic v(cal_en)={env['vdd']}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {nodes}",
             f"tran 5p {stop:.6g} 0 {STEP}", f"linearize {nodes}", f"wrdata calibrate.txt {nodes}", ".endc"]
    run("calibrate", lines, folder)
    return spectrum.load(folder / "calibrate.txt")


def passband(env, folder, code):
    """The whole circuit at the code that the logic left, with the pilot and the 900 MHz tone. The logic is
    idle once done, so its outputs are held by the same kit buffers from fixed levels."""
    nodes = "v(out_p) v(out_n) v(emf_p) v(emf_n)"
    stop = TONE_SETTLE + figures.WINDOW
    lines = [f".include {env['header']}", f".include {env['netlist']}", *chip_lines(),
             f"Vpilot_p emf_p tone_p sin(0 {PILOT_EMF / 2} 850e6)", f"Vtone_p tone_p 0 sin(0 {TONE_EMF / 2} 900e6)",
             f"Vpilot_n emf_n tone_n sin(0 {-PILOT_EMF / 2} 850e6)", f"Vtone_n tone_n 0 sin(0 {-TONE_EMF / 2} 900e6)",
             DUT.replace("cal_en sample_a sample_b strobe swap cmp", "0 0 0 0 0 cmp"),
             f"Xcode vdd 0 trim0 trim1 trim2 trim3 trim4 fixed_code code={code}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {nodes}",
             f"tran 5p {stop:.6g} 0 {STEP}", f"linearize {nodes}", f"wrdata passband.txt {nodes}", ".endc"]
    run("passband", lines, folder)
    return figures.rejection(spectrum.load(folder / "passband.txt"), TONE_SETTLE)


def crossing(time, values, level, after=0.0):
    """First time after 'after' that values rise through level."""
    for index in range(1, len(time)):
        if time[index] > after and values[index - 1] < level <= values[index]:
            return float(time[index])
    return None


def code_at(wave, index, vdd):
    return sum(int(wave[f"trim{bit}"][index] > vdd / 2) << bit for bit in range(5))


def main():
    env = environment()
    folder = Path(env["dir"])
    vdd = float(env["vdd"])

    best, residues = estimate(env, folder)
    nearest = min(31, max(0, round(best)))
    offset = PRESET_OFFSET.get(env["corner"], 3)
    preset = nearest + offset
    if not 0 <= preset <= 31:
        raise BenchError(f"the estimate {best:.1f} leaves no preset three steps {'below' if offset < 0 else 'above'} it")
    stop = RESET_RELEASE + DECISION_CYCLES[offset] * CLOCK_PERIOD + MARGIN
    for code, residue in residues.items():
        print(f"residue_c{code}_db = {20 * math.log10(abs(residue)):.4g}")
    print(f"code_estimate = {best:.4g}")
    print(f"code_preset = {preset}")

    wave = calibrate(env, folder, preset, stop)
    time = wave.time
    done_at = crossing(time, wave["done"], vdd / 2)
    if done_at is None:
        raise BenchError("done never rose")
    final = code_at(wave, -1, vdd)
    print(f"done_ns = {done_at * 1e9:.4g}")
    print(f"code_final = {final}")

    first_strobe = crossing(time, wave["strobe"], vdd / 2)
    if first_strobe is not None:
        index = int(first_strobe / STEP)
        print(f"hold_a_v = {wave['xdut.hold_a'][index]:.6g}")
        print(f"hold_b_v = {wave['xdut.hold_b'][index]:.6g}")

    for key, value in passband(env, folder, final).items():
        print(f"{key} = {value:.5g}")

    moved = abs(final - nearest) < abs(preset - nearest)
    print(f"moved_toward_best = {int(moved)}")
    if not moved:
        raise BenchError(f"the logic left the code at {final} from the preset {preset}, not towards {nearest}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spectrum.SpectrumError) as error:
        print(f"whole bench failed: {error}", file=sys.stderr)
        sys.exit(1)
