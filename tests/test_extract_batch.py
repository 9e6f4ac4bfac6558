"""Batched extraction (one KLayout process for kpex's PEX-LVS deck, kpex in-process on
each database) gives the netlist kpex gives on its own, and a bad cell is named while
the others of its batch still come out.  About 20 s."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from reskew import ReskewError, synth
from reskew.verification.extract import (KPEX_ARGS, _kpex, canonical_netlist, extract_batch, ports_in_order,
                                         simulation_netlist, subckt_ports)
from reskew.verification.kit import kit_env


def _body(text):
    return [l for l in text.splitlines() if not l.startswith("*")]


def test_batch_equals_kpex_alone_and_names_a_bad_cell(tmp_path, monkeypatch):
    good = [synth.build("nand2", "ls", 2, 1), synth.build("aoi21", "hs", 3, 2)]
    items = []
    for b in good:
        gds, cdl = synth.write(b, tmp_path)
        items.append((b.name, gds, cdl, tmp_path / "batch"))
    cwd = tmp_path / "cwd"
    cwd.mkdir()
    monkeypatch.chdir(cwd)          # kpex runs in this process: it must write nothing here
    nets = extract_batch(items)

    # kpex on its own, with its own LVS run, on the first cell
    name, gds, cdl, _ = items[0]
    run = tmp_path / "alone"
    run.mkdir()
    p = subprocess.run([_kpex(), "extract", *KPEX_ARGS, "--gds", str(gds), "--schematic", str(cdl), "--cell", name,
                        "--out-dir", str(run), "-o", f"{name}.spice"], cwd=run, env=kit_env(),
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-2000:]
    alone = sorted(run.glob(f"**/{name}_k25d_pex_netlist.spice"))[0]
    order = subckt_ports(Path(cdl).read_text(), name)
    assert subckt_ports(Path(nets[0]).read_text(), name) == order        # the schematic's port order
    assert _body(simulation_netlist(alone.read_text(), name, order)) == _body(Path(nets[0]).read_text())
    assert re.search(r"(?m)^C", Path(nets[1]).read_text())          # parasitics are there
    assert not list(cwd.iterdir())

    # a GDS that does not hold its cell: that cell is named, the other is extracted
    bad = tmp_path / "bad.gds"
    shutil.copy(items[1][1], bad)
    mixed = [("rsm_nand2_ls2_x1", bad, items[0][2], tmp_path / "mixed"), (*items[1][:3], tmp_path / "mixed")]
    with pytest.raises(ReskewError, match="rsm_nand2_ls2_x1") as err:
        extract_batch(mixed)
    msg = str(err.value)
    assert msg.startswith("rsm_nand2_ls2_x1: ") and not re.search(r"(^|; )rsm_aoi21_hs3_x2: ", msg), msg
    assert (tmp_path / "mixed" / "pex" / "rsm_aoi21_hs3_x2" / "rsm_aoi21_hs3_x2.pex.spice").is_file()


def test_kpex_in_process_leaves_logging_as_it_was(tmp_path):
    """kpex renames level 0 to "ALL" when imported; left so, jax (imported by ihp-gdsfactory
    in the same process) refused to import and synth.cell failed after an extraction."""
    import logging

    from reskew.verification.extract import _kpex_in_process

    before = {n: logging.getLevelName(n) for n in (0, 10, 20, 30, 40, 50)}
    root = logging.getLogger()
    handlers = list(root.handlers)
    code = _kpex_in_process(["extract", "--no-such-option"], tmp_path / "kpex.stdout")
    assert code != 0
    assert {n: logging.getLevelName(n) for n in before} == before
    assert logging.getLevelName(0) == "NOTSET"
    assert root.handlers == handlers


def test_ports_in_order_reorders_only_the_subckt_line():
    """kpex's port order is not stable between runs (seen in CI: `A B Y VDD VSS` against
    `Y A B VDD VSS` for the same layout); the netlist takes the schematic's order, and a
    netlist whose ports are not the schematic's is refused."""
    text = ".SUBCKT c A B Y VDD\n+ VSS\nX_1 Y A VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07\n.ENDS c\n"
    out = ports_in_order(text, "c", ["Y", "A", "B", "VDD", "VSS"])
    assert out.splitlines()[0] == ".SUBCKT c Y A B VDD VSS"
    assert out.splitlines()[1:] == text.splitlines()[2:]
    with pytest.raises(ReskewError, match="not the schematic"):
        ports_in_order(text, "c", ["Y", "A", "B", "VDD", "VSS", "CLK"])


