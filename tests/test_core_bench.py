import pytest

from nukta_pump.sim import ROOT, corners, run

CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "core_startup.sp"
FIGURES = ["stalled", "startup_ms", "vout_min_v", "vout_max_v", "ripple_mv", "p_in_nw", "p_gate_nw", "eff_pct",
           "eff_plates_pct", "vopen_v", "droop_mv"]
TT = corners()["tt"]


def ideal(tmp_path, **params):
    return run(CASES / "ideal_core.spice", BENCH, TT, tmp_path, FIGURES, params)


def test_open_loop_output_against_the_slow_switching_resistance(tmp_path):
    # 3 stages, 3 branches of 1 nF at 25 kHz: R = 3 / (2 * 3 * 25 kHz * 1 nF) = 20 kohm, so 1.2 V - 5 uA * R = 1.1 V
    figures = ideal(tmp_path)
    assert figures["vopen_v"] == pytest.approx(1.1, abs=0.02)
    assert figures["stalled"] == 0
    assert figures["droop_mv"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("first, second", [("sag_1a", "sag_3b"), ("sag_3b", "sag_1a"), ("sag_1b", "sag_3a")])
def test_droop_is_the_worst_boost_node(tmp_path, first, second):
    # a sag of 0.1 and of 0.05 of the 0.6 V gate clock while both are high: 60 and 30 mV
    figures = ideal(tmp_path, **{first: 0.1, second: 0.05})
    assert figures["droop_mv"] == pytest.approx(60, abs=1)


def test_gate_clock_charge_is_paid_twice_at_vin(tmp_path):
    # the comparator never trips and 150 pF flying capacitors hold VOUT near 0.5 V, so the window runs from start-up
    # to the end; each of two 100 pF gate clock loads takes 100 pF x 0.6 V a period from its 2 VIN rail, which
    # costs 2 x 2 x 60 pC x 0.3 V x 25 kHz = 1.8 uW from VIN
    figures = ideal(tmp_path, cgate="100p", vhi=2, vlo=1.9, cfly="150p")
    assert figures["stalled"] == 0 and figures["startup_ms"] < 5
    assert figures["p_gate_nw"] == pytest.approx(1800, rel=0.03)
    plates = figures["eff_plates_pct"]
    assert figures["eff_pct"] == pytest.approx(plates / (1 + figures["p_gate_nw"] / (figures["p_in_nw"] -
                                                                                       figures["p_gate_nw"])), rel=1e-3)


@pytest.mark.parametrize("t_cross", ["5.97m", "5.99m"])
def test_a_first_stop_at_the_end_leaves_the_last_100_us_as_the_window(tmp_path, t_cross):
    # the stand-in output climbs from 0.45 V at 1 ms through the 0.52 V trip at t_cross, and the stop follows 5 us
    # later, in the last 50 us of the run; the window is then 5.9 to 6 ms
    figures = run(CASES / "late_stop_core.spice", BENCH, TT, tmp_path, FIGURES, {"t_cross": t_cross})
    crossing = float(t_cross[:-1]) * 1e-3
    at_window_start = 0.45 + 0.07 * (5.9e-3 - 1e-3) / (crossing - 1e-3)
    assert figures["vout_min_v"] == pytest.approx(at_window_start, abs=2e-4)
    assert figures["vout_max_v"] == pytest.approx(0.53, abs=1e-4)
    assert figures["stalled"] == 0


def test_a_core_without_boost_nodes_fails(tmp_path):
    stand_in = (CASES / "late_stop_core.spice").read_text().replace("X0_3 CKG CKBG boost_nodes\n", "")
    with pytest.raises(Exception, match="x0_3"):
        run(stand_in, BENCH, TT, tmp_path, FIGURES)
