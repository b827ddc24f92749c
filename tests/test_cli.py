import pytest

from figard import cli, signoff_config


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
