"""The independent second bench of the extracted adders (reskew.verification.adder_recheck): its
comparison of figures, its aggregation, its stimulus and its reading of ngspice's printed measures.
Fast: no ngspice runs here.
"""

from __future__ import annotations

import re

import pytest

from reskew import ReskewError
from reskew.verification import adder_recheck as R

MS_PORTS = [*(f"a_{i}" for i in range(16)), *(f"b_{i}" for i in range(16)), "clk",
            *(f"s_{i}" for i in range(16)), "cout", "VDD", "VSS"]
KIT_PORTS = [p for p in MS_PORTS if p != "clk"]


def wave(name, kind, a, b, clk, window, op):
    return {"name": name, "kind": kind, "a": a, "b": b, "clk": clk, "window_ns": window, "op": op}


def bench(bid, purpose, kind, waves, before=None, ports=MS_PORTS):
    return {"id": bid, "purpose": purpose, "design": "adder16_ms" if kind == "ms" else "adder16_kit",
            "netlist": "/nonexistent/adder.pex.sp", "ports": ports, "vdd": 1.2, "model": "mos_tt", "temp": 25.0,
            "load_ff": 5.0, "edge_ns": 0.1, "t_start_ns": 0.5, "max_step_ns": 0.005, "kind": kind,
            "before": before, "waves": waves}


# ---- compare ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("key, tol", [("ms.evaluate.worst_ns", 0.03), ("ms.random.op_fj", 0.05),
                                      ("kit.row.input_fc", 0.05), ("ms.standby.mean_nw", 0.05)])
@pytest.mark.parametrize("side", [+1, -1])
def test_compare_tolerance_each_side(key, tol, side):
    main = 2.5
    inside = main * (1 + side * (tol - 0.001))
    past = main * (1 + side * (tol + 0.001))
    assert R.compare({key: main}, {key: inside}) == []
    problems = R.compare({key: main}, {key: past})
    assert len(problems) == 1 and problems[0].startswith(key)


def test_compare_ns_is_tighter_than_energy():
    # 4 % apart: a delay disagrees, an energy does not
    assert R.compare({"x.worst_ns": 1.0}, {"x.worst_ns": 1.04})
    assert R.compare({"x.op_fj": 1.0}, {"x.op_fj": 1.04}) == []


def test_compare_missing_key_each_way():
    main = {"ms.evaluate.worst_ns": 0.5, "kit.row.op_fj": 100.0}
    check = {"ms.evaluate.worst_ns": 0.5}
    p = R.compare(main, check)
    assert len(p) == 1 and p[0].startswith("kit.row.op_fj") and "not in the check" in p[0]
    p = R.compare(check, main)
    assert len(p) == 1 and p[0].startswith("kit.row.op_fj") and "not in the main run" in p[0]


def test_compare_zero_and_non_numbers():
    assert R.compare({"a_nw": 0.0}, {"a_nw": 0.0}) == []
    assert R.compare({"a_nw": 0.0}, {"a_nw": 1e-3})
    assert R.compare({"a_ns": 1.0}, {"a_ns": None})
    # labels and counts are not figures
    assert R.compare({"ms.evaluate.worst_case": "FFFF+0001", "pairs": 40}, {}) == []


# ---- aggregation ----------------------------------------------------------------------------------------

def row(name, kind, op, delay=None, energy=0.0, charge=0.0):
    return {"name": name, "kind": kind, "op": op, "delay_ns": delay,
            "edge_ns": None if delay is None else delay / 10, "energy_fj": energy, "input_charge_fc": charge}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_is_the_greatest_delay(order):
    ms_waves = [row("x", "evaluate", 0, 0.31), row("x", "reset", 0, 0.12),
                row("y", "evaluate", 1, 0.47), row("y", "reset", 1, 0.09),
                row("z", "evaluate", 2, None), row("z", "reset", 2, 0.20)]
    kit_waves = [row("x", "vector", 0, 0.80), row("x", "return", 0, 0.35),
                 row("y", "vector", 1, 0.52), row("y", "return", 1, 0.61)]
    if order:
        ms_waves, kit_waves = ms_waves[::-1], kit_waves[::-1]
    benches = [bench("ms-delay-0", "delay", "ms", []), bench("kit-delay-0", "delay", "kit", [], ports=KIT_PORTS)]
    f = R.aggregate(benches, {"ms-delay-0": ms_waves, "kit-delay-0": kit_waves}, {})
    assert f == {"ms.evaluate.worst_ns": 0.47, "ms.reset.worst_ns": 0.20,
                 "kit.vector.worst_ns": 0.80, "kit.return.worst_ns": 0.61,
                 "ms.evaluate.worst_edge_ns": 0.047, "ms.reset.worst_edge_ns": 0.02,       # the worst wave's edge
                 "kit.vector.worst_edge_ns": 0.08, "kit.return.worst_edge_ns": 0.061}


