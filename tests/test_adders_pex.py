"""The extracted 16-bit adders (`make adders-pex`, reskew.flows.adders_pex): the committed report is
the one its summary writes, every figure agrees with its independent check, the unmet list holds each
missed target; and the pieces of the bench (waves, the deck's stimulus, crossings, integrals, the
worst and mean of the figures) on inputs written here.  No extraction and no ngspice run here: the
extraction takes tens of minutes (`make adders-pex`)."""

import copy
import json
import math

import numpy as np
import pytest

import unmet as U
from reskew import ReskewError
from reskew.flows import adder_spice as S
from reskew.flows import adders_pex as P

REPORT_MD = U.ROOT / "reports" / "adders.md"


@pytest.fixture(scope="module")
def committed():
    if not U.PEX_REPORT.is_file():
        pytest.fail(f"{U.PEX_REPORT} is missing: `make adders-pex` writes it")
    return json.loads(U.PEX_REPORT.read_text())


# ---- the committed report ----------------------------------------------------------------------------

SECTIONS = ("run", "conditions", "netlists", "figures", "check", "check_cases", "check_problems", "ratios", "cases",
            "leakage",
            "noise", "noise_check", "noise_problems")


def consistency(sm: dict, md_text: str) -> list[str]:
    """What is wrong with a committed summary and report: a missing section, a run line that names no
    command and commit, an unchecked or disagreeing figure (the comparison redone here), ratios other
    than the figures give, or a report part other than the one the summary writes."""
    from reskew.flows import noise as N
    from reskew.verification.adder_recheck import compare, compare_cases
    from reskew.verification.noise_recheck import compare_noise

    missing = [s for s in SECTIONS if s not in sm]
    if missing:
        return [f"sections missing: {missing}"]
    problems = []
    if "make adders-pex" not in sm["run"] or not __import__("re").search(r"at commit [0-9a-f]{7}", sm["run"]):
        problems.append(f"the run line names no command and commit: {sm['run']!r}")
    if sm["check"] is None or sm["noise_check"] is None:
        problems.append("a figure without its independent check")
    else:
        problems += compare(sm["figures"], sm["check"])
        problems += compare_cases(sm["cases"], sm["check_cases"] or [])
        problems += compare_noise(sm["noise"], sm["noise_check"])
        if sm["check_problems"] or sm["noise_problems"]:
            problems.append("the run recorded disagreements")
    again = P.ratios(sm["figures"], sm["conditions"]["clock_ns"])
    if any(not math.isclose(again[k], sm["ratios"].get(k, math.nan), rel_tol=1e-9) for k in again):
        problems.append(f"ratios {sm['ratios']} are not the figures' {again}")
    if P.AFTER_EXTRACTION not in md_text:
        problems.append("reports/adders.md has no extraction part")
    elif P.AFTER_EXTRACTION + md_text.split(P.AFTER_EXTRACTION, 1)[1] != P.report_part(sm):
        problems.append("reports/adders.md's extraction part is not the one its summary writes")
    if N is None:
        problems.append("no noise module")
    return problems


def test_the_committed_report_is_consistent(committed):
    problems = consistency(committed, REPORT_MD.read_text())
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("section", SECTIONS)
def test_a_report_without_a_section_is_refused(committed, section):
    sm = copy.deepcopy(committed)
    del sm[section]
    assert consistency(sm, REPORT_MD.read_text())


def test_a_report_with_a_changed_figure_is_refused(committed):
    sm = copy.deepcopy(committed)
    sm["figures"]["ms.random.op_fj"] *= 2
    assert consistency(sm, REPORT_MD.read_text())


def test_a_report_with_a_changed_case_is_refused(committed):
    sm = copy.deepcopy(committed)
    sm["cases"][0]["ms.evaluate"]["delay_ns"] *= 1.05
    assert any("case" in p for p in consistency(sm, REPORT_MD.read_text()))


