"""One-page datasheet per cell (PNG), from plain data only: the characterisation
result (reskew.char), a PNG of the layout (rendered from the GDS by
views.plot) and, when the kit has a nearest cell, that cell's Liberty values.
"""

from __future__ import annotations

from pathlib import Path

from .. import char as ch


def _fmt(x, unit=""):
    return f"{x:.4g}{unit}"


def datasheet(result: dict, layout_png: Path, out: Path, kit: dict | None = None,
              kit_name: str | None = None) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.image as mpimg
    import matplotlib.pyplot as plt

    info = result["info"]
    c = result["corner"]
    fig = plt.figure(figsize=(8.27, 11.69), dpi=110)   # A4 portrait
    fig.suptitle(f"{result['cell']}  -  {info['function']}, "
                 f"{'balanced' if info.get('s', 1) == 1 else (info.get('skew') or '').upper() + ' S=' + str(info.get('s'))}"
                 f", x{info.get('drive')}   ({c['model']}, {c['vdd']} V, {c['temp']:g} C)", fontsize=11)
    gs = fig.add_gridspec(4, 2, height_ratios=[1.25, 1.0, 1.1, 0.7], hspace=0.45, wspace=0.3)

    ax = fig.add_subplot(gs[0, 0])
    if Path(layout_png).is_file():
        ax.imshow(mpimg.imread(str(layout_png)))
    ax.set_title(f"layout {info['width']:.2f} x {info['height']:.2f} um, area {info['area']:.3f} um2", fontsize=8)
    ax.axis("off")

    # sizing and truth tables (text)
    ax = fig.add_subplot(gs[0, 1])
    ax.axis("off")
    lines = ["transistors (W x L um, role):"]
    for d in info["devices"][:14]:
        lines.append(f"  {d['name']:<6}{d['kind']} g={d['gate']:<4} {d['w']:.3f} x {d['l']:.2f}  {d['role']}")
    if len(info["devices"]) > 14:
        lines.append(f"  ... {len(info['devices']) - 14} more")
    lines.append("")
    ins, outs = info["inputs"], info["outputs"]
    lines.append("truth table: " + " ".join(ins) + " | " + " ".join(outs))
    rows = {o: result["truth"][o] for o in outs}
    for k in range(len(rows[outs[0]])):
        vec = rows[outs[0]][k][0]
        vals = ["x" if rows[o][k][1] is None else str(rows[o][k][1]) for o in outs]
        lines.append("   " + " ".join(str(vec[p]) for p in ins) + " | " + " ".join(vals))
        if k >= 9:
            lines.append("   ...")
            break
    ax.text(0, 1, "\n".join(lines), va="top", family="monospace", fontsize=6.5)

    # delay and transition against load at two slews, first arc
    slews = (ch.INDEX_SLEW[1], ch.INDEX_SLEW[4])
    for col, q in enumerate(("delay", "transition")):
        ax = fig.add_subplot(gs[1, col])
        for e in result["arcs"][:2]:
            for s, ls in zip(slews, ("-", "--")):
                for edge, mk in (("rise", "^"), ("fall", "v")):
                    ys = [ch.point(e, s, l)[edge][q] for l in ch.INDEX_LOAD]
                    ax.plot([l * 1000 for l in ch.INDEX_LOAD], ys, ls, marker=mk, ms=3,
                            label=f"{e['related']}->{e['output']} {edge}, slew {s} ns")
        ax.set_xlabel("load (fF)", fontsize=8)
        ax.set_ylabel(f"{q} (ns)", fontsize=8)
        ax.set_title(f"{'50-50 % delay' if q == 'delay' else '20-80 % transition'}", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
        if col == 0:
            ax.legend(fontsize=5)

    # pins, leakage
    ax = fig.add_subplot(gs[2, 0])
    ax.axis("off")
    caps = ch.pin_caps(result)
    lines = ["input capacitance (fF, rise / fall):"]
    lines += [f"  {p}: {cr * 1000:.3f} / {cf * 1000:.3f}" for p, (cr, cf) in caps.items()]
    lines += ["", "leakage per state (pW):"]
    for st in result["static"][:16]:
        lines.append(f"  {ch.when_text(st['vector'], info['inputs']):<22} {st['leakage']:.2f}")
    ax.text(0, 1, "\n".join(lines), va="top", family="monospace", fontsize=6.5)

    ax = fig.add_subplot(gs[2, 1])
    ax.axis("off")
    ev, rs = ch.eval_edge(info)
    lines = [f"at slew {ch.COMMON[0]} ns, load {ch.COMMON[1]} pF:"]
    for e in result["arcs"]:
        p = ch.point(e, *ch.COMMON)
        when = ch.arc_when(info, e, result["arcs"])
        lines.append(f"  {e['related']}->{e['output']} ({e['sense'].split('_')[0]}"
                     + (f", when {when}" if when else ", the clock's arc" if e["related"] in ch.clock_pins(info)
                        else "") + "):")
        lines.append(f"    eval ({ev}) {p[ev]['delay'] * 1000:.1f} ps, tr {p[ev]['transition'] * 1000:.1f} ps")
        lines.append(f"    reset ({rs}) {p[rs]['delay'] * 1000:.1f} ps, tr {p[rs]['transition'] * 1000:.1f} ps")
        lines.append(f"    internal energy rise/fall {p['rise']['energy'] * 1000:.2f}/{p['fall']['energy'] * 1000:.2f} fJ")
    ax.text(0, 1, "\n".join(lines[:26]), va="top", family="monospace", fontsize=6.5)

    # comparison row
    ax = fig.add_subplot(gs[3, :])
    ax.axis("off")
    if kit and kit_name:
        e = result["arcs"][0]
        p = ch.point(e, *ch.COMMON)
        kt = kit["timing"].get((e["related"], e["output"]), {})
        kv = {q: kt[q][1][1] for q in kt}
        hdr = f"{'':<22}{'area um2':>10}{'Cin ' + e['related'] + ' fF':>10}{'leak pW':>10}" \
              f"{'t_rise ps':>11}{'t_fall ps':>11}"
        ours = f"{result['cell']:<22}{info['area']:>10.3f}{caps[e['related']][0] * 1000:>10.3f}" \
               f"{sum(s['leakage'] for s in result['static']) / len(result['static']):>10.1f}" \
               f"{p['rise']['delay'] * 1000:>11.1f}{p['fall']['delay'] * 1000:>11.1f}"
        theirs = f"{kit_name + ' (kit lib)':<22}{kit['area']:>10.3f}{kit['caps'].get(e['related'], 0) * 1000:>10.3f}" \
                 f"{kit['leakage']:>10.1f}{kv.get('cell_rise', float('nan')) * 1000:>11.1f}" \
                 f"{kv.get('cell_fall', float('nan')) * 1000:>11.1f}"
        txt = f"nearest kit cell, arc {e['related']}->{e['output']} at the common point (typ):\n{hdr}\n{ours}\n{theirs}"
    else:
        txt = "no kit cell of the same function and drive to compare with"
    ax.text(0, 1, txt, va="top", family="monospace", fontsize=7)

    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(str(out))
    plt.close(fig)
    return out
