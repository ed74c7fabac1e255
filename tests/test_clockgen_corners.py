from concurrent.futures import ThreadPoolExecutor

import pytest

from nukta_pump import sim
from nukta_pump import sizes as sizes_file
from nukta_pump.blocks import clockgen

TOGGLE = sim.ROOT / "benches" / "clockgen_toggle.sp"
GATE = sim.ROOT / "benches" / "clockgen_gate.sp"
CORNERS = sim.corners()
SEEDS = range(1, 21)

# about 25 minutes of ngspice, so the default selection leaves these out; pytest -m corners runs them
pytestmark = [pytest.mark.slow, pytest.mark.corners]


@pytest.fixture(scope="module")
def netlist():
    return clockgen.netlist(sizes_file.load())


@pytest.mark.parametrize("corner", list(CORNERS))
def test_toggle(tmp_path, netlist, corner):
    figures = sim.run(netlist, TOGGLE, CORNERS[corner], tmp_path, clockgen.FIGURES["clockgen_toggle"])
    print(corner, figures)
    assert clockgen.misses("clockgen_toggle", figures, corner) == []


@pytest.mark.parametrize("corner", list(CORNERS))
def test_gate(tmp_path, netlist, corner):
    figures = sim.run(netlist, GATE, CORNERS[corner], tmp_path, clockgen.FIGURES["clockgen_gate"])
    print(corner, figures)
    assert clockgen.misses("clockgen_gate", figures, corner) == []


@pytest.mark.parametrize("corner", ["fs_cold", "ss_cold"])
def test_toggle_over_mismatch(tmp_path, netlist, corner):
    def one(seed):
        try:
            figures = sim.run(netlist, TOGGLE, CORNERS[corner], tmp_path / f"seed{seed}",
                              clockgen.FIGURES["clockgen_toggle"], seed=seed, mismatch=True)
        except sim.RunError as error:
            return seed, [str(error)], {}
        return seed, clockgen.misses("clockgen_toggle", figures, corner), figures

    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(one, SEEDS))
    for seed, misses, figures in results:
        print(corner, seed, misses, figures)
    failed = [(seed, misses) for seed, misses, _ in results if misses]
    assert not failed, f"{len(failed)} of {len(results)} seeds fail at {corner}: {failed}"