def test_a_report_with_swapped_worst_and_least_is_refused(committed):
    """The worst evaluate delay replaced by the least over the cases (min reported for max) is caught."""
    sm = copy.deepcopy(committed)
    least = min(c["ms.evaluate"]["delay_ns"] for c in sm["cases"] if c["ms.evaluate"]["delay_ns"] is not None)
    sm["figures"]["ms.evaluate.worst_ns"] = least
    assert consistency(sm, REPORT_MD.read_text())


def test_a_report_whose_markdown_was_edited_is_refused(committed):
    text = REPORT_MD.read_text()
    key = f"{committed['figures']['ms.evaluate.worst_ns']:.3f}"
    assert key in text
    assert consistency(committed, text.replace(key, "0.001", 1))


def test_an_unchecked_report_is_refused(committed):
    sm = copy.deepcopy(committed)
    sm["check"] = None
    assert any("without its independent check" in p for p in consistency(sm, REPORT_MD.read_text()))


def test_a_run_line_without_a_commit_is_refused(committed):
    sm = copy.deepcopy(committed)
    sm["run"] = "run: `make adders-pex`"
    assert any("run line" in p for p in consistency(sm, REPORT_MD.read_text()))


# ---- the unmet list ----------------------------------------------------------------------------------

def test_the_extracted_adders_targets_are_listed(committed):
    problems = U.compare(U.unmet_rows(), U.missed_adders_pex(committed), U.ADDERS_PEX)
    assert not problems, "\n".join(problems)


def _summary(ev=(1.0, 2.0), en=(100.0, 200.0), lk=(1.0, 10.0), reset=1.0, precharge=2.0):
    return {"figures": {"ms.evaluate.worst_ns": ev[0], "kit.vector.worst_ns": ev[1], "ms.random.op_fj": en[0],
                        "kit.row.op_fj": en[1], "ms.standby.mean_nw": lk[0], "kit.standby.mean_nw": lk[1],
                        "ms.reset.worst_ns": reset},
            "conditions": {"precharge_ns": precharge}}


@pytest.mark.parametrize("ours, missed", [(0.7001, True), (0.70, False), (0.6999, False)])
def test_an_evaluate_delay_just_past_its_ratio_is_missed(ours, missed):
    found = U.missed_adders_pex(_summary(ev=(ours, 1.0)))
    assert (f"{U.ADDERS_PEX}evaluate delay over the kit adder's worst case" in found) is missed
    assert len(found) == int(missed)


@pytest.mark.parametrize("ours, missed", [(60.01, True), (60.0, False), (59.99, False)])
def test_an_energy_just_past_its_ratio_is_missed(ours, missed):
    found = U.missed_adders_pex(_summary(en=(ours, 100.0)))
    assert (f"{U.ADDERS_PEX}energy per operation over the kit adder's random-pair figure" in found) is missed
    assert len(found) == int(missed)


@pytest.mark.parametrize("ours, missed", [(4.001, True), (4.0, False), (3.999, False)])
def test_a_leakage_just_past_its_ratio_is_missed(ours, missed):
    found = U.missed_adders_pex(_summary(lk=(ours, 10.0)))
    assert (f"{U.ADDERS_PEX}evaluate-true standby leakage over the kit adder's" in found) is missed
    assert len(found) == int(missed)


@pytest.mark.parametrize("reset, missed", [(2.001, True), (2.0, False), (1.999, False)])
def test_a_reset_wave_just_past_the_half_cycle_is_missed(reset, missed):
    found = U.missed_adders_pex(_summary(reset=reset))
    assert (f"{U.ADDERS_PEX}reset wave over the precharge half-cycle" in found) is missed
    assert len(found) == int(missed)


