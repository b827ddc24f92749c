import pytest

from figard import characterise, cli, corners, derate, fit, mapping, signoff_config, verify

LOGIC = ("INVx1", "NAND2xp33")
SAMPLE = ("INVx1", "NAND2xp33", "DFFHQNx1")
PER_CORNER = {"tt_0p70v_fresh": SAMPLE, "tt_0p70v_nbti44": LOGIC, "tt_0p70v_pbti44": LOGIC,
              "tt_0p70v_both44": SAMPLE, "tt_0p50v_both44": SAMPLE}


def test_signoff_config_check_passes_on_a_current_file(tmp_path, capsys):
    path = tmp_path / "figard.toml"
    path.write_text(signoff_config.render())
    assert cli.main(["signoff-config", "--check", "--output", str(path)]) == 0


def test_signoff_config_check_fails_on_a_stale_file(tmp_path, capsys):
    path = tmp_path / "figard.toml"
    path.write_text(signoff_config.render().replace("dvthn = 0.044", "dvthn = 0.0"))
    assert cli.main(["signoff-config", "--check", "--output", str(path)]) == 1
    assert "differs" in capsys.readouterr().err


def test_signoff_config_check_fails_on_a_missing_file(tmp_path):
    assert cli.main(["signoff-config", "--check", "--output", str(tmp_path / "absent.toml")]) == 1


def test_bad_corner_name_is_a_clear_error(tmp_path, capsys):
    assert cli.main(["characterise", "--corners", "nokit_0p70v_fresh", "--build", str(tmp_path)]) == 2
    assert "nokit_0p70v_fresh" in capsys.readouterr().err


def test_unknown_cell_is_a_clear_error(tmp_path, capsys):
    assert cli.main(["netlist", "NOCELLx1", "--build", str(tmp_path)]) == 2
    assert "NOCELLx1" in capsys.readouterr().err


