import pytest

from deck import ROOT
from nukta_pump.sizing.runner import RunError, corners, header, parse, run

BENCH = ROOT / "benches" / "core_startup.sp"
FIGURES = ["stalled", "startup_ms", "vout_min_v", "vout_max_v", "ripple_mv", "p_in_nw", "eff_pct", "vopen_v"]
TINY = """tiny bench
V1 a 0 pwl(0 0 1u 0.3)
R1 a 0 1k
.control
tran 10n 1u
meas tran {measure}
print {name}
.endc
.end
"""


def test_header_follows_the_corner():
    lines = "\n".join(header(corners()["fs_cold"]))
    assert "parameters_fet_fs.spice" in lines and "res_high__cap_low.spice" in lines
    assert ".temp -20" in lines and ".param vdd=0.3" in lines
    assert ".param MC_MM_SWITCH=0" in lines
    assert ".param MC_MM_SWITCH=1" in "\n".join(header(corners()["tt"], 3, mismatch=True))


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(RunError, match="not on PATH"):
        run("", BENCH, corners()["tt"], tmp_path, FIGURES, ngspice="nokit-ngspice")


@pytest.mark.parametrize("text, words", [
    ("garbage\n", "no value printed"),
    ("vopen_v = abc\n", "not a number"),
    ("vopen_v = nan\n", "not finite"),
    ("Error: unknown subckt\nvopen_v = 1\n", "ngspice: Error: unknown subckt"),
])
def test_garbled_output_fails(text, words):
    with pytest.raises(RunError, match=words):
        parse(text, ["vopen_v"])


def test_a_failed_measure_fails_the_run(tmp_path):
    bench = tmp_path / "tiny.sp"
    bench.write_text(TINY.format(measure="never when v(a)=5", name="never"))
    with pytest.raises(RunError):
        run("* nothing\n", bench, corners()["tt"], tmp_path / "run", ["never"])
    bench.write_text(TINY.format(measure="top max v(a)", name="top"))
    assert run("* nothing\n", bench, corners()["tt"], tmp_path / "good", ["top"])["top"] == pytest.approx(0.3)


def test_open_loop_output_against_the_slow_switching_resistance(tmp_path):
    # 3 stages, 3 branches of 1 nF at 25 kHz: R = 3 / (2 * 3 * 25 kHz * 1 nF) = 20 kohm, so 1.2 V - 5 uA * R = 1.1 V
    netlist = (ROOT / "tests" / "cases" / "ideal_core.spice").read_text() + ".param cfly=1n\n"
    figures = run(netlist, BENCH, corners()["tt"], tmp_path, FIGURES)
    assert figures["vopen_v"] == pytest.approx(1.1, abs=0.02)
    assert figures["stalled"] == 0


def test_a_parameter_overrides_the_bench_default(tmp_path):
    bench = tmp_path / "param.sp"
    bench.write_text("param bench\n.param gap=0\nV1 a 0 {gap}\nR1 a 0 1k\n.control\nop\nlet gap_v = v(a)\n"
                     "print gap_v\n.endc\n.end\n")
    assert run("* nothing\n", bench, corners()["tt"], tmp_path / "default", ["gap_v"])["gap_v"] == 0
    moved = run("* nothing\n", bench, corners()["tt"], tmp_path / "moved", ["gap_v"], {"gap": "1u"})
    assert moved["gap_v"] == pytest.approx(1e-6)