def test_the_ratios_are_ours_over_the_kits():
    assert not U.missed_adders_pex(_summary(ev=(0.5, 1.0))) and U.missed_adders_pex(_summary(ev=(1.0, 0.5)))
    assert not U.missed_adders_pex(_summary(en=(50.0, 100.0))) and U.missed_adders_pex(_summary(en=(100.0, 50.0)))
    assert not U.missed_adders_pex(_summary(lk=(1.0, 10.0))) and U.missed_adders_pex(_summary(lk=(10.0, 1.0)))


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), None])
def test_a_summary_without_figures_is_refused(bad):
    sm = _summary()
    sm["figures"]["kit.row.op_fj"] = bad
    with pytest.raises((ValueError, TypeError)):
        U.missed_adders_pex(sm)


# ---- the aggregate figures ---------------------------------------------------------------------------

def _row(name, kind, op, delay=None, energy=0.0, charge=0.0, leak=None, wrong=()):
    r = {"name": name, "kind": kind, "op": op, "delay_ns": delay, "output": "s_1", "edge_ns": 0.05,
         "energy_fj": energy, "input_charge_fc": charge, "wrong": list(wrong)}
    if leak is not None:
        r["leak_nw"] = leak
    return r


def _results(ms_eval=(1.0, 2.0), kit_vec=(3.0, 1.5), ms_energy=((10.0, 20.0), (30.0, 50.0)),
             ms_leak=(5.0, 7.0), kit_leak=(20.0, 40.0)):
    names = [n for n, _, _ in S.worst_vectors()]
    ms_delay, kit_delay = [], []
    for k, n in enumerate(names):
        ms_delay += [_row(n, "evaluate", k, ms_eval[k % 2], 100.0), _row(n, "reset", k, 0.5, 200.0)]
        kit_delay += [_row(n, "vector", k, kit_vec[k % 2], 300.0), _row(n, "return", k, 0.4, 100.0)]
    ms_e = []
    for op, (e, r) in enumerate(ms_energy):
        ms_e += [_row("p", "evaluate", op, 1.0, e, 1.0), _row("p", "reset", op, 1.0, r, 0.0)]
    kit_row = [_row("p", "row", 0, 1.0, 40.0, 2.0), _row("p", "row", 1, 1.0, 60.0, 4.0)]
    kit_ret = [_row("p", "vector", 0, 1.0, 40.0), _row("p", "return", 0, 1.0, 10.0),
               _row("p", "vector", 1, 1.0, 60.0), _row("p", "return", 1, 1.0, 30.0)]
    ms_l = [_row("s0", "evaluate", 0, leak=ms_leak[0]), _row("s0", "reset", 0),
            _row("s1", "evaluate", 1, leak=ms_leak[1]), _row("s1", "reset", 1, leak=3.0)]
    kit_l = [_row("s0", "row", 0, leak=kit_leak[0]), _row("s1", "row", 1, leak=kit_leak[1])]
    return {"ms-delay-0": ms_delay, "kit-delay-0": kit_delay, "ms-energy-0": ms_e, "kit-energyrow-0": kit_row,
            "kit-energyreturn-0": kit_ret, "ms-leakage-0": ms_l, "kit-leakage-0": kit_l}


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_the_worst_delay_is_the_greatest_in_either_order(order):
    f = P.figures(_results(ms_eval=order, kit_vec=order))
    assert f["ms.evaluate.worst_ns"] == 2.0 and f["kit.vector.worst_ns"] == 2.0


def test_energy_per_operation_sums_the_windows_of_one_operation():
    f = P.figures(_results())
    assert f["ms.random.evaluate_fj"] == pytest.approx(20.0) and f["ms.random.reset_fj"] == pytest.approx(35.0)
    assert f["ms.random.op_fj"] == pytest.approx(55.0)
    assert f["kit.row.op_fj"] == pytest.approx(50.0) and f["kit.return.op_fj"] == pytest.approx(70.0)
    assert f["ms.random.input_fc"] == pytest.approx(1.0) and f["kit.row.input_fc"] == pytest.approx(3.0)


@pytest.mark.parametrize("order", [(5.0, 7.0), (7.0, 5.0)])
def test_standby_leakage_mean_and_greatest_in_either_order(order):
    f = P.figures(_results(ms_leak=order))
    assert f["ms.standby.mean_nw"] == pytest.approx(6.0) and f["ms.standby.max_nw"] == 7.0
    assert f["ms.reset_state.mean_nw"] == 3.0 and f["kit.standby.mean_nw"] == pytest.approx(30.0)


