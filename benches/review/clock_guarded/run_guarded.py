#!/usr/bin/env python3
# -----------------------------------------------------------------------
# run_guarded.py  Strike and write runs, guarded flip-flop
# -----------------------------------------------------------------------

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from runner import RunError, edit, fresh_folder, ngspice, pool_map, read_waves, set_param  # noqa: E402

HERE = Path(__file__).resolve().parent
MAX_JOBS = 4

# -----------------------------------------------------------------------
# corner points
# -----------------------------------------------------------------------
# point: model, supply (V), temperature (C)
POINTS = {
    "tt":      ("mos_tt", 1.20,  25),
    "ss":      ("mos_ss", 1.08, 125),
    "ff":      ("mos_ff", 1.32, -40),
    "sf_slow": ("mos_sf", 1.08, 125),
    "sf_fast": ("mos_sf", 1.32, -40),
    "fs_slow": ("mos_fs", 1.08, 125),
    "fs_fast": ("mos_fs", 1.32, -40),
}

# -----------------------------------------------------------------------
# decks and struck nodes
# -----------------------------------------------------------------------
CLOCK_NODES = ["clkn_a", "clkn_b", "clkn_c", "clkn_d",
               "clkp_a", "clkp_b", "clkp_c", "clkp_d"]
MASTER_NODES = ["ma", "mb", "mc", "md"]
SLAVE_NODES = ["sa", "sb", "sc", "sd"]

# position in the list is the deck's pick index
PICKS = {
    "split_guarded.cir":  ["none"] + CLOCK_NODES + MASTER_NODES + SLAVE_NODES,
    "series_guarded.cir": ["none"] + CLOCK_NODES + MASTER_NODES + SLAVE_NODES,
    "shared_plan.cir":    ["none", "clkn", "clkp"] + MASTER_NODES,
}

# -----------------------------------------------------------------------
# conditions
# -----------------------------------------------------------------------
# new_d, clock_high, tedge, master ends at new_d, slave ends at new_d
CONDITIONS = {
    "hold0_d1":             (1, 1, 0.30e-9, False, False),
    "hold1_d0":             (0, 1, 0.30e-9, False, False),
    "slave_clk_low":        (1, 0, 0.30e-9, True,  False),
    "slave_clk_low_mirror": (0, 0, 0.30e-9, True,  False),
    "write_d1":             (1, 1, 1.50e-9, True,  True),
    "write_d0":             (0, 1, 1.50e-9, True,  True),
}

TDATA = 0.50e-9
TSTRIKE = 1.00e-9
TEND = 5.00e-9
BAND = 0.10


# -----------------------------------------------------------------------
# run list
# -----------------------------------------------------------------------
def make_run(campaign, deck, condition, point, node, cslave="2f"):
    new_d, clock_high, tedge, _, _ = CONDITIONS[condition]
    return dict(campaign=campaign, deck=deck, condition=condition, point=point,
                node=node, pick=PICKS[deck].index(node), new_d=new_d,
                clock_high=clock_high, tedge=tedge, cslave=cslave)


def strike_runs(deck, points):
    runs = []
    for point in points:
        for condition in ("hold0_d1", "hold1_d0",
                          "slave_clk_low", "slave_clk_low_mirror"):
            for node in ["none"] + CLOCK_NODES:
                runs.append(make_run("strike", deck, condition, point, node))
        for condition in ("hold0_d1", "hold1_d0"):
            for node in MASTER_NODES:
                runs.append(make_run("strike", deck, condition, point, node))
        for condition in ("slave_clk_low", "slave_clk_low_mirror"):
            for node in SLAVE_NODES:
                runs.append(make_run("strike", deck, condition, point, node))
    return runs


def write_runs():
    runs = []
    for deck in ("shared_plan.cir", "split_guarded.cir"):
        for point in ("tt", "ss", "ff"):
            for condition in ("write_d1", "write_d0"):
                runs.append(make_run("write", deck, condition, point, "none"))
    for point in ("ss", "sf_slow", "fs_slow"):
        for condition in ("write_d1", "write_d0"):
            runs.append(make_run("loaded", "split_guarded.cir", condition,
                                 point, "none", cslave="5f"))
    return runs


