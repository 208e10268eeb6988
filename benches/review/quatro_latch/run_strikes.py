#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run_strikes.py  strike sweeps on the Quatro latch decks
# ----------------------------------------------------------------------

import argparse
import csv
import itertools
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from runner import RunError, fresh_folder, ngspice, pool_map as run_pool  # noqa: E402

BENCH = os.path.dirname(os.path.abspath(__file__))
SCRATCH = os.environ.get("REVIEW_SCRATCH", "/tmp/review_quatro")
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
# spice numbers
# ----------------------------------------------------------------------
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    if text[-1:].lower() in SCALE:
        return float(text[:-1]) * SCALE[text[-1].lower()]
    return float(text)


# ----------------------------------------------------------------------
# deck rendering and ngspice call
# ----------------------------------------------------------------------
# corner and temp of None leave the deck's own lines alone, for decks
# without models such as strike_check.cir.
def render(text, corner, temp, params, tstop="", where=""):
    found = {"param " + name: 0 for name in params}
    if corner is not None:
        found[".lib cornerMOSlv.lib"] = 0
    if temp is not None:
        found[".temp"] = 0
    if tstop:
        found["tran"] = 0

    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=", line)
        if match and match.group(1) in params:
            line = ".param %-7s = %s" % (match.group(1), params[match.group(1)])
            found["param " + match.group(1)] += 1
        elif corner is not None and re.match(r"^\.lib\s+cornerMOSlv\.lib\s+mos_\w+", line):
            line = ".lib cornerMOSlv.lib mos_%s" % corner
            found[".lib cornerMOSlv.lib"] += 1
        elif temp is not None and re.match(r"^\.temp\s", line):
            line = ".temp %s" % temp
            found[".temp"] += 1
        elif tstop and re.match(r"^tran\s", line):
            fields = line.split()
            fields[2] = tstop
            line = " ".join(fields)
            found["tran"] += 1
        lines.append(line)

    for key, count in found.items():
        if count != 1:
            raise RunError("%s: deck has %d '%s' lines, expected one" % (where, count, key))
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck_name, text, where=""):
    fresh_folder(folder)
    with open(os.path.join(folder, deck_name), "w") as handle:
        handle.write(text)
    return ngspice(folder, deck_name, "log.txt", where)


# ----------------------------------------------------------------------
# outcome of one strike
# ----------------------------------------------------------------------
def read_nodes(path, tstop, where):
    name = os.path.basename(path)
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise RunError("%s: %s missing or empty" % (where, name))
    with open(path, errors="replace") as handle:
        header = handle.readline().split()
        rows = handle.read().splitlines()
    if header != ["time", "v(a)", "v(b)", "v(c)", "v(d)"]:
        raise RunError("%s: %s header is %s" % (where, name, " ".join(header) or "empty"))

    times, volts = [], []
    for number, row in enumerate(rows, start=2):
        try:
            fields = [float(x) for x in row.split()]
        except ValueError:
            fields = []
        if len(fields) != 5 or not all(math.isfinite(x) for x in fields):
            raise RunError("%s: %s line %d unreadable" % (where, name, number))
        if times and fields[0] < times[-1]:
            raise RunError("%s: %s time runs back at line %d" % (where, name, number))
        times.append(fields[0])
        volts.append(fields[1:5])

    if len(times) < 2 or times[0] != 0.0 or times[-1] < tstop * (1 - 1e-6):
        end = times[-1] if times else 0.0
        raise RunError("%s: %s ends at %.4g ns, not %.4g ns"
                       % (where, name, end * 1e9, tstop * 1e9))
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
    where = "%s %s %s wp12=%s cnode=%s q=%s node %s state %d, run %s" % (
        deck, corner, point, wp12, cnode, charge, node.upper(), state, folder)
    params = {"vdd": "%.2f" % vdd, "wp12": wp12, "cnode": cnode, "q": charge,
              "node": str(NODE_INDEX[node]), "state": str(state)}
    with open(os.path.join(BENCH, deck)) as handle:
        text = render(handle.read(), corner, temp, params, tstop, where)
    stops = re.findall(r"^tran\s+\S+\s+(\S+)", text, re.M)
    if len(stops) != 1:
        raise RunError("%s: deck has %d tran lines, expected one" % (where, len(stops)))
    run_ngspice(folder, deck, text, where)

    result = dict(deck=deck, corner=corner, vdd="%.2f" % vdd, temp=temp, wp12=wp12,
                  cnode=cnode, charge=charge, node=node.upper(), state=state)
    times, volts = read_nodes(os.path.join(folder, "nodes.txt"),
                              spice_number(stops[0]), where)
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
# ngspice prints "name = value" for print and "name = value at= time" for
# a max measure.
def measured(log, name, where, count=1):
    match = re.search(r"^%s\s*=\s*(\S+)(?:\s+at=\s*(\S+))?" % name, log, re.M)
    try:
        values = [float(x) for x in match.groups()[:count]]
    except (AttributeError, TypeError, ValueError):
        values = []
    if not values or not all(math.isfinite(x) for x in values):
        raise RunError("%s: no %s in the ngspice log" % (where, name))
    return values


def pulse(charge):
    folder = os.path.join(SCRATCH, "pulse", "q%s" % charge)
    where = "strike_check.cir q=%s, run %s" % (charge, folder)
    with open(os.path.join(BENCH, "strike_check.cir")) as handle:
        text = render(handle.read(), None, None, {"q": charge}, where=where)
    log = run_ngspice(folder, "strike_check.cir", text, where)
    total, = measured(log, "charge", where)
    peak, tpeak = measured(log, "ipeak", where, count=2)
    target = spice_number(charge)
    return dict(charge=charge, integral_fc="%.3f" % (total * 1e15),
                error_pct="%.4f" % (100 * (total - target) / target),
                peak_ua="%.1f" % (peak * 1e6),
                tpeak_ps="%.1f" % ((tpeak - TSTRIKE) * 1e12))


def drive(job):
    corner, point = job
    vdd, temp = POINTS[point]
    folder = os.path.join(SCRATCH, "drive", "%s_%s" % (corner, point))
    where = "drive_check.cir %s %s, run %s" % (corner, point, folder)
    with open(os.path.join(BENCH, "drive_check.cir")) as handle:
        text = render(handle.read(), corner, temp, {"vdd": "%.2f" % vdd}, where=where)
    log = run_ngspice(folder, "drive_check.cir", text, where)
    idn, = measured(log, "idn", where)
    idp, = measured(log, "idp", where)
    return dict(corner=corner, vdd="%.2f" % vdd, temp=temp,
                idn_ua="%.1f" % (abs(idn) * 1e6), idp_ua="%.1f" % (abs(idp) * 1e6))


# ----------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------
def emit(rows, out):
    if not rows:
        raise RunError("no runs for %s" % (out or "the table"))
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


# The first failure cancels the runs not yet started (runner.pool_map).
def pool_map(function, jobs):
    return run_pool(function, jobs, MAX_JOBS)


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
    try:
        main()
    except RunError as error:
        sys.exit("run_strikes.py: %s" % error)
