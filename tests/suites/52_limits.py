#!/usr/bin/env python3
"""Output limits that hold (issue 11): every output of every cell, loaded to its max_capacitance and
driven by the slowest input ramp of the tables, keeps its transition within max_transition at every
corner, so its fanout stays inside the fanout's own tables.

Reads only the committed Liberty files (lib/yarq_<corner>.lib) with its own table interpolation
(linear in load between indices, as OpenSTA), and the cells' recipes (char/cellinfo.py) for which outputs
must be there:
- limits_hold_<corner>: transition at (each slew index, max_capacitance) <= max_transition, every
  rise_transition and fall_transition table of every arc ending at the output; every output of every
  recipe that has arcs is in the file with both transition tables on each arc. A file that cannot be read,
  a missing cell, output, table or max_capacitance is a failure naming it.
- limits_same_in_every_corner: one max_capacitance per output pin in all three files (a file missing
  fails it, naming the corner).
- limits_tight_<slowest>: at the slowest corner each max_capacitance below the last load index is the load
  where the transition reaches max_transition (within 0.5 %), not a smaller value picked for safety.
- planted_limit_raised (and _1pct_up / _1pct_down / _0p1pct_down): a copy of the slow Liberty with one
  max_capacitance raised to the last load index where that breaks max_transition must fail limits_hold;
  1 % up and down must fail the hold and the tightness check, 0.1 % down passes both.
- input_limits_*: each check above run on a removed or garbled copy of its input (tests/lib/damage.py)
  must fail naming what is missing.
"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path[:0] = [os.path.join(ROOT, "char"), os.path.join(ROOT, "scripts"), os.path.join(ROOT, "tests", "lib")]
import cellinfo as ci  # noqa: E402
import damage  # noqa: E402
import libparse as LP  # noqa: E402
import settings as S  # noqa: E402
import yarqkit as yk  # noqa: E402

say = yk.say
CORNERS = list(S.CORNERS)  # char/settings.py names them once
SLOWEST = S.LIMIT_CORNER
TIGHT = 0.005
WORK = os.path.join(ROOT, "build", "test_limits")


class LimitError(Exception):
    """A Liberty that cannot be judged: the message names the cell, pin or table."""


def floats(v):
    return [float(x) for x in (v if isinstance(v, list) else [v])[0].split(",")]


def interp(xs, ys, x):
    """Linear in x between the two neighbouring indices (extrapolated from the end pair outside)."""
    k = next((i for i in range(1, len(xs) - 1) if x <= xs[i]), len(xs) - 1)
    return ys[k - 1] + (x - xs[k - 1]) * (ys[k] - ys[k - 1]) / (xs[k] - xs[k - 1])


def transitions_at(lib):
    """{(cell, out): (max_capacitance, max_transition, [(arc, key, slew, transition at max_cap)])}.
    LimitError naming the cell and pin when a timing group lacks a transition table or a table cannot be
    read."""
    out = {}
    for c in lib.sub("cell"):
        try:
            limit = min([float(p.attrs["max_transition"]) for p in c.sub("pin") if "max_transition" in p.attrs]
                        or [float(lib.attrs["default_max_transition"])])
        except (KeyError, ValueError) as e:
            raise LimitError(f"{c.args[0]}: no max_transition to judge by ({e})")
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
                rel = t.attrs.get("related_pin")
                for key in ("rise_transition", "fall_transition"):
                    g = t.sub(key)
                    where = f"{c.args[0]}.{p.args[0]} arc {rel}->{p.args[0]}"
                    if not g:
                        raise LimitError(f"{where}: no {key} table")
                    try:
                        slews, loads = floats(g[0].attrs["index_1"]), floats(g[0].attrs["index_2"])
                        values = LP.table(g[0])
                    except (KeyError, ValueError) as e:
                        raise LimitError(f"{where} {key}: {e}")
                    if len(values) != len(slews) or any(len(r) != len(loads) for r in values):
                        raise LimitError(f"{where} {key}: values are not {len(slews)} x {len(loads)}")
                    for s, row in zip(slews, values):
                        rows.append((rel, key, s, interp(loads, row, cap)))
            out[(c.args[0], p.args[0])] = (cap, limit, rows)
    return out


def expected_outputs():
    """{(cell, out)}: every output of every recipe that has a timing arc."""
    want = set()
    for name in ci.all_cells():
        c = ci.load(name)
        for a in c.arcs():
            want.add((name, a[1]))
    return want


def violations(lib, want=None):
    """Problems of one parsed Liberty: an output over max_transition at max_capacitance, without
    max_capacitance, or (want: the outputs that must be there) missing."""
    bad = []
    got = transitions_at(lib)
    for cell, pin in sorted((want or set()) - set(got)):
        bad.append(f"{cell}.{pin}: not in the file (no cell group, pin or timing arc)")
    for (cell, pin), (cap, limit, rows) in sorted(got.items()):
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
        g = slow.sub("cell", cell)[0].sub("pin", pin)[0].sub("timing")[0].sub("rise_transition")[0]
        last_load = max(floats(g.attrs["index_2"]))
        if cap is None or cap >= last_load:  # capped: the cell meets max_transition at every load
            continue
        below += 1
        worst = max(r[3] for r in rows)
        if worst < (1 - TIGHT) * limit:
            loose.append(f"{cell}.{pin}: {cap} pF reaches only {worst:.4g} ns of {limit} ns")
    return loose, below


def read_lib(path, corner):
    """(text, parsed) of one Liberty file, or None after a FAIL line naming the file and the problem."""
    try:
        text = open(path).read()
        lib = LP.parse(text)
    except OSError as e:
        say(False, f"limits_read_{corner}", f"{path}: cannot read ({e.strerror})")
        return None
    except (ValueError, IndexError) as e:
        say(False, f"limits_read_{corner}", f"{path}: unreadable Liberty ({type(e).__name__}: {e})")
        return None
    if not lib.sub("cell"):
        say(False, f"limits_read_{corner}", f"{path}: no cell group")
        return None
    return text, lib


def judge_hold(path, corner, want):
    """limits_hold_<corner> on one file; returns its (text, parsed) or None when it failed to read."""
    got = read_lib(path, corner)
    if got is None:
        say(False, f"limits_hold_{corner}", f"{path}: not judged (unreadable)")
        return None
    lib = got[1]
    try:
        bad = violations(lib, want)
        n = len(transitions_at(lib))
    except LimitError as e:
        say(False, f"limits_hold_{corner}", f"{path}: {e}")
        return None
    say(not bad and n > 0, f"limits_hold_{corner}", "; ".join(bad[:3]) or "no outputs with arcs")
    print(f"  {corner}: {n} outputs; transition at max_capacitance, slowest ramp, worst "
          f"{max((r[3] for v in transitions_at(lib).values() for r in v[2]), default=0):.4g} ns")
    return got


def judge_same(libs):
    """limits_same_in_every_corner on {corner: parsed Liberty}: every corner of char/settings.py there."""
    absent = [k for k in CORNERS if k not in libs]
    if absent:
        return say(False, "limits_same_in_every_corner", f"no readable Liberty of {', '.join(absent)}")
    try:
        caps = {k: {key: v[0] for key, v in transitions_at(lib).items()} for k, lib in libs.items()}
    except LimitError as e:
        return say(False, "limits_same_in_every_corner", str(e))
    keys = set().union(*(caps[k] for k in CORNERS))
    diff = [f"{c}.{p}: " + ", ".join(f"{k} {caps[k].get((c, p))}" for k in CORNERS)
            for (c, p) in sorted(keys) if len({caps[k].get((c, p)) for k in CORNERS}) != 1]
    return say(not diff, "limits_same_in_every_corner", "; ".join(diff[:3]))


def judge_tight(slow):
    """limits_tight_<slowest> on the parsed slow Liberty (None: it could not be read)."""
    if slow is None:
        return say(False, f"limits_tight_{SLOWEST}", f"no readable Liberty of {SLOWEST}")
    try:
        loose, below = looseness(slow)
    except (LimitError, IndexError, KeyError, ValueError) as e:
        return say(False, f"limits_tight_{SLOWEST}", f"{type(e).__name__}: {e}")
    if below == 0:
        return say(False, f"limits_tight_{SLOWEST}", "no output limited below the last load index: nothing judged")
    ok = say(not loose, f"limits_tight_{SLOWEST}", "; ".join(loose[:3]))
    print(f"  {SLOWEST}: {below} outputs limited below the last load index")
    return ok


def planted(text):
    """The first output limited below the last load index, raised to it, must break the hold; 1 % up and
    down must break the hold and the tightness check, 0.1 % down passes both."""
    slow = LP.parse(text)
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
    for tag, factor, hold_ok, tight_ok in (("1pct_up", 1.01, False, True), ("1pct_down", 0.99, True, False),
                                           ("0p1pct_down", 0.999, True, True)):
        lib = LP.parse(text[:m.start(2)] + f"{float(m.group(2)) * factor:.6g}" + text[m.end(2):])
        got = (not violations(lib), not looseness(lib)[0])
        say(got == (hold_ok, tight_ok), f"planted_limit_{tag}",
            f"max_capacitance {m.group(2)} x{factor}: hold ok={got[0]}, tight ok={got[1]}; "
            f"want {hold_ok}, {tight_ok}")


def row_deleted_after(text, anchor):
    """text without the first table row (a line starting with '"') after the first line matching anchor."""
    lines = text.splitlines(keepends=True)
    a = next(k for k, ln in enumerate(lines) if re.search(anchor, ln))
    r = next(k for k in range(a, len(lines)) if lines[k].lstrip().startswith('"'))
    return "".join(lines[:r] + lines[r + 1:])


def input_cases(texts, want):
    """Removed and garbled copies of each check's input, written in WORK: each must fail naming what is
    missing."""
    os.makedirs(WORK, exist_ok=True)
    typ, slow = CORNERS[0], texts.get(SLOWEST)
    t = texts.get(typ)
    if t is None or slow is None:
        return say(False, "input_limits", f"the committed {typ} or {SLOWEST} file is unreadable: no damaged copies")
    w = lambda name, text: damage.write(WORK, name, text)  # noqa: E731
    hold = lambda path: judge_hold(path, typ, want)  # noqa: E731
    ex = damage.expect_fail
    ex("input_limits_hold_removed", hold, damage.missing(WORK, f"yarq_{typ}.lib"), expect=r"cannot read")
    ex("input_limits_hold_truncated", hold, w("truncated.lib", damage.truncated(t)), expect=r"unreadable")
    ex("input_limits_hold_cell_deleted", hold,
       w("cell_deleted.lib", damage.section_deleted(t, r"^  cell \(INV_X1\) \{", r"^  cell \(")),
       expect=r"INV_X1\.Y: not in the file")
    ex("input_limits_hold_maxcap_line_deleted", hold,
       w("maxcap_deleted.lib", damage.section_deleted(t, r"^\s+max_capacitance :", r".")),
       expect=r"no max_capacitance")
    ex("input_limits_hold_rise_to_fall", hold,
       w("rise_to_fall.lib", damage.word_changed(t, r"rise_transition \(", "rise_transition", "fall_transition")),
       expect=r"no rise_transition table")
    ex("input_limits_hold_values_truncated", hold,
       w("values_row_deleted.lib", row_deleted_after(t, r"rise_transition \(")),
       expect=r"values are not 7 x 7")
    parsed = {k: LP.parse(x) for k, x in texts.items()}
    ex("input_limits_same_corner_removed", judge_same, {k: v for k, v in parsed.items() if k != typ},
       expect=rf"no readable Liberty of {typ}")
    ex("input_limits_same_cell_deleted", judge_same,
       dict(parsed, **{typ: LP.parse(damage.section_deleted(t, r"^  cell \(NAND3_X1\) \{", r"^  cell \("))}),
       expect=r"NAND3_X1\.Y: .*None")
    ex("input_limits_tight_removed", judge_tight, None, expect=rf"no readable Liberty of {SLOWEST}")
    ex("input_limits_tight_rise_to_fall", judge_tight,
       LP.parse(damage.word_changed(slow, r"rise_transition \(", "rise_transition", "fall_transition")),
       expect=r"no rise_transition table")


def main():
    try:
        want = expected_outputs()
    except ci.CellError as e:
        return say(False, "limits_inputs", str(e))
    libs, texts = {}, {}
    for k in CORNERS:
        got = judge_hold(os.path.join(ROOT, "lib", f"yarq_{k}.lib"), k, want)
        if got is not None:
            texts[k], libs[k] = got
    judge_same(libs)
    judge_tight(libs.get(SLOWEST))
    if SLOWEST in texts:
        planted(texts[SLOWEST])
    else:
        say(False, "planted_limit_raised", f"no readable Liberty of {SLOWEST} to plant in")
    input_cases(texts, want)


if __name__ == "__main__":
    main()