# -----------------------------------------------------------------------
# deck edit and run
# -----------------------------------------------------------------------
def describe(run):
    return "{} {} {} node {} cslave {}, run {}".format(
        run["deck"], run["condition"], run["point"], run["node"], run["cslave"],
        run["folder"])


def prepare(run, scratch):
    model, vsupply, temp = POINTS[run["point"]]
    name = "{}_{}_{}_{}_{}_c{}".format(run["campaign"], Path(run["deck"]).stem,
                                       run["condition"], run["point"],
                                       run["node"], run["cslave"])
    folder = scratch / name
    run.update(folder=folder, vsupply=vsupply, model=model, temp=temp)
    fresh_folder(folder)
    shutil.copy(HERE / "cells.inc", folder / "cells.inc")

    where = describe(run)
    text = (HERE / run["deck"]).read_text()
    text = edit(text, r"^\.lib cornerMOSlv\.lib \S+", f".lib cornerMOSlv.lib {model}",
                ".lib cornerMOSlv.lib", where)
    text = edit(text, r"^\.temp \S+", f".temp {temp}", ".temp", where)
    text = set_param(text, "vsupply", f"{vsupply:.2f}", where)
    text = set_param(text, "pick", run["pick"], where)
    text = set_param(text, "new_d", run["new_d"], where)
    text = set_param(text, "clock_high", run["clock_high"], where)
    text = set_param(text, "cslave", run["cslave"], where)
    text = set_param(text, "tedge", f"{run['tedge'] * 1e9:.2f}n", where)
    (folder / run["deck"]).write_text(text)
    return run


def simulate(run):
    ngspice(run["folder"], run["deck"], "ngspice.log", describe(run))
    return run


# -----------------------------------------------------------------------
# waveform helpers
# -----------------------------------------------------------------------
def load(run):
    nodes = MASTER_NODES + SLAVE_NODES
    if run["node"] != "none":
        nodes = nodes + [run["node"]]
    header, waves = read_waves(run["folder"] / "waves.txt", nodes, TEND, describe(run))
    columns = {name[2:-1]: waves[:, i] for i, name in enumerate(header) if i}
    return waves[:, 0], columns


def latch_bits(value):
    return [value, 1 - value, value, 1 - value]


def state_label(values, vsupply):
    bits = [int(v > vsupply / 2) for v in values]
    if bits == latch_bits(0):
        return "0"
    if bits == latch_bits(1):
        return "1"
    return "mixed " + "".join(map(str, bits))


def last_crossing(time, columns, names, start, vsupply):
    moments = []
    for n in names:
        side = columns[n] > vsupply / 2
        flips = np.nonzero(side[1:] != side[:-1])[0]
        flips = flips[time[flips] > start]
        if len(flips):
            moments.append(time[flips[-1] + 1])
    return (max(moments) - start) * 1e12 if moments else float("nan")


def sample(time, trace, moment):
    return trace[np.argmin(abs(time - moment))]


