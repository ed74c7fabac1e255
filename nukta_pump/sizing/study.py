"""Optuna study of the core sizes: the slowest corner's start-up, under the output window, ripple and MIM area."""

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

BENCH = sim.ROOT / "benches" / "core_startup.sp"
FIGURES = ["stalled", "startup_ms", "vout_min_v", "vout_max_v", "ripple_mv", "p_in_nw", "eff_pct", "vopen_v"]
REPORTED = ["stalled", "startup_ms", "vopen_v", "ripple_mv", "vout_min_v", "vout_max_v"]

FINGER_W = 50.0
MIM_UNIT = 100.0
STARTUP_L = 0.5
OUTPUT_PFET_L = 2.0
PFET_UNDER_MIM = 0.8
AREA_LIMIT_UM2 = 10e6

PENALTY = 100.0
FAILED = 1000.0


def output_pfet_most(units, pfet_w=FINGER_W, pfet_l=OUTPUT_PFET_L, unit=MIM_UNIT):
    """Most fingers of the inversion pfet whose gate fits under its share of the output MIM."""
    return math.floor(PFET_UNDER_MIM * units * unit ** 2 / (pfet_w * pfet_l) + 1e-9)


def output_pfet_fingers(units, share):
    fingers = round(share * units * MIM_UNIT ** 2 / (FINGER_W * OUTPUT_PFET_L))
    return max(1, min(fingers, output_pfet_most(units)))


def sizes_from(params):
    units = params["output_units"]
    return {
        "core": {
            "branches": params["branches"],
            "nfet": {"w": FINGER_W, "l": params["nfet_l"], "fingers": params["nfet_fingers"]},
            "pfet": {"w": FINGER_W, "l": params["pfet_l"], "fingers": params["pfet_fingers"]},
            "flying": {"unit": MIM_UNIT, "units": params["flying_units"]},
            "startup": {"w": FINGER_W, "l": STARTUP_L, "fingers": params["startup_fingers"]},
        },
        "output": {
            "mim": {"unit": MIM_UNIT, "units": units},
            "pfet": {"w": FINGER_W, "l": OUTPUT_PFET_L,
                     "fingers": output_pfet_fingers(units, params["output_pfet_share"])},
        },
    }


def suggest(trial):
    trial.suggest_int("branches", 2, 4)
    trial.suggest_int("nfet_fingers", 40, 400)
    trial.suggest_categorical("nfet_l", [0.5, 0.6, 0.8])
    trial.suggest_int("pfet_fingers", 4, 200)
    trial.suggest_categorical("pfet_l", [0.35, 0.4, 0.5])
    trial.suggest_int("flying_units", 5, 30)
    trial.suggest_int("startup_fingers", 1, 20)
    trial.suggest_int("output_units", 25, 200)
    trial.suggest_float("output_pfet_share", 0.0, PFET_UNDER_MIM)
    return sizes_from(trial.params)


def mim_area_um2(sizes):
    core, mim = sizes["core"], sizes["output"]["mim"]
    flying = core["flying"]
    return core["branches"] * STAGES * 2 * flying["units"] * flying["unit"] ** 2 + mim["units"] * mim["unit"] ** 2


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
    """How far one corner's figures lie past the rows, each distance relative to its limit."""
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


def evaluate(sizes, folder, jobs, third_stage_units=None, params=None, names=None):
    """Figures of every corner that ran, and the error text of every corner that did not.

    `params` go to the bench, and `names` narrows the corners.
    """
    text = core_netlist(sizes, third_stage_units)
    folder = Path(folder)
    figures, errors = {}, {}

    corners = {name: corner for name, corner in sim.corners().items() if names is None or name in names}

    # in this process where a single job is asked for
    if jobs == 1:
        for name, corner in corners.items():
            try:
                figures[name] = sim.run(text, BENCH, corner, folder / name, FIGURES, params)
            except sim.RunError as error:
                errors[name] = str(error)
        return figures, errors

    # one corner per process
    with ProcessPoolExecutor(max_workers=min(jobs, len(corners))) as pool:
        futures = {name: pool.submit(sim.run, text, BENCH, corner, folder / name, FIGURES, params)
                   for name, corner in corners.items()}
        for name, future in futures.items():
            try:
                figures[name] = future.result()
            except sim.RunError as error:
                errors[name] = str(error)
    return figures, errors


def corner_columns(figures, names):
    row = {}
    for corner in names:
        for figure in REPORTED:
            row[f"{corner}_{figure}"] = figures.get(corner, {}).get(figure, "")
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
        trial.set_user_attr("feasible", feasible)
        trial.set_user_attr("corners", figures)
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
    names = list(sim.corners())
    rows = []
    for trial in done:
        row = {"trial": trial.number, **trial.params,
               "output_pfet_fingers": trial.user_attrs["sizes"]["output"]["pfet"]["fingers"],
               "mim_area_mm2": trial.user_attrs["mim_area_mm2"], "objective": trial.value,
               "feasible": trial.user_attrs["feasible"], "error": trial.user_attrs.get("error", "")}
        rows.append({**row, **corner_columns(trial.user_attrs["corners"], names)})
    write_csv(out / "trials.csv", rows)

    feasible = [trial for trial in done if trial.user_attrs["feasible"]]
    best = min(feasible, key=lambda trial: trial.value) if feasible else None
    summary = {"study": out.name, "seed": seed, "trials": trials, "feasible_trials": len(feasible),
               "failed_trials": sum("error" in trial.user_attrs for trial in done), "best": None}
    if best is not None:
        summary["best"] = {"trial": best.number, "startup_ms": best.value, "params": best.params,
                           "sizes": best.user_attrs["sizes"], "mim_area_mm2": best.user_attrs["mim_area_mm2"],
                           "corners": best.user_attrs["corners"]}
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


