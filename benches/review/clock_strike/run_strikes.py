#!/usr/bin/env python3
# -----------------------------------------------------------------------
# run_strikes.py  Clock-node strike runs and result table
# -----------------------------------------------------------------------

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from runner import RunError, edit, fresh_folder, ngspice, pool_map, read_waves, set_param  # noqa: E402

HERE = Path(__file__).resolve().parent
MAX_JOBS = 3

CORNERS = {
    "tt": ("mos_tt", 1.20, 25),
    "ss": ("mos_ss", 1.08, 125),
    "ff": ("mos_ff", 1.32, -40),
}

PAIRED_NODES = ["none", "clkn_a", "clkn_b", "clkn_c", "clkn_d",
                "clkp_a", "clkp_b", "clkp_c", "clkp_d"]
STRIKE_NODES = {
    "shared_clock.cir": ["none", "clkn", "clkp", "ma", "mb", "mc", "md"],
    "split_clock.cir":  PAIRED_NODES,
    "series_clock.cir": PAIRED_NODES,
}

# new_d, clock_high, tedge, master ends at new_d, slave ends at new_d
CONDITIONS = {
    "hold0_d1":      (1, 1, 0.30e-9, False, False),
    "hold1_d0":      (0, 1, 0.30e-9, False, False),
    "slave_clk_low": (1, 0, 0.30e-9, True,  False),
    "write_d1":      (1, 1, 1.50e-9, True,  True),
    "write_d0":      (0, 1, 1.50e-9, True,  True),
}

TDATA   = 0.50e-9
TSTRIKE = 1.00e-9
TEND    = 5.00e-9


# -----------------------------------------------------------------------
# run list
# -----------------------------------------------------------------------
def run_list():
    runs = []

    def add(deck, condition, corner, node):
        new_d, clock_high, tedge, _, _ = CONDITIONS[condition]
        runs.append(dict(deck=deck, condition=condition, new_d=new_d,
                         clock_high=clock_high, tedge=tedge, corner=corner,
                         pick=STRIKE_NODES[deck].index(node), node=node,
                         charge=100e-15))

    for deck, nodes in STRIKE_NODES.items():
        clock_nodes = [n for n in nodes if n.startswith("clk")]
        for corner in CORNERS:
            for condition in ("hold0_d1", "hold1_d0"):
                for node in ["none"] + clock_nodes:
                    add(deck, condition, corner, node)
            for node in clock_nodes:
                add(deck, "slave_clk_low", corner, node)
            for condition in ("write_d1", "write_d0"):
                add(deck, condition, corner, "none")

    # storage-node strikes on the plan latch, for comparison
    for condition in ("hold0_d1", "hold1_d0"):
        for node in ("ma", "mb", "mc", "md"):
            add("shared_clock.cir", condition, "tt", node)
    return runs


# -----------------------------------------------------------------------
# deck edit and run
# -----------------------------------------------------------------------
def describe(run):
    return "{} {} {} node {}, run {}".format(run["deck"], run["condition"], run["corner"],
                                            run["node"], run["folder"])


def prepare(run, scratch):
    model, vsupply, temp = CORNERS[run["corner"]]
    name = "{}_{}_{}_{}".format(Path(run["deck"]).stem, run["condition"],
                                run["corner"], run["node"])
    folder = scratch / name
    run.update(folder=folder, vsupply=vsupply)
    fresh_folder(folder)
    shutil.copy(HERE / "cells.inc", folder / "cells.inc")

    where = describe(run)
    text = (HERE / run["deck"]).read_text()
    text = edit(text, r"^\.lib cornerMOSlv\.lib \S+", f".lib cornerMOSlv.lib {model}",
                ".lib cornerMOSlv.lib", where)
    text = edit(text, r"^\.temp \S+", f".temp {temp}", ".temp", where)
    text = set_param(text, "vsupply", f"{vsupply:.2f}", where)
    text = set_param(text, "charge", f"{run['charge'] * 1e15:g}f", where)
    text = set_param(text, "pick", run["pick"], where)
    text = set_param(text, "new_d", run["new_d"], where)
    text = set_param(text, "clock_high", run["clock_high"], where)
    text = set_param(text, "tedge", f"{run['tedge'] * 1e9:.2f}n", where)
    (folder / run["deck"]).write_text(text)
    return run


def simulate(run):
    ngspice(run["folder"], run["deck"], "ngspice.log", describe(run))
    return run


# -----------------------------------------------------------------------
# result extraction
# -----------------------------------------------------------------------
def latch_state(values, vsupply):
    bits = [int(v > vsupply / 2) for v in values]
    if bits == [0, 1, 0, 1]:
        return "0"
    if bits == [1, 0, 1, 0]:
        return "1"
    return "mixed " + "".join(map(str, bits))


def load(run):
    nodes = ["ma", "mb", "mc", "md", "sa", "sb", "sc", "sd"]
    if run["node"] != "none":
        nodes.append(run["node"])
    header, waves = read_waves(run["folder"] / "waves.txt", nodes, TEND, describe(run))
    return {name: i for i, name in enumerate(header)}, waves