def test_a_wrong_sum_anywhere_stops_the_figures():
    res = _results()
    res["kit-energyrow-0"][1]["wrong"] = ["s_3=0.60 V"]
    with pytest.raises(ReskewError, match="wrong or unsettled"):
        P.figures(res)


def test_figures_without_delay_waves_are_refused():
    res = _results()
    res["ms-delay-0"] = [r for r in res["ms-delay-0"] if r["kind"] != "reset"]
    with pytest.raises(ReskewError, match="no reset wave"):
        P.figures(res)


# ---- the bench's pieces ------------------------------------------------------------------------------

def test_the_vectors():
    cases = S.carry_cases()
    assert len(cases) == 32 and cases[0][1:] == (0xFFFF, 1) and cases[1][1:] == (1, 0xFFFF)
    assert [v[1:] for v in S.worst_vectors()] == [(0xFFFF, 0xFFFF), (0xFFFF, 0), (0, 0xFFFF)]
    assert S.random_pairs() == S.random_pairs() and len(S.random_pairs()) == S.RANDOM_PAIRS
    assert S.random_pairs(seed=1) != S.random_pairs()


def test_waves_and_their_expected_sums():
    w = S.ms_waves([("x", 0xFFFF, 1)], 2.0)
    assert [x.kind for x in w] == ["evaluate", "reset"] and [x.clk for x in w] == [1, 0]
    assert w[0].expected()["cout"] == 1 and all(v == 0 for k, v in w[0].expected().items() if k != "cout")
    assert all(v == 0 for v in w[1].expected().values())
    k = S.kit_waves([("x", 3, 5)], 4.0, "return")
    assert [x.kind for x in k] == ["vector", "return"] and k[0].expected()["s_3"] == 1
    with pytest.raises(ReskewError):
        S.kit_waves([("x", 3, 5)], 4.0, "sideways")


def _bench(waves, before=None):
    ports = [f"a_{i}" for i in range(16)] + [f"b_{i}" for i in range(16)] + ["clk", "cout"] + \
        [f"s_{i}" for i in range(16)] + ["VDD", "VSS"]
    from pathlib import Path
    return S.Bench("adder16_ms", Path("/nonexistent.sp"), ports, waves, 1.2, before=before)


def test_the_deck_ramps_only_the_inputs_that_change(tmp_path):
    b = _bench(S.ms_waves([("x", 0b101, 0b1)], 2.0))
    deck = b.deck(tmp_path / "r.raw")
    line = {l.split()[0]: l for l in deck.splitlines() if l.startswith("Vin_")}
    t0, t1 = S.T_START_NS, S.T_START_NS + S.EDGE_NS
    assert f"{t0:.4f}n 0 {t1:.4f}n 1.2 {t0 + 2:.4f}n 1.2 {t1 + 2:.4f}n 0" in line["Vin_a_0"]
    assert line["Vin_a_1"].endswith("PWL(0.0000n 0)")
    assert f"{t1:.4f}n 1.2" in line["Vin_clk"] and f"{t1:.4f}n 1.2" in line["Vin_b_0"]
    assert b.starts == [t0, t0 + 2]
    assert deck.count("Cload_") == 17 and "Cload_cout cout 0 5f" in deck


def test_the_deck_starts_from_the_state_before():
    before = S.kit_waves([("p", 1, 0)], 4.0, "row")[0]
    b = _bench(S.kit_waves([("q", 0, 0)], 4.0, "row"), before)
    from pathlib import Path
    deck = b.deck(Path("/tmp/x.raw"))
    a0 = next(l for l in deck.splitlines() if l.startswith("Vin_a_0"))
    assert a0.split("PWL(")[1].startswith("0.0000n 1.2")


