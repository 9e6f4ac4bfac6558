"""`reskew rules|synth|lib|verify`: the command line.

Bad input (unknown cell, impossible request, unusable rules, missing kit)
is reported in one line on stderr with exit status 2, and nothing is written.
"""

from __future__ import annotations

import sys
import time
from pathlib import Path

import click

from . import ReskewError


def _fail(exc: Exception):
    click.echo(f"reskew: error: {exc}", err=True)
    sys.exit(2)


class _Group(click.Group):
    def invoke(self, ctx):
        try:
            return super().invoke(ctx)
        except ReskewError as exc:
            _fail(exc)


@click.group(cls=_Group)
def main():
    """reskew-mill: monotonic static CMOS cells for IHP SG13G2."""


@main.command()
@click.option("--from-kit", is_flag=True, required=True, help="Read the rule values from the kit in $PDK_ROOT.")
def rules(from_kit):
    """Write the rule table (YAML) to stdout."""
    from .rules.from_kit import dump_table, table_from_kit

    click.echo(dump_table(table_from_kit()), nl=False)


def _kit_present():
    from .verification.kit import pdk_root

    pdk_root()


@main.command()
@click.argument("function")
@click.option("--skew", type=str, default="ls", show_default=True, help="ls (fast fall) or hs (fast rise).")
@click.option("--s", "s", type=int, default=1, show_default=True, help="Skew ratio S, 1..3.")
@click.option("--drive", type=int, default=1, show_default=True, help="Drive, 1 or 2.")
@click.option("--rules", "rules_path", type=str, default=None, help="Rule table (default: rules/sg13g2.yaml).")
@click.option("--height", type=int, default=None,
              help="Rows the cell spans: the function's own (nor6 and pg4: 2, the others: 1); another is refused.")
@click.option("--clocked", is_flag=True, help="Clocked-precharge variant (pin CLK for LS, CLKN for HS).")
@click.option("--plan", is_flag=True, help="Print the sizing and placement plan, write nothing.")
@click.option("--out", type=click.Path(path_type=Path), default=Path("build"), show_default=True)
def synth(function, skew, s, drive, height, rules_path, clocked, plan, out):
    """Generate one cell: build/gds/<cell>.gds and build/cdl/<cell>.cdl."""
    from .netlist.sizing import plan_text
    from .rules import load_rules
    from .synth import build, build_request, write

    _kit_present()
    table = load_rules(rules_path)
    built = build(function.lower(), skew.lower(), s, drive, height, rules=table, clocked=clocked)
    if plan:
        click.echo(plan_text(built.spec))
        click.echo(placement_text(built))
        return
    gds, cdl = write(built, out)
    click.echo(gds)
    click.echo(cdl)


def placement_text(built) -> str:
    from .placement.euler import drawn_widths

    p = built.placement
    drawn = drawn_widths(p.drawn)
    lines = ["  width per device (planned: sizing; drawn: the CDL's fingers summed over every row)",
             f"  {'device':6} {'planned':>8} {'drawn':>8} {'fingers':>7}"]
    for d in built.spec.devices:
        total, count = drawn.get(d.name, (0.0, 0))
        lines.append(f"  {d.name:6} {d.width:8.3f} {total:8.3f} {count:7d}")
    lines += [f"  placement: fold n x{p.n_fold}, p x{p.p_fold}, {len(p.strips)} strip(s), width "
              f"{built.geometry.width / 1000:.2f} um ({built.geometry.width // 480} sites)"]
    for i, strip in enumerate(p.strips):
        lines.append(f"  strip {i}: gates {' '.join(g.input for g in strip.gates)}")
        lines.append(f"    n diffusion: {' | '.join(n or '-' for n in strip.n_nets)}")
        lines.append(f"    p diffusion: {' | '.join(n or '-' for n in strip.p_nets)}")
    lines += [f"  note: {n}" for n in p.notes]
    return "\n".join(lines)


@main.command()
@click.option("--set", "set_path", type=str, default=None, help="Cell set (default: cells.toml).")
@click.option("--rules", "rules_path", type=str, default=None)
@click.option("--out", type=click.Path(path_type=Path), default=Path("build"), show_default=True)
@click.option("--views", "views_text", type=str, default="gds,cdl", show_default=True,
              help="all, or some of gds,cdl,lef,pex,lib,v,datasheet (lib: typ and slow).")
@click.option("--lib-dir", type=click.Path(path_type=Path), default=None,
              help="Where the .lef/.lib/.v files go (default: the repository's lib/).")
