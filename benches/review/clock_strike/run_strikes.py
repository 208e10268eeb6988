#!/usr/bin/env python3
# -----------------------------------------------------------------------
# run_strikes.py  Clock-node strike runs and result table
# -----------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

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
# run failures
# -----------------------------------------------------------------------
class RunError(RuntimeError):
    pass


LOG_ERROR = re.compile(r"\berror\b|\baborted\b|\bfailed\b|interrupted|too small|"
                       r"no simulations run", re.I)


def describe(run):
    return "{} {} {} node {}, run {}".format(run["deck"], run["condition"], run["corner"],
                                            run["node"], run["folder"])


def spiceinit():
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not root or not path.is_file():
        raise RunError(f"PDK_ROOT gives no .spiceinit at {path}")
    return path


# -----------------------------------------------------------------------
# deck edit and run
# -----------------------------------------------------------------------
def edit(text, pattern, replacement, label, run):
    text, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise RunError(f"{describe(run)}: deck has {count} '{label}' lines, expected one")
    return text


def set_param(text, name, value, run):
    return edit(text, rf"^(\.param\s+{name}\s*=\s*)\S+", rf"\g<1>{value}",
                f".param {name}", run)


def prepare(run, scratch):
    model, vsupply, temp = CORNERS[run["corner"]]
    name = "{}_{}_{}_{}".format(Path(run["deck"]).stem, run["condition"],
                                run["corner"], run["node"])
    folder = scratch / name
    run.update(folder=folder, vsupply=vsupply)
    if os.path.lexists(folder):
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit(), folder / ".spiceinit")
    shutil.copy(HERE / "cells.inc", folder / "cells.inc")

    text = (HERE / run["deck"]).read_text()
    text = edit(text, r"^\.lib cornerMOSlv\.lib \S+", f".lib cornerMOSlv.lib {model}",
                ".lib cornerMOSlv.lib", run)
    text = edit(text, r"^\.temp \S+", f".temp {temp}", ".temp", run)
    text = set_param(text, "vsupply", f"{vsupply:.2f}", run)
    text = set_param(text, "charge", f"{run['charge'] * 1e15:g}f", run)
    text = set_param(text, "pick", run["pick"], run)
    text = set_param(text, "new_d", run["new_d"], run)
    text = set_param(text, "clock_high", run["clock_high"], run)
    text = set_param(text, "tedge", f"{run['tedge'] * 1e9:.2f}n", run)
    (folder / run["deck"]).write_text(text)
    return run


def simulate(run):
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        with open(run["folder"] / "ngspice.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", run["deck"]], cwd=run["folder"],
                                    env=env, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise RunError(f"{describe(run)}: ngspice did not start ({error})")
    if status != 0:
        raise RunError(f"{describe(run)}: ngspice exit status {status}")

    text = (run["folder"] / "ngspice.log").read_text(errors="replace")
    for line in text.splitlines():
        match = LOG_ERROR.search(line)
        if match:
            # Progress lines have no line ends, so only the error is quoted.
            quote = line[max(0, match.start() - 40):match.end() + 80].strip()
            raise RunError(f"{describe(run)}: ngspice log says '{quote}'")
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
    path = run["folder"] / "waves.txt"
    if not path.is_file() or path.stat().st_size == 0:
        raise RunError(f"{describe(run)}: waves.txt missing or empty")
    with open(path, errors="replace") as handle:
        header = handle.readline().split()
    nodes = ["ma", "mb", "mc", "md", "sa", "sb", "sc", "sd"]
    if run["node"] != "none":
        nodes.append(run["node"])
    missing = [n for n in nodes if f"v({n})" not in header]
    if header[:1] != ["time"] or missing:
        lacking = " ".join(missing) or "time"
        raise RunError(f"{describe(run)}: waves.txt header lacks {lacking}")

    try:
        waves = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        reason = " ".join(str(error).split())
        raise RunError(f"{describe(run)}: waves.txt unreadable ({reason})")
    if waves.shape[0] < 2 or waves.shape[1] != len(header):
        raise RunError(f"{describe(run)}: waves.txt has {waves.shape[0]} rows of "
                       f"{waves.shape[1]} columns, header has {len(header)}")
    if not np.all(np.isfinite(waves)):
        raise RunError(f"{describe(run)}: waves.txt holds NaN or infinite values")
    time = waves[:, 0]
    if time[0] != 0.0 or np.any(np.diff(time) < 0) or time[-1] < TEND * (1 - 1e-6):
        raise RunError(f"{describe(run)}: waves.txt runs from {time[0] * 1e9:.4g} "
                       f"to {time[-1] * 1e9:.4g} ns, not 0 to {TEND * 1e9:g} ns")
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
# The first failure cancels the runs not yet started, so the error is
# not held back until the whole list has run.
def simulate_all(runs, jobs):
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        futures = [pool.submit(simulate, run) for run in runs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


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