def test_netlist_with_a_wrong_kit_root_leaves_no_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert cli.main(["netlist", "INVx1", "--build", str(tmp_path / "build")]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


# CORNER LISTS
def test_all_corners_are_the_thirty_of_the_release():
    names = [corner.name for corner in cli._corner_list(["all"])]
    assert len(names) == len(set(names)) == 30
    assert names[0] == "tt_0p70v_fresh" and "tt_0p50v_both44" in names


@pytest.mark.parametrize("names", [["all", "tt_0p70v_fresh"], ["tt_0p70v_fresh", "all"]])
def test_all_takes_no_other_corner(names):
    with pytest.raises(ValueError, match="takes no other corner"):
        cli._corner_list(names)


# DEFAULT CELLS OF EACH COMMAND
def _record_characterise(monkeypatch, lost=None):
    asked = []

    def stand_in(short_names, corner_list, build, jobs_count=None):
        names = [corner.name for corner in corner_list]
        asked.append((tuple(short_names), names))
        return None, [f"{name}/{cell}.lib" for name in names for cell in short_names], (lost or {}).get(names[0], {})

    monkeypatch.setattr(characterise, "characterise", stand_in)
    return asked


def test_characterise_defaults_to_the_sample_cells_ci_builds_at_each_corner(tmp_path, monkeypatch, capsys):
    asked = _record_characterise(monkeypatch)
    assert cli.main(["characterise", "--build", str(tmp_path)]) == 0
    assert asked == [(SAMPLE, ["tt_0p70v_fresh", "tt_0p70v_both44", "tt_0p50v_both44"]),
                     (LOGIC, ["tt_0p70v_nbti44", "tt_0p70v_pbti44"])]
    written = capsys.readouterr().out.splitlines()
    assert len(written) == 3 * 3 + 2 * 2
    assert not [line for line in written if "DFFHQNx1" in line and ("nbti44" in line or "pbti44" in line)]


def test_characterise_with_cells_is_a_product(tmp_path, monkeypatch):
    asked = _record_characterise(monkeypatch)
    assert cli.main(["characterise", "--cells", "DFFHQNx1", "--corners", "tt_0p70v_nbti44", "tt_0p70v_fresh",
                     "--build", str(tmp_path)]) == 0
    assert asked == [(("DFFHQNx1",), ["tt_0p70v_nbti44", "tt_0p70v_fresh"])]


def test_characterise_fails_when_a_later_group_fails(tmp_path, monkeypatch, capsys):
    lost = {"tt_0p70v_nbti44": {("tt_0p70v_pbti44", "NAND2xp33"): "SearchError: no bracket"}}
    _record_characterise(monkeypatch, lost)
    assert cli.main(["characterise", "--build", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert "FAILED NAND2xp33 at tt_0p70v_pbti44: SearchError: no bracket" in err
    assert "release:liberty:NAND2xp33_ASAP7_75t_R/tt_0p70v_pbti44/present" in err


def test_verify_defaults_to_the_sample_cells_ci_builds_at_each_corner(tmp_path, monkeypatch):
    asked = []

    def record(name):
        def stand_in(short_names, corner_list, *arguments):
            asked.append((name, short_names, [corner.name for corner in corner_list]))
            return [] if name == "verify" else ([], [])
        return stand_in

    for name in ("verify", "derived_rows", "timed_path_rows"):
        monkeypatch.setattr(verify, name, record(name))
    cli.main(["verify", "--build", str(tmp_path)])
    assert asked == [(name, PER_CORNER, list(PER_CORNER)) for name in ("verify", "derived_rows", "timed_path_rows")]

    asked.clear()
    cli.main(["verify", "--cells", "DFFHQNx1", "--corners", "tt_0p70v_pbti44", "--build", str(tmp_path)])
    assert asked[0] == ("verify", {"tt_0p70v_pbti44": ("DFFHQNx1",)}, ["tt_0p70v_pbti44"])


def _record_derate(monkeypatch):
    asked = {"derates": [], "fits": [], "timed": [], "written": []}
    monkeypatch.setattr(derate, "corner_derates",
                        lambda names, corner, build: asked["derates"].append((corner.name, tuple(names))) or [])
    monkeypatch.setattr(derate, "write_tables", lambda derates, folder: [])
    monkeypatch.setattr(fit, "fit_rows", lambda names, corner_list, build: asked["fits"].append(tuple(names)) or [])
    monkeypatch.setattr(derate, "script_rows",
                        lambda names, corner_list, *arguments: asked["timed"].append(
                            (tuple(names), [corner.name for corner in corner_list])) or [])
    monkeypatch.setattr(derate, "write_script",
                        lambda folder, corner_name, derates, origin: asked["written"].append(corner_name))
    monkeypatch.setattr(derate, "report", lambda *arguments: "report\n")
    return asked


def test_derate_defaults_to_the_sample_cells_ci_builds_at_each_corner(tmp_path, monkeypatch, capsys):
    asked = _record_derate(monkeypatch)
    assert cli.main(["derate", "--build", str(tmp_path)]) == 0
    assert asked["derates"] == [(name, PER_CORNER[name]) for name in ("tt_0p70v_nbti44", "tt_0p70v_pbti44",
                                                                      "tt_0p70v_both44")]
    assert asked["fits"] == [SAMPLE]
    assert asked["timed"] == [(SAMPLE, ["tt_0p70v_both44"])]
    assert asked["written"] == ["tt_0p70v_nbti44", "tt_0p70v_pbti44"]
    err = capsys.readouterr().err
    assert "derate script not timed at tt_0p70v_nbti44: DFFHQNx1 not built there" in err
    assert "derate script not timed at tt_0p70v_pbti44: DFFHQNx1 not built there" in err
    assert "not derated: tt_0p50v_both44" in err


def test_derate_with_cells_is_a_product(tmp_path, monkeypatch):
    asked = _record_derate(monkeypatch)
    assert cli.main(["derate", "--cells", *SAMPLE, "--corners", "tt_0p70v_fresh", "tt_0p70v_nbti44",
                     "--build", str(tmp_path)]) == 0
    assert asked["derates"] == [("tt_0p70v_nbti44", SAMPLE)]
    assert asked["timed"] == [(SAMPLE, ["tt_0p70v_nbti44"])] and asked["written"] == []


def test_map_defaults_to_the_cells_ci_builds_at_each_corner(monkeypatch):
    checked = {}

    def record(corner_name, short_names, build_folder):
        checked[corner_name] = tuple(short_names)
        return mapping.Result(corner_name, {"INVx1_ASAP7_75t_R": 1})

    monkeypatch.setattr(mapping, "check_corner", record)
    assert cli.main(["map"]) == 0
    assert checked["tt_0p70v_fresh"] == (*SAMPLE, *corners.SMALL_SAMPLE_CELLS)
    assert {name: checked[name] for name in list(PER_CORNER)[1:]} == dict(list(PER_CORNER.items())[1:])
    assert checked["tt_0p70v_both10"] == LOGIC

    checked.clear()
    assert cli.main(["map", "--corners", "tt_0p70v_nbti44", "tt_0p60v_nbti44"]) == 0
    assert checked == {"tt_0p70v_nbti44": LOGIC, "tt_0p60v_nbti44": SAMPLE}
