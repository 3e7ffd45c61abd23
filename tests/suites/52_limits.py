#!/usr/bin/env python3
"""Output limits that hold (issue 11): every output of every cell, loaded to its max_capacitance and
driven by the slowest input ramp of the tables, keeps its transition within max_transition at every
corner, so its fanout stays inside the fanout's own tables.

Reads only the committed Liberty files (lib/yarq_<corner>.lib) with its own table interpolation
(linear in load between indices, as OpenSTA):
- limits_hold_<corner>: transition at (each slew index, max_capacitance) <= max_transition, every
  rise_transition and fall_transition table of every arc ending at the output.
- limits_same_in_every_corner: one max_capacitance per output pin in all three files.
- limits_tight_<slowest>: at the slowest corner each max_capacitance below the last load index is the load
  where the transition reaches max_transition (within 0.5 %), not a smaller value picked for safety.
- planted_limit_raised: a copy of the slow Liberty with one max_capacitance raised to the last load index
  where that breaks max_transition must fail limits_hold.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path[:0] = [os.path.join(ROOT, "char"), os.path.join(ROOT, "scripts")]
import libparse as LP  # noqa: E402
import settings as S  # noqa: E402
import yarqkit as yk  # noqa: E402

say = yk.say
CORNERS = list(S.CORNERS)  # char/settings.py names them once
SLOWEST = S.LIMIT_CORNER
TIGHT = 0.005


def floats(v):
    return [float(x) for x in (v if isinstance(v, list) else [v])[0].split(",")]


def interp(xs, ys, x):
    """Linear in x between the two neighbouring indices (extrapolated from the end pair outside)."""
    k = next((i for i in range(1, len(xs) - 1) if x <= xs[i]), len(xs) - 1)
    return ys[k - 1] + (x - xs[k - 1]) * (ys[k] - ys[k - 1]) / (xs[k] - xs[k - 1])


def transitions_at(lib):
    """{(cell, out): (max_capacitance, max_transition, [(arc, key, slew, transition at max_cap)])}."""
    out = {}
    for c in lib.sub("cell"):
        limit = min([float(p.attrs["max_transition"]) for p in c.sub("pin") if "max_transition" in p.attrs]
                    or [float(lib.attrs["default_max_transition"])])
        for p in c.sub("pin"):
            timings = p.sub("timing")
            if not timings:
                continue
            if "max_capacitance" not in p.attrs:
                out[(c.args[0], p.args[0])] = (None, limit, [])
                continue
            cap = float(p.attrs["max_capacitance"])
            rows = []
            for t in timings:
                for key in ("rise_transition", "fall_transition"):
                    g = t.sub(key)[0]
                    slews, loads = floats(g.attrs["index_1"]), floats(g.attrs["index_2"])
                    for s, row in zip(slews, LP.table(g)):
                        rows.append((t.attrs["related_pin"], key, s, interp(loads, row, cap)))
            out[(c.args[0], p.args[0])] = (cap, limit, rows)
    return out


def violations(lib):
    bad = []
    for (cell, pin), (cap, limit, rows) in sorted(transitions_at(lib).items()):
        if cap is None:
            bad.append(f"{cell}.{pin}: no max_capacitance")
            continue
        for rel, key, s, tr in rows:
            if tr > limit:
                bad.append(f"{cell}.{pin} {rel} {key} at slew {s} ns, {cap} pF: {tr:.4g} ns > {limit} ns")
    return bad


def looseness(slow):
    """(outputs whose limit below the last load index is not the max_transition crossing, count below)."""
    loose, below = [], 0
    for (cell, pin), (cap, limit, rows) in sorted(transitions_at(slow).items()):
        last_load = max(floats(slow.sub("cell", cell)[0].sub("pin", pin)[0].sub("timing")[0]
                               .sub("rise_transition")[0].attrs["index_2"]))
        if cap is None or cap >= last_load:  # capped: the cell meets max_transition at every load
            continue
        below += 1
        worst = max(r[3] for r in rows)
        if worst < (1 - TIGHT) * limit:
            loose.append(f"{cell}.{pin}: {cap} pF reaches only {worst:.4g} ns of {limit} ns")
    return loose, below


def main():
    libs, texts = {}, {}
    for k in CORNERS:
        p = os.path.join(ROOT, "lib", f"yarq_{k}.lib")
        try:
            texts[k] = open(p).read()
            libs[k] = LP.parse(texts[k])
        except (OSError, ValueError, IndexError) as e:
            say(False, f"limits_read_{k}", f"{p}: {e}")
    for k, lib in libs.items():
        bad = violations(lib)
        n = len(transitions_at(lib))
        say(not bad and n > 0, f"limits_hold_{k}", "; ".join(bad[:3]) or "no outputs with arcs")
        print(f"  {k}: {n} outputs; transition at max_capacitance, slowest ramp, worst "
              f"{max((r[3] for v in transitions_at(lib).values() for r in v[2]), default=0):.4g} ns")
    if len(libs) == len(CORNERS):
        caps = {k: {key: v[0] for key, v in transitions_at(lib).items()} for k, lib in libs.items()}
        diff = [f"{c}.{p}: " + ", ".join(f"{k} {caps[k].get((c, p))}" for k in CORNERS)
                for (c, p) in caps[CORNERS[0]] if len({caps[k].get((c, p)) for k in CORNERS}) != 1]
        say(not diff, "limits_same_in_every_corner", "; ".join(diff[:3]))
    if SLOWEST not in libs:
        return
    slow = libs[SLOWEST]
    loose, below = looseness(slow)
    say(not loose, f"limits_tight_{SLOWEST}", "; ".join(loose[:3]))
    print(f"  {SLOWEST}: {below} outputs limited below the last load index")
    # planted: the first output limited below the last load index, raised to it, must break the check
    text = texts[SLOWEST]
    top = max(floats(slow.sub("lu_table_template")[0].attrs["index_2"]))
    m = None
    for m in re.finditer(r"(max_capacitance : )([0-9.]+)(;)", text):
        if float(m.group(2)) < top:
            break
    else:
        m = None
    if m is None:
        return say(False, "planted_limit_raised", f"no output limited below {top} pF to raise")
    damaged = text[:m.start(2)] + repr(top) + text[m.end(2):]
    say(bool(violations(LP.parse(damaged))), "planted_limit_raised",
        f"max_capacitance {m.group(2)} -> {top} at offset {m.start(2)} of the slow Liberty was not caught")
    # just past each side of the two gates: the same limit 1 % up breaks limits_hold, 1 % down breaks
    # limits_tight (TIGHT 0.5 %); 0.1 % down passes both
    for tag, factor, hold_ok, tight_ok in (("1pct_up", 1.01, False, True), ("1pct_down", 0.99, True, False),
                                           ("0p1pct_down", 0.999, True, True)):
        lib = LP.parse(text[:m.start(2)] + f"{float(m.group(2)) * factor:.6g}" + text[m.end(2):])
        got = (not violations(lib), not looseness(lib)[0])
        say(got == (hold_ok, tight_ok), f"planted_limit_{tag}",
            f"max_capacitance {m.group(2)} x{factor}: hold ok={got[0]}, tight ok={got[1]}; "
            f"want {hold_ok}, {tight_ok}")


if __name__ == "__main__":
    main()
