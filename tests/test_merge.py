import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tran  # noqa: E402

SLICES = re.compile(r"^(x[bs]\d+) .* (\S+) vbn vcmfb_bp vcmfb_lp biquad_slice m=(\d+)$", re.M)


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def groups(path):
    return [(name, enable, int(count)) for name, enable, count in SLICES.findall(path.read_text())]


@pytest.mark.parametrize("codes, expected", [
    ([15], [("xb0", "vdd", 4), ("xs0", "therm0", 15), ("xs15", "therm15", 16)]),
    ([31], [("xb0", "vdd", 4), ("xs0", "therm0", 31)]),
    ([0], [("xb0", "vdd", 4), ("xs0", "therm0", 31)]),
    ([0, 1], [("xb0", "vdd", 4), ("xs0", "therm0", 1), ("xs1", "therm1", 30)]),
])
def test_slices_merged_by_their_enables(folder, codes, expected):
    assert groups(tran.merged_biquad(codes)) == expected


def test_inner_instances_take_the_multiplier(folder):
    text = tran.merged_biquad([15]).read_text()
    inner = text[text.index(".subckt biquad_slice"):text.index(".ends biquad_slice")]
    calls = [line for line in inner.splitlines() if line.startswith("x")]
    assert len(calls) == 5 and all(line.endswith(" m=1") for line in calls)


def test_everything_else_kept(folder):
    merged = tran.merged_biquad([15]).read_text().splitlines()
    source = (ROOT / "spice/biquad.spice").read_text().splitlines()
    kept = [line for line in source if not re.match(r"^x[bs]\d+ ", line) and not line.startswith("xgm")
            and not line.startswith("xload")]
    assert [line for line in merged if line in kept] == kept


def test_slice_on_a_wrong_enable_refused(folder, tmp_path):
    wrong = tmp_path / "biquad_wrong.spice"
    wrong.write_text((ROOT / "spice/biquad.spice").read_text().replace(
        "xs7 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm7 ", "xs7 vdd vss vi_p vi_n bp_p bp_n lp_p lp_n therm8 "))
    with pytest.raises(tran.BenchError, match="therm8"):
        tran.merged_biquad([15], wrong)


def test_missing_slice_refused(folder, tmp_path):
    short = tmp_path / "biquad_short.spice"
    short.write_text("\n".join(line for line in (ROOT / "spice/biquad.spice").read_text().splitlines()
                               if not line.startswith("xs30 ")))
    with pytest.raises(tran.BenchError, match="35 slices"):
        tran.merged_biquad([15], short)


def test_resistors_copied_for_each_count(folder, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt gm_cell vss inp inn en vbn outp outn",
        "XM1 outn inp sa vss sky130_fd_pr__nfet_01v8_lvt l=1 w=2.4 m=1",
        "XR1 mid sa vss sky130_fd_pr__res_high_po_0p35 l=8.5 mult=1 m=1",
        "XR2 sb mid vss sky130_fd_pr__res_high_po_0p35 l=8.5 mult=1 m=1",
        ".ends", ""]))
    text = tran.merged_biquad([15], netlist=netlist).read_text()
    assert re.search(r"^xs0 .* therm0 vbn vcmfb_bp vcmfb_lp biquad_slice_15 m=15$", text, re.M)
    cell = text[text.index(".subckt gm_cell_15 "):]
    cell = cell[:cell.index(".ends")]
    assert len(re.findall(r"^XR1_\d+ mid sa ", cell, re.M)) == 15
    assert len(re.findall(r"^XR2_\d+ sb mid ", cell, re.M)) == 15
    assert len(re.findall(r"^XM1 ", cell, re.M)) == 1
    inner = text[text.index(".subckt biquad_slice_15 "):text.index(".ends biquad_slice_15")]
    assert all(line.endswith("gm_cell_15 m=1") for line in inner.splitlines() if line.startswith("xgm"))
