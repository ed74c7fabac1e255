"""Optuna study of the core sizes: the slowest corner's start-up, under the pump's rows, the open-loop margin and the
MIM area."""

import argparse
import copy
import csv
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import optuna
from tqdm import tqdm

from .. import limits, sim
from .. import sizes as sizes_file
from ..blocks import core, output
from ..blocks.core import STAGES
from ..netlist import Subcircuits
from . import conditions

BENCH = sim.ROOT / "benches" / "core_startup.sp"
FIGURES = ["stalled", "startup_ms", "vout_min_v", "vout_max_v", "ripple_mv", "p_in_nw", "p_gate_nw", "eff_pct",
           "eff_plates_pct", "vopen_v", "droop_mv"]
REPORTED = ["stalled", "startup_ms", "vopen_v", "ripple_mv", "vout_min_v", "vout_max_v", "droop_mv", "eff_pct"]

# every corner runs with the gate clock edges at their earliest and at their latest against the plates
TIMINGS = {"early": 1, "late": 0}

FINGER_W = 50.0
MIM_UNIT = 100.0
BOOST_UNIT = 50.0
STARTUP_L = 0.5
CLAMP_L = 0.5
OUTPUT_PFET_L = 2.0
PFET_UNDER_MIM = 0.8
MIM_DENSITY = 2.0e-15         # F/um2
OUTPUT_PFET_COLD = 2.0e-15    # F/um2 of the inverted pfet at sf and ss, -20 C
AREA_LIMIT_UM2 = 10e6

PENALTY = 100.0
FAILED = 1000.0


def output_pfet_most(units, pfet_w=FINGER_W, pfet_l=OUTPUT_PFET_L, unit=MIM_UNIT):
    """Most fingers of the inversion pfet whose gate fits under its share of the output MIM."""
    return math.floor(PFET_UNDER_MIM * units * unit ** 2 / (pfet_w * pfet_l) + 1e-9)


def output_sizes(farads, share):
    """MIM units and pfet fingers that give `farads` at the cold corners with `share` of the MIM area in pfet gate."""
    per_unit = MIM_UNIT ** 2 * (MIM_DENSITY + share * OUTPUT_PFET_COLD)
    units = max(1, math.ceil(farads / per_unit - 1e-9))
    fingers = round(share * units * MIM_UNIT ** 2 / (FINGER_W * OUTPUT_PFET_L))
    return units, max(1, min(fingers, output_pfet_most(units)))


def output_cold_farads(sizes):
    mim, pfet = sizes["output"]["mim"], sizes["output"]["pfet"]
    return (mim["units"] * mim["unit"] ** 2 * MIM_DENSITY
            + pfet["fingers"] * pfet["w"] * pfet["l"] * OUTPUT_PFET_COLD)


def sizes_from(params):
    units, fingers = output_sizes(params["cout_nf"] * 1e-9, params["output_pfet_share"])
    return {
        "core": {
            "branches": params["branches"],
            "nfet": {"w": FINGER_W, "l": params["nfet_l"], "fingers": params["nfet_fingers"]},
            "pfet": {"w": FINGER_W, "l": params["pfet_l"], "fingers": params["pfet_fingers"]},
            "flying": {"unit": MIM_UNIT, "units": params["flying_units"]},
            "boost": {"unit": BOOST_UNIT, "units": params["boost_units"]},
            "clamp": {"w": params["clamp_w"], "l": CLAMP_L, "fingers": 1, "gating": params["clamp_gating"]},
            "startup": {"w": FINGER_W, "l": STARTUP_L, "fingers": params["startup_fingers"]},
        },
        "output": {
            "mim": {"unit": MIM_UNIT, "units": units},
            "pfet": {"w": FINGER_W, "l": OUTPUT_PFET_L, "fingers": fingers},
        },
    }


def suggest(trial):
    trial.suggest_int("branches", 2, 4)
    trial.suggest_int("nfet_fingers", 40, 400)
    trial.suggest_categorical("nfet_l", [0.5, 0.6, 0.8])
    trial.suggest_int("pfet_fingers", 20, 200)
    trial.suggest_categorical("pfet_l", [0.35, 0.4, 0.5])
    trial.suggest_int("flying_units", 10, 30)
    trial.suggest_int("boost_units", 2, 16)
    trial.suggest_categorical("clamp_w", [0.42, 1.0, 2.0, 5.0, 10.0])
    trial.suggest_categorical("clamp_gating", ["cross", "node"])
    trial.suggest_int("startup_fingers", 1, 20)
    trial.suggest_float("cout_nf", 4.0, 16.0)
    trial.suggest_float("output_pfet_share", 0.0, PFET_UNDER_MIM)
    return sizes_from(trial.params)