def test_a_deck_without_outputs_is_refused(tmp_path):
    b = _bench(S.ms_waves([("x", 1, 1)], 2.0))
    b.ports = [p for p in b.ports if not p.startswith("s_") and p != "cout"]
    with pytest.raises(ReskewError):
        b.deck(tmp_path / "r.raw")


def test_crossings_and_integrals():
    t = np.linspace(0.0, 4.0, 401)
    v = np.where(t < 1.0, 0.0, np.where(t < 2.0, 1.2 * (t - 1.0), 1.2))
    assert S.crossings(t, v, 0.6, 0.0, 4.0) == pytest.approx([1.5])
    assert S.crossings(t, v, 0.6, 2.0, 4.0) == []
    assert S.integral(t, np.ones_like(t), 0.5, 3.25) == pytest.approx(2.75)
    assert S.integral(t, v, 0.0, 2.0) == pytest.approx(0.6, rel=1e-3)


def _synthetic(bench, delay=0.7, out="s_0", current=-1e-4):
    """A raw-file dict for one evaluate wave of `bench` whose output `out` rises at 50 % after `delay`."""
    t = np.linspace(0.0, 3.0, 3001)
    start = S.T_START_NS
    mid = start + S.EDGE_NS / 2 + delay
    data = {"time": t * 1e-9, "i(vdd)": np.where((t > start) & (t < start + 1.0), current, 0.0)}
    for p in bench.outputs():
        data[f"v({p})"] = np.zeros_like(t)
    data[f"v({out})"] = np.clip((t - mid) / 0.1 + 0.5, 0.0, 1.0) * 1.2
    for p in bench.inputs():
        data[f"i(vin_{p})"] = np.zeros_like(t)
    return data


def test_measure_takes_the_last_output_and_the_vdd_energy():
    b = _bench([S.Wave("x", "evaluate", 1, 0, 1, 2.5, 0)])
    b.deck(__import__("pathlib").Path("/tmp/x.raw"))
    r = S.measure(b, _synthetic(b))[0]
    assert r.delay_ns == pytest.approx(0.7, abs=2e-3) and r.last_output == "s_0"
    assert r.edge_ns == pytest.approx(0.08, abs=2e-3)
    assert r.energy_fj == pytest.approx(1.2 * 1e-4 * 1.0 * 1e6, rel=1e-3)     # 1.2 V x 0.1 mA x 1 ns = 120 fJ
    assert not r.wrong


def test_measure_finds_a_wrong_sum():
    b = _bench([S.Wave("x", "evaluate", 1, 1, 1, 2.5, 0)])      # 1 + 1: s_1 high, s_0 low
    b.deck(__import__("pathlib").Path("/tmp/x.raw"))
    r = S.measure(b, _synthetic(b, out="s_0"))[0]
    assert "s_1=0.00 V" in r.wrong and any(w.startswith("s_0=") for w in r.wrong)


def test_measure_refuses_a_raw_file_without_a_vector():
    b = _bench([S.Wave("x", "evaluate", 1, 0, 1, 2.5, 0)])
    b.deck(__import__("pathlib").Path("/tmp/x.raw"))
    data = _synthetic(b)
    del data["v(s_7)"]
    with pytest.raises(ReskewError, match="s_7"):
        S.measure(b, data)
    data = _synthetic(b)
    del data["i(vdd)"]
    with pytest.raises(ReskewError, match="VDD"):
        S.measure(b, data)


def test_read_raw(tmp_path):
    names = ["time", "v(s_0)", "i(vdd)"]
    arr = np.array([[0.0, 0.0, 1e-6], [1e-9, 1.2, 2e-6]])
    head = ("Title: x\nDate: y\nPlotname: Transient Analysis\nFlags: real\n"
            f"No. Variables: {len(names)}\nNo. Points: {len(arr)}\nVariables:\n"
            + "".join(f"\t{i}\t{n}\tvoltage\n" for i, n in enumerate(names)) + "Binary:\n")
    p = tmp_path / "x.raw"
    p.write_bytes(head.encode() + arr.astype("<f8").tobytes())
    d = S.read_raw(p)
    assert d["v(s_0)"].tolist() == [0.0, 1.2] and d["i(vdd)"][1] == 2e-6
    p.write_bytes(head.encode() + arr.astype("<f8").tobytes()[:-8])
    with pytest.raises(ReskewError, match="values"):
        S.read_raw(p)
    p.write_bytes(b"garbage")
    with pytest.raises(ReskewError, match="not a binary"):
        S.read_raw(p)


