import copy

import pytest

from deck import ROOT, run_deck
from nukta_pump.blocks import clockgen
from nukta_pump.primitives.base import LayoutError
from nukta_pump.tech import DEVICES

CASES = ROOT / "tests" / "cases"
NFET, PFET = DEVICES["nfet"]["model"], DEVICES["pfet"]["model"]

# stand-in settings: on-delays of the four devices, levels as fractions of VINC, supply and phase
STAND_IN = {
    "period": "40u", "shift": -0.125, "held": 1, "stop_delay": "1u", "restart": "0.5u", "ckn_off_delay": "10n",
    "ck_rise_gap": "0.3u", "ck_fall_gap": "0.4u", "ckb_rise_gap": "0.5u", "ckb_fall_gap": "0.6u",
    "ckp_low": 0, "ckp_high": 1, "ckn_low": 0, "ckn_high": 1, "ckbp_low": 0, "ckbp_high": 1, "ckbn_low": 0,
    "ckbn_high": 1, "supply_nw": 100,
}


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
    return flatten(clockgen.netlist())


def test_ports():
    pins, _ = subckts(clockgen.netlist())["clockgen"]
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
    sizes = copy.deepcopy(clockgen.SIZES)
    sizes["nand2"]["nfet"] = (0.3, 0.5, 1)
    with pytest.raises(LayoutError):
        clockgen.netlist(sizes)


def test_the_block_holds_only_subcircuits_and_kit_devices():
    cells = subckts(clockgen.netlist())
    for name, (_, elements) in cells.items():
        for words in elements:
            assert words[0].startswith("X"), f"{name}: {' '.join(words)}"
            if words[-1] in cells:
                assert not any("=" in word for word in words), f"{name}: {' '.join(words)}"
            else:
                assert words[5] in (NFET, PFET), f"{name}: {' '.join(words)}"


def test_the_gate_sits_ahead_of_the_non_overlap_generator():
    cells = subckts(clockgen.netlist())
    top = {words[-1]: words[1:-1] for words in cells["clockgen"][1]}
    gate_pins = dict(zip(cells["clock_gate"][0], top["clock_gate"]))
    nol_pins = dict(zip(cells["nonoverlap"][0], top["nonoverlap"]))
    assert gate_pins["PHI"] == nol_pins["PHI"] and gate_pins["PHIB"] == nol_pins["PHIB"]
    assert [nol_pins[pin] for pin in ("CKP", "CKN", "CKBP", "CKBN")] == ["CKP", "CKN", "CKBP", "CKBN"]


# bench measurements on the ideal stand-in

def bench(tmp_path, deck, **settings):
    values = {**STAND_IN, **settings}
    extra = [".param vdd=0.3"] + [f".param {name}={value}" for name, value in values.items()]
    return run_deck(deck, CASES / "clockgen_ideal.sp", tmp_path, extra)


def toggle(tmp_path, **settings):
    return bench(tmp_path, "benches/clockgen_toggle.sp", **settings)


def gate(tmp_path, **settings):
    return bench(tmp_path, "benches/clockgen_gate.sp", **settings)


def test_toggle_reads_back_the_stand_in(tmp_path):
    failed, figures = toggle(tmp_path)
    assert not failed
    assert figures["period_us"] == pytest.approx(40, abs=0.01)
    assert figures["ckn_edges"] == figures["clk_edges"] == 17
    expected = {"gap_ck_rise_us": 0.29, "gap_ck_fall_us": 0.4, "gap_ckb_rise_us": 0.5, "gap_ckb_fall_us": 0.6,
                "float_us": 0.6, "both_low_us": 0.1, "both_high_us": 0.3, "p_nw": 100}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.02, abs=0.005), name
    assert clockgen.toggle_misses(figures, "fs_cold") == []


@pytest.mark.parametrize("settings, words", [
    ({"period": "40.45u"}, "period"),
    ({"period": "39.55u"}, "period"),
    ({"ckp_low": 0.105}, "above 10 %"),
    ({"ckbn_high": 0.895}, "below 90 %"),
    ({"supply_nw": 201}, "over 200 nW"),
    ({"ckn_off_delay": "0.35u"}, "gap_ck_rise_us"),
    ({"ckb_fall_gap": "1.01u"}, "floats"),
])
def test_toggle_limits(tmp_path, settings, words):
    failed, figures = toggle(tmp_path, **settings)
    assert not failed
    misses = clockgen.toggle_misses(figures, "fs_cold")
    assert len(misses) == 1 and words in misses[0]