def lib(set_path, rules_path, out, views_text, lib_dir):
    """Build every cell of the set (GDS and CDL) and the views asked for."""
    from .char import parse_views

    views = parse_views(views_text)
    from rich.progress import track

    from .library import load_set
    from .rules import load_rules
    from .synth import build, build_request, write

    _kit_present()
    table = load_rules(rules_path)
    requests = load_set(set_path)
    built = []
    t0 = time.perf_counter()
    for req in track(requests, description="synthesising"):
        built.append(build_request(req, table))
    for b in built:
        write(b, out)
    click.echo(f"{len(built)} cells written under {out}/gds and {out}/cdl in {time.perf_counter() - t0:.2f} s")
    if set(views) - {"gds", "cdl"}:
        _views(built, views, out, "typ,slow", 1.2, False, lib_dir=lib_dir)


def _views(built, views, out, corner_text, vdd, fresh, jobs=None, lib_dir=None):
    from .char import cell_info, make_views, parse_corners

    corners = parse_corners(corner_text, vdd)
    cells = [{"name": b.name, "gds": out / "gds" / f"{b.name}.gds", "cdl": out / "cdl" / f"{b.name}.cdl",
              "info": cell_info(b), "built": b} for b in built]
    extra = {"lib_dir": lib_dir} if lib_dir else {}
    written = make_views(cells, views, out, corners, fresh=fresh, echo=click.echo, workers=jobs, **extra)
    for kind, paths in written.items():
        if isinstance(paths, list):
            click.echo(f"{kind}: {len(paths)} file(s), e.g. {paths[0]}" if paths else f"{kind}: none")
    if "seconds" in written:
        click.echo(f"characterised {len(cells)} cells at {corner_text} in {written['seconds']:.1f} s "
                   f"on {written['workers']} processes ({written['fresh']} cell-corners simulated, "
                   f"the rest from build/char)")


@main.command()
@click.option("--set", "set_path", type=str, default=None, help="Cell set (default: cells.toml).")
@click.option("--rules", "rules_path", type=str, default=None)
@click.option("--out", type=click.Path(path_type=Path), default=Path("build"), show_default=True)
@click.option("--corner", "corner_text", type=str, default="typ,slow", show_default=True,
              help="typ (mos_tt, VDD, 25 C) and/or slow (mos_ss, 0.9 VDD, 125 C).")
@click.option("--vdd", type=float, default=1.2, show_default=True, help="Nominal supply (V).")
@click.option("--fresh", is_flag=True, help="Ignore the cached results under build/char.")
@click.option("--jobs", type=int, default=None, help="Parallel processes (default: every core).")
@click.option("--report", type=click.Path(path_type=Path), default=None,
              help="Also write the characterisation report (Markdown).")
@click.option("--lib-dir", type=click.Path(path_type=Path), default=None,
              help="Where the .lib/.v files go (default: the repository's lib/).")
def char(set_path, rules_path, out, corner_text, vdd, fresh, jobs, report, lib_dir):
    """Characterise the set: kpex extraction, ngspice benches, lib/*.lib and lib/rsm.v."""
    from .char import built_cells, parse_corners

    _kit_present()
    parse_corners(corner_text, vdd)
    if jobs is not None and jobs < 1:
        _fail(ValueError(f"--jobs {jobs}: must be at least 1"))
    cells = built_cells(set_path, rules_path, out)
    _views([c["built"] for c in cells], ["lib", "v"], out, corner_text, vdd, fresh, jobs, lib_dir)
    if report:
        from .charreport import run_report

        click.echo(f"report: {run_report(set_path, rules_path, out, report)}")


@main.command()
@click.option("--set", "set_path", type=str, default=None)
@click.option("--rules", "rules_path", type=str, default=None)
@click.option("--out", type=click.Path(path_type=Path), default=Path("build"), show_default=True)
@click.option("--report", type=click.Path(path_type=Path), default=None, help="Write the cell report (Markdown).")
def verify(set_path, rules_path, out, report):
    """Kit DRC (alone and in abutment arrays) and kit LVS of every cell."""
    from .verification.signoff import verify_library

    _kit_present()
    result = verify_library(set_path, rules_path, out, report, echo=click.echo)
    if not result.clean:
        click.echo("verification FAILED", err=True)
        sys.exit(1)
    click.echo("verification passed: every cell DRC clean (alone and abutted) and LVS clean")


if __name__ == "__main__":
    main()
