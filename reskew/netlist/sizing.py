"""Sizing by the equivalent-inverter method, and skew.

Unit inverter: an n device of UNIT_NMOS_WIDTH and a p device `ratio` times
wider, where `ratio` is the Wp/Wn that gives equal rise and fall delay,
measured by benches/inverter_ratio.py with ngspice (result committed beside
the bench).  Every device is upsized by its series stack factor so that each
network's worst path matches the unit inverter.

Skew is made by DOWNSIZING THE RESET NETWORK by S (the evaluation network
keeps the balanced gate's size):
  LS (fast fall): the pull-down evaluates, so the pull-up is divided by S;
  HS (fast rise): the pull-up evaluates, so the pull-down is divided by S.
This keeps input capacitance and area down, as in logical-effort skewed
gates.  A device is never sized under the kit's minimum transistor width
(Act_a); where that floor binds, the plan states the skew reached.  A device
under the contact floor (Cnt_a + 2*Cnt_c) keeps its width: the drawing widens
its diffusion only where the contacts land (a dog-bone), so S = 3 is reached.
x2 doubles every width.
"""

from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

import yaml

from .. import ReskewError
from ..rules import Rules
from .topology import ONLY_SKEW, Clock, Function, Transistor, cell_networks, get_function, rows_of

RATIO_RESULT = Path(__file__).resolve().parents[2] / "benches" / "inverter_ratio.result.yaml"
FOOT_RESULT = Path(__file__).resolve().parents[2] / "benches" / "foot.result.yaml"

# The x1 unit nmos width (µm).  Chosen so that the balanced x1 NAND2 and NOR2
# (2 units of n in series / 2 * ratio units of p in series) fit one 3.78 µm
# row without folding; x1 cells then match the kit's x1 width.
UNIT_NMOS_WIDTH = 0.40

# Precharge devices of clocked cells: a stack of two, longer than the logic
# devices (less leakage in standby; a stack of two leaks less again).
# (W per device at x1 in µm, L as a multiple of the logic length), per kind.
# Chosen with benches/precharge.py so that the stack alone precharges
# 0.0234 pF within the 500 ps reset half of a 1 GHz clock at typ (result in
# benches/precharge.result.yaml): the PMOS stack (LS) needs more width at a
# shorter length than the NMOS stack (HS).
PRECHARGE_SIZE = {"p": (1.20, 1.3), "n": (0.80, 2.0)}

# The clocked device in series with the evaluation network of a clocked cell (LS: an nmos
# foot on CLK; HS: a pmos head on CLKN), at the logic length.  Its width is a number of
# unit devices of its kind (x drive), the least that benches/foot.py found to keep the
# evaluate-edge delay at the common point within FOOT_DELAY_LIMIT of the unclocked cell of
# the same S and drive, after extraction (result committed beside the bench): LS 7 units
# for every cell; HS 9 for every x1 cell, while no head up to 11 units brings the HS x2
# cells within it (rows of reports/unmet.md).
FOOT_DELAY_LIMIT = 1.15
FOOT_NODE = {"n": "foot", "p": "head"}     # the node between the clocked device and its network

SKEWS = ("ls", "hs")
STRENGTHS = (1, 2, 3)
DRIVES = (1, 2)


def foot_units() -> dict[str, float]:
    """{'n': units of the LS foot, 'p': units of the HS head}, as measured by benches/foot.py."""
    if not FOOT_RESULT.is_file():
        raise ReskewError(f"foot size not measured: run benches/foot.py ({FOOT_RESULT} missing)")
    units = yaml.safe_load(FOOT_RESULT.read_text())["units"]
    return {"n": float(units["n"]), "p": float(units["p"])}


def unit_width(kind: str, ratio: float) -> float:
    """The x1 unit device of a kind (µm): the unit nmos, or the unit pmos `ratio` times wider."""
    return UNIT_NMOS_WIDTH * (1.0 if kind == "n" else ratio)


def inverter_ratio() -> float:
    """Wp/Wn for equal rise/fall, as measured by the committed bench."""
    if not RATIO_RESULT.is_file():
        raise ReskewError(f"inverter ratio not measured: run benches/inverter_ratio.py ({RATIO_RESULT} missing)")
    return float(yaml.safe_load(RATIO_RESULT.read_text())["ratio"])


