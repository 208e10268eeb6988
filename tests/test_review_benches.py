# ------------------------------------------------------------------------------
# test_review_benches.py : review strike runners against failed runs
# ------------------------------------------------------------------------------

import importlib.util
import json
import os
import shutil
import sys
from pathlib import Path

import pytest

REVIEW = Path(__file__).resolve().parent.parent / "benches" / "review"

# The stand-in for ngspice writes the deck's wrdata file with flat traces
# at FAKE_LEVELS, or fails in the way FAKE_NGSPICE names.
FAKE_NGSPICE = """#!{python}
import json, os, re, sys

SCALE = {{"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}}
mode = os.environ["FAKE_NGSPICE"]
levels = json.loads(os.environ["FAKE_LEVELS"])
deck = open(sys.argv[-1]).read()
print("Circuit: stand-in")
if mode == "silent":
    sys.exit(0)

tran = re.search(r"^tran\\s+\\S+\\s+(\\S+)", deck, re.M)
wrdata = re.search(r"^wrdata\\s+(\\S+)\\s+(.+)$", deck, re.M)
if tran and wrdata:
    stop = tran.group(1)
    stop = float(stop[:-1]) * SCALE[stop[-1]] if stop[-1] in SCALE else float(stop)
    names = wrdata.group(2).split()
    steps = 20
    last = steps // 2 if mode == "partial" else steps
    with open(wrdata.group(1), "w") as handle:
        handle.write(" ".join(["time"] + names) + "\\n")
        if mode == "garbled":
            handle.write("0.0 1.2 ##\\n")
        else:
            for index in range(last + 1):
                values = [index * stop / steps] + [levels.get(n, 0.0) for n in names]
                handle.write(" ".join("%.8e" % v for v in values) + "\\n")

print("No. of Data Rows : 21")
if mode == "logerror":
    print("Error: no such vector zz")
sys.exit(1 if mode == "exit" else 0)
"""

HOLD_ZERO = {"v(ma)": 0.0, "v(mb)": 1.2, "v(mc)": 0.0, "v(md)": 1.2,
             "v(sa)": 0.0, "v(sb)": 1.2, "v(sc)": 0.0, "v(sd)": 1.2}


# ------------------------------------------------------------------------------
# Stand-in kit and simulator
# ------------------------------------------------------------------------------

@pytest.fixture
def simulator(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable))
    script.chmod(0o755)

    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* stand-in\n")

    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    def use(mode, levels):
        monkeypatch.setenv("FAKE_NGSPICE", mode)
        monkeypatch.setenv("FAKE_LEVELS", json.dumps(levels))

    return use


def load_runner(relative):
    path = REVIEW / relative
    name = "review_" + relative.replace("/", "_").removesuffix(".py")
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# One run of each runner
# ------------------------------------------------------------------------------

class Quatro:
    runner = "quatro_latch/run_strikes.py"
    deck = "quatro_plan.cir"
    levels = {"v(a)": 0.0, "v(b)": 1.2, "v(c)": 0.0, "v(d)": 1.2}
    words = ["quatro_plan.cir", "tt", "nom", "node A", "state 0"]

    def __init__(self, module, scratch, monkeypatch):
        self.module = module
        self.source = REVIEW / "quatro_latch"
        self.folder = scratch / "runs" / "quatro_plan_tt_nom_w1.00u_c5f_q100f_a0_t6n"
        self.output = self.folder / "nodes.txt"
        monkeypatch.setattr(module, "SCRATCH", str(scratch))

    def run(self):
        return self.module.strike(("quatro_plan.cir", "tt", "nom", "1.00u", "5f",
                                   "100f", "a", 0, ""))

    def use_decks(self, bench, monkeypatch):
        monkeypatch.setattr(self.module, "BENCH", str(bench))


class ClockStrike:
    runner = "clock_strike/run_strikes.py"
    deck = "shared_clock.cir"
    levels = HOLD_ZERO
    words = ["shared_clock.cir", "hold0_d1", "tt", "node none"]

    def __init__(self, module, scratch, monkeypatch):
        self.module = module
        self.scratch = scratch
        self.source = REVIEW / "clock_strike"
        self.folder = scratch / "shared_clock_hold0_d1_tt_none"
        self.output = self.folder / "waves.txt"

    def pick(self, condition):
        return next(dict(run) for run in self.module.run_list()
                    if run["deck"] == self.deck and run["condition"] == condition
                    and run["corner"] == "tt" and run["node"] == "none")

    def run(self, condition="hold0_d1"):
        run = self.module.prepare(self.pick(condition), self.scratch)
        return self.module.evaluate(self.module.simulate(run))

    def write(self):
        return self.run("write_d1")

    def use_decks(self, bench, monkeypatch):
        monkeypatch.setattr(self.module, "HERE", bench)


