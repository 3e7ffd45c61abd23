#!/usr/bin/env python3
"""QA deck v2 (decks/qa_v2.py): runner, case inputs and the library report.

  qa_v2.py lib [CELL...]   run the deck on the library views: lib/yarq.lef against build/gds/<CELL>.gds,
                           lib/yarq_<corner>.lib (all three corners) against lib/yarq.v; every cell of
                           cells/*.stick must be in each view. Writes build/reports/qa_v2.txt (one line a
                           cell, 'CELL qa2=<items> <rule:count...>', a TOTAL line, a CHECKED line counting what
                           was compared and a NOT_EVALUATED line for each thing the deck met but did not
                           evaluate) and qa_v2.lyrdb. Exit 1 (one line naming the file or the run) when an
                           input is missing, the deck fails, writes no report or does not print its end;
                           items are reported, not an exit status (the tests hold them to zero).
  qa_v2.py kit             run the deck on the kit's sg13g2_stdcell (report only, no pass mark): its LEF
                           against its one GDS, its 1.2 V Liberty corners against its Verilog models (with
                           the UDP file). Layers come from the kit's files: pin / label / drawing / boundary
                           layers from libs.tech/klayout/tech/sg13g2.map, cut layers from sg13g2_tech.lef.
                           Writes build/reports/qa_v2_kit.txt and build/kitqa/sg13g2_stdcell_qa_v2.lyrdb.
"""
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter, defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import yarqkit as yk  # noqa: E402

DECK = os.path.join(yk.ROOT, "decks", "qa_v2.py")
QA2 = os.path.join(yk.BUILD, "qa2")
CASES = os.path.join(yk.ROOT, "tests", "cases", "qa_v2")
LIB = os.path.join(yk.ROOT, "lib")
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
LEF_RULES = ["lef_pin_on_gds", "gds_pin_in_lef", "lef_size", "lef_obs", "lef_pin_access"]
LIB_RULES = ["lib_v_pins", "lib_v_function", "lib_v_arcs"]
RULES = LEF_RULES + LIB_RULES


def lib_views():
    return {"lef": os.path.join(LIB, "yarq.lef"),
            "liberty": [os.path.join(LIB, f"yarq_{c}.lib") for c in CORNERS],
            "verilog": os.path.join(LIB, "yarq.v")}


def yarq_layers():
    """The deck's layer and track settings for our library, from tech/yarq.tech (another library overrides
    them through extra=)."""
    t = yk.tech()
    L = {n: "%d/%d" % tuple(ld) for n, ld in t["layers"].items()}
    return {"pin_layers": f"Metal1={L['Metal1.pin']}:{L['Metal1.text']}",
            "obs_layers": f"Metal1={L['Metal1']},Metal2={L['Metal2']},Via1={L['Via1']}",
            "boundary": L["prBoundary"], "join": f"Metal1:Metal2={L['Via1']}",
            "m2_tracks": f"{t['m2_track_pitch_nm']}:0", "m1_tracks": f"{t['m1_track_pitch_nm']}:0",
            "v1_space": str(t["via1_space_nm"])}


def run_deck(report, lef=None, gds_dir=None, liberty=None, verilog=None, cells=None, extra=None, out=None,
             skips=None):
    """Run the deck. Returns (per-cell Counter rule -> items, seconds, {what: how many compared}). Raises with the
    deck's one-line message when it stops (missing input, parse error), and when it exits 0 but wrote no
    report or did not print its end (parse_output). extra: more -rd KEY=VALUE (e.g. gds=, pin_layers=);
    out: a list that receives the deck's stdout lines; skips: a list that receives its (cell, rule, why)
    'not evaluated' lines."""
    os.makedirs(os.path.dirname(report), exist_ok=True)
    if shutil.which("klayout") is None:
        raise RuntimeError("qa_v2: klayout not found on PATH")
    cmd = ["klayout", "-b", "-r", DECK, "-rd", f"report={report}"]
    if lef:
        cmd += ["-rd", f"lef={lef}", "-rd", f"gds_dir={gds_dir}"]
    if liberty:
        cmd += ["-rd", "liberty=" + ",".join(liberty), "-rd", f"verilog={verilog}"]
    if cells:
        cmd += ["-rd", "cells=" + ",".join(cells)]
    for k, v in {**yarq_layers(), **(extra or {})}.items():
        cmd += ["-rd", f"{k}={v}"]
    if os.path.exists(report):
        os.remove(report)
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True)
    dt = time.time() - t0
    if p.returncode != 0:
        msg = [l for l in (p.stderr + p.stdout).splitlines() if l.startswith(("qa_v2:", "ERROR"))]
        raise RuntimeError(msg[-1] if msg else f"qa_v2 deck exited {p.returncode}: {(p.stderr or p.stdout).strip()[-200:]}")
    if not os.path.exists(report):
        raise RuntimeError(f"qa_v2: the deck exited 0 but wrote no report {report}")
    if out is not None:
        out.extend(p.stdout.splitlines())
    stats, skipped = parse_output(p.stdout, " ".join(x for x in (lef, verilog) if x) or report)
    if skips is not None:
        skips.extend(skipped)
    return per_cell(report), dt, stats


