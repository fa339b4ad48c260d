"""Round trip of CI's fixed sample of kit Liberty files (nudge_lib.liberty.roundtrip): compare()
finds no difference, OpenSTA prints the same messages on the kit file and the written file, and
OpenSTA's sta::write_liberty gives the same text for both. `make roundtrip-all` runs every file.

Also: a truncated .gz is a named error and nothing is written; a written file with one table
value changed fails the round trip, and the difference is named."""

import os
import re
from pathlib import Path

import pytest

from nudge_lib.liberty import roundtrip as rt

# CI's fixed sample: one plain and one gzip standard-cell file, one file with bundled pins,
# one memory macro.
SAMPLE = (
    "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib",
    "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz",
    "asap7sc7p5t_DFFHQNV2X_RVT_TT_nldm_FAKE.lib",
    "fakeram7_64x21.lib",
)


def kit(name: str) -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        pytest.fail("FLOW_HOME is not set: it names the OpenROAD flow folder that holds platforms/asap7")
    path = Path(home) / rt.NLDM / name
    if not path.is_file():
        pytest.fail(f"kit file missing: {path}")
    return path


# A listed miss (signoff/pending, nudge:roundtrip:write_liberty_bundled): OpenSTA's
# sta::write_liberty stops with "Error: 1340 ... bundled ports not supported" on the kit file and
# the written file alike, so the second opinion cannot be had for a file with bundled pins.
BUNDLED = "asap7sc7p5t_DFFHQNV2X_RVT_TT_nldm_FAKE.lib"
LISTED_MISS = pytest.mark.xfail(strict=True, reason="listed on signoff/pending as "
                                "nudge:roundtrip:write_liberty_bundled: OpenSTA cannot write bundled pins")
SECOND_OPINION = [pytest.param(n, marks=LISTED_MISS) if n == BUNDLED else n for n in SAMPLE]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    out = {}
    for name in SAMPLE:
        out[name] = rt.roundtrip(kit(name), tmp_path_factory.mktemp("rt"))
    return out


@pytest.mark.parametrize("name", SAMPLE)
def test_compare_finds_no_difference(results, name):
    r = results[name]
    assert "compare" in r.seconds, r.reason
    assert r.compare_lines == []


@pytest.mark.parametrize("name", SAMPLE)
def test_written_file_has_the_input_compression(results, name):
    r = results[name]
    assert r.written.endswith(name)
    with open(r.written, "rb") as f:
        assert (f.read(2) == b"\x1f\x8b") == name.endswith(".gz")


@pytest.mark.parametrize("name", SAMPLE)
def test_opensta_prints_the_same_messages(results, name):
    r = results[name]
    assert "OpenSTA read" not in r.failed, r.reason
    assert r.sta_written == r.sta_kit


@pytest.mark.parametrize("name", SECOND_OPINION)
def test_opensta_write_liberty_gives_the_same_text(results, name):
    r = results[name]
    assert r.write_liberty_equal, r.reason


@pytest.mark.parametrize("name", SECOND_OPINION)
def test_round_trip_passes(results, name):
    r = results[name]
    assert r.passed and r.reason == "" and r.failed == [], r.reason


def test_simple_kit_warnings_are_listed(results):
    """The SIMPLE file draws OpenSTA warnings on the kit file itself; the result lists them."""
    r = results["asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz"]
    assert r.sta_kit and all(ln.startswith("Warning") for ln in r.sta_kit)
    assert all("asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz line " in ln for ln in r.sta_kit)
    assert not any(os.environ["FLOW_HOME"] in ln for ln in r.sta_kit)


def test_truncated_gz_is_a_named_error_and_nothing_is_written(tmp_path, capsys):
    data = kit("asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz").read_bytes()
    bad = tmp_path / "in" / "truncated.lib.gz"
    bad.parent.mkdir()
    bad.write_bytes(data[: len(data) // 2])
    work = tmp_path / "work"
    r = rt.roundtrip(bad, work)
    assert not r.passed and r.failed == ["read"]
    assert str(bad) in r.reason and "truncated gzip file" in r.reason
    assert not work.exists()
    work2 = tmp_path / "work2"
    assert rt.main([str(bad), "--workdir", str(work2)]) == 1
    assert "truncated gzip file" in capsys.readouterr().out
    assert not work2.exists() or not any(work2.rglob("*"))


def test_changed_value_in_the_written_file_fails(tmp_path):
    """Change one cell_rise value in the written file before it is read back: compare() names
    the table and place, and OpenSTA's writer text differs too."""
    def change_one_value(path: Path):
        text = path.read_text()
        m = re.search(r"cell_rise\s*\([^)]*\)\s*\{[^}]*?values\s*\(\s*\\\s*\"([-+0-9.eE]+)", text)
        assert m, "no cell_rise values in the written file"
        old = m.group(1)
        path.write_text(text[:m.start(1)] + repr(float(old) + 1.0) + text[m.end(1):])

    r = rt.roundtrip(kit("fakeram7_64x21.lib"), tmp_path, after_write=change_one_value)
    assert not r.passed
    assert len(r.compare_lines) == 1
    assert re.search(r"cell\(fakeram7_64x21\)/.*/cell_rise: values differ at \[0,0\]: "
                     r"0\.218 != 1\.218", r.compare_lines[0]), r.compare_lines
    assert "compare" in r.failed and "write_liberty" in r.failed
    assert not r.write_liberty_equal
    assert "sta::write_liberty texts differ" in r.reason


def test_bundled_file_fails_only_for_the_writer(results):
    """The listed miss is OpenSTA's writer alone: compare() and the read messages hold."""
    r = results[BUNDLED]
    assert r.compare_lines == [] and r.sta_written == r.sta_kit
    assert not r.write_liberty_equal and "bundled ports not supported" in r.reason
