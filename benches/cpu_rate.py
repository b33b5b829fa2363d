"""CPU seconds per simulated ns of one bench at the typical corner."""

import resource
import subprocess
import sys

config, bench, simulated_ns = sys.argv[1], sys.argv[2], float(sys.argv[3])
done = subprocess.run(["signoff", "sim", config, bench, "--corner", "typical"], capture_output=True, text=True)
print(done.stdout, end="")
if done.returncode:
    print(done.stderr, end="", file=sys.stderr)
    sys.exit(done.returncode)
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
seconds = usage.ru_utime + usage.ru_stime
print(f"cpu_seconds = {seconds:.1f}")
print(f"cpu_seconds_per_ns = {seconds / simulated_ns:.3f}")