def parse_output(stdout, where="the deck"):
    """({what: how many compared}, [(cell, rule, why) not evaluated]) of the deck's printed lines. Raises
    RuntimeError naming the run when the deck did not print its last line ('QA2 total ...': it did not run to
    its end) or its 'QA2 checked' line is missing or holds a word that is not KEY=INTEGER."""
    lines = stdout.splitlines()
    if not any(l.startswith("QA2 total ") for l in lines):
        raise RuntimeError(f"qa_v2 deck on {where}: no 'QA2 total' line (the deck did not run to its end)")
    checked = [l for l in lines if l.startswith("QA2 checked")]
    if len(checked) != 1:
        raise RuntimeError(f"qa_v2 deck on {where}: {len(checked)} 'QA2 checked' lines, want one")
    stats = {}
    for w in checked[0].split()[2:]:
        m = re.fullmatch(r"(\w+)=(\d+)", w)
        if not m:
            raise RuntimeError(f"qa_v2 deck on {where}: unreadable word '{w}' in '{checked[0]}'")
        stats[m.group(1)] = int(m.group(2))
    skipped = []
    for l in lines:
        if l.startswith("QA2 not_evaluated "):
            w = l.split(" ", 4)
            if len(w) < 5:
                raise RuntimeError(f"qa_v2 deck on {where}: unreadable line '{l}'")
            skipped.append((w[2], w[3], w[4]))
    return stats, skipped


def per_cell(report):
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(report)
    out = defaultdict(Counter)
    for it in db.each_item():
        out[db.cell_by_id(it.cell_id()).name()][db.category_by_id(it.category_id()).name()] += 1
    return out