def test_worst_over_several_benches():
    benches = [bench("ms-delay-0", "delay", "ms", []), bench("ms-delay-1", "delay", "ms", [])]
    f = R.aggregate(benches, {"ms-delay-0": [row("x", "evaluate", 0, 0.2), row("x", "reset", 0, 0.5)],
                              "ms-delay-1": [row("y", "evaluate", 0, 0.9), row("y", "reset", 0, 0.1)]}, {})
    assert f["ms.evaluate.worst_ns"] == 0.9 and f["ms.reset.worst_ns"] == 0.5


def test_no_crossing_at_all_is_an_error():
    benches = [bench("ms-delay-0", "delay", "ms", [])]
    with pytest.raises(ReskewError, match="no evaluate wave"):
        R.aggregate(benches, {"ms-delay-0": [row("x", "evaluate", 0, None), row("x", "reset", 0, 0.1)]}, {})


def test_mean_per_operation_sums_its_waves():
    ms = [row("p", "evaluate", 0, energy=10.0, charge=1.0), row("p", "reset", 0, energy=30.0, charge=2.0),
          row("q", "evaluate", 1, energy=20.0, charge=3.0), row("q", "reset", 1, energy=50.0, charge=6.0)]
    ret = [row("p", "vector", 0, energy=7.0, charge=1.0), row("p", "return", 0, energy=5.0, charge=0.5),
           row("q", "vector", 1, energy=9.0, charge=2.0), row("q", "return", 1, energy=3.0, charge=0.5)]
    rw = [row("p", "row", 0, energy=4.0, charge=1.0), row("q", "row", 1, energy=8.0, charge=3.0)]
    benches = [bench("ms-energy-0", "energy", "ms", []),
               bench("kit-energyrow-0", "energyrow", "kit", [], ports=KIT_PORTS),
               bench("kit-energyreturn-0", "energyreturn", "kit", [], ports=KIT_PORTS)]
    f = R.aggregate(benches, {"ms-energy-0": ms, "kit-energyrow-0": rw, "kit-energyreturn-0": ret}, {})
    assert f["ms.random.evaluate_fj"] == pytest.approx(15.0)
    assert f["ms.random.reset_fj"] == pytest.approx(40.0)
    assert f["ms.random.op_fj"] == pytest.approx(55.0)          # (40 + 70) / 2
    assert f["ms.random.input_fc"] == pytest.approx(6.0)        # (3 + 9) / 2
    assert f["kit.return.op_fj"] == pytest.approx(12.0)         # (12 + 12) / 2
    assert f["kit.return.input_fc"] == pytest.approx(2.0)       # (1.5 + 2.5) / 2
    assert f["kit.row.op_fj"] == pytest.approx(6.0)
    assert f["kit.row.input_fc"] == pytest.approx(2.0)


def test_leakage_figures_by_bench_family():
    def st(kind, nw):
        return {"name": "s", "kind": kind, "op": 0, "leak_nw": nw, "outputs_ok": True}

    benches = [bench("ms-leakage-0", "leakage", "ms", []), bench("mslogicl-leakage-0", "leakage", "ms", []),
               bench("kit-leakage-0", "leakage", "kit", [], ports=KIT_PORTS)]
    leak = {"ms-leakage-0": [st("evaluate", 30.0), st("evaluate", 10.0), st("reset", 4.0), st("reset", 6.0)],
            "mslogicl-leakage-0": [st("evaluate", 50.0), st("reset", 8.0)],
            "kit-leakage-0": [st("row", 20.0), st("row", 60.0)]}
    f = R.aggregate(benches, {}, leak)
    assert f == {"ms.standby.mean_nw": 20.0, "ms.standby.max_nw": 30.0, "ms.reset_state.mean_nw": 5.0,
                 "ms_logic_l.standby.mean_nw": 50.0, "ms_logic_l.standby.max_nw": 50.0,
                 "ms_logic_l.reset_state.mean_nw": 8.0,
                 "kit.standby.mean_nw": 40.0, "kit.standby.max_nw": 60.0}


