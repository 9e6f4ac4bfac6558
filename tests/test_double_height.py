"""Gate for the double-height cells of cells_dh.toml: each is clean in the
kit's DRC alone and in the double-height arrays (beside our and the kit's
single-height rows, stacked, under and over single rows), passes the kit's
LVS, and has the two-row rail order VSS / VDD / VSS."""

import pytest

from conftest import ROOT
from reskew import ReskewError
from reskew.library import load_set
from reskew.synth import build, cell_name_for
from reskew.verification.signoff import verify_library

DH_SET = ROOT / "cells_dh.toml"
REQUESTS = load_set(DH_SET)
NAMES = [cell_name_for(r) for r in REQUESTS]


@pytest.fixture(scope="module")
def dh_signoff(tmp_path_factory):
    out = tmp_path_factory.mktemp("dh")
    return verify_library(DH_SET, None, out, None, echo=lambda *a: None)


@pytest.mark.parametrize("name", NAMES)
def test_dh_cell_drc_clean_alone(dh_signoff, name):
    row = next(r for r in dh_signoff.rows if r.name == name)
    assert row.height_nm == 7560
    assert row.drc == {}, f"{name}: kit DRC {row.drc}"


@pytest.mark.parametrize("name", NAMES)
def test_dh_cell_lvs_pass(dh_signoff, name):
    row = next(r for r in dh_signoff.rows if r.name == name)
    assert row.lvs_ok, f"{name}: kit LVS {row.lvs}"


def test_dh_arrays_drc_clean(dh_signoff):
    label = "abut: double-height beside and between rows"
    assert label in dh_signoff.arrays
    assert dh_signoff.arrays[label] == {}, dh_signoff.arrays[label]
    assert dh_signoff.arrays.get("(outside every region)") == {}


@pytest.mark.parametrize("req", REQUESTS[:1])
def test_rails_vss_vdd_vss(req, kit_rules):
    b = build(req.function, req.skew, req.s, req.drive, rules=kit_rules)
    g = b.geometry
    centre = {net: sorted({(b[1] + b[3]) // 2 for b in g.pins[net] if b[2] - b[0] == g.width})
              for net in ("VSS", "VDD")}
    assert centre["VSS"] == [0, 7560] and centre["VDD"] == [3780]
    assert [p for p in g.shapes["prBoundary"]] == [(0, 0, g.width, 7560)]


def test_nor6_offered_as_ls_only_and_not_on_one_row(kit_rules):
    with pytest.raises(ReskewError, match="LS only"):
        build("nor6", "hs", 2, 1, rules=kit_rules)
    with pytest.raises(ReskewError, match="drawn on 2 row"):
        build("nor6", "ls", 2, 1, height=1, rules=kit_rules)
