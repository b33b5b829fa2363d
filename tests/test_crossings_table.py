import importlib.util
from pathlib import Path

SOURCE = Path(__file__).resolve().parent.parent / "benches" / "crossings_table.py"
spec = importlib.util.spec_from_file_location("crossings_table", SOURCE)
crossings_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings_table)

GOOD = """\
startup slow_cold temp=85: settle_ns=712.5, frontend_mw=18.2
gm_loop slow_cold temp=85: gm1_pm_deg=70.1, phase_margin_deg=70.1
row startup, met on the schematic: 712.5 ns (at most 1000) at slow_cold temp=85
row transconductor_stability, met on the schematic: 70.1 deg (at least 45) at slow_cold temp=85
Not a sign-off. Schematic of bias; runs in build/x/spec
"""


def write_run(root, name, log, status="0", commit="abc1234"):
    folder = root / name / "blocks"
    deck = folder / "run" / "spec" / "startup" / "slow_cold_temp_85"
    deck.mkdir(parents=True)
    (deck / "run.sp").write_text("* run at ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs\n")
    (folder / "sim.log").write_text(log)
    (folder / "status").write_text(status + "\n")
    (folder / "commit").write_text(commit + "\n")


def run(root, crossings="hot", benches="startup,gm_loop"):
    output = root / "table.md"
    code = crossings_table.main([str(root), "blocks", str(output), "--crossings", crossings, "--benches", benches])
    return code, output.read_text()


def test_good_runs_give_a_table(tmp_path):
    write_run(tmp_path, "hot", GOOD)
    write_run(tmp_path, "cold", GOOD.replace("712.5", "805"))
    code, text = run(tmp_path, "hot,cold")
    assert code == 0
    assert "| settle_ns | 712.5 | 805 |" in text
    assert "| startup | 712.5 ns, met on the schematic | 805 ns, met on the schematic |" in text
    assert "ss, 1.08 V, 85 C, res wcs, cap wcs, hbt wcs" in text
    assert "None." in text


def test_missing_crossing_fails(tmp_path):
    write_run(tmp_path, "hot", GOOD)
    code, text = run(tmp_path, "hot,cold")
    assert code == 1
    assert "cold: missing sim.log, status, commit" in text


def test_missing_bench_fails(tmp_path):
    write_run(tmp_path, "hot", GOOD)
    code, text = run(tmp_path, benches="startup,gm_loop,dda_loop")
    assert code == 1
    assert "dda_loop has no summary line" in text


def test_failed_run_fails(tmp_path):
    log = GOOD.replace("gm_loop slow_cold temp=85: gm1_pm_deg=70.1, phase_margin_deg=70.1",
                       "gm_loop slow_cold temp=85: ngspice failed at slow_cold: Timestep too small; see run.log")
    write_run(tmp_path, "hot", log, status="1")
    code, text = run(tmp_path)
    assert code == 1
    assert "gm_loop failed" in text


def test_missed_row_fails(tmp_path):
    log = GOOD.replace("row startup, met on the schematic: 712.5 ns",
                       "row startup, missed on the schematic: 1100 ns")
    write_run(tmp_path, "hot", log, status="1")
    code, text = run(tmp_path)
    assert code == 1
    assert "row startup missed on the schematic" in text


def test_garbled_figure_fails(tmp_path):
    write_run(tmp_path, "hot", GOOD.replace("frontend_mw=18.2", "frontend_mw=none"))
    code, text = run(tmp_path)
    assert code == 1
    assert "frontend_mw is none" in text


def test_unfinished_run_fails(tmp_path):
    write_run(tmp_path, "hot", GOOD.replace("Not a sign-off.", "Traceback"))
    code, text = run(tmp_path)
    assert code == 1
    assert "signoff sim did not finish" in text


def test_exit_without_reason_fails(tmp_path):
    write_run(tmp_path, "hot", GOOD, status="1")
    code, text = run(tmp_path)
    assert code == 1
    assert "exited with 1" in text


def test_unlisted_figures_come_from_the_logs(tmp_path):
    log = GOOD.replace("phase_margin_deg=70.1\n", "phase_margin_deg=70.1 and 2 more\n")
    write_run(tmp_path, "hot", log)
    point = tmp_path / "hot" / "blocks" / "run" / "spec" / "gm_loop" / "slow_cold_temp_85"
    point.mkdir(parents=True)
    (point / "run.log").write_text("gm1_pm_deg = 70.1\nphase_margin_deg = 70.1\nloop_lf_db = 27.1\n")
    (point / "post.log").write_text("crossing_mhz = 26.6\ncrossing_mhz = 30.2\n")
    code, text = run(tmp_path)
    assert code == 0
    assert "| loop_lf_db | 27.1 |" in text
    assert "| crossing_mhz | 26.6..30.2 |" in text


def test_unlisted_figures_that_do_not_add_up_fail(tmp_path):
    log = GOOD.replace("phase_margin_deg=70.1\n", "phase_margin_deg=70.1 and 3 more\n")
    write_run(tmp_path, "hot", log)
    point = tmp_path / "hot" / "blocks" / "run" / "spec" / "gm_loop" / "slow_cold_temp_85"
    point.mkdir(parents=True)
    (point / "run.log").write_text("loop_lf_db = 27.1\n")
    code, text = run(tmp_path)
    assert code == 1
    assert "left 3 figures unlisted, and its logs hold 1 more" in text


def test_ranges_are_kept(tmp_path):
    write_run(tmp_path, "hot", GOOD.replace("frontend_mw=18.2", "frontend_mw=18.2..19.5"))
    code, text = run(tmp_path)
    assert code == 0
    assert "| frontend_mw | 18.2..19.5 |" in text
