#!/usr/bin/env python3
"""All-pairs abutment array: every cell beside every cell in every orientation a placer uses, and every
cell above every cell across the shared rail at every site offset where their boundaries overlap.

  abut_array.py OUT.gds [CELL...]          (default: every cell in cells/*.stick; prints the coverage)

Side by side: in a normal row a placer puts a cell as R0 or MY, in a flipped row as MX or R180. Each row
kind gets an Eulerian circuit over the nodes (cell, orientation): every ordered pair of nodes (a node with
itself included) abuts once, 4 N^2 adjacencies a row kind. The circuit is cut into rows of ROW_SITES
sites; a TAP goes in wherever the next cell would put two TAPs more than the template's tap_max_pitch_nm
apart (the limit the library states; an AND8_X1 | AND8_X1 pair needs 31 um between TAPs). An adjacency
broken by such a TAP or a row end is placed again at the end of the rows of its kind.

Across the rail: rows are stacked normal, flipped, normal, ... (row k at y = k * row height, so rows
2k/2k+1 share VDD and 2k+1/2k+2 share VSS). A triple (upper cell, lower cell, offset in sites of the
upper boundary's left edge from the lower one's) is covered when the two overlap in x across a shared
rail; the VDD and VSS parities are counted apart. After the side-by-side rows, further rows are built
greedily, each against the row below it, until every triple of both parities with overlapping
boundaries is covered (TAPs inserted as above; their own triples count like any other cell's).

The array is a GDS of references to build/gds/<CELL>.gds (top cell ABUT). Deterministic: no randomness.
"""
import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import yarqkit as yk  # noqa: E402

import klayout.db as kdb  # noqa: E402

ROW_SITES = 500  # row length in sites (240 um); rows of this length keep the array near square
GAP_SITES = 40   # the greedy rows may leave up to this many sites of filler before a cell (> widest + TAP)
ORIENT = {False: ("R0", "MY"), True: ("MX", "R180")}  # row flipped? -> the two orientations a placer uses


def placement(orient, x, y, w, h):
    """kdb.Trans placing a cell whose boundary is (0,0)-(w,h) with its boundary's lower-left at (x, y)."""
    return {"R0": kdb.Trans(0, False, x, y), "MY": kdb.Trans(2, True, x + w, y),
            "MX": kdb.Trans(0, True, x, y + h), "R180": kdb.Trans(2, False, x + w, y + h)}[orient]


def euler_circuit(nodes):
    """Hierholzer on the complete digraph with self-loops over nodes: a node list whose consecutive pairs
    are every ordered pair exactly once (len = n^2 + 1)."""
    nxt = {v: list(nodes) for v in nodes}  # edges still unused, taken from the end
    stack, out = [nodes[0]], []
    while stack:
        v = stack[-1]
        if nxt[v]:
            stack.append(nxt[v].pop())
        else:
            out.append(stack.pop())
    return out[::-1]


class Row:
    """One row: its kind (flipped or not) and placements (cell, orientation, x in sites)."""

    def __init__(self, flipped):
        self.flipped, self.items, self.end, self.last_tap = flipped, [], 0, None

    def place(self, cell, orient, width):
        self.items.append((cell, orient, self.end))
        if cell == "TAP":
            self.last_tap = self.end
        self.end += width