# -----------------------------------------------------------------------
# strike evaluation
# -----------------------------------------------------------------------
def evaluate_strike(run):
    time, columns = load(run)
    vsupply = run["vsupply"]
    band = BAND * vsupply
    new_d = run["new_d"]
    _, _, _, master_new, _ = CONDITIONS[run["condition"]]
    master_value = new_d if master_new else 1 - new_d
    rails = dict(zip(MASTER_NODES, latch_bits(master_value)))
    rails.update(zip(SLAVE_NODES, latch_bits(1 - new_d)))
    rails = {n: level * vsupply for n, level in rails.items()}

    after = time >= TSTRIKE

    # Clock nodes count as recovered nodes too, against their own level
    # just before the strike.
    for n in columns:
        if n.startswith("clk") and n != "clk":
            rails[n] = vsupply * round(sample(time, columns[n], 0.99e-9) / vsupply)

    run["setup_ok"] = all(abs(sample(time, columns[n], 0.99e-9) - rails[n]) <= band
                          for n in MASTER_NODES + SLAVE_NODES)
    outside = np.zeros_like(time, dtype=bool)
    for n, rail in rails.items():
        outside |= abs(columns[n] - rail) > band
    late = np.nonzero(outside & after)[0]
    if not len(late):
        run["settle"] = 0.0
    elif late[-1] + 1 < len(time):
        run["settle"] = (time[late[-1] + 1] - TSTRIKE) * 1e12
    else:
        run["settle"] = float("nan")
    final = {n: columns[n][-1] for n in rails}
    run["final_error"] = max(abs(final[n] - rails[n])
                             for n in MASTER_NODES + SLAVE_NODES) * 1e3
    run["recovered"] = run["setup_ok"] and all(
        abs(final[n] - rails[n]) <= band for n in rails)

    run["master"] = state_label([final[n] for n in MASTER_NODES], vsupply)
    run["slave"] = state_label([final[n] for n in SLAVE_NODES], vsupply)

    def crossed(names):
        return sum(int(np.any((columns[n][after] > vsupply / 2)
                              != (rails[n] > vsupply / 2))) for n in names)

    run["master_crossed"] = crossed(MASTER_NODES)
    run["slave_crossed"] = crossed(SLAVE_NODES)

    if run["node"] == "none":
        run.update(polarity="-", extreme=float("nan"), beyond=0.0)
        return run
    trace = columns[run["node"]]
    start = sample(time, trace, 0.99e-9)
    start_high = start > vsupply / 2
    run["polarity"] = "discharged" if start_high else "charged"
    run["extreme"] = trace[after].min() if start_high else trace[after].max()

    # A strike of the wrong sign would push the node beyond its own rail
    # instead, which the deck's polarity expressions must not allow.
    if abs(run["extreme"] - start) <= band or start_high != (run["extreme"] < start):
        raise RunError(f"{describe(run)}: strike does not drive the node off its rail")
    flipped = (trace < vsupply / 2) if start_high else (trace > vsupply / 2)
    step = np.diff(time, prepend=time[0])
    run["beyond"] = float(np.sum(step[flipped & after])) * 1e12
    return run


# -----------------------------------------------------------------------
# write evaluation
# -----------------------------------------------------------------------
def evaluate_write(run):
    time, columns = load(run)
    vsupply = run["vsupply"]
    band = BAND * vsupply
    rails = dict(zip(MASTER_NODES + SLAVE_NODES, 2 * latch_bits(run["new_d"])))
    run["writes"] = all(abs(columns[n][-1] - level * vsupply) <= band
                        for n, level in rails.items())
    run["master"] = state_label([columns[n][-1] for n in MASTER_NODES], vsupply)
    run["slave"] = state_label([columns[n][-1] for n in SLAVE_NODES], vsupply)
    run["master_delay"] = last_crossing(time, columns, MASTER_NODES,
                                        TDATA + 15e-12, vsupply)
    run["slave_delay"] = last_crossing(time, columns, SLAVE_NODES,
                                       run["tedge"] + 15e-12, vsupply)
    for side in ("master", "slave"):
        if np.isnan(run[f"{side}_delay"]):
            raise RunError(f"{describe(run)}: no {side} node crosses VDD/2")

    # Master movement is taken from its level at the CLK edge, after the
    # master write has settled, to the end of the run.
    window = time >= run["tedge"]
    run["master_move"] = max(
        float(np.max(abs(columns[n][window] - sample(time, columns[n], run["tedge"]))))
        for n in MASTER_NODES) * 1e3
    run["move_ok"] = run["master_move"] <= band * 1e3
    return run


# -----------------------------------------------------------------------
# tables
# -----------------------------------------------------------------------
def point_cells(run):
    _, vsupply, temp = POINTS[run["point"]]
    return [run["model"][4:], f"{vsupply:.2f}", str(temp)]


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["| " + " | ".join(str(c).ljust(w) for c, w in zip(header, widths)) + " |",
             "|" + "|".join("-" * (w + 2) for w in widths) + "|"]
    for row in rows:
        lines.append("| " + " | ".join(str(c).ljust(w) for c, w in zip(row, widths)) + " |")
    return "\n".join(lines)


def strike_outcome(run):
    if not run["setup_ok"]:
        return "SETUP FAILED"
    return "recovers" if run["recovered"] else "FAILS"