def items(report):
    """[(cell, rule, text)] of a report, for messages."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(report)
    out = []
    for it in db.each_item():
        txt = [v.string() for v in it.each_value() if v.is_string()]
        out.append((db.cell_by_id(it.cell_id()).name(), db.category_by_id(it.category_id()).name(), " ".join(txt)))
    return out


def total(counts):
    c = Counter()
    for v in counts.values():
        c.update(v)
    return c


def layout_gds(src, out):
    """A case cell described as text (tests/cases/qa_v2/*.layout) -> GDS (1 nm units). -> (gds, cell)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = None
    for n, line in enumerate(open(src), 1):
        w = line.split("#")[0].split()
        if not w:
            continue
        try:
            if w[0] == "cell":
                cell = ly.create_cell(w[1])
            elif w[0] == "box":
                l, d, x0, y0, x1, y1 = (int(x) for x in w[1:7])
                cell.shapes(ly.layer(l, d)).insert(kdb.Box(x0, y0, x1, y1))
            elif w[0] == "text":
                l, d, x, y = (int(x) for x in w[1:5])
                cell.shapes(ly.layer(l, d)).insert(kdb.Text(w[5], kdb.Trans(x, y)))
            else:
                raise ValueError(f"unknown statement {w[0]}")
        except (ValueError, IndexError, AttributeError) as e:
            raise RuntimeError(f"{src}:{n}: {e}")
    if cell is None:
        raise RuntimeError(f"{src}: no 'cell' line")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    ly.write(out)
    return out, cell.name


def cmd_lib(cells):
    v = lib_views()
    need = [v["lef"], *v["liberty"], v["verilog"]] + [os.path.join(yk.GDS_DIR, c + ".gds") for c in cells]
    missing = [p for p in need if not os.path.exists(p)]
    if missing:
        sys.exit(f"qa_v2: missing input {os.path.relpath(missing[0], yk.ROOT)}"
                 + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""))
    report = os.path.join(yk.BUILD, "reports", "qa_v2.lyrdb")
    skips = []
    try:
        counts, dt, stats = run_deck(report, v["lef"], yk.GDS_DIR, v["liberty"], v["verilog"], cells, skips=skips)
    except RuntimeError as e:
        sys.exit(str(e))
    lines = []
    for c in sorted(set(cells) | set(counts)):
        h = counts.get(c, Counter())
        lines.append(f"{c} qa2={sum(h.values())}" + "".join(f" {r}:{h[r]}" for r in RULES if h[r]))
    tot = total(counts)
    lines.append(f"TOTAL qa2={sum(tot.values())}" + "".join(f" {r}:{tot[r]}" for r in RULES if tot[r])
                 + f" cells={len(cells)} qa2_s={dt:.1f}")
    lines.append("CHECKED " + " ".join(f"{k}={n}" for k, n in sorted(stats.items())))
    # what the deck met but did not evaluate is no pass: one line each (the tests hold them to none)
    lines.extend(f"NOT_EVALUATED {c} {r} {why}" for c, r, why in skips)
    with open(os.path.join(yk.BUILD, "reports", "qa_v2.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))


# ---------------------------------------------------------------- the kit (report only)
KIT_STD = os.path.join(yk.KIT, "libs.ref", "sg13g2_stdcell")
KIT_MAP = os.path.join(yk.KIT, "libs.tech", "klayout", "tech", "sg13g2.map")
KIT_CORNERS = CORNERS   # the 1.2 V family (the kit also has 1.50/1.35/1.65 V files; not used)


def kit_views():
    v = os.path.join(KIT_STD, "verilog")
    return {"lef": os.path.join(KIT_STD, "lef", "sg13g2_stdcell.lef"),
            "techlef": os.path.join(KIT_STD, "lef", "sg13g2_tech.lef"),
            "gds": yk.KIT_GDS,
            "liberty": [os.path.join(KIT_STD, "lib", f"sg13g2_stdcell_{c}.lib") for c in KIT_CORNERS],
            # the cell models first, then every other file of the folder (the UDPs they instantiate)
            "verilog": [os.path.join(v, "sg13g2_stdcell.v")] + sorted(
                os.path.join(v, f) for f in os.listdir(v) if f.endswith(".v") and f != "sg13g2_stdcell.v")}


def kit_layers(lef, techlef):
    """-rd values for the deck from the kit's own files: LEF layers that carry PIN geometry in the cell LEF;
    their GDS pin (purpose exactly PIN/LEFPIN), label (NAME <layer>/PIN) and drawing (NET...) layers from
    the KLayout map file; cut layers (TYPE CUT in the tech LEF); the boundary from the map's DIEAREA row."""
    import re
    pin_layers, text = set(), open(lef).read()
    for pm in re.finditer(r"\bPORT\b(.*?)\bEND\b", text, re.S):
        pin_layers.update(re.findall(r"\bLAYER\s+(\S+)\s*;", pm.group(1)))
    obs_layers = set()
    for om in re.finditer(r"\bOBS\b(.*?)\bEND\b", text, re.S):
        obs_layers.update(re.findall(r"\bLAYER\s+(\S+)\s*;", om.group(1)))
    types = {m.group(1): m.group(2) for m in
             re.finditer(r"^\s*LAYER\s+(\S+)\s*\n\s*TYPE\s+(\w+)", open(techlef).read(), re.M)}
    pin, label, draw, boundary = {}, {}, {}, None
    for line in open(KIT_MAP):
        w = line.split("#")[0].split()
        if len(w) < 4:
            continue
        name, purp, l, d = w[0], set(w[1].split(",")), w[2], w[3]
        if name == "NAME" and w[1].endswith("/PIN"):
            label[w[1][:-4]] = f"{l}/{d}"
        elif name == "DIEAREA":
            boundary = f"{l}/{d}"
        elif purp <= {"PIN", "LEFPIN"} and purp:
            pin.setdefault(name, f"{l}/{d}")
        elif "NET" in purp:
            draw.setdefault(name, f"{l}/{d}")
    routing = sorted(L for L in pin_layers | obs_layers if types.get(L) == "ROUTING")
    cuts = sorted(L for L in pin_layers if types.get(L) == "CUT")
    missing = [L for L in routing if L not in pin or L not in label or L not in draw]
    if missing or not boundary:
        sys.exit(f"qa_v2 kit: {os.path.relpath(KIT_MAP, yk.KIT)} has no pin/label/drawing row for "
                 f"{missing or 'DIEAREA'}")
    # lef_pin_access tracks: the library's own routing grid, PITCH and OFFSET of Metal2 (vertical) and
    # Metal1 (horizontal) in its tech LEF, in nm
    tracks = {}
    for L, key in (("Metal2", "m2_tracks"), ("Metal1", "m1_tracks")):
        m = re.search(rf"^\s*LAYER\s+{L}\s*\n(.*?)^\s*END\s+{L}\b", open(techlef).read(), re.S | re.M)
        pitch = re.search(r"^\s*PITCH\s+([\d.]+)", m.group(1), re.M) if m else None
        off = re.search(r"^\s*OFFSET\s+([\d.]+)", m.group(1), re.M) if m else None
        if not pitch:
            sys.exit(f"qa_v2 kit: {os.path.relpath(techlef, yk.KIT)}: no PITCH for {L}")
        tracks[key] = f"{round(float(pitch.group(1)) * 1000)}:{round(float(off.group(1)) * 1000) if off else 0}"
    return {"pin_layers": ",".join(f"{L}={pin[L]}:{label[L]}" for L in routing),
            "obs_layers": ",".join(f"{L}={draw[L]}" for L in routing),
            "cut_layers": ",".join(cuts), "boundary": boundary, **tracks}


def kit_pin_rects(lef):
    """{macro: Region of its LEF PIN geometry on Metal1} (nm, FOREIGN 0 0 in the kit)."""
    import re
    import klayout.db as kdb
    out = {}
    for mm in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", open(lef).read(), re.S | re.M):
        reg = kdb.Region()
        for pm in re.finditer(r"\bPORT\b(.*?)\bEND\b", mm.group(2), re.S):
            layer = None
            for st in pm.group(1).split(";"):
                w = st.split()
                if w and w[0] == "LAYER":
                    layer = w[1]
                elif w and w[0] == "RECT" and layer == "Metal1":
                    x0, y0, x1, y1 = (int(round(float(x) * 1000)) for x in w[1:5])
                    reg.insert(kdb.Box(x0, y0, x1, y1))
        out[mm.group(1)] = reg.merged()
    return out


def kit_explain(report, lef):
    """Sort the LEF items by what the metal is: {rule: Counter(kind)} and a few examples per rule."""
    import klayout.db as kdb
    import klayout.rdb as rdb
    ly = kdb.Layout()
    ly.read(yk.KIT_GDS)
    m1 = {}
    pins = kit_pin_rects(lef)
    db = rdb.ReportDatabase("")
    db.load(report)
    kinds, examples = defaultdict(Counter), defaultdict(list)
    for it in db.each_item():
        cell = db.cell_by_id(it.cell_id()).name()
        rule = db.category_by_id(it.category_id()).name()
        txt = " ".join(v.string() for v in it.each_value() if v.is_string())
        geo = [v.polygon().to_itype(0.001) for v in it.each_value() if v.is_polygon()]
        kind = "other"
        if rule == "lef_pin_access":   # which step found no room (the deck's text names it)
            kind = ("no track crossing on the pin's Metal1" if "no Metal1 track crossing" in txt else
                    "no PORT Metal1" if "has no PORT" in txt else
                    "Via1 Metal1 enclosure (V1.c/V1.c1) neither inside the PORT nor M1.b clear" if "at none of" in txt else
                    "Via1 within V1.b of the cell's own Via1 (OBS)" if "(V1.b)" in txt else
                    "Metal2 pad (M2.a/c/c1/d) within M2.b of OBS or another pin's Metal2" if "Metal2 pad" in txt else "other")
        if rule in ("lef_pin_on_gds", "lef_obs") and geo and ly.cell(cell) is not None:
            if cell not in m1:
                c = ly.cell(cell)
                m1[cell] = kdb.Region(c.begin_shapes_rec(ly.find_layer(*yk.tech()["layers"]["Metal1"]))).merged()
            g = kdb.Region(geo[0])
            if rule == "lef_pin_on_gds":
                net = "power" if re.search(r"PIN (VDD|VSS) ", txt) else "signal"
                lay = re.search(r" on (\S+)$", txt)
                if "no GDS pin shape labelled" in txt:
                    kind = f"{net} pin rect on {lay.group(1) if lay else 'Metal1'}, a layer where the GDS marks no pin of its net"
                elif (g - m1[cell]).is_empty():
                    kind = f"{net} pin rect on drawn Metal1 beyond the GDS pin marking"
                else:
                    kind = f"{net} pin rect off drawn Metal1"
            else:
                kind = "metal under the LEF PIN (pin in LEF, not marked pin in GDS)" if (g - pins.get(cell, kdb.Region())).is_empty() \
                    else "metal under neither OBS nor LEF PIN"
        kinds[rule][kind] += 1
        if len(examples[(rule, kind)]) < 3 and not any(e.startswith(cell + ":") for e in examples[(rule, kind)]):
            examples[(rule, kind)].append(f"{cell}: {txt}")
    return kinds, examples


def cmd_kit():
    v = kit_views()
    need = [v["lef"], v["techlef"], v["gds"], KIT_MAP, *v["liberty"], *v["verilog"]]
    missing = [p for p in need if not os.path.exists(p)]
    if missing:
        sys.exit(f"qa_v2 kit: missing input {missing[0]}")
    extra = dict(kit_layers(v["lef"], v["techlef"]), gds=v["gds"])
    report = os.path.join(yk.BUILD, "kitqa", "sg13g2_stdcell_qa_v2.lyrdb")
    skips = []
    t0 = time.time()
    try:
        counts, dt, stats = run_deck(report, v["lef"], None, v["liberty"], ",".join(v["verilog"]), None,
                                     extra=extra, skips=skips)
    except RuntimeError as e:
        sys.exit(str(e))
    kinds, examples = kit_explain(report, v["lef"])
    wall = time.time() - t0
    tot = total(counts)
    lines = ["kit layers: " + " ".join(f"{k}={x}" for k, x in sorted(extra.items()) if k != "gds"),
             "inputs: " + " ".join(os.path.relpath(p, yk.KIT) for p in [v["lef"], v["gds"], *v["liberty"], *v["verilog"]]),
             f"TOTAL qa2={sum(tot.values())}" + "".join(f" {r}:{tot[r]}" for r in RULES if tot[r])
             + f" cells_with_items={sum(1 for h in counts.values() if sum(h.values()))} macros={stats.get('macros', 0)}"
             + f" deck_s={dt:.1f} total_s={wall:.1f}",
             "CHECKED " + " ".join(f"{k}={n}" for k, n in sorted(stats.items()))]
    for r in RULES:
        hit = sorted(c for c, h in counts.items() if h[r])
        ne = [s for s in skips if s[1] == r]
        lines.append(f"{r}: {len(hit)} cells, {tot[r]} items; not evaluated {len(ne)} in {len({s[0] for s in ne})} cells")
        for kind, n in kinds[r].most_common():
            lines.append(f"  {n} {kind}")
            for e in examples[(r, kind)]:
                lines.append(f"    e.g. {e}")
        for cell, _, why in ne[:3]:
            lines.append(f"  not evaluated e.g. {cell}: {why}")
    lines.append("per cell:")
    for c in sorted(counts):
        h = counts[c]
        lines.append(f"{c} qa2={sum(h.values())}" + "".join(f" {r}:{h[r]}" for r in RULES if h[r]))
    lines.append("not evaluated:")
    lines.extend(f"{c} {r} {why}" for c, r, why in skips)
    os.makedirs(os.path.join(yk.BUILD, "reports"), exist_ok=True)
    with open(os.path.join(yk.BUILD, "reports", "qa_v2_kit.txt"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines[:4 + 40]))


if __name__ == "__main__":
    if len(sys.argv) >= 2 and sys.argv[1] == "lib":
        cmd_lib(sys.argv[2:] or yk.cells())
    elif len(sys.argv) == 2 and sys.argv[1] == "kit":
        cmd_kit()
    else:
        sys.exit(__doc__)