def neighbours(sizes):
    """The point itself, its core pfets 30 % wider and narrower, and its output capacitor 20 % larger and smaller."""
    points = [("nominal", sizes)]
    for label, factor in (("pfet_up30", 1.3), ("pfet_down30", 0.7)):
        point = copy.deepcopy(sizes)
        pfet = point["core"]["pfet"]
        pfet["fingers"] = max(1, round(pfet["fingers"] * factor))
        points.append((label, point))
    for label, factor in (("cout_up20", 1.2), ("cout_down20", 0.8)):
        point = copy.deepcopy(sizes)
        mim, pfet = point["output"]["mim"], point["output"]["pfet"]
        mim["units"] = max(1, round(mim["units"] * factor))
        most = output_pfet_most(mim["units"], pfet["w"], pfet["l"], mim["unit"])
        pfet["fingers"] = max(1, min(most, round(pfet["fingers"] * factor)))
        points.append((label, point))
    return points


def corner_rows(label, sizes, figures, errors):
    rows = []
    for corner in sim.corners():
        values = figures.get(corner)
        row = {"point": label, "pfet_fingers": sizes["core"]["pfet"]["fingers"],
               "output_units": sizes["output"]["mim"]["units"],
               "output_pfet_fingers": sizes["output"]["pfet"]["fingers"], "corner": corner}
        row.update({figure: values[figure] if values else "" for figure in FIGURES})
        row["feasible"] = values is not None and excess(values) == 0
        row["error"] = errors.get(corner, "")
        rows.append(row)
    return rows


def show(label, sizes, figures, errors):
    value, feasible = score(figures, mim_area_um2(sizes), errors)
    if errors:
        tqdm.write(f"{label}: {len(errors)} corner(s) failed: {'; '.join(errors.values())}")
    elif feasible:
        tqdm.write(f"{label}: feasible, slowest start-up {value:.3f} ms")
    else:
        tqdm.write(f"{label}: infeasible, violation {value - PENALTY:.3f}")


def neighbourhood(sizes, out, jobs=5):
    """Reruns the point and its four neighbours at every corner into OUT/neighbourhood.csv; the rows."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    for label, point in tqdm(neighbours(sizes), desc="neighbourhood", unit="point"):
        figures, errors = evaluate(point, out / "neighbourhood" / label, jobs)
        rows += corner_rows(label, point, figures, errors)
        show(label, point, figures, errors)
    write_csv(out / "neighbourhood.csv", rows)
    return rows


def fault_half_third(sizes, out, jobs=5):
    """Runs the point with the third stage's flying capacitors halved into OUT/fault.csv; the rows."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    units = sizes["core"]["flying"]["units"] // 2
    figures, errors = evaluate(sizes, out / "fault", jobs, third_stage_units=units)
    rows = corner_rows(f"third_stage_units_{units}", sizes, figures, errors)
    write_csv(out / "fault.csv", rows)
    show(f"third stage at {units} units", sizes, figures, errors)
    return rows


def plate_gap(sizes, out, gap_us, jobs=5, names=("fs_cold", "ff_hot")):
    """Runs the point with both plates low for `gap_us` around every edge into OUT/gap.csv; the rows."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    figures, errors = evaluate(sizes, out / "gap", jobs, params={"gap": f"{gap_us}u"}, names=names)
    rows = corner_rows(f"plate_gap_{gap_us}us", sizes, figures, errors)
    write_csv(out / "gap.csv", rows)
    show(f"plates both low for {gap_us} us at each edge", sizes, figures, errors)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nukta_pump.sizing.study", description=__doc__)
    parser.add_argument("--trials", type=int, help="trial count of the study; no study without it")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", type=Path, required=True, help="folder of the runs and summaries")
    parser.add_argument("--write", type=Path, help="sizes file to receive the best feasible point")
    parser.add_argument("--jobs", type=int, default=5, help="corners run at once in each trial")
    parser.add_argument("--parallel", type=int, default=1, help="trials run at once")
    parser.add_argument("--neighbourhood", type=Path, metavar="SIZES_FILE",
                        help="rerun this point with its pfet and output capacitor moved")
    parser.add_argument("--fault-half-third", type=Path, nargs="?", const=True, metavar="SIZES_FILE",
                        help="run this point, or the --neighbourhood one, or sizes/pump.toml, with the third "
                             "stage's flying capacitors halved")
    parser.add_argument("--gap-us", type=float, metavar="MICROSECONDS",
                        help="run the --neighbourhood point, or sizes/pump.toml, at fs_cold and ff_hot with both "
                             "plates low this long at each edge")
    args = parser.parse_args(argv)
    if args.trials is None and args.neighbourhood is None and args.fault_half_third is None and args.gap_us is None:
        parser.error("give --trials, --neighbourhood, --fault-half-third or --gap-us")
    if args.trials is not None and args.trials < 1:
        parser.error("--trials must be at least 1")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    # the points to rerun, read before any run
    reruns = []

    def gap(sizes, out, jobs):
        return plate_gap(sizes, out, args.gap_us, jobs)

    for wanted, action in ((args.neighbourhood, neighbourhood), (args.fault_half_third, fault_half_third),
                           (True if args.gap_us is not None else None, gap)):
        if wanted is None:
            continue
        path = (args.neighbourhood or sizes_file.DEFAULT) if wanted is True else wanted
        try:
            reruns.append((action, sizes_file.point(path)))
        except sizes_file.SizesError as error:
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

    for action, point in reruns:
        rows = action(point, args.out, args.jobs)
        if all(row["error"] for row in rows):
            print(f"every run of {action.__name__} failed", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
