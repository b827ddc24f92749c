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
