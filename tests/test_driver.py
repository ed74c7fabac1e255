import re

import pytest

from nukta_pump import sizes as sizes_file
from nukta_pump.blocks import driver
from nukta_pump.primitives.base import LayoutError

SIZES = sizes_file.load()


@pytest.fixture(scope="module")
def text():
    return driver.netlist(SIZES, 2.7e-9)


def subckts(text):
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            name = line.split()[1]
            found[name] = [line]
        elif line.startswith(".ends"):
            name = None
        elif name:
            found[name].append(line)
    return found


def instances(lines):
    return [line.split() for line in lines[1:] if line.strip() and not line.startswith("*")]


def value(words, key):
    return float(next(word for word in words if word.startswith(f"{key}=")).split("=")[1])


def mim_farads(body):
    words = body[1].split()
    return value(words, "W") * value(words, "L") * value(words, "m") * driver.MIM_DENSITY


def test_top_ports_and_the_two_chains(text):
    found = subckts(text)
    assert found["driver"][0].split()[2:] == driver.PORTS
    chains = [words for words in instances(found["driver"]) if words[-1] == "driver_chain"]
    # each chain yields an nfet gate of one plate and the pfet gate of the other
    assert [words[3:5] for words in chains] == [["GN", "GPB"], ["GNB", "GP"]]


def test_output_bulks_follow_the_other_plate(text):
    devices = {words[0]: words for words in instances(subckts(text)["driver"]) if words[0].startswith("XM")}
    assert devices["XMP"][1:5] == ["PLATE", "GP", "VIN", "PLATEB"]
    assert devices["XMN"][1:5] == ["PLATE", "GN", "VSS", "PLATEB"]
    assert devices["XMPB"][4] == devices["XMNB"][4] == "PLATE"


def test_no_ideal_element_and_every_capacitor_is_mim(text):
    found = subckts(text)
    for name, body in found.items():
        for words in instances(body):
            assert words[0][0] == "X", f"{name}: {words[0]} is not a kit device or a subcircuit"
            if words[-1].startswith("mim_"):
                assert found[words[-1]][1].split()[3] == "sky130_fd_pr__cap_mim_m3_1"
    boosts = [words for name in found if name.startswith("driver_") and name != "driver_gate"
              for words in instances(found[name]) if words[-1].startswith("mim_")]
    # two caps per half, two halves per stage: three front stages and the final one
    assert len(boosts) == 4 * 4
    assert [words[0] for words in instances(found["driver_gate"]) if words[-1].startswith("mim_")] == ["XCR", "XCE"]


def test_boost_capacitors_against_the_output_gates(text):
    found = subckts(text)
    devices = {words[0]: words for words in instances(found["driver"]) if words[0].startswith("XM")}

    def gate(words):
        return driver.gate_capacitance(value(words, "W") * value(words, "m"), value(words, "L"))

    caps = {words[0]: mim_farads(found[words[-1]]) for words in instances(found["driver_final"])
            if words[-1].startswith("mim_")}
    # the capacitor behind each on-level is at least five times its gate, the off-level one at least three
    assert caps["XCNX"] >= 5 * gate(devices["XMN"]) and caps["XCPU"] >= 5 * gate(devices["XMP"])
    assert caps["XCNU"] >= 3 * gate(devices["XMN"]) and caps["XCPX"] >= 3 * gate(devices["XMP"])
    for name, ratio in (("XCNX", driver.BOOST["n"]["high"]), ("XCPU", driver.BOOST["p"]["low"])):
        device = devices["XMN" if name[2] == "N" else "XMP"]
        assert caps[name] == pytest.approx(ratio * gate(device), rel=0.01)


def test_pre_boost_logic_is_gate_tied_bulk(text):
    devices = instances(subckts(text)["driver_dtmos"])
    assert len(devices) == 2
    for words in devices:
        assert words[2] == words[4], f"{words[0]} bulk {words[4]} is not its gate {words[2]}"
    pfet = next(words for words in devices if words[5] == driver.PFET)
    assert value(pfet, "L") == 0.5


def test_device_rules(text):
    for name, body in subckts(text).items():
        for words in instances(body):
            if words[5:6] and words[5] in (driver.NFET, driver.PFET):
                w, l = value(words, "W"), value(words, "L")
                assert 0.42 <= w <= 100, f"{name} {words[0]} W={w}"
                if words[5] == driver.PFET:
                    assert l >= 0.35, f"{name} {words[0]} L={l}"
            elif words[-1].startswith(("driver", "mim_")):
                assert not any(word.startswith("m=") for word in words), f"{name} {words[0]} repeats by m="