class Builder:
    def __init__(self, cells, widths, tap_pitch_sites):
        self.cells, self.w, self.pitch = cells, widths, tap_pitch_sites
        self.fill1 = min((c for c in cells if yk.recipe_kind(c) == "fill"), key=lambda c: widths[c])
        self.rows, self.broken = [], {False: [], True: []}

    def needs_tap(self, row, width):
        """A TAP must come first if placing `width` sites now puts the next TAP out of reach."""
        return row.last_tap is None or row.end + width - row.last_tap > self.pitch

    def append(self, row, cell, orient, prev=None):
        """Place cell, a TAP before it when needed; returns False when a TAP broke the pair (prev, cell)."""
        ok = True
        if cell != "TAP" and self.needs_tap(row, self.w[cell] + self.w["TAP"]):
            row.place("TAP", ORIENT[row.flipped][0], self.w["TAP"])
            ok = prev is None
        row.place(cell, orient, self.w[cell])
        return ok

    def side_rows(self, flipped):
        """Rows of one kind holding every ordered pair of (cell, orientation) nodes side by side."""
        # The flipped kind walks the cells in reverse, so a flipped row differs from the normal row below it.
        nodes = [(c, o) for c in (self.cells[::-1] if flipped else self.cells) for o in ORIENT[flipped]]
        seq = euler_circuit(nodes)
        rows, row, prev = [], None, None
        for node in seq:
            if row is None or row.end + self.w[node[0]] + self.w["TAP"] > ROW_SITES:
                if row is not None:
                    if prev is not None:
                        self.broken[flipped].append((prev, node))
                    self.close(row)
                row = Row(flipped)
                rows.append(row)
                prev = None
            if not self.append(row, node[0], node[1], prev):
                self.broken[flipped].append((prev, node))
            prev = node
        for a, b in self.broken[flipped]:  # placed again: a TAP first if the pair would not fit
            need = self.w[a[0]] + self.w[b[0]] + self.w["TAP"]
            if row.end + need + self.w["TAP"] > ROW_SITES:
                self.close(row)
                row = Row(flipped)
                rows.append(row)
            if self.needs_tap(row, need):
                row.place("TAP", ORIENT[flipped][0], self.w["TAP"])
            row.place(a[0], a[1], self.w[a[0]])
            row.place(b[0], b[1], self.w[b[0]])
        self.close(row)
        return rows

    def close(self, row):
        if row.items and row.items[-1][0] != "TAP":
            row.place("TAP", ORIENT[row.flipped][0], self.w["TAP"])

    def triples(self, lower, upper):
        """(upper cell, lower cell, offset) of every pair overlapping across the rail the two rows share."""
        out = set()
        for cu, _, xu in upper.items:
            for cl, _, xl in lower.items:
                if xu < xl + self.w[cl] and xl < xu + self.w[cu]:
                    out.add((cu, cl, xu - xl))
        return out

    def greedy_row(self, lower, missing):
        """A row above `lower` covering as many of `missing` (triples for this rail) per site as it can;
        it ends where nothing more is to be gained over the rest of `lower`."""
        row = Row(not lower.flipped)
        spans = sorted((xl, xl + self.w[cl], cl) for cl, _, xl in lower.items)
        starts = [a for a, _, _ in spans]
        widest = max(self.w.values())

        def gain(cell, x):
            k = max(0, bisect.bisect_left(starts, x - widest))
            n = 0
            for a, b, cl in spans[k:]:
                if a >= x + self.w[cell]:
                    break
                if x < b and (cell, cl, x - a) in missing:
                    n += 1
            return n

        fills = sorted((c for c in self.cells if yk.recipe_kind(c) == "fill"), key=lambda c: -self.w[c])
        while True:
            best = None
            for cell in self.cells:
                for gap in range(0, GAP_SITES):
                    x = row.end + gap
                    if x + self.w[cell] + self.w["TAP"] > lower.end:
                        continue
                    g = gain(cell, x)
                    if g and (best is None or g / (self.w[cell] + gap) > best[0]):
                        best = (g / (self.w[cell] + gap), cell, gap)
            if best is None:
                break
            _, cell, gap = best
            if self.needs_tap(row, gap + self.w[cell] + self.w["TAP"]):
                row.place("TAP", ORIENT[row.flipped][0], self.w["TAP"])
                continue  # the TAP moved the end: choose again
            while gap:  # fill the gap with the widest filler that fits
                f = next(f for f in fills if self.w[f] <= gap)
                row.place(f, ORIENT[row.flipped][0], self.w[f])
                gap -= self.w[f]
            row.place(cell, ORIENT[row.flipped][len(row.items) % 2], self.w[cell])
            missing -= self.triples(lower, _last(row))
        self.close(row)
        return row

    def uniform_row(self, cell, flipped, sites):
        """cell repeated (both orientations in turn) over about `sites`, TAPs as the pitch needs."""
        row = Row(flipped)
        while row.end + self.w[cell] + self.w["TAP"] <= sites:
            self.append(row, cell, ORIENT[flipped][len(row.items) % 2])
        self.close(row)
        return row

    def build(self):
        want = {p: {(cu, cl, d) for cu in self.cells for cl in self.cells
                    for d in range(-self.w[cu] + 1, self.w[cl])} for p in ("VDD", "VSS")}
        missing = {p: set(v) for p, v in want.items()}
        stack = []

        def push(row):
            if stack and stack[-1].flipped == row.flipped:  # keep normal / flipped alternating
                between = self.greedy_row(stack[-1], missing[self.parity(stack[-1])])
                if not between.items:  # nothing to gain there: filler keeps the rails continuous
                    between = self.uniform_row(self.fill1, between.flipped, max(row.end, stack[-1].end))
                    missing[self.parity(stack[-1])] -= self.triples(stack[-1], between)
                stack.append(between)
            if stack:
                missing[self.parity(stack[-1])] -= self.triples(stack[-1], row)
            stack.append(row)

        normal, flipped = self.side_rows(False), self.side_rows(True)
        for k in range(max(len(normal), len(flipped))):
            for rows in (normal, flipped):
                if k < len(rows):
                    push(rows[k])
        side = len(stack)
        # Across the rail: a row of one lower cell repeated, and above it the greedy row, per parity,
        # lower cells with the most missing triples first, until nothing is missing or nothing moves.
        for p, lower_flipped in (("VDD", False), ("VSS", True)):
            while missing[p]:
                per_lower = {}
                for (_, cl, _) in missing[p]:
                    per_lower[cl] = per_lower.get(cl, 0) + 1
                cl = max(sorted(per_lower), key=lambda c: per_lower[c])
                before = len(missing[p])
                lower = self.uniform_row(cl, lower_flipped, ROW_SITES)
                upper = self.greedy_row(lower, missing[p])
                if len(missing[p]) == before:
                    break
                lower = self.trim(lower, upper.end)
                if stack and stack[-1].flipped == lower.flipped:
                    push(self.uniform_row(self.fill1, not lower.flipped, lower.end))
                push(lower)
                stack.append(upper)  # its triples with `lower` are already counted
        self.rows = stack
        self.side_count = side
        return want, missing

    def trim(self, row, end):
        """row cut after the first TAP at or past `end` (the part above which nothing was placed)."""
        keep = Row(row.flipped)
        for cell, orient, x in row.items:
            if keep.end >= end and keep.items and keep.items[-1][0] == "TAP":
                break
            keep.place(cell, orient, self.w[cell])
        self.close(keep)
        return keep

    @staticmethod
    def parity(lower):
        """The rail a row shares with the row above it: a normal row's top is VDD."""
        return "VSS" if lower.flipped else "VDD"


