"""Gain of the gm1 stand-in into tank B: single-bin DFT of the differential node over
60 to 220 ns, divided by the 10 mV differential input tone."""
import os
import numpy as np

path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tank_b.txt")
data = np.loadtxt(path, skiprows=1)
if data.ndim != 2 or data[-1, 0] < 220e-9 - 1e-12:
    raise SystemExit(f"{path}: transient missing or short")
grid = np.arange(60e-9, 220e-9, 2.5e-12)
diff = np.interp(grid, data[:, 0], data[:, 1]) - np.interp(grid, data[:, 0], data[:, 2])
gain = {}
for f in (850e6, 900e6):
    gain[f] = 20 * np.log10(2 * abs(np.mean(diff * np.exp(-2j * np.pi * f * grid))) / 0.01)
print(f"gain_900_db = {gain[900e6]:.3f}")
print(f"gain_850_db = {gain[850e6]:.3f}")
print(f"selectivity_db = {gain[900e6] - gain[850e6]:.3f}")
