"""Image margins at the squarer input, and the rectifier's response to the disturbances, from the detector bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mounch import figures  # noqa: E402
from mounch.spectrum import SpectrumError, load  # noqa: E402

# Frame 8 at the best code, on the 20 ps grid of the deck's linearize
WINDOW_START = 4100e-9
WINDOW_LENGTH = 20e-9

# Disturbance starts in frames 12 and 13, the same instant in the undisturbed
# frame 8, and the close of hold B after each
DISTURBANCES = {"pulse": (6312.119e-9, 6524.453e-9), "common": (6827.675e-9, 7040.009e-9)}
UNDISTURBED = (4249.894e-9, 4462.228e-9)
BASELINE = 60e-9
# Every tone product on the rectifier is a multiple of 100 MHz
AVERAGE = 10e-9
RETURN_BAND = 1e-3


def excursion(wave, start, stop, must_return=True):
    """Peak move of the rectifier's 10 ns average from its level before start, and the
    time after start at which the average is last outside the return band."""
    time = wave.time
    rect = wave["xenv.rect"]
    step = time[1] - time[0]
    count = int(round(AVERAGE / step))
    average = np.convolve(rect, np.ones(count) / count, mode="valid")
    average_time = time[count - 1:]
    before = (time >= start - BASELINE) & (time < start)
    after = (average_time >= start) & (average_time <= stop)
    if not before.any() or not after.any():
        raise SpectrumError(f"no rectifier samples around {start * 1e9:.1f} ns")
    level = rect[before].mean()
    move = np.abs(average[after] - level)
    outside = np.nonzero(move > RETURN_BAND)[0]
    returned = average_time[after][outside[-1]] - start if outside.size else 0.0
    if must_return and outside.size and outside[-1] == move.size - 1:
        raise SpectrumError(f"the rectifier has not returned by {stop * 1e9:.1f} ns")
    return move.max(), returned


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        wave = load(folder / "rectifier_input.dat")
        found, squarer = figures.image_margins(wave, "xenv.qp", "xenv.qn", WINDOW_START, WINDOW_LENGTH)
        _, source = figures.image_margins(wave, "in_p", "in_n", WINDOW_START, WINDOW_LENGTH)
        quiet = excursion(wave, *UNDISTURBED, must_return=False)
        disturbed = {name: excursion(wave, *span) for name, span in DISTURBANCES.items()}
    except SpectrumError as error:
        print(f"detector_post: {error}", file=sys.stderr)
        return 1

    for frequency, margin in found.items():
        print(f"image_margin_{frequency / 1e6:.0f}_db = {margin:.2f}")
    print(f"image_margin_db = {figures.smallest_margin(found, figures.IMAGES):.2f}")
    print(f"beat_margin_db = {figures.smallest_margin(found, figures.BEATS):.2f}")
    print(f"squarer_residue_mv = {squarer[figures.PILOT].amplitude / 2 * 1e3:.3f}")
    print(f"input_residue_dbv = {source[figures.PILOT].dbv:.2f}")
    for frequency in figures.IMAGES:
        print(f"input_image_{frequency / 1e6:.0f}_dbv = {source[frequency].dbv:.2f}")
    print(f"undisturbed_rect_move_mv = {quiet[0] * 1e3:.3f}")
    print(f"undisturbed_rect_return_ns = {quiet[1] * 1e9:.2f}")
    for name, (move, returned) in disturbed.items():
        print(f"{name}_rect_move_mv = {move * 1e3:.3f}")
        print(f"{name}_rect_return_ns = {returned * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
