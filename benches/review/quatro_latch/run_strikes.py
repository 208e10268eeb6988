#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run_strikes.py  strike sweeps on the Quatro latch decks
# ----------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import itertools
import os
import re
import shutil
import subprocess
import sys

BENCH = os.path.dirname(os.path.abspath(__file__))
SCRATCH = os.environ.get("REVIEW_SCRATCH", "/tmp/review_quatro")
PDK_ROOT = os.environ["PDK_ROOT"]
SPICEINIT = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
MAX_JOBS = 3

TSTRIKE = 1e-9
BAND = 0.10
NODE_INDEX = {"a": 1, "b": 2, "c": 3, "d": 4}

# ----------------------------------------------------------------------
# supply and temperature points
# ----------------------------------------------------------------------
POINTS = {
    "nom":  (1.20, 25),
    "slow": (1.08, 125),
    "fast": (1.32, -40),
}


# ----------------------------------------------------------------------
# deck rendering and ngspice call
# ----------------------------------------------------------------------
def render(text, corner, temp, params, tstop=""):
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in params:
            line = ".param %-7s = %s" % (match.group(1), params[match.group(1)])
        elif re.match(r"^\.lib\s+cornerMOSlv\.lib\s+mos_\w+", line):
            line = ".lib cornerMOSlv.lib mos_%s" % corner
        elif re.match(r"^\.temp\s", line):
            line = ".temp %s" % temp
        elif tstop and re.match(r"^tran\s", line):
            fields = line.split()
            fields[2] = tstop
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck_name, text):
    os.makedirs(folder, exist_ok=True)
    shutil.copy(SPICEINIT, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, deck_name), "w") as handle:
        handle.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
    with open(os.path.join(folder, "log.txt"), "w") as log:
        subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=env,
                       stdout=log, stderr=subprocess.STDOUT, check=False)


# ----------------------------------------------------------------------
# outcome of one strike
# ----------------------------------------------------------------------
def read_nodes(path):
    times, volts = [], []
    with open(path) as handle:
        next(handle)
        for row in handle:
            fields = [float(x) for x in row.split()]
            times.append(fields[0])
            volts.append(fields[1:5])
    return times, volts


def classify(times, volts, vdd, state):
    before = [state, 1 - state, state, 1 - state]
    after = [1 - level for level in before]

    def near(sample, levels):
        return all(abs(v - level * vdd) <= BAND * vdd for v, level in zip(sample, levels))

    final = volts[-1]
    if near(final, before):
        last_bad = None
        for index, (t, sample) in enumerate(zip(times, volts)):
            if t >= TSTRIKE and not near(sample, before):
                last_bad = index
        if last_bad is None:
            return "recovered", 0.0, final
        return "recovered", times[last_bad + 1] - TSTRIKE, final
    if near(final, after):
        return "flipped", None, final
    return "stuck", None, final


def strike(job):
    deck, corner, point, wp12, cnode, charge, node, state, tstop = job
    vdd, temp = POINTS[point]
    stem = os.path.splitext(deck)[0]
    name = "%s_%s_%s_w%s_c%s_q%s_%s%d_t%s" % (stem, corner, point, wp12, cnode, charge,
                                            node, state, tstop or "6n")
    folder = os.path.join(SCRATCH, "runs", name)
    params = {"vdd": "%.2f" % vdd, "wp12": wp12, "cnode": cnode, "q": charge,
              "node": str(NODE_INDEX[node]), "state": str(state)}
    with open(os.path.join(BENCH, deck)) as handle:
        text = render(handle.read(), corner, temp, params, tstop)
    run_ngspice(folder, deck, text)

    result = dict(deck=deck, corner=corner, vdd="%.2f" % vdd, temp=temp, wp12=wp12,
                  cnode=cnode, charge=charge, node=node.upper(), state=state)
    data = os.path.join(folder, "nodes.txt")
    if not os.path.exists(data):
        result.update(swing="", outcome="error", trec="", va="", vb="", vc="", vd="")
        return result

    times, volts = read_nodes(data)
    outcome, trec, final = classify(times, volts, vdd, state)
    column = NODE_INDEX[node] - 1
    swing = max(abs(sample[column] - volts[0][column]) for sample in volts)
    result.update(swing="%.2f" % swing, outcome=outcome,
                  trec="" if trec is None else "%.0f" % (trec * 1e12),
                  va="%.3f" % final[0], vb="%.3f" % final[1],
                  vc="%.3f" % final[2], vd="%.3f" % final[3])
    return result


