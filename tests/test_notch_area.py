import re
from pathlib import Path

import pytest

CORE = Path(__file__).resolve().parent.parent / "spice" / "notch_core.spice"

# The kit's DRC deck flags a layout with more than 174,800 um2 of MIM, and the core is held well under it
LIMIT_UM2 = 150_000

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


def microns(value):
    found = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([unm]?)", value.strip().lower())
    if not found:
        raise ValueError(f"cannot read the size {value!r}")
    return float(found.group(1)) * SCALE[found.group(2)]


def subcircuits(text):
    """Instance lines of each subcircuit, keyed by its name."""
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "Xx":
            cells[name].append(words)
    return cells


def mim_area(cells, cell):
    """MIM area of a cell in um2, as the sum of w*l over every cap_cmim in it and its own subcircuits."""
    total = 0.0
    for words in cells[cell]:
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        names = [word for word in words[1:] if "=" not in word]
        model = names[-1]
        if model == "cap_cmim":
            total += microns(parameters["w"]) * microns(parameters["l"])
        elif model in cells:
            total += mim_area(cells, model)
    return total


def test_notch_core_mim_area_under_the_limit():
    area = mim_area(subcircuits(CORE.read_text()), "notch_core")
    assert 100_000 < area <= LIMIT_UM2


def test_area_counts_nested_cells():
    text = """.subckt leaf a b
Xc a b cap_cmim w=2u l=3u ; six
.ends leaf
.subckt top a b
Xc1 a b cap_cmim w=10u l=10u
Xl1 a b leaf
Xl2 a b leaf
.ends top
"""
    assert mim_area(subcircuits(text), "top") == pytest.approx(112.0)


def test_unreadable_size_fails():
    text = ".subckt top a b\nXc a b cap_cmim w=2q l=3u\n.ends top\n"
    with pytest.raises(ValueError, match="cannot read"):
        mim_area(subcircuits(text), "top")
