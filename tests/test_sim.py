import pytest

from nukta_pump.sim import ROOT, RunError, corners, header, override, parse, run

CASES = ROOT / "tests" / "cases"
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
PARAM = """param bench
.param gap=0 twice={2 * gap}
V1 a 0 {twice}
R1 a 0 1k
.control
op
let twice_v = v(a)
print twice_v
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


@pytest.mark.parametrize("missing", ["netlist", "bench"])
def test_a_missing_file_fails(tmp_path, missing):
    netlist = tmp_path / "absent.spice" if missing == "netlist" else "* nothing\n"
    bench = tmp_path / "absent.sp" if missing == "bench" else BENCH
    with pytest.raises(RunError, match="cannot read"):
        run(netlist, bench, corners()["tt"], tmp_path / "run", FIGURES)


@pytest.mark.parametrize("text, words", [("[[corner]\n", "broken.toml"), ("kind = 1\n", "names no corner")])
def test_unreadable_corners_fail(tmp_path, text, words):
    (tmp_path / "broken.toml").write_text(text)
    with pytest.raises(RunError, match=words):
        corners(tmp_path / "broken.toml")
    with pytest.raises(RunError, match="cannot read"):
        corners(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, words", [
    ("garbage\n", "no value printed"),
    ("vopen_v = abc\n", "not a number"),
    ("vopen_v = nan\n", "not finite"),
    ("vopen_v = inf\n", "not finite"),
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


def test_a_parameter_is_replaced_where_it_is_declared(tmp_path):
    bench = tmp_path / "param.sp"
    bench.write_text(PARAM)
    assert run("* nothing\n", bench, corners()["tt"], tmp_path / "default", ["twice_v"])["twice_v"] == 0
    moved = run("* nothing\n", bench, corners()["tt"], tmp_path / "moved", ["twice_v"], {"gap": "1u"})
    assert moved["twice_v"] == pytest.approx(2e-6)


def test_a_parameter_of_the_netlist_can_be_set(tmp_path):
    bench = tmp_path / "param.sp"
    bench.write_text(PARAM.replace(".param gap=0 twice={2 * gap}", ".param twice={2 * gap}"))
    figures = run(".param gap=0\n", bench, corners()["tt"], tmp_path / "run", ["twice_v"], {"gap": 0.25})
    assert figures["twice_v"] == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["nokit_gap", "ga", "twice_v"])
def test_an_undeclared_parameter_is_refused(tmp_path, name):
    bench = tmp_path / "param.sp"
    bench.write_text(PARAM)
    with pytest.raises(RunError, match=f"declares no parameter {name}"):
        run("* nothing\n", bench, corners()["tt"], tmp_path / "run", ["twice_v"], {name: 1})


def test_override_keeps_other_names_on_the_line():
    deck, netlist = override([".param gap=0 regap=3 t={gap + regap}\n", "* none\n"], {"gap": 2e-6})
    assert deck.splitlines()[0] == ".param gap=2e-06 regap=3 t={gap + regap}"


def test_mismatch_gives_one_die_per_seed(tmp_path):
    bench = tmp_path / "die.sp"
    bench.write_text("die bench\nXM d d 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5\nVd d 0 0.3\n"
                     ".control\nop\nlet i_ua = -1e6 * i(vd)\nprint i_ua\n.endc\n.end\n")
    tt = corners()["tt"]
    currents = [run("* kit device only\n", bench, tt, tmp_path / str(index), ["i_ua"], seed=seed,
                    mismatch=True)["i_ua"] for index, seed in enumerate((1, 1, 2))]
    nominal = run("* kit device only\n", bench, tt, tmp_path / "nominal", ["i_ua"])["i_ua"]
    assert currents[0] == currents[1] != currents[2]
    assert nominal not in currents
