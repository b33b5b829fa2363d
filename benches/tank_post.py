"""Reads the tank bench's waveforms and prints its figures.

Gains are single-bin DFTs of the differential node over the settled 160 ns window,
divided by half the differential EMF. Vth is the gate voltage at 100 nA * W/L in the
probe sweep. A switch counts as open while its gate is within 50 mV of its lowest level.
"""
import os
import numpy as np

run = os.environ.get("SIGNOFF_DIR", ".")
T0, T1, DT = 60e-9, 220e-9, 2.5e-12
EMF = {850e6: 0.283, 900e6: 0.02}
W, L = 96e-6, 0.13e-6

def load(name):
    with open(os.path.join(run, name)) as f:
        head = f.readline().split()
    data = np.loadtxt(os.path.join(run, name), skiprows=1)
    if data.ndim != 2 or data.shape[0] < 10:
        raise SystemExit(f"{name}: no usable data")
    return head, data

head, data = load("tank.txt")
t = data[:, 0]
if t[-1] < T1 - 1e-12:
    raise SystemExit("tank.txt: transient ended early")
grid = np.arange(T0, T1, DT)
wave = {h: np.interp(grid, t, data[:, i]) for i, h in enumerate(head) if i > 0}
def v(node):
    return wave[f"v({node})"]

def tone(x, f):
    return 2 * abs(np.mean(x * np.exp(-2j * np.pi * f * grid)))

diff = v("in_p") - v("in_n")
gain = {f: 20 * np.log10(tone(diff, f) / (e / 2)) for f, e in EMF.items()}

vhead, vdata = load("tank_vth.txt")
vg, ids = vdata[:, 0], vdata[:, 1]
vth = float(np.interp(100e-9 * W / L, ids, vg))

switches = [(f"xdut.g{i}", "in_p", f"xdut.cp{i}") for i in range(4)]
switches += [(f"xdut.g{(i + 2) % 4}", "in_n", f"xdut.cn{i}") for i in range(4)]
max_gate = 0.0
open_vgs = -1.0
for g, a, b in switches:
    vgate, va, vb = v(g), v(a), v(b)
    max_gate = max(max_gate, np.max(np.abs(vgate - va)), np.max(np.abs(vgate - vb)))
    low = vgate < vgate.min() + 0.05
    vgs = vgate - np.minimum(va, vb)
    open_vgs = max(open_vgs, np.max(vgs[low]))

print(f"max_gate_v = {max_gate:.4f}")
print(f"vth_v = {vth:.4f}")
print(f"open_vgs_max_v = {open_vgs:.4f}")
print(f"open_vgs_margin_v = {vth - open_vgs:.4f}")
print(f"centre_gain_db = {gain[900e6]:.3f}")
print(f"gain_850_db = {gain[850e6]:.3f}")
print(f"selectivity_db = {gain[900e6] - gain[850e6]:.3f}")