# ----------------------------------------------------------------------
# strike source and device checks
# ----------------------------------------------------------------------
def pulse(charge):
    folder = os.path.join(SCRATCH, "pulse", "q%s" % charge)
    with open(os.path.join(BENCH, "strike_check.cir")) as handle:
        text = render(handle.read(), "tt", 25, {"q": charge})
    run_ngspice(folder, "strike_check.cir", text)
    with open(os.path.join(folder, "log.txt")) as handle:
        log = handle.read()
    total = float(re.search(r"^charge\s*=\s*(\S+)", log, re.M).group(1))
    peak = re.search(r"^ipeak\s*=\s*(\S+)\s+at=\s*(\S+)", log, re.M)
    target = float(charge.replace("f", "e-15"))
    return dict(charge=charge, integral_fc="%.3f" % (total * 1e15),
                error_pct="%.4f" % (100 * (total - target) / target),
                peak_ua="%.1f" % (float(peak.group(1)) * 1e6),
                tpeak_ps="%.1f" % ((float(peak.group(2)) - TSTRIKE) * 1e12))


def drive(job):
    corner, point = job
    vdd, temp = POINTS[point]
    folder = os.path.join(SCRATCH, "drive", "%s_%s" % (corner, point))
    with open(os.path.join(BENCH, "drive_check.cir")) as handle:
        text = render(handle.read(), corner, temp, {"vdd": "%.2f" % vdd})
    run_ngspice(folder, "drive_check.cir", text)
    with open(os.path.join(folder, "log.txt")) as handle:
        log = handle.read()
    idn = float(re.search(r"^idn\s*=\s*(\S+)", log, re.M).group(1))
    idp = float(re.search(r"^idp\s*=\s*(\S+)", log, re.M).group(1))
    return dict(corner=corner, vdd="%.2f" % vdd, temp=temp,
                idn_ua="%.1f" % (abs(idn) * 1e6), idp_ua="%.1f" % (abs(idp) * 1e6))


# ----------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------
def emit(rows, out):
    if not rows:
        return
    fields = list(rows[0].keys())
    if out:
        os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
        with open(out, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=fields)
            writer.writeheader()
            writer.writerows(rows)
    widths = [max(len(f), *(len(str(r[f])) for r in rows)) for f in fields]
    print("  ".join(f.ljust(w) for f, w in zip(fields, widths)))
    for row in rows:
        print("  ".join(str(row[f]).ljust(w) for f, w in zip(fields, widths)))
    sys.stdout.flush()


def pool_map(function, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        return list(pool.map(function, jobs))


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command", required=True)

    sweep = sub.add_parser("sweep")
    sweep.add_argument("--deck", default="quatro_plan.cir")
    sweep.add_argument("--corner", default="tt")
    sweep.add_argument("--point", default="nom")
    sweep.add_argument("--wp12", default="1.00u")
    sweep.add_argument("--cnode", default="5f")
    sweep.add_argument("--charge", default="100f")
    sweep.add_argument("--node", default="abcd")
    sweep.add_argument("--state", default="0,1")
    sweep.add_argument("--tstop", default="")
    sweep.add_argument("--out", default="")

    check = sub.add_parser("check")
    check.add_argument("--out", default="")

    args = parser.parse_args()

    if args.command == "check":
        emit(pool_map(pulse, ["10f", "25f", "50f", "100f"]),
             args.out and args.out + "_pulse.csv")
        print()
        points = [(c, p) for c in ("tt", "ss", "ff", "sf", "fs") for p in POINTS]
        emit(pool_map(drive, points), args.out and args.out + "_drive.csv")
        return

    jobs = list(itertools.product(
        args.deck.split(","), args.corner.split(","), args.point.split(","),
        args.wp12.split(","), args.cnode.split(","), args.charge.split(","),
        list(args.node), [int(s) for s in args.state.split(",")], [args.tstop]))
    emit(pool_map(strike, jobs), args.out)


if __name__ == "__main__":
    main()
