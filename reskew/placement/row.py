"""The row template: where diffusion may lie in a row, from the rules.

A row has a supply rail on each edge (Metal1, `rail_width`, centred on the
edge) with a tie under it: a p+ substrate tie under VSS, an n+ well tie under
VDD, as the kit's cells do, so that cells abut and rows mirror.  Between the
ties lie the nmos diffusion (VSS side), a gap for the gate contacts, and the
pmos diffusion (VDD side).
"""

from __future__ import annotations

from dataclasses import dataclass, replace

from ..rules import Rules


@dataclass(frozen=True)
class RowTemplate:
    rows: int = 1
    rails: tuple[str, ...] = ("VSS", "VDD")   # bottom to top, one more than rows

    def __post_init__(self):
        if len(self.rails) != self.rows + 1:
            raise ValueError("a row template needs one rail more than rows")


@dataclass(frozen=True)
class RowFrame:
    """Vertical limits within one row (µm, from the VSS rail upward)."""
    height: float
    tie_half: float          # tie Activ half height about the rail centre
    n_bottom: float          # lowest nmos Activ edge
    p_top: float             # highest pmos Activ edge
    n_top: float             # highest nmos Activ edge (NW_d below the fixed well edge)
    p_bottom: float          # lowest pmos Activ edge (NW_c inside the well)
    gap_min: float           # least space between nmos and pmos Activ
    pad_w: float             # gate-contact Metal1 pad width
    pad_h: float             # gate-contact Metal1 pad height
    strap_w: float           # Metal1 strap width over diffusion contacts
    pitch: float             # contacted gate pitch
    grid: float
    min_width: float = 0.0   # the narrowest transistor (rules.min_device_width)

    @property
    def n_budget(self) -> float:
        return round(self.n_top - self.n_bottom, 6)

    @property
    def p_budget(self) -> float:
        return round(self.p_top - self.p_bottom, 6)


def row_frame(r: Rules) -> RowFrame:
    tie_half = r.Cnt_a / 2 + r.Cnt_c
    strap_w = r.V1_a + 2 * r.V1_c                 # a Via1 lands on any strap
    pad_w = r.V1_a + 2 * r.V1_c1                  # a router's Via1 fits with endcaps
    pad_h = r.snap_up(max(r.V1_a + 2 * r.V1_c, r.Cnt_a, r.M1_d / pad_w))
    psd_tie_edge = tie_half + r.pSD_c1            # substrate-tie pSD edge
    n_bottom = max(
        tie_half + r.Act_b,                        # Activ to tie Activ
        psd_tie_edge + r.pSD_j,                    # pSD to NFET gate
        psd_tie_edge + r.pSD_d,                    # pSD to N+ Activ
        tie_half + r.Gat_d + r.Gat_c,              # poly end cap to tie Activ
        r.rail_width / 2 + r.M1_b + r.M1_c1 - r.Cnt_c,  # drain strap to rail
    )
    well_tie_edge = r.row_height - tie_half
    p_top = r.row_height - max(
        tie_half + r.Act_b,
        tie_half + r.pSD_d1 + r.pSD_i,             # pSD (stopped short of the n+ tie) encloses the PFET gate
        tie_half + r.Gat_d + r.Gat_c,
        r.rail_width / 2 + r.M1_b + r.M1_c1 - r.Cnt_c,
    )
    del well_tie_edge
    # Gate pads sit in the gap with M1_b to the diffusion straps, whose ends
    # reach M1_c1 past the outermost contact (Cnt_c inside the Activ edge).
    strap_overhang = r.M1_c1 - r.Cnt_c
    pad_clear = strap_overhang + r.M1_b + pad_h / 2
    cont_clear = r.Cnt_e + r.Cnt_a / 2
    gap_min = max(2 * max(pad_clear, cont_clear), r.NW_c + r.NW_d, r.pSD_i + r.pSD_j)
    pitch = r.Gat_a1 + 2 * r.Cnt_f + r.Cnt_a
    # The NWell edge is fixed library-wide (as in the kit) so that any two
    # cells abut: nmos stays NW_d below it, pmos NW_c above it.
    n_top = round(r.nwell_edge - r.NW_d, 6)
    p_bottom = max(r.nwell_edge + r.NW_c, n_top + r.snap_up(gap_min))
    return RowFrame(
        height=r.row_height, tie_half=tie_half,
        n_bottom=r.snap_up(n_bottom), p_top=round(r.row_height - r.snap_up(r.row_height - p_top), 6),
        n_top=n_top, p_bottom=round(p_bottom, 6), grid=r.grid, min_width=r.min_device_width,
        gap_min=r.snap_up(gap_min), pad_w=r.snap_up(pad_w), pad_h=pad_h,
        strap_w=r.snap_up(strap_w), pitch=r.snap_up(pitch))


def lend_to_pmos(frame: RowFrame, r: Rules, n_height: float) -> RowFrame:
    """The frame with the pmos diffusion allowed down to NW_c inside the fixed
    well edge, as far as an nmos row of n_height (its widest finger) leaves the
    gap (gap_min) free: a row whose nmos is short lends its room to the pmos."""
    lowest = max(r.nwell_edge + r.NW_c, frame.n_bottom + n_height + frame.gap_min)
    return replace(frame, p_bottom=round(max(r.snap_up(lowest), 0), 6)) if lowest < frame.p_bottom else frame