@dataclass(frozen=True)
class SizedDevice:
    name: str
    kind: str
    gate: str
    source: str
    drain: str
    width: float       # planned total width, µm (on the grid, at least the kit's minimum width)
    length: float      # µm
    role: str          # 'evaluate', 'reset', 'balanced', 'precharge' or 'foot' (a clocked cell's foot or head)
    ideal: float = 0.0  # the equivalent-inverter width before the grid and the floor, µm


@dataclass(frozen=True)
class CellSpec:
    """Everything later stages need about one cell: plain data."""
    name: str
    function: str
    skew: str | None   # None at S = 1
    s: int
    drive: int
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    devices: tuple[SizedDevice, ...]
    ratio: float
    logic: tuple[tuple[str, str], ...] = ()   # (output, boolean in Liberty syntax: ! & | and parentheses)
    notes: tuple[str, ...] = ()
    clock: Clock | None = None                # a clocked cell's clock; `logic` then includes it
    data_logic: tuple[tuple[str, str], ...] = ()   # a clocked cell's logic while it evaluates

    @property
    def ports(self) -> tuple[str, ...]:
        """The declared port order: outputs, inputs, VDD, VSS (the Verilog module's and the
        CDL's `.SUBCKT` line's; the LVS harness instantiates the cell in it)."""
        return port_order(self.outputs, self.inputs)


def port_order(outputs, inputs) -> tuple[str, ...]:
    return (*outputs, *inputs, "VDD", "VSS")


def cell_name(function: str, skew: str, s: int, drive: int, clocked: bool = False) -> str:
    tag = "s1" if s == 1 else f"{skew}{s}"
    return f"rsm_{function}_{tag}{'c' if clocked else ''}_x{drive}"


def check_request(function: str, skew: str, s: int, drive: int, clocked: bool = False) -> Function:
    fn = get_function(function, skew, clocked)
    if function in ONLY_SKEW and skew != ONLY_SKEW[function]:
        raise ReskewError(f"{function} is offered as {ONLY_SKEW[function].upper()} only")
    if (clocked or function in ("pg2", "pg4", "nor6")) and s == 1:
        kind = "clocked-precharge cells" if clocked else f"{function} blocks"
        raise ReskewError(f"{kind} are offered at S = 2 and 3 only (they are skewed by nature)")
    if s not in STRENGTHS:
        raise ReskewError(f"skew ratio S={s} is outside 1..3")
    if drive not in DRIVES:
        raise ReskewError(f"drive x{drive} is not offered (use 1 or 2)")
    return fn


def size_cell(function: str, skew: str, s: int, drive: int, rules: Rules, clocked: bool = False,
              foot: dict[str, float] | None = None) -> CellSpec:
    """foot: units of the clocked foot/head per kind (default: benches/foot.py's result; the
    bench passes its own while it searches)."""
    if skew not in SKEWS:
        raise ReskewError(f"skew '{skew}' is unknown (use ls or hs)")
    fn = check_request(function, skew, s, drive, clocked)
    ratio = inverter_ratio()
    length = max(rules.Gat_a1, rules.Gat_a2)
    rows = rows_of(function)
    floor = rules.snap_up(rules.min_device_width * rows)     # each row's copy at least Act_a
    reset_kind = None if s == 1 else ("p" if skew == "ls" else "n")
    devices: list[SizedDevice] = []
    notes: list[str] = []
    transistors = [t for _, pdn, pun in cell_networks(fn) for t in pdn + pun]
    for t in transistors:
        ideal = unit_width(t.kind, ratio) * t.stack * drive
        role = "balanced"
        if reset_kind is not None:
            role = "reset" if t.kind == reset_kind else "evaluate"
            if role == "reset":
                ideal /= s
        width = rules.snap_up(ideal)
        if width < floor:
            per_row = f" ({rows} rows of {rules.min_device_width:.3f})" if rows > 1 else ""
            notes.append(f"{t.name} width {width:.3f} raised to the kit's minimum width {floor:.3f}{per_row} (Act_a): "
                         f"skew reached {s * ideal / floor:.2f}, not {s}")
            width = floor
        elif width < rules.contact_floor:
            notes.append(f"{t.name} width {width:.3f} under the contact floor {rules.contact_floor:.3f}: "
                         "drawn at that width, its diffusion widened only at the contacts (dog-bone)")
        devices.append(SizedDevice(t.name, t.kind, t.gate, t.source, t.drain, width, length, role, ideal))
    inputs = fn.inputs
    logic = fn.logic
    if fn.clock:
        clk = fn.clock
        supply = "VDD" if clk.kind == "p" else "VSS"
        nodes = [supply] + [f"c{clk.kind}{k + 1}" for k in range(clk.stack - 1)] + [fn.output]
        width, factor = PRECHARGE_SIZE[clk.kind]
        for k in range(clk.stack):
            devices.append(SizedDevice(f"M{clk.kind.upper()}C{k}", clk.kind, clk.pin, nodes[k], nodes[k + 1],
                                       rules.snap_up(width * drive), rules.snap_up(length * factor), "precharge",
                                       width * drive))
        devices = _with_foot(devices, clk, drive, ratio, length, rules, foot or foot_units())
        inputs = inputs + (clk.pin,)
        logic = tuple((o, clk.logic(expr)) for o, expr in fn.logic)
    return CellSpec(
        name=cell_name(function, skew, s, drive, clocked), function=function,
        skew=None if s == 1 else skew, s=s, drive=drive,
        inputs=inputs, outputs=tuple(o for o, _ in fn.outputs), devices=tuple(devices),
        ratio=ratio, logic=logic, notes=tuple(notes), clock=fn.clock,
        data_logic=fn.logic if fn.clock else ())


