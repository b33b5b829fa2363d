import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from mounch import spectrum  # noqa: E402

FAILURE = re.compile(r"(?m)^\s*(Error|ERROR|error:)|Timestep too small|simulation\(s\) aborted|"
                     r"Unable to open|cannot open|no such command")

DUT = ("Xdut vdd 0 rf_p rf_n out_p out_n lo900_0 lo900_1 lo900_2 lo900_3 lo850_0 lo850_1 lo850_2 lo850_3 "
       "trim0 trim1 trim2 trim3 trim4 cal_en sample_a sample_b strobe swap cmp mounch")


class BenchError(Exception):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("dir", "header", "netlist", "corner", "vdd")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; signoff runs this bench") from None


def chip_lines(env):
    """Models, cells, the IP's drivers and its LNA load, with the input sources left to the caller (emf_p, emf_n)."""
    cells = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return [
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {cells}",
        f".include {ROOT}/spice/transconductors.spice",
        f".include {ROOT}/spice/mounch.spice",
        f".include {ROOT}/benches/common/chip_drive.spice",
        "Vdd vdd 0 {vdd}",
        "Rs_p emf_p rf_p 50",
        "Rs_n emf_n rf_n 50",
        "Xdrive vdd 0 lo900_0 lo900_1 lo900_2 lo900_3 lo850_0 lo850_1 lo850_2 lo850_3 out_p out_n chip_drive",
    ]


def stepped_code(segments, vdd):
    """Trim bits through kit buffers, stepping to each (start time, code) in turn with 50 ps edges."""
    lines = ["Vlogic_code vdd vdd_code 0"]
    for bit in range(5):
        points, level = [], None
        for start, code in segments:
            new = vdd * ((code >> bit) & 1)
            if level is None:
                points.append(f"0 {new:.4g}")
            else:
                points += [f"{start:.6g} {level:.4g}", f"{start + 50e-12:.6g} {new:.4g}"]
            level = new
        lines.append(f"Vbit{bit} code_bit{bit} 0 pwl({' '.join(points)})")
        lines.append(f"Xcode_buf{bit} trim{bit} code_bit{bit} vdd_code 0 sg13g2_buf_1")
    return lines


def run(name, lines, folder):
    """Writes and runs one deck, and returns its log. Its CPU time is printed as a figure."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"Mounch {name}", *lines, ".end", ""]))
    log = folder / f"{name}.log"
    before = os.times()
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    after = os.times()
    text = log.read_text(errors="replace")
    if done.returncode or FAILURE.search(text):
        raise BenchError(f"ngspice failed in {name}; see {log}")
    cpu = after.children_user - before.children_user + after.children_system - before.children_system
    print(f"cpu_{name}_s = {cpu:.1f}")
    return text


class Session:
    """ngspice in pipe mode, for a run that the bench steers between stops. Every command waits for a
    marker echoed after it, so stdout is line-buffered by stdbuf."""

    MARK = "@@ready@@"

    def __init__(self, name, folder):
        self.name = name
        self.log = open(folder / f"{name}.log", "w")
        self.before = os.times()
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(self, command):
        self.process.stdin.write(f"{command}\necho {self.MARK}\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            output.append(line)
        else:
            raise BenchError(f"ngspice ended during '{command}' in {self.name}; see {self.log.name}")
        text = "".join(output)
        if FAILURE.search(text):
            raise BenchError(f"ngspice failed on '{command}' in {self.name}; see {self.log.name}")
        return text

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()
        after = os.times()
        cpu = after.children_user - self.before.children_user + after.children_system - self.before.children_system
        print(f"cpu_{self.name}_s = {cpu:.1f}")


def load(folder, name):
    return spectrum.load(folder / name)



def chain_without(cells, folder, name="mounch_chain"):
    """A copy of the top level without the named instances and their continuation lines, for runs that do
    not need those blocks, written to the run folder."""
    source = (ROOT / "spice" / "mounch.spice").read_text().split("\n")
    kept, skipping = [], False
    for line in source:
        if line.startswith("+"):
            if not skipping:
                kept.append(line)
            continue
        skipping = bool(line.split()) and line.split()[0].lower() in {cell.lower() for cell in cells}
        if line.lower().startswith(".subckt mounch "):
            line = f".subckt {name} " + line.split(None, 2)[2]
        elif line.lower().startswith(".ends"):
            line = f".ends {name}"
        if not skipping:
            kept.append(line)
    if not any(line.lower().startswith(f".subckt {name} ") for line in kept):
        raise BenchError("spice/mounch.spice has no subckt mounch")
    path = folder / f"{name}.spice"
    path.write_text("\n".join(kept))
    return path