def _last(row):
    """A one-item view of a row's last placement, for counting what it covers."""
    r = Row(row.flipped)
    r.items = [row.items[-1]]
    return r


def coverage(bld):
    """What the finished rows cover, counted from the placements alone: side-by-side adjacencies
    (row kind, left node, right node) and across-the-rail triples per rail, each against what is wanted."""
    side = set()
    for r in bld.rows:
        for (ca, oa, xa), (cb, ob, xb) in zip(r.items, r.items[1:]):
            if xa + bld.w[ca] == xb:
                side.add((r.flipped, (ca, oa), (cb, ob)))
    side_want = {(f, (a, oa), (b, ob)) for f in (False, True) for a in bld.cells for b in bld.cells
                 for oa in ORIENT[f] for ob in ORIENT[f]}
    got = {"VDD": set(), "VSS": set()}
    for lower, upper in zip(bld.rows, bld.rows[1:]):
        if lower.flipped == upper.flipped:
            raise ValueError("rows of one kind stacked: rails not shared")
        got[bld.parity(lower)] |= bld.triples(lower, upper)
    want = {(cu, cl, d) for cu in bld.cells for cl in bld.cells for d in range(-bld.w[cu] + 1, bld.w[cl])}
    return {"side": len(side & side_want), "side_want": len(side_want), "side_missing": side_want - side,
            "VDD": len(got["VDD"] & want), "VSS": len(got["VSS"] & want), "VDD_want": len(want),
            "VSS_want": len(want), "VDD_missing": want - got["VDD"], "VSS_missing": want - got["VSS"]}


