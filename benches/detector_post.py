"""Image margins at the squarer input of the detector bench."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mounch.spectrum import SpectrumError, load, tones  # noqa: E402

RESIDUE = 850e6
IMAGES = {"2550": 2550e6, "4250": 4250e6, "2750": 2750e6}

# Frame 8 at the best code, on the 20 ps grid of the deck's linearize
WINDOW_START = 4100e-9
WINDOW_LENGTH = 20e-9


def margins(wave, positive, negative):
    frequencies = [RESIDUE, *IMAGES.values()]
    found = tones(wave, positive, negative, frequencies, WINDOW_START, WINDOW_LENGTH)
    residue = found[RESIDUE]
    if residue.amplitude <= 0:
        raise SpectrumError(f"no {RESIDUE:.4g} Hz residue at {positive}")
    return residue, {name: found[frequency] for name, frequency in IMAGES.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        wave = load(folder / "rectifier_input.dat")
        residue, images = margins(wave, "xenv.qp", "xenv.qn")
        source, source_images = margins(wave, "in_p", "in_n")
    except SpectrumError as error:
        print(f"detector_post: {error}", file=sys.stderr)
        return 1

    for name, image in images.items():
        print(f"image_margin_{name}_db = {20 * math.log10(residue.amplitude / image.amplitude):.2f}")
    print(f"squarer_residue_mv = {residue.amplitude / 2 * 1e3:.3f}")
    print(f"input_residue_dbv = {source.dbv:.2f}")
    for name, image in source_images.items():
        print(f"input_image_{name}_dbv = {image.dbv:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