def mim_area_um2(sizes):
    core_sizes, mim = sizes["core"], sizes["output"]["mim"]
    flying, boost = core_sizes["flying"], core_sizes["boost"]
    per_stage = 2 * (flying["units"] * flying["unit"] ** 2 + boost["units"] * boost["unit"] ** 2)
    return core_sizes["branches"] * STAGES * per_stage + mim["units"] * mim["unit"] ** 2


def core_netlist(sizes, third_stage_units=None):
    """The core and its output capacitor, as the start-up bench instantiates them."""
    circuits = Subcircuits()
    core.define(circuits, sizes, third_stage_units)
    output.define(circuits, sizes)
    return circuits.text()


def judged_rows():
    """The pump's binding rows on a figure that the start-up bench prints, at the corner's own conditions."""
    return [row for row in limits.rows("pump") if row.figure in FIGURES and not row.stretch and not row.at
            and row.samples is None]


def excess(values, rows=None):
    """How far one run's figures lie past the rows, each distance relative to its limit."""
    total = 1.0 if values["stalled"] > 0.5 else 0.0
    for row in judged_rows() if rows is None else rows:
        value = values[row.figure]
        if row.low is not None:
            total += max(0.0, (row.low - value) / row.low)
        if row.high is not None:
            total += max(0.0, (value - row.high) / row.high)
    return total


def violations(figures, area_um2):
    rows = judged_rows()
    return max(0.0, area_um2 / AREA_LIMIT_UM2 - 1) + sum(excess(values, rows) for values in figures.values())


def score(figures, area_um2, errors):
    """The objective and whether the point is feasible; bad points rank by how far they miss."""
    if errors:
        return FAILED, False
    missed = violations(figures, area_um2)
    if missed > 0:
        return PENALTY + missed, False
    return max(values["startup_ms"] for values in figures.values()), True


def runs(names=None, table=None, timings=None, bench_params=conditions.bench_params):
    """(run name, corner, bench parameters) of every corner at each timing, both gate clock timings by default.

    `timings` maps each timing's name to its own bench parameters, and `bench_params` turns one corner's
    conditions into the bench's.
    """
    table = conditions.load() if table is None else table
    timings = {timing: {"early": early} for timing, early in TIMINGS.items()} if timings is None else timings
    found = []
    for name, corner in sim.corners().items():
        if names is not None and name not in names:
            continue
        for timing, extra in timings.items():
            found.append((f"{name}/{timing}", corner, {**bench_params(table[name]), **extra}))
    return found


def evaluate(sizes, folder, jobs, third_stage_units=None, params=None, names=None, table=None):
    """Figures of every run that went, and the error text of every run that did not, by "corner/timing".

    `params` go to the bench on top of each corner's conditions, `table` replaces the committed conditions, and
    `names` narrows the corners.
    """
    planned = [(name, corner, {**bench, **(params or {})}) for name, corner, bench in runs(names, table)]
    return run_all(core_netlist(sizes, third_stage_units), BENCH, FIGURES, planned, folder, jobs)


def run_all(text, bench, expected, planned, folder, jobs):
    """Runs the bench on the netlist text once for each (name, corner, parameters); figures and errors by name."""
    folder = Path(folder)
    figures, errors = {}, {}

    # in this process where a single job is asked for
    if jobs == 1:
        for name, corner, params in planned:
            try:
                figures[name] = sim.run(text, bench, corner, folder / name, expected, params)
            except sim.RunError as error:
                errors[name] = str(error)
        return figures, errors

    # one run per process
    with ProcessPoolExecutor(max_workers=min(jobs, len(planned))) as pool:
        futures = {name: pool.submit(sim.run, text, bench, corner, folder / name, expected, params)
                   for name, corner, params in planned}
        for name, future in futures.items():
            try:
                figures[name] = future.result()
            except sim.RunError as error:
                errors[name] = str(error)
    return figures, errors


def run_columns(figures, names):
    row = {}
    for name in names:
        for figure in REPORTED:
            row[f"{name}_{figure}"] = figures.get(name, {}).get(figure, "")
    return row


def write_csv(path, rows):
    fields = []
    for row in rows:
        fields += [key for key in row if key not in fields]
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fields)
        writer.writeheader()
        writer.writerows(rows)


