#!/usr/bin/env python3
"""How many Metal2 input links one row of a two-row pg4 x2 holds (README, pg4 x2).

For the best `--candidates` "group copies" placements of `crowding_orders`
(each output's network folded x2 as whole copies side by side, the style whose
row tracks route) and each pad bias, one row is drawn (`_draw_row`, shared top
rail, the loosest router-access mode) with every subset of the linked inputs
drawn in it, and the script prints the subsets that route, the largest, and
whether some split of the links between the two rows routes in both (the
question `_stack_split_links` answers, for every split at once).  A subset is
tried only if every subset one smaller routed (a row that cannot hold a link
cannot hold it with more); each drawing gets `--limit` seconds (SIGALRM).

  .venv/bin/python benches/pg4x2_link_capacity.py ls 2 [--bias 0 -1 1] [--candidates 1] [--limit 20]

Measured 2026-12-16 (one core each, candidate 0; see README):
  ls2 bias -1: any one link routes, no two (4.1 s; 8.9 s on a loaded core); ls2 bias 0: any two, no three (226 s);
  hs2 bias 1: any two, no three (257 s); hs2 bias 0 and -1: no row tracks even with no link.
  ls3: bias 0 at most two (362 s), -1 at most one (8.2 s), +1 no tracks; hs3: bias +1 at most two
  (419 s, one drawing over 20 s), 0 and -1 no tracks.
  Six inputs need a link (P3, P2, P1 across both networks; G0, G1, G2 between the copies),
  so no split of them between two rows routes.
"""

import argparse
import itertools
import signal
import time

from reskew import ReskewError
from reskew.drawing import geometry
from reskew.netlist.sizing import size_cell, split_rows
from reskew.placement import euler
from reskew.placement.row import row_frame
from reskew.rules import load_rules


class _Timeout(Exception):
    pass


def _alarm(*_):
    raise _Timeout()


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("skew", choices=("ls", "hs"))
    ap.add_argument("s", type=int, choices=(2, 3))
    ap.add_argument("--bias", type=int, nargs="+", default=[0, -1, 1])
    ap.add_argument("--candidates", type=int, default=1)
    ap.add_argument("--limit", type=int, default=20, help="seconds per drawing")
    a = ap.parse_args()
    rules = load_rules()
    frame = row_frame(rules)
    spec = split_rows(size_cell("pg4", a.skew, a.s, 2, rules), 2, rules)
    floor = rules.snap_up(rules.Cnt_a + 2 * rules.Cnt_c)
    cols = euler.columns(spec)
    signal.signal(signal.SIGALRM, _alarm)

    def routes(p, bias, subset):
        signal.alarm(a.limit)
        try:
            geometry._draw_row(p, spec.inputs, spec.outputs, rules, frame, bias, False, False, True,
                               link_inputs=set(subset))
            return "yes"
        except _Timeout:
            return "timeout"
        except ReskewError:
            return "no"
        finally:
            signal.alarm(0)

    for ci, (breaks, path) in enumerate(euler.crowding_orders(spec, frame, floor, cols, keep=a.candidates)):
        p = euler.place(spec, frame, floor, cols, breaks, path, "group copies")
        linked = geometry._linked_inputs(p)
        print(f"{spec.name} candidate {ci}: {' '.join(g.input for s in p.strips for g in s.gates)}")
        print(f"  linked inputs: {', '.join(linked)}")
        for bias in a.bias:
            t0 = time.time()
            ok, timeouts = {}, 0
            for k in range(len(linked) + 1):
                for sub in itertools.combinations(linked, k):
                    if k and not all(ok.get(tuple(x for x in sub if x != y)) for y in sub):
                        ok[sub] = False
                        continue
                    res = routes(p, bias, sub)
                    timeouts += res == "timeout"
                    ok[sub] = res == "yes"
            good = [s for s, v in ok.items() if v]
            splits = [s for s in good if ok.get(tuple(x for x in linked if x not in s))]
            largest = max((len(s) for s in good), default=None)
            print(f"  bias {bias:+d}: {len(good)} subsets route, largest {largest} link(s); "
                  f"splits routing in both rows: {len(splits)}; {timeouts} timeouts; {time.time() - t0:.1f} s")


if __name__ == "__main__":
    main()