class ClockGuarded:
    runner = "clock_guarded/run_guarded.py"
    deck = "split_guarded.cir"
    levels = HOLD_ZERO
    words = ["split_guarded.cir", "hold0_d1", "tt", "node none"]

    def __init__(self, module, scratch, monkeypatch):
        self.module = module
        self.scratch = scratch
        self.source = REVIEW / "clock_guarded"
        self.folder = scratch / "strike_split_guarded_hold0_d1_tt_none_c2f"
        self.output = self.folder / "waves.txt"

    def run(self):
        run = self.module.make_run("strike", self.deck, "hold0_d1", "tt", "none")
        run = self.module.prepare(run, self.scratch)
        return self.module.evaluate_strike(self.module.simulate(run))

    def write(self):
        run = self.module.make_run("write", self.deck, "write_d1", "tt", "none")
        run = self.module.prepare(run, self.scratch)
        return self.module.evaluate_write(self.module.simulate(run))

    def use_decks(self, bench, monkeypatch):
        monkeypatch.setattr(self.module, "HERE", bench)


BENCHES = [Quatro, ClockStrike, ClockGuarded]


def make_bench(kind, tmp_path, monkeypatch):
    return kind(load_runner(kind.runner), tmp_path / "scratch", monkeypatch)


@pytest.fixture(params=BENCHES, ids=["quatro_latch", "clock_strike", "clock_guarded"])
def bench(request, simulator, tmp_path, monkeypatch):
    return make_bench(request.param, tmp_path, monkeypatch)


@pytest.fixture(params=[ClockStrike, ClockGuarded], ids=["clock_strike", "clock_guarded"])
def clock_bench(request, simulator, tmp_path, monkeypatch):
    return make_bench(request.param, tmp_path, monkeypatch)


def assert_names_run(error, bench, extra=()):
    text = str(error.value)
    assert "\n" not in text.strip(), text
    for word in [*bench.words, str(bench.folder), *extra]:
        assert word in text, f"{word!r} missing from {text!r}"


# ------------------------------------------------------------------------------
# Failed and missing runs
# ------------------------------------------------------------------------------

def test_nonzero_exit_raises(bench, simulator):
    simulator("exit", bench.levels)
    with pytest.raises(Exception) as error:
        bench.run()
    assert_names_run(error, bench, ["exit status 1"])


def test_missing_output_raises(bench, simulator):
    simulator("silent", bench.levels)
    with pytest.raises(Exception) as error:
        bench.run()
    assert_names_run(error, bench, [bench.output.name])


@pytest.mark.parametrize("mode", ["partial", "garbled"])
def test_broken_output_raises(bench, simulator, mode):
    simulator(mode, bench.levels)
    with pytest.raises(Exception) as error:
        bench.run()
    assert_names_run(error, bench, [bench.output.name])


def test_log_error_raises(bench, simulator):
    simulator("logerror", bench.levels)
    with pytest.raises(Exception) as error:
        bench.run()
    assert_names_run(error, bench, ["no such vector"])


@pytest.mark.parametrize("line", [".lib cornerMOSlv.lib", ".temp"])
def test_deck_without_line_raises(bench, simulator, tmp_path, monkeypatch, line):
    decks = tmp_path / "decks"
    shutil.copytree(bench.source, decks)
    text = (decks / bench.deck).read_text()
    kept = [row for row in text.splitlines() if not row.startswith(line)]
    assert len(kept) == len(text.splitlines()) - 1
    (decks / bench.deck).write_text("\n".join(kept) + "\n")
    bench.use_decks(decks, monkeypatch)

    simulator("good", bench.levels)
    with pytest.raises(Exception) as error:
        bench.run()
    assert_names_run(error, bench, [line])


def test_stale_output_is_not_read(bench, simulator):
    simulator("good", bench.levels)
    assert bench.run()
    assert bench.output.is_file()

    simulator("silent", bench.levels)
    with pytest.raises(Exception) as error:
        bench.run()
    assert_names_run(error, bench, [bench.output.name])
    assert not bench.output.exists()


# ------------------------------------------------------------------------------
# Measurements the tables use
# ------------------------------------------------------------------------------

def test_write_without_crossing_raises(clock_bench, simulator):
    simulator("good", HOLD_ZERO)
    with pytest.raises(Exception) as error:
        clock_bench.write()
    text = str(error.value)
    assert "write_d1" in text and "crosses VDD/2" in text


def test_missing_charge_measure_raises(simulator, tmp_path, monkeypatch):
    bench = make_bench(Quatro, tmp_path, monkeypatch)
    simulator("silent", {})
    with pytest.raises(Exception) as error:
        bench.module.pulse("10f")
    text = str(error.value)
    assert "strike_check.cir" in text and "q=10f" in text and "charge" in text


def test_missing_drive_current_raises(simulator, tmp_path, monkeypatch):
    bench = make_bench(Quatro, tmp_path, monkeypatch)
    simulator("silent", {})
    with pytest.raises(Exception) as error:
        bench.module.drive(("fs", "slow"))
    text = str(error.value)
    assert "drive_check.cir fs slow" in text and "idn" in text
