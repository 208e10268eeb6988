# ------------------------------------------------------------------------------
# test_cli.py : the bulqa command's refusals
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
import tomllib

import pytest
from click.testing import CliRunner

from bulqa import catalog, cli, kit
from conftest import ROOT


def run(*arguments, **environment):
    return CliRunner().invoke(cli.main, list(arguments), env=environment)


def test_build_without_pdk_root(tmp_path):
    result = run("cells", "build", "--out", str(tmp_path), PDK_ROOT="")
    assert result.exit_code != 0
    assert "PDK_ROOT is not set" in result.output
    assert not any(tmp_path.iterdir())


def test_build_with_wrong_kit(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "KIT", "nokit")
    result = run("cells", "build", "--out", str(tmp_path))
    assert result.exit_code != 0
    assert "nokit not found" in result.output


def test_build_writes_only_its_out_folder(tmp_path, monkeypatch):
    # the one-row cells; GQFF_X1 takes minutes to route
    one_row = tuple(cell for cell in catalog.built() if cell.rows == 1)
    monkeypatch.setattr(catalog, "built", lambda: one_row)
    out = tmp_path / "lib"
    monkeypatch.chdir(tmp_path)
    result = run("cells", "build", "--out", str(out), "--schematics", str(ROOT / "cells"))
    assert result.exit_code == 0, result.output
    assert sorted(p.name for p in tmp_path.iterdir()) == ["lib"]
    assert (out / "gds" / "INV_X1.gds").is_file()
    assert (out / "lef" / "site.lef").is_file()
    assert (out / "cdl" / "INV_X1.cdl").is_file()


def test_build_draws_only_the_chosen_cells(tmp_path):
    out = tmp_path / "lib"
    result = run("cells", "build", "--out", str(out), "--schematics", str(ROOT / "cells"),
                 "--cells", "INV_X1,TAP")
    assert result.exit_code == 0, result.output
    assert written(out / "gds") == ["INV_X1.gds", "TAP.gds"]
    assert written(out / "lef") == ["INV_X1.lef", "TAP.lef", "site.lef"]


def test_build_refuses_a_cell_not_built(tmp_path):
    result = run("cells", "build", "--out", str(tmp_path / "lib"), "--cells", "INV_X1,DICEFF_X1")
    assert result.exit_code != 0
    assert "not a built cell: DICEFF_X1" in result.output
    assert not (tmp_path / "lib").exists()


def test_build_stops_on_faulty_schematic(tmp_path):
    schematics = tmp_path / "cells"
    schematics.mkdir()
    (schematics / "INV_X1.spice").write_text((ROOT / "cells/INV_X1.spice").read_text())
    (schematics / "TAP.spice").write_text(".subckt TAP VDD VSS\nR1 VDD VSS 1k\n.ends TAP\n")
    out = tmp_path / "lib"
    result = run("cells", "build", "--out", str(out), "--schematics", str(schematics))
    assert result.exit_code != 0
    assert "TAP.spice:2: unparsed line" in result.output
    assert not out.exists()


def test_check_unknown_corner(monkeypatch):
    from conftest import ROOT
    monkeypatch.chdir(ROOT)
    result = run("cells", "check", "INV_X1", "--corners", "typ,hot")
    assert result.exit_code != 0
    assert "unknown corner 'hot'" in result.output


def test_check_unknown_cell():
    result = run("cells", "check", "NOCELL_X1")
    assert result.exit_code != 0
    assert "NOCELL_X1" in result.output