NETLIST = """* kpex
.SUBCKT adder16_x a[0] s[0] VDD VSS
X$1 s[0] a[0] VSS VSS sg13_lv_nmos w=4e-07 l=1.3e-07
X$2 s[0] a[0] VDD VDD sg13_lv_pmos w=1.2e-06 l=1.7e-07
X$3 VDD \\$7 s[0] VDD sg13_lv_pmos w=1.2e-06 l=1.3e-07
Cext_1 \\$9 VDD 0.3f
Cext_2 \\$9 s[0] 0.1f
.ENDS adder16_x
"""


def test_prepared_netlist_ties_nets_only_capacitors_touch():
    text, ports = S.prepared_netlist(NETLIST, "adder16_x")
    assert ports == ["a_0", "s_0", "VDD", "VSS"]
    assert "[" not in text and "$" not in text
    assert f"Rfloat_n_9 n_9 VSS {S.FLOATING_TIE_OHM:g}" in text
    assert "Rfloat_n_7" not in text            # a gate net: on a device
    assert text.index("Rfloat_") < text.index(".ENDS")


def test_prepared_netlist_refuses_a_wrong_design_or_no_devices():
    with pytest.raises(ReskewError, match="no subcircuit"):
        S.prepared_netlist(NETLIST, "adder16_y")
    with pytest.raises(ReskewError, match="no transistors"):
        S.prepared_netlist("\n".join(l for l in NETLIST.splitlines() if not l.startswith("X")), "adder16_x")


def test_logic_length_precharge_shortens_only_long_pmos():
    text, _ = S.prepared_netlist(NETLIST, "adder16_x")
    short, n = S.logic_length_precharge(text)
    assert n == 1 and "l=1.7e-07" not in short and short.count("l=1.3e-07") == 3


# ---- what the run refuses ------------------------------------------------------------------------------

def test_no_routed_adders_is_one_clear_error(tmp_path, capsys):
    with pytest.raises(ReskewError, match="make adders"):
        P.extract_adder("ms", tmp_path / "none", tmp_path / "out")
    assert P.main(["--adders", str(tmp_path / "none"), "--out", str(tmp_path / "out"), "--cores", "1"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("adders-pex: error:") and "make adders" in err[0]
    assert not (tmp_path / "out" / "pex.json").exists()


def test_flat_gds_refuses_a_missing_file(tmp_path):
    with pytest.raises(ReskewError, match="no routed GDS"):
        P.flat_gds(tmp_path / "none.gds", tmp_path / "flat.gds")


def test_flat_gds_removes_the_cells_labels_and_keeps_the_tops(tmp_path):
    import klayout.db as kdb

    ly = kdb.Layout()
    top, child = ly.create_cell("top"), ly.create_cell("child")
    m1 = ly.layer(8, 25)
    child.shapes(m1).insert(kdb.Text("Y", 0, 0))
    child.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 100, 100))
    top.shapes(m1).insert(kdb.Text("s[0]", 0, 0))
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(1000, 0)))
    top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(3000, 0)))
    ly.write(str(tmp_path / "in.gds"))
    assert P.flat_gds(tmp_path / "in.gds", tmp_path / "flat.gds") == 1
    out = kdb.Layout()
    out.read(str(tmp_path / "flat.gds"))
    assert out.cells() == 1
    texts = [s.text.string for li in out.layer_indexes() for s in out.top_cell().shapes(li).each() if s.is_text()]
    boxes = sum(1 for li in out.layer_indexes() for s in out.top_cell().shapes(li).each() if s.is_box())
    assert texts == ["s[0]"] and boxes == 2


