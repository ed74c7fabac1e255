import pytest

from nukta_pump.sim import ROOT, corners, run

CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "core_startup.sp"
FIGURES = ["stalled", "startup_ms", "vout_min_v", "vout_max_v", "ripple_mv", "p_in_nw", "eff_pct", "vopen_v"]


def test_open_loop_output_against_the_slow_switching_resistance(tmp_path):
    # 3 stages, 3 branches of 1 nF at 25 kHz: R = 3 / (2 * 3 * 25 kHz * 1 nF) = 20 kohm, so 1.2 V - 5 uA * R = 1.1 V
    netlist = (CASES / "ideal_core.spice").read_text() + ".param cfly=1n\n"
    figures = run(netlist, BENCH, corners()["tt"], tmp_path, FIGURES)
    assert figures["vopen_v"] == pytest.approx(1.1, abs=0.02)
    assert figures["stalled"] == 0


@pytest.mark.parametrize("t_cross", ["5.97m", "5.9999m"])
def test_a_first_stop_at_the_end_leaves_the_last_100_us_as_the_window(tmp_path, t_cross):
    # the stand-in output climbs from 0.45 V at 1 ms through the 0.51 V trip at t_cross; the window is 5.9 to 6 ms
    figures = run(CASES / "late_stop_core.spice", BENCH, corners()["tt"], tmp_path, FIGURES, {"t_cross": t_cross})
    crossing = float(t_cross[:-1]) * 1e-3
    at_window_start = 0.45 + 0.06 * (5.9e-3 - 1e-3) / (crossing - 1e-3)
    assert figures["vout_min_v"] == pytest.approx(at_window_start, abs=2e-4)
    assert figures["vout_max_v"] == pytest.approx(0.52, abs=1e-4)
    assert figures["stalled"] == 0