CASES = Path(__file__).resolve().parent / "cases" / "netlists"


def _shuffled(text: str, name: str, seed: str) -> str:
    """The same circuit as KLayout might have numbered it: devices and capacitors in another order,
    some MOS with source and drain (and their junction areas) swapped, internal nets renamed."""
    import random

    rng = random.Random(seed)
    lines = text.splitlines()
    head = next(i for i, l in enumerate(lines) if l.startswith(".SUBCKT"))
    end = next(i for i, l in enumerate(lines) if l.startswith(".ENDS"))
    ports = set(lines[head].split()[2:])
    body = lines[head + 1:end]
    inner = sorted({t for l in body for t in l.split()[1:5 if l.startswith("X") else 3]} - ports)
    new = [f"n_{k}" for k in rng.sample(range(100, 100 + len(inner)), len(inner))]
    rename = dict(zip(inner, new))
    out = []
    for l in body:
        p = l.split()
        if p[0].startswith("X"):
            d, g, s_, b = (rename.get(t, t) for t in p[1:5])
            kv = dict(x.split("=", 1) for x in p[6:])
            if rng.random() < 0.5:
                d, s_ = s_, d
                kv["as"], kv["ad"], kv["ps"], kv["pd"] = kv["ad"], kv["as"], kv["pd"], kv["ps"]
            out.append(f"X_{rng.randrange(10**6)} {d} {g} {s_} {b} {p[5]} " + " ".join(f"{k}={v}" for k, v in kv.items()))
        else:
            a, b = (rename.get(t, t) for t in p[1:3])
            out.append(f"C_{rng.randrange(10**6)} {b} {a} {p[3]}" if rng.random() < 0.5 else f"C_x {a} {b} {p[3]}")
    rng.shuffle(out)
    return "\n".join(lines[:head + 1] + out + lines[end:]) + "\n"


@pytest.mark.parametrize("name", ["rsm_oai22_hs2_x2", "rsm_nor6_ls2_x1"])
@pytest.mark.parametrize("seed", ["a", "b", "c"])
def test_canonical_netlist_does_not_follow_klayouts_order(name, seed):
    """KLayout numbered rsm_oai22_hs2_x2's pmos in another order with 8 cores visible than with 2
    (the netlist numbers the simulator's unknowns, and the Liberty's last digits followed).  Any
    order, orientation and naming of the same circuit gives the same text; rsm_nor6_ls2_x1 has two
    rows that nothing tells apart (a symmetry)."""
    text = (CASES / f"{name}.kpex.spice").read_text()
    want = canonical_netlist(text, name)
    shuffled = _shuffled(text, name, seed)
    assert shuffled != text
    assert canonical_netlist(shuffled, name) == want
    assert canonical_netlist(want, name) == want


def test_canonical_netlist_keeps_the_circuit():
    """Same devices (sizes, per-terminal junctions) and capacitances, only renamed and reordered."""
    name = "rsm_oai22_hs2_x2"
    text = (CASES / f"{name}.kpex.spice").read_text()
    want = canonical_netlist(text, name)
    models = lambda t: sorted((l.split()[5], l.split()[2]) for l in t.splitlines() if l.startswith("X"))
    caps = lambda t: sorted(l.split()[3] for l in t.splitlines() if l.startswith("C"))
    assert models(want) == models(text) and caps(want) == caps(text)
    head = lambda t: next(l for l in t.splitlines() if l.startswith(".SUBCKT"))
    assert head(want) == head(text)
    # each port keeps its devices' junction area: the sum over the MOS terminals on it
    def junction(t, port):
        total = 0.0
        for l in t.splitlines():
            p = l.split()
            if l.startswith("X"):
                kv = dict(x.split("=", 1) for x in p[6:])
                total += (float(kv["ad"]) if p[1] == port else 0) + (float(kv["as"]) if p[3] == port else 0)
        return round(total, 20)
    assert all(junction(want, p) == junction(text, p) for p in ("Y", "VDD", "VSS"))


def test_canonical_netlist_refuses_a_line_it_does_not_know():
    text = ".SUBCKT c A Y VDD VSS\nR1 A Y 10\n.ENDS c\n"
    with pytest.raises(ReskewError, match="not understood"):
        canonical_netlist(text, "c")