def test_the_plan_covers_every_case_pair_and_state():
    nets = {k: {"design": f"adder16_{k}", "netlist": f"/{k}.sp", "ports": []} for k in ("ms", "kit")}
    nets["ms_logic_l"] = {**nets["ms"], "netlist": "/l.sp"}
    benches = P.plan(nets)
    ids = [b["id"] for b in benches]
    assert len(ids) == len(set(ids))
    names = lambda prefix, kind: [w["name"] for b in benches if b["id"].startswith(prefix) for w in b["waves"]
                                  if w["kind"] == kind]
    cases = [n for n, _, _ in S.carry_cases() + S.worst_vectors()]
    assert names("ms-delay-", "evaluate") == cases and names("kit-delay-", "vector") == cases
    pairs = [n for n, _, _ in S.random_pairs()]
    assert names("ms-energy-", "evaluate") == pairs and names("kit-energyrow-", "row") == pairs
    assert names("kit-energyreturn-", "vector") == pairs
    ops = [w["op"] for b in benches if b["id"].startswith("ms-energy-") for w in b["waves"]]
    assert sorted(set(ops)) == list(range(len(pairs))) and all(ops.count(o) == 2 for o in set(ops))
    states = [n for n, _, _ in S.standby_states()]
    for prefix, kind in (("ms-leakage-", "evaluate"), ("mslogicl-leakage-", "evaluate"), ("kit-leakage-", "row")):
        assert names(prefix, kind) == states
    assert names("ms-leakage-", "reset") == ["reset"] and names("mslogicl-leakage-", "reset") == ["reset"]
    row_chunks = [b for b in benches if b["id"].startswith("kit-energyrow-")]
    assert row_chunks[0]["before"] is None
    for prev, b in zip(row_chunks, row_chunks[1:]):
        assert b["before"]["a"] == prev["waves"][-1]["a"] and b["before"]["b"] == prev["waves"][-1]["b"]


def test_the_standby_deck_holds_every_input_at_its_level():
    b = _bench([S.Wave("x", "evaluate", 0b11, 0b10, 1, 0.0, 0)])
    deck = S.op_deck(b, b.waves[0])
    src = {l.split()[0]: l.split()[-1] for l in deck.splitlines() if l.startswith("Vin_")}
    assert src["Vin_a_0"] == "1.2" and src["Vin_a_1"] == "1.2" and src["Vin_b_0"] == "0" and src["Vin_b_1"] == "1.2"
    assert src["Vin_clk"] == "1.2" and src["Vin_a_2"] == "0"
    assert "\nop\n" in deck and "print v(cout)" in deck and "PWL" not in deck
    reset = S.op_deck(b, S.Wave("r", "reset", 0, 0, 0, 0.0, 1))
    assert all(l.split()[-1] == "0" for l in reset.splitlines() if l.startswith("Vin_"))


def test_the_report_keeps_the_part_it_is_not_given(tmp_path):
    from reskew.flows.adders import write_report

    report = tmp_path / "adders.md"
    write_report(report, head="# adders\n\nfigures of make adders\n")
    write_report(report, extraction=f"{P.AFTER_EXTRACTION}\n\nfigures of make adders-pex\n")
    assert report.read_text() == ("# adders\n\nfigures of make adders\n\n"
                                  f"{P.AFTER_EXTRACTION}\n\nfigures of make adders-pex\n")
    write_report(report, head="# adders\n\nnew figures\n")
    assert report.read_text().endswith(f"new figures\n\n{P.AFTER_EXTRACTION}\n\nfigures of make adders-pex\n")
    write_report(report, extraction=f"{P.AFTER_EXTRACTION}\n\nnew pex figures\n")
    assert report.read_text() == f"# adders\n\nnew figures\n\n{P.AFTER_EXTRACTION}\n\nnew pex figures\n"
