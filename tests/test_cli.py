# ------------------------------------------------------------------------------
# test_cli.py : the bulqa command's refusals
# ------------------------------------------------------------------------------

import pytest
from click.testing import CliRunner

from bulqa import cli, kit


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
    out = tmp_path / "lib"
    monkeypatch.chdir(tmp_path)
    result = run("cells", "build", "--out", str(out))
    assert result.exit_code == 0, result.output
    assert sorted(p.name for p in tmp_path.iterdir()) == ["lib"]
    assert (out / "gds" / "INV_X1.gds").is_file()
    assert (out / "lef" / "site.lef").is_file()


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


@pytest.mark.parametrize("kept", [["typ_1p20V_25C", "slow_1p08V_125C"],
                                  ["typ_1p20V_25C", "slow_1p08V_125C", "fs_1p32V_m40C"]])
def test_check_config_keeps_named_corners(tmp_path, monkeypatch, kept):
    import tomllib
    from conftest import ROOT
    monkeypatch.chdir(ROOT)
    path = cli.write_check_config("INV_X1", kept, tmp_path)
    config = tomllib.loads(path.read_text())
    limits = tomllib.loads((tmp_path / "cells.limits.toml").read_text())
    assert [c["name"] for c in limits["corner"]] == kept
    assert config["library"]["cells"] == ["INV_X1", "TAP"]
    assert config["include"] == str(tmp_path / "cells.limits.toml")


def test_check_config_narrows_row_corners(tmp_path, monkeypatch):
    import tomllib
    from conftest import ROOT
    monkeypatch.chdir(ROOT)
    kept = ["typ_1p20V_25C", "slow_1p08V_125C"]
    cli.write_check_config("INV_X1", kept, tmp_path)
    original = tomllib.loads((ROOT / "signoff/cells.limits.toml").read_text())
    narrowed = tomllib.loads((tmp_path / "cells.limits.toml").read_text())
    assert len(narrowed["spec"]) == len(original["spec"])
    for before, after in zip(original["spec"], narrowed["spec"]):
        if "corners" in before:
            assert after["corners"] == [c for c in before["corners"] if c in kept]
            before, after = dict(before), dict(after)
            del before["corners"], after["corners"]
        assert before == after


def test_check_config_row_left_without_corner(tmp_path, monkeypatch):
    from conftest import ROOT
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit):
        cli.write_check_config("INV_X1", ["fast_1p32V_m40C"], tmp_path)


def test_build_refuses_cell_without_generator(tmp_path, monkeypatch):
    from bulqa import catalog
    cell = catalog.get("GQFF_X1")
    monkeypatch.setattr(catalog, "built", lambda: (catalog.get("INV_X1"), cell))
    result = run("cells", "build", "--out", str(tmp_path))
    assert result.exit_code != 0
    assert "no generator yet for GQFF_X1" in result.output
    assert not any(tmp_path.iterdir())