# ---- the stimulus ---------------------------------------------------------------------------------------

def test_pwl_points_of_a_tiny_plan():
    ins, _ = R.port_roles(MS_PORTS)
    b = bench("ms-delay-0", "delay", "ms", [wave("w", "evaluate", 0b101, 0b10, 1, 2.0, 0),
                                            wave("w", "reset", 0, 0, 0, 3.0, 0)],
              before=wave("prev", "row", 0b100, 0, None, 4.0, -1))
    pts = R.pwl_points(b, ins)
    assert R.wave_starts(b) == ([0.5, 2.5], 5.5)
    # a_0: 0 -> 1 at 0.5 (ramp to 0.6), back to 0 at 2.5
    assert pts["a_0"] == [(0.0, 0.0), (0.5, 0.0), (0.6, 1.2), (2.5, 1.2), (2.6, 0.0)]
    # a_2: high from `before`, stays high in the evaluate wave, falls at the reset
    assert pts["a_2"] == [(0.0, 1.2), (2.5, 1.2), (2.6, 0.0)]
    # a_1 never changes; b_1 rises and falls
    assert pts["a_1"] == [(0.0, 0.0)]
    assert pts["b_1"] == [(0.0, 0.0), (0.5, 0.0), (0.6, 1.2), (2.5, 1.2), (2.6, 0.0)]
    # clk: `before` has clk null (0); rises with the evaluate wave
    assert pts["clk"] == [(0.0, 0.0), (0.5, 0.0), (0.6, 1.2), (2.5, 1.2), (2.6, 0.0)]
    assert pts["b_15"] == [(0.0, 0.0)]


def test_no_before_and_clk_null():
    ins, _ = R.port_roles(KIT_PORTS)
    assert "clk" not in ins
    b = bench("kit-delay-0", "delay", "kit", [wave("w", "vector", 1, 0, None, 1.0, 0),
                                              wave("w", "return", 0, 0, None, 1.0, 0)], ports=KIT_PORTS)
    pts = R.pwl_points(b, ins)
    assert pts["a_0"] == [(0.0, 0.0), (0.5, 0.0), (0.6, 1.2), (1.5, 1.2), (1.6, 0.0)]
    assert all(pts[p] == [(0.0, 0.0)] for p in ins if p != "a_0")
    # clk null in a wave of ours is 0
    assert R.input_levels(wave("w", "reset", 0, 0, None, 1.0, 0), ["clk", "a_0"]) == {"clk": 0, "a_0": 0}


def test_the_deck_carries_the_stimulus(tmp_path):
    net = tmp_path / "adder.pex.sp"
    net.write_text(".SUBCKT adder16_ms " + " ".join(MS_PORTS[:20]) + "\n+ " + " ".join(MS_PORTS[20:]) + "\n.ENDS\n")
    b = bench("ms-delay-0", "delay", "ms", [wave("w", "evaluate", 1, 0, 1, 2.0, 0),
                                            wave("w", "reset", 0, 0, 0, 2.0, 0)])
    b["netlist"] = str(net)
    ports = R.subckt_ports(net, "adder16_ms")
    assert ports == MS_PORTS
    deck = R.transient_deck(b, ports)
    assert re.search(r"(?m)^VIN_a_0 a_0 0 PWL\(0 0 5e-10 0 6e-10 1\.2 2\.5e-09 1\.2 2\.6e-09 0\)$", deck)
    assert re.search(r"(?m)^VIN_b_3 b_3 0 PWL\(0 0\)$", deck)
    assert f"XADDER {' '.join(MS_PORTS)} adder16_ms" in deck
    assert re.search(r"(?m)^CLOAD_cout cout 0 5e-15$", deck)
    step = float(re.search(r"(?m)^tran \S+ \S+ 0 (\S+)$", deck).group(1))
    assert step <= 0.005e-9
    keys, optional = R.transient_keys(b, [p for p in MS_PORTS if p.startswith("s_") or p == "cout"])
    for k in keys:
        if k != "done":
            assert f"{R.TAG} {k} " in deck
    assert "w1.cross.cout" in optional and "w1.qvdd" not in optional


# ---- reading ngspice's printed measures ----------------------------------------------------------------

def test_parser_reads_numbers_and_none():
    text = "noise\n@rk w0.qvdd -1.23E-13\n@rk w0.cross.s_0 none\n@rk done 1\n"
    m = R.parse_measures(text, ["done", "w0.qvdd", "w0.cross.s_0"], {"w0.cross.s_0"})
    assert m == {"done": 1.0, "w0.qvdd": -1.23e-13, "w0.cross.s_0": None}


