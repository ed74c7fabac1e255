import math

import pytest

from deck import ROOT
from nukta_pump.blocks import driver
from nukta_pump.sizing.runner import corners, run

LOAD = 2.7e-9
VIN = 0.3


def deck(tmp_path, name, **params):
    path = tmp_path / name
    path.write_text(driver.with_params((ROOT / "benches" / name).read_text(), **params))
    return path


def split(width):
    fingers = math.ceil(width / driver.FINGER - 1e-9)
    return width / fingers, fingers


def test_edges_at_tt_against_cv_over_i_of_the_output_devices(tmp_path):
    tt = corners()["tt"]
    edges = run(driver.netlist(LOAD), deck(tmp_path, "driver_edge.sp", cload=LOAD), tt, tmp_path / "edge",
                driver.BENCHES["edge"][1])

    # one operating point of each output device at the gate level the edge bench saw
    output = driver.sizing(LOAD)["output"]
    (wn, mn), (wp, mp) = split(output["n"]), split(output["p"])
    point = deck(tmp_path, "driver_op.sp", wn=wn, mn=mn, wp=wp, mp=mp, vgn=edges["vgn_max_v"], vgp=edges["vgp_min_v"])
    currents = run("* the op bench holds its own devices\n", point, tt, tmp_path / "op", ["i_n_ua", "i_p_ua"])

    # a constant current moves the plate through 80 % of the supply in 0.8 C VIN / I
    estimate_fall = 0.8 * LOAD * VIN / (currents["i_n_ua"] * 1e-6) * 1e6
    estimate_rise = 0.8 * LOAD * VIN / (currents["i_p_ua"] * 1e-6) * 1e6
    assert 0.5 < edges["t_fall_us"] / estimate_fall < 2
    assert 0.5 < edges["t_rise_us"] / estimate_rise < 2
