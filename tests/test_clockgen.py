import copy

import pytest

from nukta_pump import sim
from nukta_pump import sizes as sizes_file
from nukta_pump.blocks import clockgen
from nukta_pump.primitives.base import LayoutError
from nukta_pump.tech import DEVICES

CASES = sim.ROOT / "tests" / "cases"
STAND_IN = CASES / "clockgen_ideal.sp"
NFET, PFET = DEVICES["nfet"]["model"], DEVICES["pfet"]["model"]
SIZES = sizes_file.load()


def subckts(text):
    """Every subcircuit of a netlist as {name: (pins, element lines)}."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0] == ".ends":
            name = None
        elif name:
            found[name][1].append(words)
    return found


def flatten(text, top="clockgen"):
    """The kit devices under `top`, each as (path, drain, gate, source, bulk, model, parameters)."""
    cells = subckts(text)
    devices = []

    def walk(cell, nets, path):
        pins, elements = cells[cell]
        local = dict(zip(pins, nets))
        for words in elements:
            if words[-1] in cells:
                walk(words[-1], [local.get(net, f"{path}{net}") for net in words[1:-1]], f"{path}{words[0]}.")
            else:
                params = dict(word.split("=") for word in words[6:])
                terminals = [local.get(net, f"{path}{net}") for net in words[1:5]]
                devices.append((f"{path}{words[0]}", *terminals, words[5], params))

    walk(top, cells[top][0], "")
    return devices


@pytest.fixture(scope="module")
def devices():
    return flatten(clockgen.netlist(SIZES))


def test_ports():
    pins, _ = subckts(clockgen.netlist(SIZES))["clockgen"]
    assert pins == ["CLK_EXT", "PUMP_OFF", "CKP", "CKN", "CKBP", "CKBN", "VINC", "VSS"]


def test_every_bulk_follows_its_gate_but_the_pump_off_input(devices):
    plain = [d for d in devices if d[2] == "PUMP_OFF"]
    assert sorted(d[5] for d in plain) == [NFET, PFET]
    for _, drain, gate, source, bulk, model, _ in plain:
        assert bulk == ("VSS" if model == NFET else "VINC")
    for path, drain, gate, source, bulk, model, _ in devices:
        if gate != "PUMP_OFF":
            assert bulk == gate, path
        assert "PUMP_OFF" not in (drain, source, bulk), path


def test_device_sizes(devices):
    assert {d[5] for d in devices} == {NFET, PFET}
    for path, *_, model, params in devices:
        if model == PFET:
            assert float(params["L"]) >= 0.5, path
        else:
            assert float(params["W"]) >= 0.42, path


def test_a_size_below_the_model_bins_is_refused():
    sizes = copy.deepcopy(SIZES)
    sizes["clockgen"]["nand2"]["nfet"]["w"] = 0.3
    with pytest.raises(LayoutError):
        clockgen.netlist(sizes)


def test_the_block_holds_only_subcircuits_and_kit_devices():
    cells = subckts(clockgen.netlist(SIZES))
    for name, (_, elements) in cells.items():
        for words in elements:
            assert words[0].startswith("X"), f"{name}: {' '.join(words)}"
            if words[-1] in cells:
                assert not any("=" in word for word in words), f"{name}: {' '.join(words)}"
            else:
                assert words[5] in (NFET, PFET), f"{name}: {' '.join(words)}"


def test_the_gate_sits_ahead_of_the_non_overlap_generator():
    cells = subckts(clockgen.netlist(SIZES))
    top = {words[-1]: words[1:-1] for words in cells["clockgen"][1]}
    gate_pins = dict(zip(cells["clock_gate"][0], top["clock_gate"]))
    nol_pins = dict(zip(cells["nonoverlap"][0], top["nonoverlap"]))
    assert gate_pins["PHI"] == nol_pins["PHI"] and gate_pins["PHIB"] == nol_pins["PHIB"]
    assert [nol_pins[pin] for pin in ("CKP", "CKN", "CKBP", "CKBN")] == ["CKP", "CKN", "CKBP", "CKBN"]


# bench measurements on the ideal stand-in, whose .param lines give the defaults

def bench(tmp_path, name, **settings):
    return sim.run(STAND_IN, sim.ROOT / "benches" / f"{name}.sp", sim.corners()["tt"], tmp_path,
                   clockgen.FIGURES[name], settings)


def toggle(tmp_path, **settings):
    return bench(tmp_path, "clockgen_toggle", **settings)


def gate(tmp_path, **settings):
    return bench(tmp_path, "clockgen_gate", **settings)


def toggle_misses(figures, corner="fs_cold"):
    return clockgen.misses("clockgen_toggle", figures, corner)


def test_toggle_reads_back_the_stand_in(tmp_path):
    figures = toggle(tmp_path)
    assert figures["period_us"] == pytest.approx(40, abs=0.01)
    assert figures["ckn_edges"] == figures["clk_edges"] == 17
    assert figures["missed_edges"] == 0
    expected = {"gap_ck_rise_us": 0.29, "gap_ck_fall_us": 0.4, "gap_ckb_rise_us": 0.5, "gap_ckb_fall_us": 0.6,
                "float_us": 0.6, "both_low_us": 0.1, "both_high_us": 0.3, "p_nw": 100}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.02, abs=0.005), name
    assert toggle_misses(figures) == []


@pytest.mark.parametrize("settings, row", [
    ({"period": "40.45u"}, "clockgen_period_max"),
    ({"period": "39.55u"}, "clockgen_period_min"),
    ({"ckp_low": 0.105}, "clockgen_swing_low"),
    ({"ckbn_high": 0.895}, "clockgen_swing_high"),
    ({"supply_nw": 201}, "clockgen_power"),
    ({"ckn_off_delay": "0.35u"}, "clockgen_gap_ck_rise"),
    ({"ckb_fall_gap": "1.01u"}, "clockgen_float"),
])
def test_toggle_limits(tmp_path, settings, row):
    misses = toggle_misses(toggle(tmp_path, **settings))
    assert len(misses) == 1 and misses[0].startswith(f"{row}:")


def test_toggle_just_inside_every_limit(tmp_path):
    figures = toggle(tmp_path, period="40.35u", ckp_low=0.095, ckbn_high=0.905, supply_nw=199,
                     ckn_off_delay="0.25u", ckb_fall_gap="0.99u")
    assert toggle_misses(figures) == []


def test_a_long_float_passes_where_it_is_not_limited(tmp_path):
    figures = toggle(tmp_path, ckb_fall_gap="1.5u")
    assert toggle_misses(figures, "ss_cold") == []
    assert toggle_misses(figures, "ff_hot") != []


def test_a_missed_edge_fails_the_division_row():
    figures = {name: 0.0 for name in clockgen.FIGURES["clockgen_toggle"]}
    figures.update(period_min_us=40, period_max_us=40, swing_high_pct=100, p_nw=1, gap_ck_rise_us=0.1,
                   gap_ck_fall_us=0.1, gap_ckb_rise_us=0.1, gap_ckb_fall_us=0.1)
    assert toggle_misses(figures) == []
    for missed in (1, -1):
        misses = toggle_misses({**figures, "missed_edges": missed})
        assert len(misses) == 1 and misses[0].startswith("clockgen_division:")


@pytest.mark.parametrize("first, second", [("ckp", "ckbn"), ("ckbn", "ckp")])
def test_toggle_takes_the_worst_output(tmp_path, first, second):
    figures = toggle(tmp_path, **{f"{first}_low": 0.05, f"{second}_low": 0.08, f"{first}_high": 0.93,
                                  f"{second}_high": 0.96})
    assert figures["swing_low_pct"] == pytest.approx(8, abs=0.05)
    assert figures["swing_high_pct"] == pytest.approx(93, abs=0.05)


@pytest.mark.parametrize("gaps", [("0.7u", "0.2u"), ("0.2u", "0.7u")])
def test_toggle_takes_the_longest_float_and_the_worst_skew(tmp_path, gaps):
    figures = toggle(tmp_path, ck_rise_gap=gaps[0], ckb_fall_gap=gaps[1])
    assert figures["float_us"] == pytest.approx(0.7, abs=0.015)
    # both low: ckb_rise_gap - ck_fall_gap and ck_rise_gap - ckb_fall_gap
    assert figures["both_low_us"] == pytest.approx(max(0.1, float(gaps[0][:-1]) - float(gaps[1][:-1])), abs=0.01)


@pytest.mark.parametrize("settings", [{"ckn_high": 0}, {"period": "400u"}])
def test_toggle_fails_without_the_edges_it_measures(tmp_path, settings):
    with pytest.raises(sim.RunError):
        toggle(tmp_path, **settings)


@pytest.mark.parametrize("netlist", ["absent.sp", "pair_empty.sp"])
def test_a_missing_stand_in_fails(tmp_path, netlist):
    with pytest.raises(sim.RunError):
        sim.run(CASES / netlist, sim.ROOT / "benches" / "clockgen_toggle.sp", sim.corners()["tt"], tmp_path,
                clockgen.FIGURES["clockgen_toggle"])


def test_a_figure_that_a_row_needs_is_missing():
    with pytest.raises(clockgen.limits.LimitsError, match="needs clockgen_toggle.period_max_us"):
        toggle_misses({"period_min_us": 40})


def test_gate_reads_back_the_stand_in(tmp_path):
    figures = gate(tmp_path, shift=0)
    assert figures["restart_us"] == pytest.approx(0.5, abs=0.02)
    assert figures["switched_us"] == pytest.approx(1.0, abs=0.02)
    assert figures["next_us"] == pytest.approx(20.5, abs=0.05)
    assert figures["stop_us"] == pytest.approx(1.6, abs=0.02)
    assert figures["release_edges_min"] == figures["release_edges_max"] == 1
    assert figures["held_wrong"] == 0
    assert figures["gap_min_us"] == pytest.approx(0.29, abs=0.005)
    assert clockgen.misses("clockgen_gate", figures, "tt") == []


# the stop delay must not be shorter than the restart delay, which the stand-in takes as the shorter of the two;
# the stop cases end 0.3 us after the stop delay, and no stop lands within 0.5 us of a free-running edge, where
# the stand-in would cut a pulse short
@pytest.mark.parametrize("settings, rows", [
    ({"restart": "2.05u", "stop_delay": "3u"}, ["clockgen_restart"]),
    ({"restart": "0.1u", "period": "19.6u"}, ["release_single_packet", "release_quiet"]),
    ({"stop_delay": "19.75u", "ckb_fall_gap": "0.2u"}, ["clockgen_stop"]),
    ({"held": 0}, ["clockgen_held_state"]),
])
def test_gate_limits(tmp_path, settings, rows):
    misses = clockgen.misses("clockgen_gate", gate(tmp_path, shift=0, **settings), "tt")
    assert all(any(miss.startswith(f"{row}:") for miss in misses) for row in rows)
    if settings.get("held", 1):
        assert len(misses) == len(rows)


@pytest.mark.parametrize("settings", [
    {"restart": "1.95u", "stop_delay": "3u"},
    {"restart": "0.1u", "period": "20u", "stop_delay": "3u"},
    {"stop_delay": "19.65u", "ckb_fall_gap": "0.2u"},
])
def test_gate_just_inside_every_limit(tmp_path, settings):
    assert clockgen.misses("clockgen_gate", gate(tmp_path, shift=0, **settings), "tt") == []


def test_gate_fails_without_a_release_edge(tmp_path):
    with pytest.raises(sim.RunError):
        gate(tmp_path, shift=0, ckbp_high=0)
