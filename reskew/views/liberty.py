"""Liberty (NLDM) text from characterisation results (plain dicts, see reskew.char).

Units and conventions are the kit's: ns, pF, pJ (internal energy per
transition), pW, delay at 50 %, slews 20-80 %, the 7 x 7 template on the
kit's index values.  Numbers are written with 5 significant digits, so the
text is stable against last-digit noise of the simulator.  The only line that
changes from run to run is `date`.
"""

from __future__ import annotations

import datetime
import math

from .. import char as ch

TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"


def num(x: float) -> str:
    if abs(x) < 1e-12:
        return "0"
    return f"{x:.5g}"


def _values(rows) -> list[str]:
    out = ["values ( \\"]
    for i, r in enumerate(rows):
        end = ", \\" if i < len(rows) - 1 else " \\"
        out.append(f'  "{", ".join(num(v) for v in r)}"{end}')
    out.append(");")
    return out


def _table(kind: str, template: str, rows) -> list[str]:
    """A table on its template's own index values, which it inherits (Liberty's rule
    when a table names no index): the kit's index in every table doubled the file."""
    lines = [f"{kind} ({template}) {{"]
    lines += ["  " + l for l in _values(rows)]
    return lines + ["}"]


def _indent(lines, n):
    return [" " * n + l if l else l for l in lines]


def liberty_function(expr: str) -> str:
    """Liberty syntax of a logic string (& -> *, | -> +)."""
    return expr.replace("&", "*").replace("|", "+")


def sdf_cond(when: str) -> str:
    """The SDF condition of a `when` that is a product of pins (CLK&!A -> CLK == 1'b1 && A == 1'b0)."""
    terms = [w.strip() for w in when.split("&")]
    return " && ".join(f"{w.lstrip('!')} == 1'b{0 if w.startswith('!') else 1}" for w in terms)


def max_load(tables, limit: float, slews=ch.INDEX_SLEW, loads=ch.INDEX_LOAD) -> float:
    """The greatest load (pF) at which none of `tables` (7 x 7 output transitions, ns: every arc,
    side state and edge of one output) exceeds `limit` at any input slew up to `limit`.  Along a
    slew row a transition is linear between two table loads (as STA interpolates it), so the
    bound is the least crossing of `limit` over every row, rounded down to 0.1 fF; the last
    table load where no row crosses.  The tables are taken as the file prints them (`num`): a
    crossing of the unrounded values could lie a hair past the printed ones'.  A row already over
    `limit` at the first load has no such load: refused."""
    bound = loads[-1]
    for table in tables:
        for i, s in enumerate(slews):
            if s > limit + 1e-12:
                continue
            row = [float(num(v)) for v in table[i]]
            if row[0] > limit:
                raise ValueError(f"an output transition of {row[0]} ns at {loads[0]} pF (input slew {s} ns) is "
                                 f"over max_transition {limit} ns at the least load")
            for j in range(len(loads) - 1):
                if row[j + 1] > limit >= row[j]:
                    cross = loads[j] + (limit - row[j]) / (row[j + 1] - row[j]) * (loads[j + 1] - loads[j])
                    bound = min(bound, cross)
                    break
    # rounded down (a float a hair under a whole 0.1 fF goes one step lower, never higher)
    return math.floor(bound * 1e4) / 1e4 if bound < loads[-1] else loads[-1]


def cell_text(r: dict) -> list[str]:
    info = r["info"]
    name = r["cell"]
    vdd = r["corner"]["vdd"]
    leaks = [(s["vector"], s["leakage"]) for s in r["static"]]
    caps = ch.pin_caps(r)
    ranges = ch.pin_cap_ranges(r)
    L = [f"cell ({name}) {{", f"  area : {num(info['area'])};",
         f'  cell_footprint : "{info["function"]}";',
         f"  cell_leakage_power : {num(sum(v for _, v in leaks) / len(leaks))};"]
    for vec, v in leaks:
        L += ["  leakage_power () {", f"    value : {num(v)};", f'    when : "{ch.when_text(vec, info["inputs"])}";', "  }"]
    L += ['  pg_pin (VDD) {', '    pg_type : primary_power;', '    voltage_name : "VDD";', '  }',
          '  pg_pin (VSS) {', '    pg_type : primary_ground;', '    voltage_name : "VSS";', '  }']
    for p in info["inputs"]:
        cr, cf = caps.get(p, (0.0, 0.0))
        L += [f"  pin ({p}) {{", '    direction : "input";', '    related_power_pin : "VDD";',
              '    related_ground_pin : "VSS";', f"    max_transition : {num(ch.INDEX_SLEW[-1])};",
              f"    capacitance : {num((cr + cf) / 2)};", f"    rise_capacitance : {num(cr)};",
              f"    fall_capacitance : {num(cf)};"]
        if p in ranges:     # the least and greatest over the pin's arcs and side states (the kit's form)
            (rlo, rhi), (flo, fhi) = ranges[p]
            L += [f"    rise_capacitance_range ({num(rlo)}, {num(rhi)});",
                  f"    fall_capacitance_range ({num(flo)}, {num(fhi)});"]
        L.append("  }")
    for o in info["outputs"]:
        L += [f"  pin ({o}) {{", '    direction : "output";', '    related_power_pin : "VDD";',
              '    related_ground_pin : "VSS";']
        if info["logic"].get(o):
            L.append(f'    function : "{liberty_function(info["logic"][o])}";')
        mine = [e for e in r["arcs"] if e["output"] == o]
        cap = max_load([ch.table(e, edge, "transition") for e in mine for edge in ("rise", "fall")],
                       ch.INDEX_SLEW[-1])
        L += [f"    min_capacitance : {num(ch.INDEX_LOAD[0])};", f"    max_capacitance : {num(cap)};"]
        for e in mine:
            side = ", ".join(f"{k}={e['side'][k]}" for k in info["inputs"] if k in e["side"]) or "none"
            when = ch.arc_when(info, e, r["arcs"])
            cond = [f'  when : "{when}";', f'  sdf_cond : "{sdf_cond(when)}";'] if when else []
            t = [f"/* side inputs held at {side} */", "timing () {", f'  related_pin : "{e["related"]}";',
                 f"  timing_sense : {e['sense']};", "  timing_type : combinational;"] + cond
            for kind, edge, q in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
                                  ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition")):
                t += _indent(_table(kind, TEMPLATE, ch.table(e, edge, q)), 2)
            t.append("}")
            t += ["internal_power () {", f'  related_pin : "{e["related"]}";'] + cond[:1]
            for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                t += _indent(_table(kind, POWER_TEMPLATE, ch.table(e, edge, "energy")), 2)
            t.append("}")
            L += _indent(t, 4)
        L.append("  }")
    L.append("}")
    del vdd
    return L


