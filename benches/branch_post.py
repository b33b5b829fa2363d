"""Reads the branch bench's waveforms and prints phase, ratio and trim figures.

V_n and V_r are single-bin DFTs of nout and rout (differential) over the last 80 ns.
k(code) is |V_n / V_r| at 850 MHz, so the transconductors' gain cancels. Steps are taken
from code 0 to 1, where the load conductance is least and the relative step largest, and
from 15 to 16, where every bit changes.
"""
import os
import numpy as np

run = os.environ.get("SIGNOFF_DIR", ".")
CODES = [0, 1, 15, 16, 31]
STEPS = [(0, 1), (15, 16)]
T1, DT = 280e-9, 5e-12

# The notch tank settles with a time constant near 30 ns at slow_cold, so only the last 80 ns
# are read. 850 and 900 MHz are still whole bins of that window.
grid = np.arange(T1 - 80e-9, T1, DT)

def phasors(code):
    path = os.path.join(run, f"branch_c{code}.txt")
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data[-1, 0] < T1 - 1e-12:
        raise SystemExit(f"{path}: transient missing or short")
    col = {h: np.interp(grid, data[:, 0], data[:, i]) for i, h in enumerate(head) if i}
    vn = col["v(nout_p)"] - col["v(nout_n)"]
    vr = col["v(rout_p)"] - col["v(rout_n)"]
    out = {}
    for f in (850e6, 900e6):
        e = np.exp(-2j * np.pi * f * grid)
        out[f] = (np.mean(vn * e), np.mean(vr * e))
    return out

k = {}
for c in CODES:
    p = phasors(c)
    h850 = p[850e6][0] / p[850e6][1]
    h900 = p[900e6][0] / p[900e6][1]
    k[c] = abs(h850)
    if c in (0, 16, 31):
        print(f"phase_deg_c{c} = {np.degrees(np.angle(h850)):.3f}")
        print(f"ratio_c{c} = {abs(h850):.4f}")
        print(f"h900_rel_db_c{c} = {20 * np.log10(abs(h900) / abs(h850)):.3f}")
    if c == 16:
        print(f"vn_mv_c16 = {2 * abs(p[850e6][0]) * 1e3:.2f}")

for a, b in STEPS:
    print(f"step_pct_c{a}_c{b} = {abs(k[a] / k[b] - 1) * 100:.3f}")
print(f"max_step_pct = {max(abs(k[a] / k[b] - 1) for a, b in STEPS) * 100:.3f}")
print(f"span = {k[0] / k[31]:.4f}")