def _with_foot(devices: list[SizedDevice], clk: Clock, drive: int, ratio: float, length: float,
               rules: Rules, units: dict[str, float]) -> list[SizedDevice]:
    """The evaluation network moved off its rail onto a clocked device: LS, an nmos foot
    (VSS -> foot) on CLK under the pull-down; HS, a pmos head (VDD -> head) on CLKN over
    the pull-up.  The precharge stack is of the other kind, so the foot is `clk.kind`'s dual."""
    kind = "n" if clk.kind == "p" else "p"
    rail = "VSS" if kind == "n" else "VDD"
    node = FOOT_NODE[kind]
    ideal = units[kind] * unit_width(kind, ratio) * drive
    moved = [replace(d, source=node) if d.role == "evaluate" and d.source == rail else d for d in devices]
    foot = SizedDevice(f"M{kind.upper()}F", kind, clk.pin, rail, node, rules.snap_up(ideal), length, "foot", ideal)
    return moved + [foot]


def split_rows(spec: CellSpec, rows: int, rules: Rules) -> CellSpec:
    """The share of a multi-row cell drawn in each row: every device at 1/rows
    of its width (the rows are parallel copies), never under the kit's minimum
    width (under the contact floor it is drawn as a dog-bone)."""
    floor = rules.min_device_width
    devices, notes = [], list(spec.notes)
    for d in spec.devices:
        w = rules.snap_up(d.width / rows)
        if w < floor:
            notes.append(f"{d.name}: {rows} rows of {w:.3f} um raised to the kit's minimum width {floor:.3f} "
                         f"(drawn {rows * floor:.3f} um in all, sized {d.width:.3f})")
            w = floor
        devices.append(replace(d, width=w, ideal=d.ideal / rows))
    return replace(spec, devices=tuple(devices), notes=tuple(notes))


def plan_text(spec: CellSpec) -> str:
    lines = [f"cell {spec.name}: function {spec.function}, "
             f"{'balanced' if spec.s == 1 else spec.skew.upper()} S={spec.s}, drive x{spec.drive}",
             f"  unit inverter: Wn={UNIT_NMOS_WIDTH:.3f} um, Wp/Wn={spec.ratio:.3f} (benches/inverter_ratio.py)",
             "  skew by downsizing the reset network by S" + (
                 "; precharge stack of two, longer L; a clocked "
                 + ("foot" if spec.clock.kind == "p" else "head") + " in series with the evaluation "
                 "network (benches/foot.py)" if spec.clock else ""),
             f"  {'device':6} {'type':13} {'gate':5} {'source':6} {'drain':6} {'W/um':>6} {'L/um':>5}  role"]
    for d in spec.devices:
        dev = "sg13_lv_nmos" if d.kind == "n" else "sg13_lv_pmos"
        lines.append(f"  {d.name:6} {dev:13} {d.gate:5} {d.source:6} {d.drain:6} {d.width:6.3f} {d.length:5.3f}  {d.role}")
    lines += [f"  note: {n}" for n in spec.notes]
    return "\n".join(lines)
