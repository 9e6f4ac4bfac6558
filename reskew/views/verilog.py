"""Verilog functional models with `specify` path delays from the typ Liberty.

One module per cell: `assign` of each output's function (CellSpec.logic),
VDD/VSS as inout ports, as in the kit's models; a clocked cell's is written with
its clock: LS `Y = CLK ? f : 1'b1`, HS `Y = CLKN ? 1'b0 : f`.  The specify block has
one path per input and output, delays (rise, fall) in ns at the report's
common point (input slew 0.0966 ns, load 0.0234 pF) of the typ library, from
the arc's first side state: the first timing group of that input in the
Liberty.  An arc characterised in several side states has a `when` group per
state in the Liberty, and STA takes the slowest; the specify path is that first
state's (gate-level simulation here is for function with typical delays, not
for timing sign-off, which is STA's on the Liberty).
"""

from __future__ import annotations

import re

from .. import char as ch
from ..netlist.sizing import port_order


def verilog_expr(expr: str) -> str:
    e = expr.replace("!", "~").replace("*", "&").replace("+", "|")
    return re.sub(r"\s+", " ", e).strip()


def module_text(result: dict) -> str:
    info = result["info"]
    name = result["cell"]
    ins, outs = info["inputs"], info["outputs"]
    ports = port_order(outs, ins)
    L = [f"// {name}: {info['function']}, skew {info.get('skew') or 'balanced'} S={info.get('s')}, "
         f"x{info.get('drive')}", f"module {name} ({', '.join(ports)});"]
    L += [f"  output {o};" for o in outs] + [f"  input {i};" for i in ins] + ["  inout VDD, VSS;"]
    clock = info.get("clock")
    for o in outs:
        expr = info["logic"].get(o)
        if clock:    # the data logic while the clock evaluates, the reset level otherwise
            data, pin, level = verilog_expr(info["data_logic"][o]), clock["pin"], f"1'b{clock['reset_level']}"
            L.append(f"  assign {o} = {pin} ? {data} : {level};" if clock["evaluate"]
                     else f"  assign {o} = {pin} ? {level} : {data};")
        else:
            L.append(f"  assign {o} = {verilog_expr(expr)};" if expr else f"  assign {o} = 1'bx;")
    if result["arcs"]:
        L.append("  specify")
        done = set()
        for e in result["arcs"]:
            if (e["related"], e["output"]) in done:    # its first side state only
                continue
            done.add((e["related"], e["output"]))
            try:
                p = ch.point(e, *ch.COMMON)
            except KeyError:
                continue
            pol = {"positive_unate": "+", "negative_unate": "-"}.get(e["sense"], "")
            L.append(f"    ({e['related']} {pol}=> {e['output']}) = "
                     f"({p['rise']['delay']:.4f}, {p['fall']['delay']:.4f});")
        L.append("  endspecify")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def verilog_text(results: dict) -> str:
    """The library's models, from one corner's results (typ)."""
    head = ["// reskew-mill functional models; specify delays (ns) from the typ Liberty",
            "// at input slew 0.0966 ns, load 0.0234 pF.  Written by reskew; do not edit.",
            "`timescale 1ns/1ps", ""]
    return "\n".join(head) + "\n".join(module_text(results[c]) for c in sorted(results))
