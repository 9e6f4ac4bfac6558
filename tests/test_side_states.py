"""The side states an arc is characterised in run over the output's own inputs (reskew.char.own_inputs:
the variables of its function).  That is sound only if no other input gates a device that an output's
edge can reach: an input held at 0 would then hide a state that moves the arc.  Here, for every cell of
both sets, the inputs gating the devices of each output's channel-connected group (the devices joined to
the output through source and drain, the supplies cutting the group) are read from the cell's CDL (which
the kit's LVS ties to its layout) and must be exactly its own inputs; a planted copy with a device of
another input in an output's group must be found."""

import re

import pytest

from reskew import char as ch

RAILS = {"VDD", "VSS"}


def cdl_devices(text: str) -> list[tuple[str, str, str]]:
    """(gate, source, drain) of every MOS card of a CDL text (`M<name> d g s b model ...`)."""
    out = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0][:1] in ("M", "m"):
            d, g, s = parts[1], parts[2], parts[3]
            out.append((g, s, d))
    if not out:
        raise ValueError("no MOS card in the CDL")
    return out


def gating_inputs(devices, output: str, inputs) -> list[str]:
    """The inputs that gate a device of `output`'s channel-connected group, in the order of `inputs`."""
    group, reach = set(), {output}
    changed = True
    while changed:
        changed = False
        for k, (_g, s, d) in enumerate(devices):
            if k not in group and (s in reach or d in reach):
                group.add(k)
                for n in (s, d):
                    if n not in RAILS and n not in reach:
                        reach.add(n)
                changed = True
    gates = {devices[k][0] for k in group}
    return [p for p in inputs if p in gates]


def _cells(library_built, pg4_built):
    return {**library_built, **pg4_built}


def test_every_output_is_gated_by_its_own_inputs_alone(library_built, pg4_built):
    problems = []
    for name, b in _cells(library_built, pg4_built).items():
        info = ch.cell_info(b)
        devices = cdl_devices(b.cdl)
        for o in info["outputs"]:
            got, want = gating_inputs(devices, o, info["inputs"]), ch.own_inputs(info, o)
            if got != want:
                problems.append(f"{name} {o}: gated by {got}, its function names {want}")
    assert not problems, "\n".join(problems)
    assert len(_cells(library_built, pg4_built)) == 132


def test_a_device_of_another_input_in_an_outputs_group_is_found(library_built):
    """rsm_pg2_ls3_x1: P0 gates only PN's devices.  A copy with one GN device's gate moved to P0
    (a planted wiring fault) makes P0 an input of GN's group: found.  The cell as built: not."""
    b = library_built["rsm_pg2_ls3_x1"]
    info = ch.cell_info(b)
    assert gating_inputs(cdl_devices(b.cdl), "GN", info["inputs"]) == ch.own_inputs(info, "GN") == ["G1", "P1", "G0"]
    line = next(l for l in b.cdl.splitlines() if re.match(r"M\S* GN G0 ", l))
    damaged = b.cdl.replace(line, line.replace(" GN G0 ", " GN P0 ", 1))
    assert gating_inputs(cdl_devices(damaged), "GN", info["inputs"]) == ["G1", "P1", "G0", "P0"]   # G0's pmos stays


@pytest.mark.parametrize("devices, want", [
    ([("A", "VSS", "Y"), ("B", "n1", "Y"), ("C", "VSS", "n1"), ("D", "VDD", "Z")], ["A", "B", "C"]),
    ([("C", "VSS", "n1"), ("D", "VDD", "Z"), ("B", "n1", "Y"), ("A", "VSS", "Y")], ["A", "B", "C"]),
    ([("A", "VSS", "Y"), ("D", "VDD", "VSS")], ["A"]),
])
def test_the_group_is_cut_at_the_supplies_in_any_device_order(devices, want):
    """A device beyond a supply rail is not in the group (D), whatever order the cards come in."""
    assert gating_inputs(devices, "Y", ["A", "B", "C", "D"]) == want


def test_a_cdl_without_devices_is_refused():
    with pytest.raises(ValueError, match="no MOS card"):
        cdl_devices(".SUBCKT x Y A VDD VSS\n.ENDS\n")
