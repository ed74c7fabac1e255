import math

from nukta_pump import sim
from nukta_pump import sizes as sizes_file
from nukta_pump.blocks import driver

LOAD = 2.7e-9
VIN = 0.3


def split(width):
    fingers = math.ceil(width / driver.FINGER - 1e-9)
    return width / fingers, fingers


def test_edges_at_tt_against_cv_over_i_of_the_output_devices(tmp_path):
    tt = sim.corners()["tt"]
    deck, figures = driver.BENCHES["driver_edge"]
    edges = sim.run(driver.netlist(sizes_file.load(), LOAD), deck, tt, tmp_path / "edge", figures, {"cload": LOAD})

    # one operating point of each output device at the gate level the edge bench saw
    output = driver.sizing(LOAD)["output"]
    (wn, mn), (wp, mp) = split(output["n"]), split(output["p"])
    point = {"wn": wn, "mn": mn, "wp": wp, "mp": mp, "vgn": edges["vgn_max_v"], "vgp": edges["vgp_min_v"]}
    currents = sim.run("* the op bench holds its own devices\n", sim.ROOT / "benches" / "driver_op.sp", tt,
                       tmp_path / "op", ["i_n_ua", "i_p_ua"], point)

    # a constant current moves the plate through 80 % of the supply in 0.8 C VIN / I
    estimate_fall = 0.8 * LOAD * VIN / (currents["i_n_ua"] * 1e-6) * 1e6
    estimate_rise = 0.8 * LOAD * VIN / (currents["i_p_ua"] * 1e-6) * 1e6
    assert 0.5 < edges["t_fall_us"] / estimate_fall < 2
    assert 0.5 < edges["t_rise_us"] / estimate_rise < 2


def test_gate_clock_swing_at_tt_against_the_divider_of_its_rail(tmp_path):
    sizes = sizes_file.load()
    tt = sim.corners()["tt"]
    deck, figures = driver.BENCHES["driver_gate"]
    load = driver.gate_load(sizes)
    params = {"cload": driver.plate_load(sizes), "cgate": load["boost"], "cbehind": load["behind"]}
    swing = sim.run(driver.netlist(sizes), deck, tt, tmp_path, figures, params)["gate_swing_ratio"]

    # the rail, restored to VIN and kicked by VIN, shares its charge with the clock's series load, which starts at 0
    rail = driver.sizing(driver.plate_load(sizes), load)["clock"]["cap"]
    charged = load["boost"] * load["behind"] / (load["boost"] + load["behind"])
    estimate = 2 * rail / (rail + charged)
    assert 0.85 < swing / estimate < 1.0