def study(trials, seed, out, jobs=5, write=None, parallel=1):
    """Runs the study and writes its summary; returns the study and the best feasible trial, or None.

    With `parallel` above 1, that many trials run at once. The sampler then sees the trials in the order they
    finish, so the same seed need not give the same study.
    """
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, constant_liar=parallel > 1)
    search = optuna.create_study(study_name=out.name, direction="minimize", sampler=sampler)
    bar = tqdm(total=trials, desc=f"study {out.name}", unit="trial")

    def one():
        trial = search.ask()
        sizes = suggest(trial)
        area = mim_area_um2(sizes)
        figures, errors = evaluate(sizes, out / f"trial_{trial.number:03d}", jobs)
        value, feasible = score(figures, area, errors)
        trial.set_user_attr("sizes", sizes)
        trial.set_user_attr("mim_area_mm2", area / 1e6)
        trial.set_user_attr("cout_cold_nf", output_cold_farads(sizes) * 1e9)
        trial.set_user_attr("feasible", feasible)
        trial.set_user_attr("runs", figures)
        if errors:
            trial.set_user_attr("error", "; ".join(f"{name}: {text}" for name, text in errors.items()))
        search.tell(trial, value)
        bar.update(1)
        bar.set_postfix(best=f"{search.best_value:.3g}")

    if parallel == 1:
        for _ in range(trials):
            one()
    else:
        with ThreadPoolExecutor(max_workers=parallel) as pool:
            for future in [pool.submit(one) for _ in range(trials)]:
                future.result()
    bar.close()

    done = search.get_trials(deepcopy=False)
    names = [name for name, _, _ in runs()]
    rows = []
    for trial in done:
        row = {"trial": trial.number, **trial.params,
               "output_units": trial.user_attrs["sizes"]["output"]["mim"]["units"],
               "output_pfet_fingers": trial.user_attrs["sizes"]["output"]["pfet"]["fingers"],
               "cout_cold_nf": trial.user_attrs["cout_cold_nf"], "mim_area_mm2": trial.user_attrs["mim_area_mm2"],
               "objective": trial.value, "feasible": trial.user_attrs["feasible"],
               "error": trial.user_attrs.get("error", "")}
        rows.append({**row, **run_columns(trial.user_attrs["runs"], names)})
    write_csv(out / "trials.csv", rows)

    feasible = [trial for trial in done if trial.user_attrs["feasible"]]
    best = min(feasible, key=lambda trial: trial.value) if feasible else None
    summary = {"study": out.name, "seed": seed, "trials": trials, "parallel": parallel,
               "feasible_trials": len(feasible), "failed_trials": sum("error" in trial.user_attrs for trial in done),
               "best": None}
    if best is not None:
        summary["best"] = {"trial": best.number, "startup_ms": best.value, "params": best.params,
                           "sizes": best.user_attrs["sizes"], "mim_area_mm2": best.user_attrs["mim_area_mm2"],
                           "runs": best.user_attrs["runs"]}
    (out / "best.json").write_text(json.dumps(summary, indent=2) + "\n")

    if write is not None and best is not None:
        note = (f"sizing study {out.name}, seed {seed}, {trials} trials: trial {best.number}, "
                f"slowest start-up {best.value:.3f} ms")
        sizes_file.dump(sizes_file.merged(sizes_file.load(), best.user_attrs["sizes"]), write, note)
    elif write is not None:
        nearest = min(done, key=lambda trial: trial.value)
        note = (f"sizing study {out.name}, seed {seed}, {trials} trials: no trial is feasible; trial "
                f"{nearest.number} misses least, score {nearest.value:.3f}")
        sizes_file.dump(sizes_file.merged(sizes_file.load(), nearest.user_attrs["sizes"]), write, note)
    return search, best


def scaled_output(sizes, factor):
    point = copy.deepcopy(sizes)
    mim, pfet = point["output"]["mim"], point["output"]["pfet"]
    mim["units"] = max(1, round(mim["units"] * factor))
    most = output_pfet_most(mim["units"], pfet["w"], pfet["l"], mim["unit"])
    pfet["fingers"] = max(1, min(most, round(pfet["fingers"] * factor)))
    return point


def scaled_pfet(sizes, factor):
    point = copy.deepcopy(sizes)
    pfet = point["core"]["pfet"]
    pfet["fingers"] = max(1, round(pfet["fingers"] * factor))
    return point