@pytest.mark.parametrize("settings", [
    {"period": "40.35u", "ckp_low": 0.095, "ckbn_high": 0.905, "supply_nw": 199, "ckn_off_delay": "0.25u",
     "ckb_fall_gap": "0.99u"},
])
def test_toggle_just_inside_every_limit(tmp_path, settings):
    failed, figures = toggle(tmp_path, **settings)
    assert not failed
    assert clockgen.toggle_misses(figures, "fs_cold") == []


def test_a_long_float_passes_where_it_is_not_limited(tmp_path):
    failed, figures = toggle(tmp_path, ckb_fall_gap="1.5u")
    assert not failed
    assert clockgen.toggle_misses(figures, "ss_cold") == []
    assert clockgen.toggle_misses(figures, "ff_hot") != []


@pytest.mark.parametrize("first, second", [("ckp", "ckbn"), ("ckbn", "ckp")])
def test_toggle_takes_the_worst_output(tmp_path, first, second):
    failed, figures = toggle(tmp_path, **{f"{first}_low": 0.05, f"{second}_low": 0.08, f"{first}_high": 0.93,
                                          f"{second}_high": 0.96})
    assert not failed
    assert figures["swing_low_pct"] == pytest.approx(8, abs=0.05)
    assert figures["swing_high_pct"] == pytest.approx(93, abs=0.05)


@pytest.mark.parametrize("gaps", [("0.7u", "0.2u"), ("0.2u", "0.7u")])
def test_toggle_takes_the_longest_float_and_the_worst_skew(tmp_path, gaps):
    failed, figures = toggle(tmp_path, ck_rise_gap=gaps[0], ckb_fall_gap=gaps[1])
    assert not failed
    assert figures["float_us"] == pytest.approx(0.7, abs=0.015)
    # both low: ckb_rise_gap - ck_fall_gap and ck_rise_gap - ckb_fall_gap
    assert figures["both_low_us"] == pytest.approx(max(0.1, float(gaps[0][:-1]) - float(gaps[1][:-1])), abs=0.01)


@pytest.mark.parametrize("settings", [{"ckn_high": 0}, {"period": "400u"}])
def test_toggle_fails_without_the_edges_it_measures(tmp_path, settings):
    failed, _ = toggle(tmp_path, **settings)
    assert failed


@pytest.mark.parametrize("netlist", ["absent.sp", "pair_empty.sp"])
def test_a_missing_stand_in_fails(tmp_path, netlist):
    failed, figures = run_deck("benches/clockgen_toggle.sp", CASES / netlist, tmp_path, [".param vdd=0.3"])
    assert failed and not figures


def test_gate_reads_back_the_stand_in(tmp_path):
    failed, figures = gate(tmp_path, shift=0)
    assert not failed
    assert figures["restart_us"] == pytest.approx(0.5, abs=0.02)
    assert figures["switched_us"] == pytest.approx(1.0, abs=0.02)
    assert figures["next_us"] == pytest.approx(20.5, abs=0.05)
    assert figures["stop_us"] == pytest.approx(1.6, abs=0.02)
    assert figures["release_edges_min"] == figures["release_edges_max"] == 1
    assert figures["held_wrong"] == 0
    assert figures["gap_min_us"] == pytest.approx(0.29, abs=0.005)
    assert clockgen.gate_misses(figures) == []


# the stop delay must not be shorter than the restart delay, which the stand-in takes as the shorter of the two;
# the stop cases end 0.3 us after the stop delay, and no stop lands within 0.5 us of a free-running edge, where
# the stand-in would cut a pulse short
@pytest.mark.parametrize("settings, words", [
    ({"restart": "2.05u", "stop_delay": "3u"}, ["first edge"]),
    ({"restart": "0.1u", "period": "19.6u"}, ["edges of an output", "second edge"]),
    ({"stop_delay": "19.75u", "ckb_fall_gap": "0.2u"}, ["run on"]),
    ({"held": 0}, ["wrong held state"]),
])
def test_gate_limits(tmp_path, settings, words):
    failed, figures = gate(tmp_path, shift=0, **settings)
    assert not failed
    misses = clockgen.gate_misses(figures)
    assert all(any(word in miss for miss in misses) for word in words)
    if settings.get("held", 1):
        assert len(misses) == len(words)


@pytest.mark.parametrize("settings", [
    {"restart": "1.95u", "stop_delay": "3u"},
    {"restart": "0.1u", "period": "20u", "stop_delay": "3u"},
    {"stop_delay": "19.65u", "ckb_fall_gap": "0.2u"},
])
def test_gate_just_inside_every_limit(tmp_path, settings):
    failed, figures = gate(tmp_path, shift=0, **settings)
    assert not failed
    assert clockgen.gate_misses(figures) == []


def test_gate_fails_without_a_release_edge(tmp_path):
    failed, _ = gate(tmp_path, shift=0, ckbp_high=0)
    assert failed