def evaluate(run):
    columns, waves = load(run)
    time = waves[:, 0]
    vsupply = run["vsupply"]
    last = np.argmin(abs(time - TEND))

    def final(names):
        return [waves[last, columns[f"v({n})"]] for n in names]

    master = final(["ma", "mb", "mc", "md"])
    slave = final(["sa", "sb", "sc", "sd"])
    old, new = str(1 - run["new_d"]), str(run["new_d"])
    _, _, _, master_new, slave_new = CONDITIONS[run["condition"]]
    expect_master = new if master_new else old
    expect_slave = new if slave_new else old

    run["master"] = latch_state(master, vsupply)
    run["slave"] = latch_state(slave, vsupply)
    run["master_ok"] = run["master"] == expect_master
    run["slave_ok"] = run["slave"] == expect_slave

    def settle(names, start):
        moments = []
        for n in names:
            trace = waves[:, columns[f"v({n})"]]
            side = trace > vsupply / 2
            flips = np.nonzero(side[1:] != side[:-1])[0]
            flips = flips[time[flips] > start]
            if len(flips):
                moments.append(time[flips[-1] + 1])
        return (max(moments) - start) * 1e12 if moments else float("nan")

    run["master_delay"] = settle(["ma", "mb", "mc", "md"], TDATA + 15e-12)
    run["slave_delay"] = settle(["sa", "sb", "sc", "sd"], run["tedge"] + 15e-12)
    if run["condition"].startswith("write"):
        for side in ("master", "slave"):
            if np.isnan(run[f"{side}_delay"]):
                raise RunError(f"{describe(run)}: no {side} node crosses VDD/2")

    after = time > TSTRIKE
    run["master_crossed"] = sum(
        int(np.any((waves[after, columns[f"v({n})"]] > vsupply / 2)
                   != (waves[last, columns[f"v({n})"]] > vsupply / 2)))
        for n in ("ma", "mb", "mc", "md"))

    if run["node"] == "none":
        run.update(polarity="-", extreme=None, beyond=0.0)
        return run
    trace = waves[:, columns[f"v({run['node']})"]]
    start_high = trace[np.argmin(abs(time - 0.99e-9))] > vsupply / 2
    run["polarity"] = "discharged" if start_high else "charged"
    run["extreme"] = trace[after].min() if start_high else trace[after].max()
    flipped = (trace < vsupply / 2) if start_high else (trace > vsupply / 2)
    step = np.diff(time, prepend=time[0])
    run["beyond"] = float(np.sum(step[flipped & after])) * 1e12
    return run


def outcome(run):
    if run["master_ok"] and run["slave_ok"]:
        return "recovers"
    wrong = []
    if not run["master_ok"]:
        wrong.append("master " + run["master"])
    if not run["slave_ok"]:
        wrong.append("slave " + run["slave"])
    return "UPSET: " + ", ".join(wrong)


# -----------------------------------------------------------------------
# main
# -----------------------------------------------------------------------
def simulate_all(runs, jobs):
    return pool_map(simulate, runs, min(jobs, MAX_JOBS))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--scratch", default="/tmp/review_clock")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args()

    scratch = Path(args.scratch)
    scratch.mkdir(parents=True, exist_ok=True)
    (scratch / "results.md").unlink(missing_ok=True)
    runs = [prepare(run, scratch) for run in run_list()]
    runs = simulate_all(runs, args.jobs)
    runs = [evaluate(run) for run in runs]

    strikes = [r for r in runs if not r["condition"].startswith("write")]
    writes = [r for r in runs if r["condition"].startswith("write")]

    lines = ["| deck | condition | corner | struck node | polarity | charge "
             "| node extreme (V) | past VDD/2 (ps) | master nodes crossed "
             "| master at 5 ns | slave at 5 ns | outcome |",
             "|" + "---|" * 12]
    for run in strikes:
        extreme = "-" if run["extreme"] is None else f"{run['extreme']:.2f}"
        lines.append("| {} | {} | {} | {} | {} | {:g} fC | {} | {:.0f} | {} "
                     "| {} | {} | {} |".format(
                         run["deck"], run["condition"], run["corner"], run["node"],
                         run["polarity"], run["charge"] * 1e15, extreme,
                         run["beyond"], run["master_crossed"], run["master"],
                         run["slave"], outcome(run)))

    lines += ["", "| deck | condition | corner | D to master (ps) "
              "| CLK to slave (ps) | master at 5 ns | slave at 5 ns | outcome |",
              "|" + "---|" * 8]
    for run in writes:
        lines.append("| {} | {} | {} | {:.0f} | {:.0f} | {} | {} | {} |".format(
            run["deck"], run["condition"], run["corner"], run["master_delay"],
            run["slave_delay"], run["master"], run["slave"],
            "writes" if run["master_ok"] and run["slave_ok"] else outcome(run)))

    table = "\n".join(lines) + "\n"
    (scratch / "results.md").write_text(table)
    print(table)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"run_strikes.py: {error}")
