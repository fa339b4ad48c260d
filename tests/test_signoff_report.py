"""reports/signoff-CORNER.md: medians and worst errors against hand values, and bad inputs."""
import json

import pytest

from nudge_lib import signoff_report as sr


def run_folder(tmp_path, items, rows=None, name="seq"):
    folder = tmp_path / name
    (folder / "models").mkdir(parents=True)
    checks = {"arcs": {"status": "pass", "items": items},
              "reference": {"status": "pass" if rows is not None else "n/a", "items": []}}
    (folder / "report.json").write_text(json.dumps({"name": name, "verdict": "PASS", "checks": checks,
                                                    "figures": {"kit_median_error_tt_plain_pct": 4.0}}))
    if rows is not None:
        lines = ["cell,arc,timing_type,table,index,own_ps,kit_ps"] + [",".join(map(str, r)) for r in rows]
        (folder / "models" / "reference.tt.csv").write_text("\n".join(lines) + "\n")
    return folder


def item(cell, table, sims, status="pass"):
    return {"name": f"{cell}/tt/delay/A-Y/fall", "status": status, "table_ps": table, "ngspice_ps": sims}


def test_kit_median_per_class_by_hand(tmp_path):
    # delay_fall errors 10%, 20%, 40% -> 20; hold errors 50%, 25% -> 37.5; a kit value of 0 is left out
    rows = [("X", "A-Y", "combinational", "cell_fall", "0 0", 11, 10),
            ("X", "A-Y", "combinational", "cell_fall", "0 1", 24, 20),
            ("X", "A-Y", "combinational", "cell_fall", "0 2", 28, 20),
            ("X", "D-CLK", "hold_rising", "rise_constraint", "0 0", -3, -2),
            ("X", "D-CLK", "hold_rising", "fall_constraint", "0 0", 5, 4),
            ("X", "D-CLK", "hold_rising", "fall_constraint", "0 1", 5, 0)]
    run = sr.load_run(run_folder(tmp_path, [], rows), "tt")
    assert sr.kit_medians(run["reference"]) == {"delay_fall": (20.0, 3), "hold": (37.5, 2)}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_arc_per_cell_in_both_orders(tmp_path, order):
    a, b = item("X", 102.0, [100.0, 101.0]), item("X", 48.0, [50.0])     # +2% against -4%
    items = [a, b] if order == 0 else [b, a]
    worst = sr.worst_arcs(sr.load_run(run_folder(tmp_path, items), "tt")["report"])
    assert worst["X"]["table_ps"] == 48.0 and worst["X"]["pct"] == pytest.approx(-4.0)


def test_missing_or_garbled_runs_are_errors(tmp_path):
    with pytest.raises(sr.ReportError, match="no report.json"):
        sr.load_run(tmp_path / "none", "tt")
    bad = run_folder(tmp_path, [], name="bad")
    (bad / "report.json").write_text("{not json")
    with pytest.raises(sr.ReportError, match="not JSON"):
        sr.load_run(bad, "tt")
    gone = run_folder(tmp_path, [], rows=[], name="gone")
    (gone / "models" / "reference.tt.csv").unlink()
    with pytest.raises(sr.ReportError, match="no comparison"):
        sr.load_run(gone, "tt")
    assert sr.main(["--out", str(tmp_path / "r.md"), str(tmp_path / "none")]) == 2
    assert not (tmp_path / "r.md").exists()


def test_map_output_must_end_with_every_library_timed(tmp_path):
    good = tmp_path / "map.txt"
    good.write_text("a.lib: reg4_en mapped\nb.lib: reg4_en mapped\nnudge map: 2 of 2 runs mapped and timed\n")
    assert len(sr.load_map(good)) == 3
    short = tmp_path / "short.txt"
    short.write_text("a.lib: reg4_en mapped\nnudge map: 1 of 2 runs mapped and timed\n")
    with pytest.raises(sr.ReportError, match="not every library"):
        sr.load_map(short)
    cut = tmp_path / "cut.txt"
    cut.write_text("a.lib: reg4_en mapped\n")
    with pytest.raises(sr.ReportError, match="no count line"):
        sr.load_map(cut)
    with pytest.raises(sr.ReportError, match="no nudge map output"):
        sr.load_map(tmp_path / "none.txt")