def strike_table(runs):
    header = ["deck", "condition", "corner", "VDD (V)", "T (C)", "struck node",
              "polarity", "node extreme (V)", "past VDD/2 (ps)",
              "master nodes crossed", "slave nodes crossed",
              "settled after (ps)", "worst error at 5 ns (mV)",
              "master at 5 ns", "slave at 5 ns", "outcome"]
    rows = []
    for run in runs:
        extreme = "-" if run["node"] == "none" else f"{run['extreme']:.2f}"
        settle = "not settled" if np.isnan(run["settle"]) else f"{run['settle']:.0f}"
        rows.append([run["deck"], run["condition"], *point_cells(run), run["node"],
                     run["polarity"], extreme, f"{run['beyond']:.0f}",
                     run["master_crossed"], run["slave_crossed"],
                     settle, f"{run['final_error']:.1f}",
                     run["master"], run["slave"], strike_outcome(run)])
    return table(header, rows)


def summary_table(runs):
    header = ["deck", "corner", "VDD (V)", "T (C)", "clock strikes",
              "storage strikes", "no strike", "recovered", "failed",
              "longest settle (ps)"]
    rows = []
    groups = {}
    for run in runs:
        groups.setdefault((run["deck"], run["point"]), []).append(run)
    for (deck, point), group in groups.items():
        clock = [r for r in group if r["node"].startswith("clk")]
        storage = [r for r in group if r["node"] in MASTER_NODES + SLAVE_NODES]
        quiet = [r for r in group if r["node"] == "none"]
        passed = sum(int(r["recovered"]) for r in group)
        rows.append([deck, *point_cells(group[0]), len(clock), len(storage),
                     len(quiet), passed, len(group) - passed,
                     f"{np.nanmax([r['settle'] for r in group]):.0f}"])
    return table(header, rows)


def write_table(runs):
    header = ["deck", "slave load", "condition", "corner", "VDD (V)", "T (C)",
              "D to master (ps)", "CLK to slave (ps)", "master move (mV)",
              "move limit (mV)", "master at 5 ns", "slave at 5 ns", "outcome"]
    rows = []
    for run in runs:
        verdict = "writes" if run["writes"] else "WRITE FAILS"
        if not run["move_ok"]:
            verdict += ", MASTER MOVES"
        rows.append([run["deck"], run["cslave"], run["condition"], *point_cells(run),
                     f"{run['master_delay']:.0f}", f"{run['slave_delay']:.0f}",
                     f"{run['master_move']:.1f}", f"{BAND * run['vsupply'] * 1e3:.0f}",
                     run["master"], run["slave"], verdict])
    return table(header, rows)


# -----------------------------------------------------------------------
# main
# -----------------------------------------------------------------------
def execute(runs, scratch, jobs):
    runs = [prepare(run, scratch) for run in runs]
    return pool_map(simulate, runs, min(jobs, MAX_JOBS))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--scratch", default="/tmp/review_guarded")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--points", default=",".join(POINTS))
    args = parser.parse_args()

    scratch = Path(args.scratch)
    scratch.mkdir(parents=True, exist_ok=True)
    (scratch / "results.md").unlink(missing_ok=True)
    points = args.points.split(",")

    strikes = execute(strike_runs("split_guarded.cir", points), scratch, args.jobs)
    strikes = [evaluate_strike(run) for run in strikes]
    writes = execute(write_runs(), scratch, args.jobs)
    writes = [evaluate_write(run) for run in writes]

    failing = [r for r in strikes if not r["recovered"]]
    if failing:
        series = [make_run("strike", "series_guarded.cir", r["condition"],
                           r["point"], r["node"]) for r in failing]
        series = execute(series, scratch, args.jobs)
        strikes += [evaluate_strike(run) for run in series]

    sections = [
        "## Strike summary", summary_table(strikes),
        "## Strikes", strike_table(strikes),
        "## Writes", write_table([r for r in writes if r["campaign"] == "write"]),
        "## Writes with 5 fF slave load",
        write_table([r for r in writes if r["campaign"] == "loaded"]),
    ]
    text = "# Results\n\n" + "\n\n".join(sections) + "\n"
    (scratch / "results.md").write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except RunError as error:
        sys.exit(f"run_guarded.py: {error}")
