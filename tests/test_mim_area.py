from pathlib import Path

import pytest

from mounch import mim_area
from mounch.mim_area import NetlistError

CASES = Path(__file__).parent / "cases"


def cells_of(*names):
    return mim_area.parse([(CASES / name).read_text() for name in names])


def test_known_area_with_parameters_and_continuation():
    cells = cells_of("mim_known.spice")
    # pair at 10 um: 100 + 100; pair at 30 um: 900 + 100; the top's own 6
    assert mim_area.mim_area(cells, "pair") == pytest.approx(200.0)
    assert mim_area.mim_area(cells, "top") == pytest.approx(1206.0)
    assert mim_area.mim_area(cells, "keyed") == pytest.approx(32.0)


def test_values_and_suffixes():
    assert mim_area.number("36u", {}) == pytest.approx(36e-6)
    assert mim_area.number("{fingers*8u}", {"fingers": 4}) == pytest.approx(32e-6)
    assert mim_area.number("1meg", {}) == pytest.approx(1e6)


def test_garbled_value_fails():
    with pytest.raises(NetlistError):
        mim_area.mim_area(cells_of("mim_garbled.spice"), "top")


def test_unknown_cell_and_missing_netlist_fail(tmp_path):
    with pytest.raises(NetlistError):
        mim_area.mim_area(cells_of("mim_unknown.spice"), "top")
    with pytest.raises(NetlistError):
        mim_area.mim_area(cells_of("mim_known.spice"), "nokit_cell")
    assert mim_area.main(["top", str(tmp_path / "absent.spice")]) == 1


def test_product_netlists_read(capsys):
    netlists = sorted(str(path) for path in (Path(__file__).parent.parent / "spice").glob("*.spice"))
    assert mim_area.main(["notch_core,mounch", *netlists]) == 0
    printed = capsys.readouterr().out
    assert "notch_core_mim_um2 = " in printed and "mounch_mim_um2 = " in printed