def test_sizes_follow_the_load():
    small, large = driver.sizing(2.7e-9), driver.sizing(5.5e-9)
    assert large["output"]["p"] / small["output"]["p"] == pytest.approx(5.5 / 2.7)
    assert large["final"]["p"]["cap_low"] / small["final"]["p"]["cap_low"] == pytest.approx(5.5 / 2.7)
    assert large["stages"][0] == small["stages"][0]
    assert re.search(r"XMP PLATE GP VIN PLATEB \S+ W=50 L=0\.35 m=70\b", driver.netlist(SIZES, 2.7e-9))


def test_plate_load_from_the_sizes_file():
    sizes = sizes_file.load()
    flying = sizes["core"]["flying"]
    expected = sizes["core"]["branches"] * 3 * flying["units"] * flying["unit"] ** 2 * 2e-15
    assert driver.plate_load(sizes) == pytest.approx(expected)
    sizes["core"]["branches"] *= 2
    assert driver.plate_load(sizes) == pytest.approx(2 * expected)


@pytest.mark.parametrize("width, finger", [(37.6667, "37.665"), (100.0 / 3, "33.335"), (0.42, "0.42"), (151, "37.75")])
def test_widths_are_split_into_fingers_on_the_grid(width, finger):
    words = driver.fet("XM", driver.NFET, "d", "g", "s", "b", width, 0.5).split()
    assert value(words, "W") == float(finger) and f"W={finger}" in words
    assert value(words, "m") == -(-width // driver.FINGER)


@pytest.mark.parametrize("model, width, length, words", [
    (driver.NFET, 0.4, 0.5, "W = 0.42 um"), (driver.PFET, 1.0, 0.3, "L = 0.35 um"), (driver.NFET, 1.0, 0.5004, "grid"),
])
def test_a_size_that_the_generator_refuses_is_refused(model, width, length, words):
    with pytest.raises(LayoutError, match=words):
        driver.fet("XM", model, "d", "g", "s", "b", width, length)


def test_the_plate_load_sets_the_sizes():
    sizes = sizes_file.load()
    assert driver.netlist(sizes) == driver.netlist(sizes, driver.plate_load(sizes))
    assert driver.netlist(sizes) != driver.netlist(sizes, 2.7e-9)


REPLICAS = {"Xplate_pfet": "XMP", "Xplate_nfet": "XMN", "Xplateb_pfet": "XMPB", "Xplateb_nfet": "XMNB"}


def deck_params(deck):
    return dict(re.findall(r"(\w+)=(\S+)", " ".join(re.findall(r"^\.param (.*)$", deck, re.MULTILINE))))


def device(words, params=None):
    """Terminals, model and sizes of a kit device line, with a bench's copied nets named as in the driver."""
    nets = [{"vin": "VIN", "0": "VSS"}.get(net, net.removeprefix("copy_").upper()) for net in words[1:5]]
    sizes = {key: float((params or {}).get(value.strip("{}"), value))
             for key, value in (word.split("=") for word in words[6:])}
    return nets, words[5], sizes


@pytest.mark.parametrize("bench", list(driver.BENCHES))
def test_each_bench_is_set_for_the_driver_of_the_sizes(bench):
    # signoff runs the decks as they are, so their default load must be the one the driver is sized for, and so
    # must the sizes of the crossover bench's replica output devices
    deck = driver.BENCHES[bench][0].read_text()
    params = deck_params(deck)
    assert float(params["cload"].rstrip("n")) * 1e-9 == pytest.approx(driver.plate_load(SIZES), rel=1e-3)

    kit = {words[0]: device(words, params) for words in map(str.split, deck.splitlines())
           if len(words) > 5 and words[5].startswith("sky130_fd_pr__")}
    output = {words[0]: words for words in instances(subckts(driver.netlist(SIZES))["driver"])}
    expected = {name: device(output[original]) for name, original in REPLICAS.items()}
    assert kit == (expected if bench == "driver_bbm" else {})



def test_the_replicas_follow_the_output_devices_at_another_load(text):
    output = {words[0]: device(words) for words in instances(subckts(text)["driver"]) if words[0] in ("XMP", "XMN")}
    replica = driver.replicas(driver.sizing(2.7e-9, driver.gate_load(SIZES))["output"])
    assert output["XMP"][2] == {"W": replica["wp"], "L": 0.35, "m": replica["mp"]}
    assert output["XMN"][2] == {"W": replica["wn"], "L": 0.5, "m": replica["mn"]}


# gate clocks

def test_gate_clocks_are_ports_and_each_follows_the_pfet_gate_of_its_plate(text):
    found = subckts(text)
    assert driver.PORTS[6:8] == ["CKG", "CKBG"]
    cells = {words[0]: words for words in instances(found["driver"]) if words[-1] == "driver_gate"}
    chains = {words[0]: words for words in instances(found["driver"]) if words[-1] == "driver_chain"}
    # K S D P N E G: the kick, switch and restore gates of one chain, the plate's pfet and the other plate's nfet
    assert cells["XG"][1:8] == chains["XP"][7:10] + ["GP", "GNB", "PLATE", "CKG"]
    assert cells["XGB"][1:8] == chains["XN"][7:10] + ["GPB", "GN", "PLATEB", "CKBG"]
    # the chain that turns a plate's pfet off is the one that kicks its gate clock
    assert chains["XP"][4] == "GP" and chains["XN"][4] == "GPB"


def test_gate_clocks_come_from_their_own_boosted_rail(text):
    found = subckts(text)
    devices = {words[0]: words for words in instances(found["driver_gate"])}
    # the pull-up switches G onto a rail that K kicks through a MIM array, restored to VIN only
    assert devices["XSH"][1:4] == ["G", "S", "rail"] and devices["XSH"][5] == driver.PFET
    assert devices["XCR"][1:3] == ["K", "rail"] and devices["XCR"][3].startswith("mim_")
    assert devices["XRA"][1:4] == ["rail", "D", "restore"] and devices["XRB"][1:4] == ["restore", "P", "VIN"]
    # the switch's n-well is taken to whichever of rail and G is higher
    assert devices["XSH"][4] == "well"
    assert devices["XWA"][1:5] == ["well", "G", "rail", "well"] and devices["XWB"][1:5] == ["well", "rail", "G", "well"]
    # K is the last inverter's output in each chain, and S and D the boost stage outputs ahead of it
    chain = instances(found["driver_chain"])
    last = next(words for words in chain if words[-1] == "driver_inverters2")
    boost = next(words for words in chain if words[-1] == "driver_boost2")
    assert last[1:5] == ["D", "S", "a3", "K"] and boost[3:5] == ["S", "D"]


def test_gate_rail_against_its_load(text):
    found = subckts(text)
    rail = next(words for words in instances(found["driver_gate"]) if words[0] == "XCR")
    load = driver.gate_load(SIZES)
    charged = load["boost"] * load["behind"] / (load["boost"] + load["behind"])
    # a kick of VIN through the rail's share lifts the clock to at least 1.7 VIN
    assert mim_farads(found[rail[-1]]) >= 5.9 * charged


def test_gate_load_from_the_sizes_file():
    sizes = sizes_file.load()
    boost = sizes["core"]["boost"]
    nodes = sizes["core"]["branches"] * 3
    load = driver.gate_load(sizes)
    assert load["boost"] == pytest.approx(nodes * boost["units"] * boost["unit"] ** 2 * 2e-15)
    assert load["behind"] == pytest.approx(nodes * 7e-12)
    assert load["boost"] == pytest.approx(300e-12)


@pytest.mark.parametrize("bench", list(driver.BENCHES))
def test_each_bench_loads_the_gate_clocks_with_the_boost_capacitance_of_the_sizes(bench):
    deck = driver.BENCHES[bench][0].read_text()
    load = driver.gate_load(SIZES)
    for name, key in (("cgate", "boost"), ("cbehind", "behind")):
        value = re.search(rf"^\.param .*\b{name}=(\S+)p\b", deck, re.MULTILINE).group(1)
        assert float(value) * 1e-12 == pytest.approx(load[key], rel=1e-3)


def test_the_first_kick_after_a_stop_has_its_own_restore(text):
    devices = {words[0]: words for words in instances(subckts(text)["driver_final"])}
    # a pfet on the kick itself, on while A is low however far GHN has decayed
    assert devices["XQN"][1:5] == ["xN", "A", "VIN", "xN"] and devices["XQN"][5] == driver.PFET
    assert devices["XRNH"][2] == "GHN"
