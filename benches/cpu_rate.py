"""CPU time of every bench that a row names, in units of the power bench's own CPU time on the same
machine. A unit makes budgets hold on any machine: the same run has taken 2.4 times longer on one
machine than on another. Each bench runs at the corners given (typical by default) with its rows'
mismatch samples, one signoff sim each, and its CPU time is what that command and its children used."""
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

REFERENCE = "power"


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def named_benches(config):
    """Benches that a row of the configuration or its included files names, in the order first named.
    A row whose bench is not built yet (a pending row) names no bench of the configuration."""
    files, rows, benches = [Path(config)], [], []
    while files:
        data = tomllib.loads(files.pop(0).read_text())
        included = data.get("include", [])
        files += [Path(name) for name in ([included] if isinstance(included, str) else included)]
        rows += data.get("spec", [])
        benches += [bench["name"] for bench in data.get("bench", [])]
    named = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench in benches and bench not in named:
            named.append(bench)
    return named


def timed(config, out, bench, corners, cores):
    before = children_cpu()
    command = ["signoff", "sim", config, bench, "--corner", corners, "-j", str(cores), "--out", str(Path(out) / bench)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        print(done.stdout + done.stderr, end="", file=sys.stderr)
        raise RuntimeError(f"signoff sim {bench} failed with exit {done.returncode}")
    return children_cpu() - before


def main(config, out, corners="typical", cores="4"):
    benches = named_benches(config)
    if REFERENCE not in benches:
        print(f"no row names the {REFERENCE} bench, so there is no unit", file=sys.stderr)
        return 1
    try:
        unit = timed(config, out, REFERENCE, "typical", 1)
        print(f"unit_cpu_seconds = {unit:.1f}   # the {REFERENCE} bench at typical")
        total = 0.0
        for bench in benches:
            seconds = unit if bench == REFERENCE and corners == "typical" else timed(config, out, bench, corners, int(cores))
            total += seconds
            print(f"{bench}_cpu_seconds = {seconds:.1f}")
            print(f"{bench}_units = {seconds / unit:.2f}")
        print(f"named_benches_units = {total / unit:.2f}   # at {corners}")
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if not 3 <= len(sys.argv) <= 5:
        print("usage: cpu_rate.py CONFIG OUT [CORNERS [CORES]]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