def liberty_text(results: dict, corner, date: str | None = None) -> str:
    """One library: `results` maps cell name -> result dict (one corner)."""
    name = ch.library_name(corner)
    date = date or datetime.date.today().isoformat()
    slew = ", ".join(num(v) for v in ch.INDEX_SLEW)
    load = ", ".join(num(v) for v in ch.INDEX_LOAD)
    L = ["/* reskew-mill monotonic static CMOS cells for IHP SG13G2: characterised by reskew char",
         f"   with ngspice ({corner.model}) on klayout-pex 2.5D netlists of the generated layouts. */",
         f"library ({name}) {{",
         '  comment : "reskew-mill";', f'  date : "{date}";', '  revision : "1";',
         "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";',
         '  leakage_power_unit : "1pW";', '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";',
         '  voltage_unit : "1V";', "  default_cell_leakage_power : 0;", "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0.006;", "  default_input_pin_cap : 0.006;",
         "  default_output_pin_cap : 0;", f"  default_max_transition : {num(ch.INDEX_SLEW[-1])};",
         "  default_max_capacitance : 0.3;",
         "  input_threshold_pct_fall : 50;", "  input_threshold_pct_rise : 50;",
         f"  nom_process : 1;", f"  nom_temperature : {num(corner.temp)};", f"  nom_voltage : {num(corner.vdd)};",
         "  output_threshold_pct_fall : 50;", "  output_threshold_pct_rise : 50;",
         "  slew_derate_from_library : 1;", "  slew_lower_threshold_pct_fall : 20;",
         "  slew_lower_threshold_pct_rise : 20;", "  slew_upper_threshold_pct_fall : 80;",
         "  slew_upper_threshold_pct_rise : 80;",
         f'  voltage_map (VDD, {num(corner.vdd)});', '  voltage_map (VSS, 0);',
         f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {num(corner.temp)};",
         f"    voltage : {num(corner.vdd)};", "  }", f"  default_operating_conditions : {name};",
         f"  lu_table_template ({TEMPLATE}) {{", "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slew}");', f'    index_2 ("{load}");',
         "  }", f"  power_lut_template ({POWER_TEMPLATE}) {{", "    variable_1 : input_transition_time;",
         "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slew}");', f'    index_2 ("{load}");',
         "  }"]
    for cell in sorted(results):
        L += _indent(cell_text(results[cell]), 2)
    L.append("}")
    return "\n".join(L) + "\n"


def strip_date(text: str) -> str:
    return "\n".join(l for l in text.splitlines() if not l.strip().startswith("date :"))


def first_difference(committed: str, fresh: str) -> str | None:
    """Where two Liberty texts (or two cell blocks) first differ, as a library designer reads it:
    the group path (cell, pin, timing arc, table), the table index (slew row, load column) and both
    values; None when they are equal.  The date line is ignored."""
    import re

    a, b = strip_date(committed).splitlines(), strip_date(fresh).splitlines()
    path: list[str] = []
    row = -1
    related = ""
    for k in range(max(len(a), len(b))):
        la, lb = (a[k] if k < len(a) else "<end>"), (b[k] if k < len(b) else "<end>")
        line = la.strip()
        if la != lb:
            where = " / ".join(path) or "library"
            m_a, m_b = re.search(r'"([^"]+)"', la), re.search(r'"([^"]+)"', lb)
            if row >= 0 and m_a and m_b and la.strip().startswith('"'):
                va, vb = m_a.group(1).split(", "), m_b.group(1).split(", ")
                col = next((j for j, (x, y) in enumerate(zip(va, vb)) if x != y), min(len(va), len(vb)))
                get = lambda v: v[col] if col < len(v) else "<none>"
                return (f"{where}: index [{row}][{col}] (slew {ch.INDEX_SLEW[row]} ns, load "
                        f"{ch.INDEX_LOAD[col] if col < len(ch.INDEX_LOAD) else '?'} pF): committed {get(va)}, "
                        f"fresh {get(vb)}")
            return f"{where}: committed `{la.strip()}`, fresh `{lb.strip()}` (line {k + 1})"
        if line.endswith("{"):
            name = line[:-1].strip()
            if name.startswith("timing ()") or name.startswith("internal_power ()"):
                name = name.split()[0]
            path.append(name)
            row = -1
        elif line.startswith("related_pin"):
            related = line.split(":", 1)[1].strip(' ";')
            path[-1] = f"{path[-1]} {related}"
        elif line.startswith("values ("):
            row = 0
        elif row >= 0 and line.startswith('"'):
            row += 1
        elif line.startswith("}"):
            if path:
                path.pop()
            row = -1
    return None