@pytest.mark.parametrize("text", [
    "@rk done 1\n",                                            # a missing line
    "@rk w0.qvdd \n@rk done 1\n",                              # no value (a measure that was not made)
    "@rk w0.qvdd 1.2.3\n@rk done 1\n",                         # garbled number
    "@rk w0.qvdd 1e-13 junk\n@rk done 1\n",                    # garbled line
    "@rk w0.qvdd none\n@rk done 1\n",                          # none where a value is required
    "@rk w0.qvdd 1e-13\n@rk w0.qvdd 2e-13\n@rk done 1\n",      # printed twice
    "@rk w0.qvdd nan\n@rk done 1\n",                           # not finite
])
def test_parser_refuses_garbled_or_missing(text):
    with pytest.raises(ReskewError):
        R.parse_measures(text, ["done", "w0.qvdd"], set())


def test_failed_run_lines():
    log = "Note: x\nError: measure  w0_s_0_x  when(WHEN) : out of interval\ndoAnalyses: TRAN:  Timestep too small\n"
    assert len(R.failure_lines(log)) == 2
    assert R.failure_lines("Warning: something\nCircuit: adder\n") == []


def test_the_worst_vectors_energies_by_name():
    benches = [bench("ms-delay-0", "delay", "ms", []), bench("kit-delay-0", "delay", "kit", [], ports=KIT_PORTS)]
    ms = [row("FFFF+0001", "evaluate", 0, 0.5, 100.0, 3.0), row("FFFF+0001", "reset", 0, 0.4, 200.0, 1.0),
          row("FFFF+FFFF (NAND 11)", "evaluate", 1, 0.3, 50.0, 4.0),
          row("FFFF+FFFF (NAND 11)", "reset", 1, 0.2, 70.0, 2.0)]
    kit = [row("FFFF+0001", "vector", 0, 1.0, 10.0, 1.0), row("FFFF+0001", "return", 0, 0.3, 20.0, 1.0),
           row("FFFF+FFFF (NAND 11)", "vector", 1, 0.4, 30.0, 5.0),
           row("FFFF+FFFF (NAND 11)", "return", 1, 0.3, 40.0, 1.0)]
    f = R.aggregate(benches, {"ms-delay-0": ms, "kit-delay-0": kit}, {})
    n = "FFFF+FFFF (NAND 11)"
    assert f[f"ms.vector[{n}].evaluate_fj"] == 50.0 and f[f"ms.vector[{n}].reset_fj"] == 70.0
    assert f[f"ms.vector[{n}].input_fc"] == 6.0
    assert f[f"kit.vector[{n}].op_fj"] == 70.0 and f[f"kit.vector[{n}].input_fc"] == 6.0
    assert not any("FFFF+0001]" in k for k in f)


@pytest.mark.parametrize("check_delay, ok", [(1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False)])
def test_compare_cases_per_wave_just_past_its_tolerance(check_delay, ok):
    main = [{"case": "c", "ms.evaluate": {"delay_ns": 1.0, "energy_fj": 100.0}}]
    check = [{"case": "c", "ms.evaluate": {"delay_ns": check_delay, "energy_fj": 100.0}}]
    assert (R.compare_cases(main, check) == []) is ok


@pytest.mark.parametrize("check_energy, ok", [(104.9, True), (105.1, False), (95.1, True), (94.9, False)])
def test_compare_cases_energy_just_past_its_tolerance(check_energy, ok):
    main = [{"case": "c", "kit.vector": {"delay_ns": 1.0, "energy_fj": 100.0}}]
    check = [{"case": "c", "kit.vector": {"delay_ns": 1.0, "energy_fj": check_energy}}]
    assert (R.compare_cases(main, check) == []) is ok


def test_compare_cases_a_missing_case_or_wave():
    main = [{"case": "c", "ms.evaluate": {"delay_ns": 1.0, "energy_fj": 1.0}}]
    assert R.compare_cases(main, [])
    assert R.compare_cases(main, [{"case": "c"}])
    assert R.compare_cases([], main)
    one_none = [{"case": "c", "ms.evaluate": {"delay_ns": None, "energy_fj": 1.0}}]
    assert R.compare_cases(main, one_none) and R.compare_cases(one_none, main)
    assert R.compare_cases(one_none, one_none) == []