def test_check_without_signoff(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    result = run("cells", "check", "INV_X1")
    assert result.exit_code != 0
    assert "signoff" in result.output


# ------------------------------------------------------------------------------
# cells check through a stand-in signoff
# ------------------------------------------------------------------------------

FAKE_SIGNOFF = """#!/bin/sh
printf '%s\\n' "$*" >> "$SIGNOFF_CALLS"
echo "fake signoff: verdict line"
exit ${SIGNOFF_STATUS:-0}
"""


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    """A signoff on PATH that logs its arguments and exits with SIGNOFF_STATUS."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(FAKE_SIGNOFF)
    script.chmod(0o755)
    calls = tmp_path / "calls"
    calls.touch()
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_CALLS", str(calls))
    return calls


def check(*arguments, cwd=ROOT, **environment):
    """bulqa cells check in its own process, since signoff writes to the terminal."""
    return subprocess.run(
        [sys.executable, "-m", "bulqa.cli", "cells", "check", *arguments],
        cwd=cwd, capture_output=True, text=True, env={**os.environ, **environment},
    )


@pytest.mark.parametrize("corners, names", [
    ("typ,slow", ["typ_1p20V_25C", "slow_1p08V_125C"]),
    ("typ,slow,fast", ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]),
    ("slow,fast", ["slow_1p08V_125C", "fast_1p32V_m40C"]),
])
def test_check_config_has_no_spec_rows(fake_signoff, built, tmp_path, corners, names):
    result = check("INV_X1", "--corners", corners, "--out", str(tmp_path / "check"))
    assert result.returncode == 0, result.stderr
    config_path = tmp_path / "check/INV_X1/cells.toml"
    config = tomllib.loads(config_path.read_text())
    limits = {c["name"]: c for c in tomllib.loads((ROOT / "signoff/cells.limits.toml").read_text())["corner"]}
    assert [c["name"] for c in config["corner"]] == names
    for corner in config["corner"]:
        lib = corner.pop("lib")
        assert lib == [str(tmp_path / f"check/INV_X1/lib/bulqa_{corner['name']}.lib")]
        assert corner == {key: value for key, value in limits[corner["name"]].items() if key != "lib"}
    assert config["library"]["cells"] == ["INV_X1", "TAP"]
    assert config["name"] == "cells"
    assert not {"include", "spec", "goal", "bench", "fault"} & set(config)
    assert fake_signoff.read_text().split() == ["run", "cells.toml", "--only", cli.CHECKS, "--out", "run"]
    assert config["library"]["layout"] == str(ROOT / "build/lib/gds/{cell}.gds")


def test_check_liberty_narrowed_to_the_cell(fake_signoff, built, tmp_path):
    result = check("INV_X1", "--corners", "typ", "--out", str(tmp_path / "check"))
    assert result.returncode == 0, result.stderr
    from liberty.parser import parse_liberty
    library = parse_liberty((tmp_path / "check/INV_X1/lib/bulqa_typ_1p20V_25C.lib").read_text())
    assert [group.args[0] for group in library.get_groups("cell")] == ["INV_X1", "TAP"]


@pytest.mark.parametrize("status", [0, 1, 2])
def test_check_passes_signoff_through(fake_signoff, tmp_path, status):
    result = check("INV_X1", "--out", str(tmp_path / "check"), SIGNOFF_STATUS=str(status))
    assert result.returncode == status
    assert result.stdout == "fake signoff: verdict line\n"


def test_check_unbuilt_cell_names_pending_row(fake_signoff, tmp_path):
    result = check("DICEFF_X1", "--out", str(tmp_path / "check"))
    assert result.returncode != 0
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert "DICEFF_X1 is not built yet" in lines[0] and "brief:cell:DICEFF_X1" in lines[0]
    assert fake_signoff.read_text() == ""
    assert not (tmp_path / "check").exists()


def test_check_unbuilt_cell_without_pending_row(fake_signoff, tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("brief:cell:DFF_X1   not drawn yet\n")
    monkeypatch.setattr(cli, "PENDING", pending)
    assert cli.pending_row("brief:cell:GQFF_X1") == f"no row brief:cell:GQFF_X1 in {pending}"
    assert cli.pending_row("brief:cell:DFF_X1") == "pending: brief:cell:DFF_X1 not drawn yet"


def test_check_keeps_the_pending_rows_of_its_cells(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("# rows\n"
                       "cells:liberty:GQFF_X1/*        no Liberty yet\n"
                       "cells:routed:uses/GQFF_X1      not in the block\n"
                       "cells:lvs:TAP/ports            a row of the tap\n"
                       "cells:spec:gqff_area           too large\n"
                       "brief:cell:DICEFF_X1           not drawn yet\n"
                       "cells:drc                      garbled: no item\n")
    monkeypatch.setattr(cli, "PENDING", pending)
    rows = cli.write_check_pending("GQFF_X1", tmp_path).read_text().splitlines()[1:]
    assert [row.split()[0] for row in rows] == ["cells:liberty:GQFF_X1/*", "cells:routed:uses/GQFF_X1",
                                                "cells:lvs:TAP/ports"]
    rows = cli.write_check_pending("INV_X1", tmp_path).read_text().splitlines()[1:]
    assert [row.split()[0] for row in rows] == ["cells:lvs:TAP/ports"]


def test_check_without_pending_file(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "PENDING", tmp_path / "none")
    assert cli.write_check_pending("INV_X1", tmp_path).read_text().splitlines()[1:] == []


# ------------------------------------------------------------------------------
# cells check with the machine's signoff
# ------------------------------------------------------------------------------

def test_check_real_signoff_is_partial(built, tmp_path):
    result = check("INV_X1", "--corners", "typ,slow", "--out", str(tmp_path / "check"))
    assert result.returncode == 0, result.stdout + result.stderr
    verdict = result.stdout.splitlines()[-1]
    assert verdict.startswith("SIGNOFF PARTIAL")
    assert {"spec", "routed"} <= set(verdict.split("not run:")[1].replace(",", " ").split())


def test_check_real_signoff_refusal_passed_through(built, tmp_path):
    # signoff's logic check wants a typical corner; its words reach the user
    result = check("INV_X1", "--corners", "slow,fast", "--out", str(tmp_path / "check"))
    assert "kinds of corner are missing: typical" in result.stdout
    assert result.stdout.splitlines()[-1].startswith("SIGNOFF ")


# ------------------------------------------------------------------------------
# cells char
# ------------------------------------------------------------------------------

def char_arguments(built, tmp_path, *more):
    out = tmp_path / "lib"
    (out / "gds").mkdir(parents=True)
    for path in (built / "gds").glob("*.gds"):
        (out / "gds" / path.name).write_bytes(path.read_bytes())
    return out, ["cells", "char", "--out", str(out), "--netlists", str(ROOT / "build/extracted"),
                 "--work", str(tmp_path / "work"), *more]


def written(out):
    return sorted(p.name for p in out.iterdir())


@pytest.mark.parametrize("script, message", [
    ("exit 3", "exit status 3"),
    ("true", "no record"),
    ("echo '@leak 0 vdd=-1e-11'", "garbled record"),
])
def test_char_stops_on_failed_run(built, tmp_path, monkeypatch, script, message):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    # INV_X1 alone, so that its first job is the first to fail whatever the
    # number of workers.
    out, arguments = char_arguments(built, tmp_path, "--cells", "INV_X1")
    result = run(*arguments)
    assert result.exit_code != 0
    line = result.output.strip()
    assert "\n" not in line and message in line
    assert "INV_X1 at typ_1p20V_25C" in line and "deck.sp" in line
    assert written(out) == ["gds"]


def test_char_unknown_corner(built, tmp_path):
    out, arguments = char_arguments(built, tmp_path, "--corners", "typ,hot")
    result = run(*arguments)
    assert result.exit_code != 0
    assert "unknown corner 'hot'" in result.output
    assert written(out) == ["gds"]


def test_char_with_wrong_kit(built, tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "KIT", "nokit")
    out, arguments = char_arguments(built, tmp_path)
    result = run(*arguments)
    assert result.exit_code != 0
    assert "nokit not found" in result.output
    assert written(out) == ["gds"]


def test_char_missing_netlist(built, tmp_path):
    out, arguments = char_arguments(built, tmp_path)
    arguments[arguments.index("--netlists") + 1] = str(tmp_path / "none")
    result = run(*arguments)
    assert result.exit_code != 0
    assert "INV_X1: no extracted netlist" in result.output
    assert written(out) == ["gds"]


def test_char_without_typical_writes_no_verilog(built, tmp_path):
    # INV_X1 alone, because the benches of every cell took five minutes
    out, arguments = char_arguments(built, tmp_path, "--corners", "fast", "--cells", "INV_X1")
    result = run(*arguments)
    assert result.exit_code == 0, result.output
    assert written(out) == ["gds", "lib"]
    assert written(out / "lib") == ["bulqa_fast_1p32V_m40C.lib"]