def halved_boost(sizes):
    point = copy.deepcopy(sizes)
    boost = point["core"]["boost"]
    boost["units"] = max(1, boost["units"] // 2)
    return point


def variants(sizes):
    """The reruns of a chosen point: (label, sizes, bench parameters, third stage's flying units)."""
    half = sizes["core"]["flying"]["units"] // 2
    return [
        ("nominal", sizes, {}, None),
        ("pfet_up30", scaled_pfet(sizes, 1.3), {}, None),
        ("pfet_down30", scaled_pfet(sizes, 0.7), {}, None),
        ("cout_up20", scaled_output(sizes, 1.2), {}, None),
        ("cout_down30", scaled_output(sizes, 0.7), {}, None),
        ("boost_half", halved_boost(sizes), {}, None),
        ("gate_swing_1v5", sizes, {"gate_swing": 1.5}, None),
        ("gate_lag_0u5", sizes, {"gate_delay": "0.5u"}, None),
        ("gate_start_1ms", sizes, {"gate_start": "1m"}, None),
        (f"third_stage_units_{half}", sizes, {}, half),
        ("plate_gap_1us", sizes, {"gap": "1u"}, None),
    ]


def run_rows(label, sizes, figures, errors, names=None, columns=FIGURES):
    """One CSV row a run, every run of `runs()` unless `names` are given, with the figures named in `columns`."""
    rows = []
    for name in [name for name, _, _ in runs()] if names is None else names:
        values = figures.get(name)
        row = {"point": label, "pfet_fingers": sizes["core"]["pfet"]["fingers"],
               "boost_units": sizes["core"]["boost"]["units"], "output_units": sizes["output"]["mim"]["units"],
               "output_pfet_fingers": sizes["output"]["pfet"]["fingers"], "run": name}
        row.update({figure: values[figure] if values else "" for figure in columns})
        row["missed"] = " ".join(missed_rows(values)) if values else ""
        row["error"] = errors.get(name, "")
        rows.append(row)
    return rows


def missed_rows(values):
    """Names of the judged rows that one run misses, and "stalled" where it stalled."""
    names = ["stalled"] if values["stalled"] > 0.5 else []
    return names + [row.name for row in judged_rows() if excess({**values, "stalled": 0.0}, [row]) > 0]


def show(label, sizes, figures, errors):
    value, feasible = score(figures, mim_area_um2(sizes), errors)
    if errors:
        tqdm.write(f"{label}: {len(errors)} run(s) failed: {'; '.join(errors.values())}")
    elif feasible:
        tqdm.write(f"{label}: feasible, slowest start-up {value:.3f} ms")
    else:
        tqdm.write(f"{label}: infeasible, violation {value - PENALTY:.3f}")


def reruns(sizes, out, jobs=5, labels=None, table=None):
    """Reruns the point and its variants at every corner and timing into OUT/reruns.csv; the rows."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    chosen = [variant for variant in variants(sizes) if labels is None or variant[0] in labels]
    for label, point, params, third in tqdm(chosen, desc="reruns", unit="point"):
        figures, errors = evaluate(point, out / "reruns" / label, jobs, third_stage_units=third, params=params,
                                   table=table)
        rows += run_rows(label, point, figures, errors)
        show(label, point, figures, errors)
    write_csv(out / "reruns.csv", rows)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nukta_pump.sizing.study", description=__doc__)
    parser.add_argument("--trials", type=int, help="trial count of the study; no study without it")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", type=Path, required=True, help="folder of the runs and summaries")
    parser.add_argument("--write", type=Path, help="sizes file to receive the best feasible point")
    parser.add_argument("--jobs", type=int, default=5, help="runs at once in each trial")
    parser.add_argument("--parallel", type=int, default=1, help="trials run at once")
    parser.add_argument("--reruns", type=Path, metavar="SIZES_FILE",
                        help="rerun this point and its variants: pfet and output capacitor moved, boost halved, "
                             "gate clocks weaker, late and delayed, third stage halved and a plate gap")
    parser.add_argument("--only", nargs="+", metavar="LABEL", help="with --reruns, these variants only")
    parser.add_argument("--conditions", type=Path, metavar="FILE",
                        help="with --reruns, the bench conditions of this file instead of the committed ones")
    args = parser.parse_args(argv)
    if args.trials is None and args.reruns is None:
        parser.error("give --trials or --reruns")
    if args.trials is not None and args.trials < 1:
        parser.error("--trials must be at least 1")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    known = [label for label, _, _, _ in variants(sizes_file.load())]
    unknown = [label for label in args.only or [] if label not in known]
    if unknown:
        parser.error(f"no variant {', '.join(unknown)}; the variants are {', '.join(known)}")

    # the point to rerun and the conditions, read before any run
    try:
        point = sizes_file.point(args.reruns) if args.reruns is not None else None
        conditions.load()
        table = conditions.load(args.conditions) if args.conditions is not None else None
    except (sizes_file.SizesError, conditions.ConditionsError) as error:
        parser.error(str(error))

    status = 0
    if args.trials is not None:
        search, best = study(args.trials, args.seed, args.out, args.jobs, args.write, args.parallel)
        done = search.get_trials(deepcopy=False)
        failed = sum("error" in trial.user_attrs for trial in done)
        if best is None:
            print(f"no feasible trial in {len(done)}; {failed} failed to run; summary in {args.out}")
        else:
            print(f"best trial {best.number}: slowest start-up {best.value:.3f} ms; summary in {args.out}")
            if args.write is not None:
                print(f"wrote {args.write}")
        if failed == len(done):
            print("every trial failed to run", file=sys.stderr)
            status = 1

    if point is not None:
        rows = reruns(point, args.out, args.jobs, args.only, table)
        if all(row["error"] for row in rows):
            print("every rerun failed", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
