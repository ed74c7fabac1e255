import os
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from deck import ROOT
from nukta_pump.blocks import clockgen
from nukta_pump.sizing import runner

TOGGLE = ROOT / "benches" / "clockgen_toggle.sp"
GATE = ROOT / "benches" / "clockgen_gate.sp"
CORNERS = runner.corners()
SEEDS = range(1, 21)

# about 25 minutes of ngspice, so the default selection leaves these out; pytest -m corners runs them
pytestmark = [pytest.mark.slow, pytest.mark.corners]


def run_mismatch(bench, corner, folder, expected, seed):
    """runner.run with device mismatch on and the seed given."""
    folder.mkdir(parents=True, exist_ok=True)
    header = runner.header(CORNERS[corner], seed, mismatch=True)
    title, *body = bench.read_text().splitlines()
    (folder / "netlist.spice").write_text(clockgen.netlist())
    (folder / "run.sp").write_text("\n".join([title, *header, ".include netlist.spice", *body]) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    (folder / "run.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise runner.RunError(f"ngspice exited with {done.returncode}; see {folder / 'run.out'}")
    return runner.parse(done.stdout + done.stderr, expected)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_toggle(tmp_path, corner):
    figures = runner.run(clockgen.netlist(), TOGGLE, CORNERS[corner], tmp_path, clockgen.TOGGLE_FIGURES)
    print(corner, figures)
    assert clockgen.toggle_misses(figures, corner) == []


@pytest.mark.parametrize("corner", list(CORNERS))
def test_gate(tmp_path, corner):
    figures = runner.run(clockgen.netlist(), GATE, CORNERS[corner], tmp_path, clockgen.GATE_FIGURES)
    print(corner, figures)
    assert clockgen.gate_misses(figures) == []


def test_a_seed_gives_one_die(tmp_path):
    gaps = [run_mismatch(TOGGLE, "tt", tmp_path / str(run), clockgen.TOGGLE_FIGURES, seed)["gap_ck_rise_us"]
            for run, seed in enumerate((1, 1, 2))]
    assert gaps[0] == gaps[1] != gaps[2]


@pytest.mark.parametrize("corner", ["fs_cold", "ss_cold"])
def test_toggle_over_mismatch(tmp_path, corner):
    def one(seed):
        try:
            figures = run_mismatch(TOGGLE, corner, tmp_path / f"seed{seed}", clockgen.TOGGLE_FIGURES, seed)
        except runner.RunError as error:
            return seed, [str(error)], {}
        return seed, clockgen.toggle_misses(figures, corner), figures

    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(one, SEEDS))
    for seed, misses, figures in results:
        print(corner, seed, misses, figures)
    failed = [(seed, misses) for seed, misses, _ in results if misses]
    assert not failed, f"{len(failed)} of {len(results)} seeds fail at {corner}: {failed}"
