import re
import resource
import subprocess
import sys
from pathlib import Path

# Each argument is BENCH or BENCH:NS. A bench without NS must print its own simulated_ns.
FIGURE = re.compile(r"(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(config, out, benches):
    for argument in benches:
        bench, _, simulated = argument.partition(":")
        before = children_cpu()
        command = ["signoff", "sim", config, bench, "--corner", "typical", "--out", str(Path(out) / bench)]
        done = subprocess.run(command, capture_output=True, text=True)
        seconds = children_cpu() - before
        print(done.stdout, end="")
        if done.returncode:
            print(done.stderr, end="", file=sys.stderr)
            return done.returncode
        found = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
        if simulated:
            nanoseconds = float(simulated)
        elif "simulated_ns" in found:
            nanoseconds = found["simulated_ns"]
        else:
            print(f"{bench} printed no simulated_ns", file=sys.stderr)
            return 1
        print(f"{bench}_cpu_seconds = {seconds:.1f}")
        print(f"{bench}_simulated_ns = {nanoseconds:.1f}")
        print(f"{bench}_cpu_seconds_per_ns = {seconds / nanoseconds:.3f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 4:
        print("usage: cpu_rate.py CONFIG OUT BENCH[:NS] ...", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3:]))
