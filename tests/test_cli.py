"""The nudge command's named errors: a made-up kit, an unknown corner, a missing kit file."""
from pathlib import Path

from nudge_lib import cli


def test_unknown_kit_is_a_named_error(capsys):
    assert cli.main(["char", "--cell", "DFFHQNx1_ASAP7_75t_R", "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_unknown_corner_is_a_named_error(capsys):
    assert cli.main(["char", "--cell", "DFFHQNx1_ASAP7_75t_R", "--corner", "xx"]) == 2
    assert "xx" in capsys.readouterr().err


def test_missing_kit_file_is_a_named_error(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    from nudge_lib import header
    header.seq_library.cache_clear()
    try:
        assert cli.main(["char", "--cell", "DFFHQNx1_ASAP7_75t_R", "--build", str(tmp_path / "b")]) == 2
        err = capsys.readouterr().err
        assert "asap7sc7p5t_SEQ_RVT_TT" in err
    finally:
        header.seq_library.cache_clear()


def test_study_without_characterisation_is_a_named_error(capsys, tmp_path):
    assert cli.main(["study", "ageing", "--cell", "DFFHQNx1_ASAP7_75t_R", "--build", str(tmp_path)]) == 2
    assert "nudge char" in capsys.readouterr().err


def test_a_report_names_a_seed_inside_the_project_by_its_relative_path_only(tmp_path, monkeypatch):
    from nudge_lib.cli import project_path
    (tmp_path / "libs").mkdir()
    monkeypatch.chdir(tmp_path)
    assert project_path(tmp_path / "libs" / "seed.lib") == "libs/seed.lib"
    assert project_path(Path("libs/seed.lib")) == "libs/seed.lib"
    outside = tmp_path.parent / "elsewhere" / "seed.lib"
    assert project_path(outside) == "seed.lib (a file outside the project)"


def test_a_seed_from_other_operating_conditions_is_refused(capsys, tmp_path):
    root = Path(__file__).resolve().parents[1]
    text = (root / "libs" / "tt" / "fresh" / "nudge_ci_tt.lib").read_text()
    seed = tmp_path / "seed.lib"
    seed.write_text(text.replace("    voltage : 0.7;", "    voltage : 0.77;", 1))
    build = tmp_path / "b"
    assert cli.main(["char", "--cell", "INVx1_ASAP7_75t_R", "--build", str(build), "--seed-library", str(seed)]) == 2
    assert "0.77 V" in capsys.readouterr().err
    assert not (build / "ngspice-runs.txt").exists()