def load_cells(layout, cells, who="abut_array"):
    """Read build/gds/<CELL>.gds of cells and TAP into layout: ({cell: width in sites}, {cell: index}).
    Stops with one line when a file is missing or a boundary is not the template's frame."""
    t = yk.tech()
    site, h = t["site_width_nm"], t["row_height_nm"]
    bnd = layout.layer(*t["layers"]["prBoundary"])
    widths, index = {}, {}
    for c in sorted(set(cells) | {"TAP"}):
        p = os.path.join(yk.GDS_DIR, c + ".gds")
        if not os.path.exists(p):
            sys.exit(f"{who}: {p}: missing, run make cells")
        layout.read(p)
        cell = layout.cell(c)
        if cell is None:
            sys.exit(f"{who}: {p}: no top cell {c}")
        b = cell.bbox_per_layer(bnd)
        if b.left != 0 or b.bottom != 0 or b.height() != h or b.width() % site:
            sys.exit(f"{who}: {p}: boundary {b} is not (0,0) .. (k*{site}, {h})")
        widths[c], index[c] = b.width() // site, cell.cell_index()
    return widths, index


def build_rows(cells):
    """(Builder with .rows and .coverage, layout holding the cells, {cell: cell index})."""
    t = yk.tech()
    layout = kdb.Layout()
    layout.dbu = 0.001
    widths, index = load_cells(layout, cells)
    site = t["site_width_nm"]
    bld = Builder(sorted(set(cells) | {"TAP"}), widths, t["tap_max_pitch_nm"] // site)
    bld.build()
    bld.coverage = cov = coverage(bld)
    lost = len(cov["side_missing"]) + len(cov["VDD_missing"]) + len(cov["VSS_missing"])
    if lost:
        sys.exit(f"abut_array: {len(cov['side_missing'])} side-by-side pairs and "
                 f"{len(cov['VDD_missing']) + len(cov['VSS_missing'])} across-the-rail triples not covered")
    return bld, layout, index


def write(layout, index, widths, rows, first, name, out):
    """GDS of references: rows[k] as row first + k (its y), top cell `name`; written atomically."""
    t = yk.tech()
    site, h = t["site_width_nm"], t["row_height_nm"]
    top = layout.create_cell(name)
    for k, row in enumerate(rows, start=first):
        for cell, orient, x in row.items:
            top.insert(kdb.CellInstArray(index[cell], placement(orient, x * site, k * h, widths[cell] * site, h)))
    tmp = out + ".tmp.gds"
    opt = kdb.SaveLayoutOptions()
    opt.select_all_layers()
    opt.clear_cells()
    opt.select_cell(top.cell_index())  # with its children
    layout.write(tmp, opt)
    os.replace(tmp, out)
    layout.delete_cell(top.cell_index())


def main(out, cells):
    bld, layout, index = build_rows(cells)
    site = yk.tech()["site_width_nm"]
    write(layout, index, bld.w, bld.rows, 0, os.path.splitext(os.path.basename(out))[0], out)
    cov = bld.coverage
    print(f"abut_array: {len(bld.rows)} rows ({bld.side_count} side-by-side), "
          f"{sum(len(r.items) for r in bld.rows)} instances, {max(r.end for r in bld.rows) * site / 1000:.2f} x "
          f"{len(bld.rows) * yk.tech()['row_height_nm'] / 1000:.2f} um; side by side {cov['side']}/{cov['side_want']}; "
          f"across the rail VDD {cov['VDD']}/{cov['VDD_want']}, VSS {cov['VSS']}/{cov['VSS_want']}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2:] or yk.cells())
