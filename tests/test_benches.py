import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES / "common"))
sys.path.insert(0, str(BENCHES))

import deck  # noqa: E402
import whole  # noqa: E402


def test_chain_drops_an_instance_and_its_continuation(tmp_path):
    text = deck.chain_without(["Xnotch", "Xcomparator"], tmp_path).read_text()
    assert text.startswith(".subckt mounch_chain ")
    assert text.rstrip().endswith(".ends mounch_chain")
    assert "notch_core" not in text and "comparator" not in text.split("\n", 2)[2]
    assert "Xdda " in text and "Xenvelope " in text


def rows(text):
    return [[float(line.split()[0].removesuffix("n")) * 1e-9, *line.split()[1:]] for line in text.strip().split("\n")]


def changes(table, column, value):
    return [moment for (moment, *values), (_, *previous) in zip(table[1:], table)
            if values[column] == value and previous[column] != value]


def test_stimulus_resets_once_and_raises_preset_around_each_load():
    table = rows(whole.stimulus([0, 16], 400e-9))
    period = whole.CLOCK_PERIOD
    assert changes(table, 1, "0s") == [pytest.approx(0.1e-9)]
    assert changes(table, 0, "1s")[:2] == [pytest.approx(0.5 * period), pytest.approx(1.5 * period)]
    assert changes(table, 3, "1s") == [pytest.approx(0.25 * period), pytest.approx(16.25 * period)]
    assert changes(table, 3, "0s") == [pytest.approx(0.75 * period), pytest.approx(16.75 * period)]


@pytest.mark.parametrize("corner", ["typical", "slow_cold", "fast_hot"])
def test_estimate_codes_load_inside_the_settle_wait(corner):
    plan, stop = whole.estimate_plan(corner)
    measured = [(code, load, window) for code, load, window in plan if window is not None]
    assert [code for code, _, _ in measured] == list(whole.ESTIMATE_CODES)
    # the reset code's window closes the warm-up and needs no load; other loads of it only restart the wait
    assert measured[0][:2] == (whole.WARMUP_CODE, None)
    assert measured[0][2] == pytest.approx(whole.warmup(corner))
    assert all(code == whole.WARMUP_CODE for code, _, window in plan if window is None)
    loads = [load for _, load, _ in plan if load is not None]
    assert loads == sorted(loads)
    wait = whole.SETTLE_CYCLES + whole.SAMPLE_CYCLES
    assert all(whole.LOAD_GAP <= later - earlier < wait for earlier, later in zip([0, *loads], loads))
    # each loaded code's window starts after its settle and the run stops at the end of the last window
    assert all(window >= whole.edge(load) + whole.code_settle(corner) for _, load, window in measured[1:])
    assert measured[1][2] >= measured[0][2] + whole.WINDOW
    assert stop == pytest.approx(plan[-1][2] + whole.WINDOW)


def test_a_long_warmup_reloads_the_reset_code(monkeypatch):
    cycles = 3.5 * (whole.SETTLE_CYCLES + whole.SAMPLE_CYCLES)
    monkeypatch.setattr(whole, "WARMUP_TAUS", cycles * whole.CLOCK_PERIOD / whole.tau("typical"))
    plan, _ = whole.estimate_plan("typical")
    reloads = [load for _, load, window in plan if window is None]
    assert len(reloads) >= 3
    assert whole.edge(reloads[-1]) < cycles * whole.CLOCK_PERIOD


def test_estimate_refuses_a_code_settle_past_the_wait(monkeypatch):
    monkeypatch.setattr(whole, "SETTLE_TAUS", 15 * whole.CLOCK_PERIOD / whole.tau("typical"))
    monkeypatch.setattr(whole, "ESTIMATE_CODES", (whole.WARMUP_CODE, 20, 24))
    with pytest.raises(deck.BenchError, match="settle wait"):
        whole.estimate_plan("typical")


def test_preset_code_levels_follow_the_plan():
    plan = [(16, None, 0.0), (12, 8, 0.0), (20, 14, 0.0)]
    lines = whole.code_lines(plan, 300e-9, 1.2)
    pwl = {line.split()[0]: [float(value) for value in line.split("pwl(")[1].rstrip(")").split()] for line in lines
           if line.startswith("Vplan")}
    # bit 2 is set in 12 and in 20, bit 3 only in 12, bit 4 only in 20
    for name, expected in (("Vplan2", (1.2, 1.2)), ("Vplan3", (1.2, 0.0)), ("Vplan4", (0.0, 1.2))):
        levels = pwl[name][1::2]
        times = pwl[name][0::2]
        assert levels[2] == pytest.approx(expected[0]) and levels[4] == pytest.approx(expected[1])
        assert times[1] == pytest.approx(whole.edge(8) - whole.CLOCK_PERIOD / 2)
        assert levels[-1] == 0
    assert any(line.startswith("Vpreset0 pc0_a plan0 dc 0") for line in lines)
