"""Writes the broken waveform files beside it (truncated.txt, nan.txt, nonuniform.txt) for the spectrum tests."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
STEP = 1e-10


def write(name, time, values):
    rows = [f"{t:.9e} {v:.9e}" for t, v in zip(time, values)]
    (HERE / name).write_text("time v(out)\n" + "\n".join(rows) + "\n")


time = np.arange(0, 40e-9, STEP)
signal = 0.1 * np.cos(2 * np.pi * 100e6 * time)

write("truncated.txt", time[:200], signal[:200])

with_nan = signal.copy()
with_nan[57] = np.nan
write("nan.txt", time, with_nan)

jittered = time.copy()
jittered[100:] += 0.3 * STEP
write("nonuniform.txt", jittered, signal)
