# Yarq QA deck v2 (KLayout Python). Library views against each other:
#   LEF (abstract) against the cells' GDS, Liberty (pins, functions, timing arcs) against the Verilog models.
#
#   klayout -b -r decks/qa_v2.py -rd report=OUT.lyrdb
#           [-rd lef=LIB.lef -rd gds_dir=DIR]              LEF rules; DIR/<MACRO>.gds holds cell <MACRO>
#           [-rd lef=LIB.lef -rd gds=LIB.gds]              ... or one GDS file holds every cell
#           -rd pin_layers=.. -rd obs_layers=.. [-rd cut_layers=..] -rd boundary=l/d -rd join=..   the library's layers
#           -rd m2_tracks=PITCH:OFFSET -rd m1_tracks=PITCH:OFFSET -rd v1_space=NM   lef_pin_access grid and V1.b in nm
#           (scripts/qa_v2.py passes ours from tech/yarq.tech, the kit's from its own files)
#           [-rd liberty=A.lib[,B.lib...] -rd verilog=LIB.v[,UDP.v]] Liberty rules (every Liberty file against the model)
#           [-rd cells=C1,C2,...]                          cells that must be in every given view
#           [-rd summary=OUT.txt]
#
# Violations go to the report under the rule's name, in the cell they were found in; one line per cell
# ("QA2 CELL items=n rule=n ...") and a total line are printed and written to $summary if given.
# A missing or unreadable input stops the deck with one line naming the file (exit status non-zero).
# What the deck meets but does not evaluate (sequential functions: ff/latch/statetable, sequential UDPs;
# pin geometry on cut layers given as cut_layers) is not an item: one "QA2 not_evaluated CELL RULE why"
# line each and a "QA2 not_evaluated_total" line.
#
# A GDS pin = one polygon of the merged 8/2 shapes; its net = the 8/25 texts inside it (exactly one name).
import os
import re
import sys
import time
import itertools

import pya

T0 = time.time()


class QAError(Exception):
    pass


def gvar(name):
    v = globals().get(name)
    return None if v is None or str(v) == "" else str(v)


# ---------------------------------------------------------------- rules and report
RULES = [
    # LEF against GDS
    ("lef_pin_on_gds", "every LEF PIN rectangle lies on the GDS Metal1 (8/0) of its net: the pieces that hold a pin shape (8/2) labelled (8/25) with that name"),
    ("gds_pin_in_lef", "every labelled GDS Metal1 pin shape (8/2) is covered by the LEF PIN of its net; every MACRO expected"),
    ("lef_size", "MACRO SIZE (and ORIGIN/FOREIGN placement) equals the cell's prBoundary (189/4) box"),
    ("lef_obs", "LEF OBS on Metal1 covers all GDS Metal1 (8/0) that is neither a pin shape (8/2) nor under a LEF PIN rectangle; OBS Metal2 covers all Metal2 (10/0), OBS Via1 every Via1 cut (19/0)"),
    ("lef_pin_access", "every signal LEF PIN has an access point for a block router: a Metal2 x Metal1 track crossing where a Via1 that keeps V1.b from the cell's own cuts (OBS Via1), with its Metal1 enclosure (V1.a, V1.c, V1.c1), lies inside the pin's PORT Metal1 and a minimum-area Metal2 pad along the vertical track (M2.a/c/c1/d) keeps M2.b from OBS Metal2 and from other pins' Metal2"),
    # Liberty against Verilog
    ("lib_v_pins", "Liberty and Verilog model have the same cells, the same pins and the same pin directions"),
    ("lib_v_function", "each Liberty output function equals the Verilog model's output over all input combinations"),
    ("lib_v_arcs", "each Verilog specify path has a Liberty timing arc (related_pin -> pin) and each arc a specify path"),
]
RDB = pya.ReportDatabase("qa_v2")
RDB.generator = "decks/qa_v2.py"
CATS = {}
for name, text in RULES:
    c = RDB.create_category(name)
    c.description = text
    CATS[name] = c
COUNT = {}
STATS = {}  # what was compared (so a clean result cannot be an empty one)


def stat(k, n=1):
    STATS[k] = STATS.get(k, 0) + n
UM = 0.001  # report coordinates in um (nm database units)


def flag(cell, rule, why, geo=None):
    rc = RDB.cell_by_qname(cell) or RDB.create_cell(cell)
    it = RDB.create_item(rc.rdb_id(), CATS[rule].rdb_id())
    if geo is not None:
        poly = pya.Polygon(geo) if isinstance(geo, pya.Box) else geo
        it.add_value(poly.to_dtype(UM))
    it.add_value(why)
    COUNT.setdefault(cell, {})
    COUNT[cell][rule] = COUNT[cell].get(rule, 0) + 1


def touch(cell):
    COUNT.setdefault(cell, {})


SKIPS = []   # (cell, rule, why): what the deck met but does not evaluate (not an item; printed and counted)


def skip(cell, rule, why):
    touch(cell)
    SKIPS.append((cell, rule, why))


class NotEvaluated(Exception):
    pass


def read_text(path, what):
    if not os.path.isfile(path):
        raise QAError(f"qa_v2: {what} {path}: missing")
    try:
        with open(path) as f:
            return f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise QAError(f"qa_v2: {what} {path}: unreadable ({e})")


# ---------------------------------------------------------------- LEF reader
def lef_tokens(text):
    out = []
    for line in text.splitlines():
        line = line.split("#", 1)[0]
        out.extend(re.findall(r'"[^"]*"|;|[^\s;]+', line))
    return out


def read_lef(path):
    """-> {macro: {'size': (w, h) nm, 'origin': (x, y), 'foreign': (name, x, y) or None,
                   'pins': {name: {'direction': d, 'use': u, 'rects': [(layer, Box)]}}, 'obs': [(layer, Box)]}}"""
    toks = lef_tokens(read_text(path, "LEF"))
    macros = {}
    i, n = 0, len(toks)

    def stmt(j):  # tokens up to ';' starting at j -> (list, next index)
        k = j
        while k < n and toks[k] != ";":
            k += 1
        return toks[j:k], k + 1

    def nm(s):
        try:
            return int(round(float(s) * 1000))
        except ValueError:
            raise QAError(f"qa_v2: LEF {path}: bad number '{s}'")

    def geometry(j, end_words):
        """LAYER/RECT/POLYGON statements until END; -> ([(layer, Box)], next index)."""
        rects, layer = [], None
        while j < n and toks[j] != "END":
            s, j = stmt(j)
            if not s:
                continue
            if s[0] == "LAYER":
                layer = s[1]
            elif s[0] == "RECT":
                v = [x for x in s[1:] if re.match(r"^-?[\d.]+(e-?\d+)?$", x)]
                if len(v) < 4:
                    raise QAError(f"qa_v2: LEF {path}: bad RECT {' '.join(s)}")
                x0, y0, x1, y1 = (nm(x) for x in v[-4:])
                rects.append((layer, pya.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
            elif s[0] == "POLYGON":
                v = [nm(x) for x in s[1:] if re.match(r"^-?[\d.]+(e-?\d+)?$", x)]
                pts = [pya.Point(v[k], v[k + 1]) for k in range(0, len(v) - 1, 2)]
                # a polygon is kept as its own shape; Box for the region code below
                rects.append((layer, pya.Polygon(pts)))
        return rects, j + 1  # skip END

    while i < n:
        t = toks[i]
        if t == "PROPERTYDEFINITIONS":   # 'MACRO name TYPE ;' lines here define properties, not macros
            while i < n and not (toks[i] == "END" and i + 1 < n and toks[i + 1] == "PROPERTYDEFINITIONS"):
                i += 1
            i += 2
            continue
        if t == "MACRO":
            name = toks[i + 1]
            m = {"size": None, "origin": (0, 0), "foreign": None, "pins": {}, "obs": [], "dupe": name in macros}
            macros[name] = m
            i += 2
            while i < n and not (toks[i] == "END" and i + 1 < n and toks[i + 1] == name):
                w = toks[i]
                if w == "PIN":
                    pname = toks[i + 1]
                    p = {"direction": None, "use": None, "rects": [], "dupe": pname in m["pins"]}
                    m["pins"][pname] = p
                    i += 2
                    while i < n and not (toks[i] == "END" and i + 1 < n and toks[i + 1] == pname):
                        if toks[i] == "PORT":
                            r, i = geometry(i + 1, ())
                            p["rects"].extend(r)
                            continue
                        s, i = stmt(i)
                        if s and s[0] == "DIRECTION":
                            p["direction"] = s[1].lower()
                        elif s and s[0] == "USE":
                            p["use"] = s[1].lower()
                    i += 2
                    continue
                if w == "OBS":
                    r, i = geometry(i + 1, ())
                    m["obs"].extend(r)
                    continue
                s, i = stmt(i)
                if s and s[0] == "SIZE" and len(s) >= 4:
                    m["size"] = (nm(s[1]), nm(s[3]))
                elif s and s[0] == "ORIGIN" and len(s) >= 3:
                    m["origin"] = (nm(s[1]), nm(s[2]))
                elif s and s[0] == "FOREIGN" and len(s) >= 2:
                    m["foreign"] = (s[1], nm(s[2]) if len(s) >= 4 else 0, nm(s[3]) if len(s) >= 4 else 0)
            if i >= n:
                raise QAError(f"qa_v2: LEF {path}: MACRO {name} has no END {name}")
            i += 2
            continue
        i += 1
    return macros


# ---------------------------------------------------------------- LEF against GDS
# Layer conventions, defaults = tech/yarq.tech; another library (the kit) passes its own with -rd:
#   pin_layers=LEF=l/d:tl/td,...  LEF routing layer -> GDS pin layer and its label (text) layer
#   obs_layers=LEF=l/d,...        LEF layer -> GDS drawing layer that OBS (and pin shapes) must cover
#   cut_layers=LEF,...            LEF layers that may carry pin geometry but have no GDS pin purpose:
#                                 such rectangles are reported as not evaluated (none by default: an item)
#   boundary=l/d                  prBoundary
def ld(s, what):
    try:
        l, d = s.split("/")
        return int(l), int(d)
    except ValueError:
        raise QAError(f"qa_v2: -rd {what}: bad layer '{s}' (want l/d)")


def layer_conf():
    pins, obs = {}, {}
    for var in ("pin_layers", "obs_layers", "boundary"):
        if not gvar(var):
            raise QAError(f"qa_v2: -rd {var} missing (scripts/qa_v2.py passes it from tech/yarq.tech)")
    for part in gvar("pin_layers").split(","):
        try:
            name, rest = part.split("=")
            p, t = rest.split(":")
        except ValueError:
            raise QAError(f"qa_v2: -rd pin_layers: bad entry '{part}' (want LEF=l/d:l/d)")
        pins[name] = (ld(p, "pin_layers"), ld(t, "pin_layers"))
    for part in gvar("obs_layers").split(","):
        try:
            name, d = part.split("=")
        except ValueError:
            raise QAError(f"qa_v2: -rd obs_layers: bad entry '{part}' (want LEF=l/d)")
        obs[name] = ld(d, "obs_layers")
    cuts = {c for c in (gvar("cut_layers") or "").split(",") if c}
    return pins, obs, cuts, ld(gvar("boundary"), "boundary")


def region_of(shapes):
    r = pya.Region()
    for s in shapes:
        r.insert(s)
    r.merge()
    return r


GDS_FILES = {}


def load_gds(path):
    if path not in GDS_FILES:
        ly = pya.Layout()
        try:
            ly.read(path)
        except RuntimeError as e:
            raise QAError(f"qa_v2: GDS {path}: unreadable ({e})")
        if abs(ly.dbu - 0.001) > 1e-9:
            raise QAError(f"qa_v2: GDS {path}: database unit {ly.dbu} um, the deck works in 1 nm units")
        GDS_FILES[path] = ly
    return GDS_FILES[path]


def gds_cell(gds_dir, name, gds_file=None):
    """The cell from DIR/<name>.gds, or from one library GDS file (-rd gds=FILE). -> ((layout, cell) or None, where)"""
    if gds_file:
        ly = load_gds(gds_file)
        c = ly.cell(name)
        return ((ly, c) if c is not None else None), f"{gds_file} (cell {name})"
    path = os.path.join(gds_dir, name + ".gds")
    if not os.path.isfile(path):
        return None, path
    ly = load_gds(path)
    c = ly.cell(name)
    if c is None:
        raise QAError(f"qa_v2: GDS {path}: no cell {name}")
    return (ly, c), path


def layer_region(ly, c, l, d):
    li = ly.find_layer(l, d)
    return pya.Region(c.begin_shapes_rec(li)) if li is not None else pya.Region()


def texts(ly, c, l, d):
    out = []
    li = ly.find_layer(l, d)
    if li is None:
        return out
    it = c.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((pya.Point(t.x, t.y), t.string))
        it.next()
    return out


def pin_conductor(ly, c, PINL, OBSL, net_shapes, pname):
    """{LEF layer: Region} of a pin's conductor: drawn pieces holding its pin shapes, grown through the
    joining cut (-rd join=LOWER:UPPER=l/d) until nothing more is reached."""
    if not gvar("join"):
        raise QAError("qa_v2: -rd join missing (scripts/qa_v2.py passes it from tech/yarq.tech)")
    lo, _, rest = gvar("join").partition(":")
    hi, _, cut = rest.partition("=")
    out = {}
    for lname in PINL:
        own = net_shapes.get((lname, pname), pya.Region())
        if lname in OBSL and not own.is_empty():
            own = own + layer_region(ly, c, *OBSL[lname]).merged().interacting(own)
        out[lname] = own.merged()
    if lo in out and hi in OBSL and cut:
        vias = layer_region(ly, c, *ld(cut, "join")).merged()
        m_lo = layer_region(ly, c, *OBSL[lo]).merged()
        m_hi = layer_region(ly, c, *OBSL[hi]).merged()
        a, b = out[lo], pya.Region()
        while True:
            b2 = m_hi.interacting(vias.interacting(a))
            a2 = (a + m_lo.interacting(vias.interacting(b2))).merged()
            if a2.count() == a.count() and b2.count() == b.count():
                break
            a, b = a2, b2
        out[lo], out[hi] = a, b
    return out


# ---------------------------------------------------------------- lef_pin_access
# A block router reaches a Metal1 pin with a Via1 at a crossing of a vertical Metal2 track and a horizontal
# Metal1 track (OpenROAD DRT-0073 when a pin has none). Every number of the rule, in nm, is here:
# kit rules from libs.tech/klayout/tech/drc/rule_decks (beol/5_16_metal1, 5_17_metaln, 5_19_via1;
# V1.c1, M2.c, M2.c1, M2.d in sg13g2_maximal.drc), tracks from tech/yarq.tech.
PA_VIA1 = 190              # V1.a   Via1 width (min = max)
PA_V1_M1_ENCL = 10         # V1.c   Metal1 enclosure of Via1, all four sides
PA_V1_M1_ENDCAP = 50       # V1.c1  Metal1 endcap enclosure of Via1, on two opposite sides (either pair)
PA_M1_SPACE = 180          # M1.b   Metal1 space; M1.e (0.22) needs a parallel run > 1.0 um, the pad is 0.29 long
PA_M2_WIDTH = 200          # M2.a   Metal2 width
PA_V1_M2_ENCL = 5          # M2.c   Metal2 enclosure of Via1
PA_V1_M2_ENDCAP = 50       # M2.c1  Metal2 endcap enclosure of Via1 (the pad's ends along the track)
PA_M2_SPACE = 210          # M2.b   Metal2 space; M2.e (0.24) needs a parallel run > 1.0 um, the pad is 0.72 long
PA_M2_MIN_AREA = 144000    # M2.d   Metal2 area 0.144 um2
PA_LAYERS = ("Metal1", "Metal2", "Via1")   # LEF names of the pin layer, the via's upper layer and the via
PA_TIME = [0.0]


def pa_nm(var):
    """A length in nm given with -rd (scripts/qa_v2.py passes ours from tech/yarq.tech)."""
    v = gvar(var)
    try:
        n = int(v)
        if n <= 0:
            raise ValueError
    except (TypeError, ValueError):
        raise QAError(f"qa_v2: -rd {var}: missing or bad value '{v}' (want a length in nm)")
    return n


def pa_tracks(var):
    v = gvar(var)
    if v is None:
        raise QAError(f"qa_v2: -rd {var} missing (scripts/qa_v2.py passes it from tech/yarq.tech)")
    try:
        p, o = (int(round(float(x))) for x in v.split(":"))
        if p <= 0:
            raise ValueError
    except ValueError:
        raise QAError(f"qa_v2: -rd {var}: bad value '{v}' (want PITCH:OFFSET in nm)")
    return p, o


def pa_boxes(shapes):
    """LEF shapes -> boxes (a polygon is split into trapezoids; their boxes are exact for Manhattan shapes)."""
    out = []
    for s in shapes:
        if isinstance(s, pya.Box):
            out.append(s)
        else:
            out.extend(t.bbox() for t in s.decompose_trapezoids())
    return out


def pa_close(a, b, space):
    """a and b (boxes) overlap, touch or are less than space apart (euclidean, as the kit's space checks)."""
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return dx * dx + dy * dy < space * space


def pa_m1_pads(x, y, m1, obstacles):
    """The via's Metal1 pads at (x, y) that a router may draw: V1.c on all sides, V1.c1 on one opposite pair
    (two turned boxes). -> ('inside' | 'clear' | None). Inside the PORT Metal1 it adds no metal; where it
    leaves the PORT, the part outside is new metal of the net and keeps M1.b from OBS and other pins' Metal1."""
    best = None
    for a, c in ((PA_VIA1 // 2 + PA_V1_M1_ENDCAP, PA_VIA1 // 2 + PA_V1_M1_ENCL),
                 (PA_VIA1 // 2 + PA_V1_M1_ENCL, PA_VIA1 // 2 + PA_V1_M1_ENDCAP)):
        out = pya.Region(pya.Box(x - a, y - c, x + a, y + c)) - m1
        if out.is_empty():
            return "inside"
        parts = pa_boxes(out.each())
        if not any(pa_close(p, o, PA_M1_SPACE) for p in parts for o in obstacles):
            best = "clear"
    return best


def pa_m2_pad(x, y, obstacles):
    """Where a Metal2 landing keeps M2.b from every obstacle box: a stub on the vertical track at x, M2.a wide,
    grown to M2.d along the track, sliding along it (a router leaves the via up or down), that holds the
    Via1 at (x, y) either (1) with M2.c at its sides and M2.c1 endcaps along the track, or (2) with M2.c
    only, beside a turned pad (M2.c1 endcaps across the track, like the kit's Via1_XX/YX). Every stub
    position is tried exactly (intervals of its bottom). -> the stub's bottom y, or None."""
    w = max(PA_M2_WIDTH, PA_VIA1 + 2 * PA_V1_M2_ENCL)
    h = PA_VIA1 // 2
    turned = pya.Box(x - h - PA_V1_M2_ENDCAP, y - h - PA_V1_M2_ENCL, x + h + PA_V1_M2_ENDCAP, y + h + PA_V1_M2_ENCL)
    for core, pad in ((PA_VIA1 + 2 * PA_V1_M2_ENDCAP, None), (PA_VIA1 + 2 * PA_V1_M2_ENCL, turned)):
        if pad is not None and any(pa_close(pad, o, PA_M2_SPACE) for o in obstacles):
            continue
        length = max(core, -(-PA_M2_MIN_AREA // w))
        lo, hi = y + core // 2 - length, y - core // 2
        x0, x1 = x - w // 2, x + w // 2
        banned = []
        for o in obstacles:
            dx = max(0, o.left - x1, x0 - o.right)
            if dx >= PA_M2_SPACE:
                continue
            r2 = PA_M2_SPACE * PA_M2_SPACE - dx * dx
            need = int(r2 ** 0.5)
            while need * need < r2:
                need += 1
            banned.append((o.bottom - need - length + 1, o.top + need - 1))   # closed range of bad bottoms
        y0 = lo
        for a, b in sorted(banned):
            if b < y0:
                continue
            if a > y0:
                break
            y0 = b + 1
        if y0 <= hi:
            return y0
    return None


def check_pin_access(name, m, to_gds):
    t0 = time.time()
    m1n, m2n, v1n = PA_LAYERS
    v1_space = pa_nm("v1_space")   # V1.b Via1 space, also to the cell's own cuts (OBS Via1)
    px, ox_ = pa_tracks("m2_tracks")
    py, oy_ = pa_tracks("m1_tracks")
    ox, oy = m["origin"]   # tracks count from the placed macro's lower left = LEF coordinates + ORIGIN
    obs1 = pa_boxes(s for l, s in m["obs"] if l == m1n)
    obs2 = pa_boxes(s for l, s in m["obs"] if l == m2n)
    obs_v1 = pa_boxes(s for l, s in m["obs"] if l == v1n)
    for pname, p in m["pins"].items():
        if p["use"] in ("power", "ground"):
            continue
        m1 = region_of([s for l, s in p["rects"] if l == m1n])
        if m1.is_empty():
            has = sorted({l for l, _ in p["rects"]})
            flag(name, "lef_pin_access", f"PIN {pname} has no PORT {m1n} to put a Via1 on (PORT layers: {', '.join(has) or 'none'})",
                 region_of([s for _, s in p["rects"]]).bbox().transformed(to_gds) if p["rects"] else None)
            continue
        stat("access_pins")
        # the pin's own PORT metal is its net: only OBS and the other pins' metal are obstacles
        oth1 = obs1 + pa_boxes(s for q, pp in m["pins"].items() if q != pname for l, s in pp["rects"] if l == m1n)
        oth2 = obs2 + pa_boxes(s for q, pp in m["pins"].items() if q != pname for l, s in pp["rects"] if l == m2n)
        b = m1.bbox()
        polys = list(m1.each())
        on_pin, m1_ok, m1_inside, good = [], 0, 0, []
        for kx in range(-(-(b.left + ox - ox_) // px), (b.right + ox - ox_) // px + 1):
            x = kx * px + ox_ - ox
            for ky in range(-(-(b.bottom + oy - oy_) // py), (b.top + oy - oy_) // py + 1):
                y = ky * py + oy_ - oy
                if not any(q.inside(pya.Point(x, y)) for q in polys):
                    continue   # an access point lies on the pin's PORT Metal1
                on_pin.append((x, y, "V1.b"))
                h = PA_VIA1 // 2
                if any(pa_close(pya.Box(x - h, y - h, x + h, y + h), o, v1_space) for o in obs_v1):
                    continue
                on_pin[-1] = (x, y, "M1.b")
                pad = pa_m1_pads(x, y, m1, oth1)
                if pad is None:
                    continue
                on_pin[-1] = (x, y, "M2.b")
                m1_ok += 1
                m1_inside += pad == "inside"
                if pa_m2_pad(x, y, oth2) is not None:
                    good.append((x, y))
        stat("access_crossings", len(on_pin))
        stat("access_via_in_port", m1_inside)   # Metal1 pad wholly inside the PORT (no metal added)
        if not good:
            # A pin with PORT Metal2 is also reached on Metal2 itself: a wire along a vertical track that
            # meets the PORT Metal2 at a track crossing, its minimum pad keeping M2.b from OBS and other pins.
            m2 = region_of([s for l, s in p["rects"] if l == m2n])
            polys2 = list(m2.each())
            b2 = m2.bbox()
            for kx in range(-(-(b2.left + ox - ox_) // px), (b2.right + ox - ox_) // px + 1) if polys2 else ():
                x = kx * px + ox_ - ox
                for ky in range(-(-(b2.bottom + oy - oy_) // py), (b2.top + oy - oy_) // py + 1):
                    y = ky * py + oy_ - oy
                    if any(q.inside(pya.Point(x, y)) for q in polys2) and pa_m2_pad(x, y, oth2) is not None:
                        good.append((x, y))
            stat("access_points_m2", len(good))
        if good:
            stat("access_points", len(good))
            continue
        seen = ", ".join(f"({(x + ox) * UM:g}, {(y + oy) * UM:g}) {r}" for x, y, r in on_pin[:4]) + (" ..." if len(on_pin) > 4 else "")
        grid = f"tracks x = {ox_} + k*{px}, y = {oy_} + k*{py} nm from the macro's lower left"
        if not on_pin:
            why = f"PIN {pname}: no {m1n} track crossing lies on its PORT {m1n} ({grid})"
        elif all(r == "V1.b" for _, _, r in on_pin):
            why = (f"PIN {pname}: at each of its {len(on_pin)} track crossings a Via1 ({PA_VIA1} nm) comes closer than "
                   f"{v1_space} nm (V1.b) to a cut of the cell's own (OBS {v1n}): {seen} um placed")
        elif not m1_ok:
            why = (f"PIN {pname}: at none of its {len(on_pin)} track crossings does a Via1 ({PA_VIA1} nm, V1.a) with its "
                   f"Metal1 enclosure ({PA_V1_M1_ENCL} nm, {PA_V1_M1_ENDCAP} nm endcaps: V1.c, V1.c1) lie inside its PORT "
                   f"{m1n} or keep {PA_M1_SPACE} nm (M1.b) from OBS {m1n} and other pins' {m1n}: {seen} um placed")
        else:
            why = (f"PIN {pname}: {m1_ok} of {len(on_pin)} track crossings hold a Via1, but at each the {m2n} pad "
                   f"along the track ({PA_M2_WIDTH} nm wide, grown to {PA_M2_MIN_AREA * UM * UM:g} um2, M2.a/c/c1/d) "
                   f"comes closer than {PA_M2_SPACE} nm (M2.b) to OBS {m2n} or another pin's {m2n}; "
                   f"the rule each crossing fails: {seen} um placed")
        flag(name, "lef_pin_access", why, b.transformed(to_gds))
    PA_TIME[0] += time.time() - t0


def check_lef(lef_path, gds_dir, want_cells, gds_file=None):
    macros = read_lef(lef_path)
    PINL, OBSL, CUTS, BND = layer_conf()
    pin_names = ", ".join(f"{n} {p[0]}/{p[1]}" for n, (p, t) in PINL.items())
    gds_names = set()
    if gds_file:   # every structure with a boundary is a library cell that needs a MACRO
        ly = load_gds(gds_file)
        bi = ly.find_layer(*BND)
        gds_names = {c.name for c in ly.each_cell() if bi is not None and not c.shapes(bi).is_empty()}
    for c in list(want_cells) + sorted(gds_names - set(want_cells)):
        touch(c)
        if c not in macros:
            flag(c, "gds_pin_in_lef", f"no MACRO {c} in {lef_path}: none of its GDS pins has a LEF pin")
    for name, m in macros.items():
        touch(name)
        # LEF alone (no GDS needed): LEF coordinates -> GDS coordinates for the item's marker
        check_pin_access(name, m, pya.Trans(-(m["foreign"] or ("", 0, 0))[1], -(m["foreign"] or ("", 0, 0))[2]))
        if m["dupe"]:
            flag(name, "lef_size", f"MACRO {name} defined more than once in {lef_path}")
        got, path = gds_cell(gds_dir, name, gds_file)
        if got is None:
            flag(name, "lef_size", f"MACRO {name}: no GDS {path} to hold its prBoundary")
            continue
        ly, c = got
        # LEF geometry coordinates -> GDS coordinates: the GDS structure sits at the FOREIGN point.
        fx, fy = (m["foreign"][1], m["foreign"][2]) if m["foreign"] else (0, 0)
        to_gds = pya.Trans(-fx, -fy)
        if m["foreign"] and m["foreign"][0] != name:
            flag(name, "lef_size", f"FOREIGN {m['foreign'][0]} is not the cell {name}")

        # lef_size
        bnd = layer_region(ly, c, *BND).merged()
        bpolys = list(bnd.each())
        if len(bpolys) != 1 or not bpolys[0].is_box():
            flag(name, "lef_size", f"GDS has {bnd.count()} prBoundary ({BND[0]}/{BND[1]}) polygons, want one box", bnd.bbox() if not bnd.is_empty() else None)
        elif m["size"] is None:
            flag(name, "lef_size", "MACRO has no SIZE", bnd.bbox())
        else:
            b = bnd.bbox()
            ox, oy = m["origin"]
            want = pya.Box(-ox, -oy, -ox + m["size"][0], -oy + m["size"][1]).transformed(to_gds)
            if want != b:
                flag(name, "lef_size",
                     f"SIZE {m['size'][0] * UM:g} BY {m['size'][1] * UM:g} at ORIGIN {ox * UM:g} {oy * UM:g} "
                     f"gives {want} nm, prBoundary is {b} nm", b)

        # GDS pins: merged pin-layer polygons with the labels of that layer's text layer
        net_shapes = {}   # (LEF layer, net) -> Region of pin polygons carrying only that net's label
        pin_region = {}   # LEF layer -> all its GDS pin polygons
        for lname, ((pl, pd), (tl, td)) in PINL.items():
            pins = layer_region(ly, c, pl, pd).merged()
            pin_region[lname] = pins
            labels = texts(ly, c, tl, td)
            for p in pins.each():
                names = sorted({s for pt, s in labels if p.inside(pt)})
                if len(names) == 1:
                    net_shapes.setdefault((lname, names[0]), pya.Region()).insert(p)
                elif not names:
                    flag(name, "gds_pin_in_lef", f"GDS pin shape ({pl}/{pd}) has no {tl}/{td} label: no net to find in the LEF", p)
                else:
                    flag(name, "gds_pin_in_lef", f"GDS pin shape ({pl}/{pd}) carries labels of several nets {names}", p)

        stat("macros")
        stat("gds_pin_shapes", sum(r.count() for r in net_shapes.values()))
        for pname, p in m["pins"].items():
            if p["dupe"]:
                flag(name, "lef_pin_on_gds", f"PIN {pname} defined more than once")
            if not p["rects"]:
                flag(name, "lef_pin_on_gds", f"PIN {pname} has no PORT geometry")
            for layer, shp in p["rects"]:
                g = pya.Region(shp.transformed(to_gds))
                if layer in CUTS and layer not in PINL:
                    skip(name, "lef_pin_on_gds", f"PIN {pname}: {layer} rectangle (cut layer, no GDS pin purpose to compare with)")
                    continue
                # A port is the pin's conductor: the drawn pieces that hold the net's pin shapes (a router
                # needs room around a 0.16 um pin square for a via's enclosure), and the pieces of the other
                # drawn layers joined to them through the cut layer (in-cell Metal2 through Via1).
                conductor = pin_conductor(ly, c, PINL, OBSL, net_shapes, pname)
                if layer not in PINL and layer not in conductor:
                    flag(name, "lef_pin_on_gds", f"PIN {pname} rectangle on LEF layer {layer}, GDS pins are {pin_names}", g.bbox())
                    continue
                own = conductor.get(layer, pya.Region())
                stat("lef_pin_rects")
                off = g - own
                if not off.is_empty():
                    what = "no GDS pin shape labelled " + pname if own.is_empty() else f"{off.area()} nm2 outside the GDS conductor of pin {pname}"
                    if layer != "Metal1" or len(PINL) > 1:
                        what += f" on {layer}"
                    flag(name, "lef_pin_on_gds", f"PIN {pname} rectangle {g.bbox()}: {what}", g.bbox())
        # every GDS pin shape is covered by the LEF pin of its net (on the same layer)
        for (lname, net), reg in net_shapes.items():
            if net not in m["pins"]:
                for p in reg.merged().each():
                    flag(name, "gds_pin_in_lef", f"GDS pin {net} has no LEF PIN {net}", p)
                continue
            cover = pya.Region()
            for layer, shp in m["pins"][net]["rects"]:
                if layer == lname:
                    cover.insert(shp.transformed(to_gds))
            for p in (reg.merged() - cover).each():
                flag(name, "gds_pin_in_lef", f"GDS pin shape of {net} at {p.bbox()} not covered by LEF PIN {net}", p)

        # lef_obs: Metal1 that is not a pin shape must be under OBS Metal1; in-cell Metal2 (10/0, the
        # router's second layer) under OBS Metal2 (minus its pin shapes, where Metal2 has a pin layer),
        # so that a router sees every shape it could short to.
        for lname, (gl, gd) in OBSL.items():
            minus = pin_region.get(lname)
            obs = pya.Region()
            for layer, shp in m["obs"]:
                if layer == lname:
                    obs.insert(shp.transformed(to_gds))
            mr = layer_region(ly, c, gl, gd).merged()
            if minus is not None:
                mr = mr - minus
            # LEF PIN rectangles count as declared metal; lef_pin_on_gds proves they lie on their own net.
            for pin in m["pins"].values():
                for layer, shp in pin["rects"]:
                    if layer == lname:
                        mr = mr - pya.Region(shp.transformed(to_gds))
            for p in (mr - obs).merged().each():
                what = "is neither a pin shape nor" if minus is not None else "is not"
                flag(name, "lef_obs", f"{lname} {p.bbox()} {what} under OBS {lname}", p)
    return macros

# ---------------------------------------------------------------- boolean expressions
class Expr:
    """Tiny Pratt parser -> nested tuples; ops: not, and, or, xor, xnor, nand, nor, mux, const, var."""

    def __init__(self, text, lang, where):
        self.where, self.lang, self.text = where, lang, text
        if lang == "liberty":
            pat = r"\s*(\d+'[bB][01]|[01]\b|[A-Za-z_][A-Za-z0-9_\[\]]*|[!'&*+|^()])"
        else:
            pat = r"\s*(\d+'[bB][01]|[01]\b|[A-Za-z_][A-Za-z0-9_$]*|~\^|\^~|~&|~\||&&|\|\||==|!=|[!~&|^()?:])"
        self.toks, pos = [], 0
        text = text.strip()
        while pos < len(text):
            mt = re.compile(pat).match(text, pos)
            if not mt:
                raise QAError(f"qa_v2: {where}: cannot parse expression near '{text[pos:]}'")
            self.toks.append(mt.group(1))
            pos = mt.end()
            while pos < len(text) and text[pos].isspace():
                pos += 1
        self.i = 0
        self.tree = self.expr(0)
        if self.i != len(self.toks):
            raise QAError(f"qa_v2: {where}: trailing '{' '.join(self.toks[self.i:])}' in '{text}'")

    # binding powers: Liberty: ' ! > ^ > & * (juxtaposition) > + |
    #                 Verilog: ! ~ > & ~& > ^ ~^ > | ~| > == != (as xnor/xor) > && > || > ?:
    def binop(self, t):
        if self.lang == "liberty":
            return {"^": (30, "xor"), "&": (20, "and"), "*": (20, "and"), "+": (10, "or"), "|": (10, "or")}.get(t)
        return {"&": (40, "and"), "~&": (40, "nand"), "^": (35, "xor"), "~^": (35, "xnor"), "^~": (35, "xnor"),
                "|": (30, "or"), "~|": (30, "nor"), "==": (25, "xnor"), "!=": (25, "xor"), "&&": (20, "and"),
                "||": (15, "or")}.get(t)

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else None

    def take(self, want=None):
        t = self.peek()
        if t is None or (want and t != want):
            raise QAError(f"qa_v2: {self.where}: expected {want or 'more'} in '{self.text}'")
        self.i += 1
        return t

    def atom(self):
        t = self.take()
        if t in ("!", "~"):
            node = ("not", self.atom_post())
            return node
        if self.lang == "verilog" and t in ("&", "|", "^", "~&", "~|", "~^"):
            raise QAError(f"qa_v2: {self.where}: reduction operator '{t}' on one bit in '{self.text}'")
        if t == "(":
            e = self.expr(0)
            self.take(")")
            return e
        m = re.match(r"^(\d+)'[bB]([01])$", t)
        if m:
            return ("const", int(m.group(2)))
        if t in ("0", "1"):
            return ("const", int(t))
        if re.match(r"^[A-Za-z_]", t):
            return ("var", t)
        raise QAError(f"qa_v2: {self.where}: unexpected '{t}' in '{self.text}'")

    def atom_post(self):
        e = self.atom()
        while self.lang == "liberty" and self.peek() == "'":
            self.take()
            e = ("not", e)
        return e

    def expr(self, minbp):
        left = self.atom_post()
        while True:
            t = self.peek()
            if t is None or t == ")" or t == ":":
                break
            if self.lang == "verilog" and t == "?":
                if minbp > 5:
                    break
                self.take()
                a = self.expr(0)
                self.take(":")
                b = self.expr(5)
                left = ("mux", left, a, b)
                continue
            op = self.binop(t)
            if op is None and self.lang == "liberty" and (t in ("(", "!") or re.match(r"^[A-Za-z_01]", t)):
                op, implicit = (20, "and"), True   # juxtaposition = AND
            else:
                implicit = False
            if op is None:
                raise QAError(f"qa_v2: {self.where}: unexpected '{t}' in '{self.text}'")
            bp, name = op
            if bp <= minbp:
                break
            if not implicit:
                self.take()
            right = self.expr(bp)
            left = (name, left, right)
        return left


def names_in(tree, out=None):
    out = set() if out is None else out
    if tree[0] == "var":
        out.add(tree[1])
    elif tree[0] != "const":
        for t in tree[1:]:
            names_in(t, out)
    return out


def ev(tree, v):
    k = tree[0]
    if k == "const":
        return tree[1]
    if k == "var":
        return v[tree[1]]
    if k == "not":
        return 1 - ev(tree[1], v)
    if k == "mux":
        return ev(tree[2], v) if ev(tree[1], v) else ev(tree[3], v)
    a, b = ev(tree[1], v), ev(tree[2], v)
    return {"and": a & b, "or": a | b, "xor": a ^ b, "xnor": 1 - (a ^ b), "nand": 1 - (a & b), "nor": 1 - (a | b)}[k]


# ---------------------------------------------------------------- Liberty reader
def lib_tokens(text, path):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = text.replace("\\\n", " ")
    return re.findall(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', text)


def read_liberty(path):
    """-> {cell: {'pins': {name: {'direction', 'function', 'related': [(related pins, timing_type)]}}, 'pg': set()}}"""
    toks = lib_tokens(read_text(path, "Liberty"), path)
    n = len(toks)

    def unq(s):
        return s[1:-1] if s.startswith('"') else s

    def group(i):
        """at toks[i] == '{' -> (list of (kind, name, args|value, children), next)"""
        assert toks[i] == "{"
        i += 1
        items = []
        while i < n and toks[i] != "}":
            name = toks[i]
            i += 1
            if i < n and toks[i] == ":":
                j = i + 1
                val = []
                while j < n and toks[j] not in (";", "}"):
                    val.append(toks[j])
                    j += 1
                items.append(("attr", name, " ".join(unq(v) for v in val), None))
                i = j + 1 if j < n and toks[j] == ";" else j
            elif i < n and toks[i] == "(":
                j, args = i + 1, []
                while j < n and toks[j] != ")":
                    if toks[j] != ",":
                        args.append(unq(toks[j]))
                    j += 1
                j += 1
                if j < n and toks[j] == "{":
                    kids, j = group(j)
                    items.append(("group", name, args, kids))
                else:
                    items.append(("cattr", name, args, None))
                    if j < n and toks[j] == ";":
                        j += 1
                i = j
            elif name == ";":
                continue
            else:
                raise QAError(f"qa_v2: Liberty {path}: cannot parse near '{' '.join(toks[i - 1:i + 6])}'")
        if i >= n:
            raise QAError(f"qa_v2: Liberty {path}: unbalanced braces")
        return items, i + 1

    i = 0
    while i < n and toks[i] != "{":
        i += 1
    if i >= n:
        raise QAError(f"qa_v2: Liberty {path}: no library group")
    top, _ = group(i)
    cells = {}
    for kind, name, args, kids in top:
        if kind != "group" or name != "cell":
            continue
        cname = args[0]
        # 'state': state variables of ff/latch/statetable groups (a function using them is sequential)
        cell = {"pins": {}, "pg": set(), "dupe": cname in cells, "state": set(), "seq": []}
        cells[cname] = cell

        def add_pin(pn, kids2):
            p = {"direction": None, "function": None, "three_state": None, "state_function": None,
                 "related": [], "dupe": pn in cell["pins"]}
            cell["pins"][pn] = p
            for k2, n2, a2, kid2 in kids2:
                if k2 == "attr" and n2 == "direction":
                    p["direction"] = a2.lower()
                elif k2 == "attr" and n2 == "function":
                    p["function"] = a2
                elif k2 == "attr" and n2 == "three_state":
                    p["three_state"] = a2
                elif k2 == "attr" and n2 == "state_function":
                    p["state_function"] = a2
                elif k2 == "group" and n2 == "timing":
                    rel, tt = None, "combinational"
                    for k3, n3, a3, _ in kid2:
                        if k3 == "attr" and n3 == "related_pin":
                            rel = a3.split()
                        elif k3 == "attr" and n3 == "timing_type":
                            tt = a3
                    p["related"].append((rel or [], tt))

        for k2, n2, a2, kid2 in kids:
            if k2 == "group" and n2 == "pin":
                for pn in a2:
                    add_pin(pn, kid2)
            elif k2 == "group" and n2 == "bus":
                raise QAError(f"qa_v2: Liberty {path}: cell {cname}: bus pins are not supported")
            elif k2 == "group" and n2 == "pg_pin":
                cell["pg"].update(a2)
            elif k2 == "group" and n2 in ("ff", "latch", "ff_bank", "latch_bank"):
                cell["seq"].append(n2)
                cell["state"].update(a2)
            elif k2 == "group" and n2 == "statetable":
                cell["seq"].append(n2)
                if len(a2) > 1:
                    cell["state"].update(a2[1].split())
        for pn, p in cell["pins"].items():
            if p["direction"] == "internal":
                cell["state"].add(pn)
    return cells


# ---------------------------------------------------------------- Verilog reader
PRIMS = {"and": "and", "or": "or", "nand": "nand", "nor": "nor", "xor": "xor", "xnor": "xnor", "buf": "buf", "not": "not"}
TRIS = ("bufif0", "bufif1", "notif0", "notif1")   # three-state gates: output 'z' when disabled
Z = "z"


def preprocess(text, path, defines):
    """`ifdef/`ifndef/`elsif/`else/`endif with `define/`undef (no macro values); other directives dropped."""
    out, stack, active = [], [], True
    for line in text.split("\n"):
        d = re.match(r"\s*`(\w+)\s*(\w*)", line)
        if not d:
            out.append(line if active else "")
            continue
        kw, arg = d.group(1), d.group(2)
        if kw in ("ifdef", "ifndef"):
            cond = (arg in defines) == (kw == "ifdef")
            stack.append([active, cond])
            active = active and cond
        elif kw in ("elsif", "else", "endif") and not stack:
            raise QAError(f"qa_v2: Verilog {path}: `{kw} without `ifdef")
        elif kw == "elsif":
            parent, taken = stack[-1]
            cond = not taken and arg in defines
            stack[-1][1] = taken or cond
            active = parent and cond
        elif kw == "else":
            parent, taken = stack[-1]
            active = parent and not taken
            stack[-1][1] = True
        elif kw == "endif":
            active = stack.pop()[0]
        elif kw == "define" and active:
            defines.add(arg)
        elif kw == "undef" and active:
            defines.discard(arg)
        out.append("")   # `timescale, `celldefine ... and the conditionals themselves
    if stack:
        raise QAError(f"qa_v2: Verilog {path}: `ifdef without `endif")
    return "\n".join(out)


def term(t):
    """A gate terminal: a net name or a constant (0, 1, 1'b0 ...)."""
    t = t.strip()
    c = re.match(r"^(?:\d*'[bB])?([01])$", t)
    return ("const", int(c.group(1))) if c else ("var", t)


def read_udps(text, path):
    """User-defined primitives -> {name: {'ports': [out, in...], 'seq': bool, 'rows': [(inputs, out)]}}"""
    udps = {}
    for pm in re.finditer(r"\bprimitive\s+([A-Za-z_][\w$]*)\s*\((.*?)\)\s*;(.*?)\bendprimitive\b", text, re.S):
        name, body = pm.group(1), pm.group(3)
        ports = [p.strip() for p in pm.group(2).split(",")]
        tb = re.search(r"\btable\b(.*?)\bendtable\b", body, re.S)
        rows = [r.split(":") for r in (tb.group(1).split(";") if tb else []) if r.strip()]
        seq = bool(re.search(r"\breg\b", body)) or any(len(r) != 2 for r in rows)
        udps[name] = {"ports": ports, "seq": seq, "path": path,
                      "rows": [] if seq else [(r[0].split(), r[1].strip()) for r in rows]}
    return udps


def udp_eval(u, name, ins, where):
    """A combinational UDP's table on 0/1 inputs: first matching row; no row (x) is an error."""
    for row, out in u["rows"]:
        if len(row) != len(ins):
            raise QAError(f"{where}: UDP {name}: table row {' '.join(row)} has {len(row)} inputs, want {len(ins)}")
        if all(s in "?" or (s in "bB" and v in (0, 1)) or (s in "01" and v == int(s)) for s, v in zip(row, ins)):
            if out in ("0", "1"):
                return int(out)
            break
    raise QAError(f"{where}: UDP {name} gives x for inputs {' '.join(str(v) for v in ins)}")


def read_verilog(paths):
    """paths: one file or a comma-separated list (models and the UDPs they use).
    -> {module: {'ports': [..], 'dir': {port: input|output|inout}, 'drivers': {net: tree},
                 'paths': set((in, out)), 'checks': set((related, pin, kind)), 'supply': {net: 0|1}}}"""
    texts_, defines, udps = [], set(), {}
    for path in [p for p in paths.split(",") if p]:
        text = read_text(path, "Verilog")
        # comments in one pass (a '/*' inside a '//' comment opens nothing); line breaks kept
        text = re.sub(r"//[^\n]*|/\*.*?\*/", lambda mt: " " + "\n" * mt.group(0).count("\n"), text, flags=re.S)
        text = preprocess(text, path, defines)
        udps.update(read_udps(text, path))
        texts_.append((path, text))
    mods = {}
    for path, text in texts_:
        read_modules(path, text, mods, udps)
    if not mods:
        raise QAError(f"qa_v2: Verilog {paths}: no module")
    for name, m in mods.items():
        m["udps"] = udps
    return mods


CHECK_KIND = {"setup": "setuphold", "hold": "setuphold", "setuphold": "setuphold",
              "recovery": "recrem", "removal": "recrem", "recrem": "recrem",
              "width": "width", "period": "period", "skew": "skew", "timeskew": "skew", "fullskew": "skew",
              "nochange": "nochange"}


def check_signal(ev_):
    """A timing-check event 'posedge CLK &&& cond' -> CLK."""
    ev_ = ev_.split("&&&")[0]
    ev_ = re.sub(r"\b(posedge|negedge)\b|\bedge\s*\[[^\]]*\]", " ", ev_)
    return ev_.strip()


def read_modules(path, text, mods, udps):
    for mm in re.finditer(r"\bmodule\s+([A-Za-z_][\w$]*)\s*(#\s*\(.*?\)\s*)?(\((.*?)\))?\s*;(.*?)\bendmodule\b", text, re.S):
        name, header, body = mm.group(1), mm.group(4) or "", mm.group(5)
        where = f"Verilog {path}: module {name}"
        m = {"ports": [], "dir": {}, "drivers": {}, "paths": set(), "checks": set(), "supply": {},
             "dupe": name in mods, "errors": [], "insts": []}
        mods[name] = m
        # ports: ANSI (input A, output Y) or plain list
        cur = None
        for part in [p.strip() for p in header.split(",") if p.strip()]:
            w = part.split()
            if w[0] in ("input", "output", "inout"):
                cur = w[0]
                w = [x for x in w[1:] if x not in ("wire", "reg", "logic")]
            if not w or w[-1].startswith("["):
                m["errors"].append(f"{where}: cannot read port '{part}'")
                continue
            pn = w[-1]
            m["ports"].append(pn)
            if cur:
                m["dir"][pn] = cur
        delayed = {}
        spec = re.search(r"\bspecify\b(.*?)\bendspecify\b", body, re.S)
        if spec:
            sp = re.sub(r"\b(posedge|negedge)\b", " ", spec.group(1))
            # (A => Y) = ..., (A, B *> Y, Z) = ...
            for sm in re.finditer(r"\(([^()]*?)[+-]?\s*([*=])>\s*([^()]*?)\)\s*=", sp):
                ins = [x.strip() for x in sm.group(1).split(",") if x.strip()]
                outs = [x.split(":")[0].strip() for x in sm.group(3).split(",") if x.strip()]
                for a in ins:
                    for b in outs:
                        m["paths"].add((a, b))
            # edge-sensitive paths: (posedge CLK => (Q : D)) = ...
            for sm in re.finditer(r"\(([^()]*?)[+-]?\s*([*=])>\s*\(([^():]*?)\s*[+-]?:[^()]*\)\s*\)\s*=", sp):
                ins = [x.strip() for x in sm.group(1).split(",") if x.strip()]
                outs = [x.strip() for x in sm.group(3).split(",") if x.strip()]
                for a in ins:
                    for b in outs:
                        m["paths"].add((a, b))
            # timing checks -> (related pin, constrained pin, kind) as Liberty writes them; their delayed
            # signals ($setuphold/$recrem 8th/9th argument) are the checked signals themselves
            for cm in re.finditer(r"\$(\w+)\s*\((.*?)\)\s*;", spec.group(1), re.S):
                kind = CHECK_KIND.get(cm.group(1))
                args = [a.strip() for a in cm.group(2).split(",")]
                if kind is None:
                    m["errors"].append(f"{where}: timing check ${cm.group(1)} not understood")
                    continue
                ref = check_signal(args[0])
                if kind in ("width", "period"):
                    m["checks"].add((ref, ref, kind))
                    continue
                data = check_signal(args[1]) if len(args) > 1 else ""
                if cm.group(1) == "setup":          # $setup(data, ref)
                    ref, data = data, ref
                if kind == "recrem":                # Liberty: pin = the control (reference), related = clock
                    m["checks"].add((data, ref, kind))
                else:
                    m["checks"].add((ref, data, kind))
                if cm.group(1) in ("setuphold", "recrem"):
                    for k, sig in ((7, ref), (8, data)):
                        if len(args) > k and args[k]:
                            delayed[args[k]] = ("var", sig)
            body = body[:spec.start()] + body[spec.end():]
        for st in body.split(";"):
            st = " ".join(st.split())
            if not st:
                continue
            w = st.split(" ", 1)
            kw = w[0].split("(")[0]
            if kw in ("input", "output", "inout"):
                for pn in re.sub(r"\b(wire|reg|logic)\b", "", w[1]).split(","):
                    pn = pn.strip()
                    if pn.startswith("["):
                        m["errors"].append(f"{where}: vector port '{pn}' is not supported")
                        continue
                    m["dir"][pn] = kw
                    if pn not in m["ports"]:
                        m["errors"].append(f"{where}: {kw} {pn} is not in the port list")
            elif kw in ("wire", "tri") and "=" in st:   # net declaration assignment: wire n = expr
                am = re.match(r"\w+\s+([A-Za-z_][\w$]*)\s*=\s*(.*)$", st, re.S)
                if not am or am.group(1) in m["drivers"]:
                    m["errors"].append(f"{where}: cannot read '{st}'")
                    continue
                m["drivers"][am.group(1)] = Expr(am.group(2), "verilog", f"{where}: wire {am.group(1)}").tree
            elif kw in ("wire", "reg", "tri", "specparam", "parameter", "localparam"):
                continue
            elif kw in ("supply0", "supply1"):
                for pn in w[1].split(","):
                    m["supply"][pn.strip()] = int(kw[-1])
            elif kw == "assign":
                am = re.match(r"assign\s+(?:#\s*\S+\s+)?([A-Za-z_][\w$]*)\s*=\s*(.*)$", st, re.S)
                if not am:
                    m["errors"].append(f"{where}: cannot read '{st}'")
                    continue
                net = am.group(1)
                if net in m["drivers"]:
                    m["errors"].append(f"{where}: {net} has more than one driver")
                m["drivers"][net] = Expr(am.group(2), "verilog", f"{where}: assign {net}").tree
            elif kw in PRIMS or kw in TRIS or kw in udps:
                pm = re.match(r"(\w+)\s*(?:#\s*(?:\([^)]*\)|\S+)\s*)?(?:[A-Za-z_][\w$]*\s*)?\((.*)\)$", st, re.S)
                if not pm:
                    m["errors"].append(f"{where}: cannot read gate '{st}'")
                    continue
                terms = [x.strip() for x in pm.group(2).split(",")]
                if len(terms) < 2:
                    m["errors"].append(f"{where}: gate '{st}' has fewer than two terminals")
                    continue
                if kw in udps:
                    if len(terms) != len(udps[kw]["ports"]):
                        m["errors"].append(f"{where}: UDP {kw} with {len(terms)} terminals, it has {len(udps[kw]['ports'])}")
                        continue
                    o, tree = terms[0], ("udp", kw, [term(t) for t in terms[1:]])
                elif kw in TRIS:
                    if len(terms) != 3:
                        m["errors"].append(f"{where}: gate '{st}' wants three terminals")
                        continue
                    o, tree = terms[0], ("tri", kw, term(terms[1]), term(terms[2]))
                elif kw in ("buf", "not"):
                    outs, ins = terms[:-1], [term(terms[-1])]
                    for o in outs:
                        tree = ins[0] if kw == "buf" else ("not", ins[0])
                        if o in m["drivers"]:
                            m["errors"].append(f"{where}: {o} has more than one driver")
                        m["drivers"][o] = tree
                    continue
                else:
                    o, ins = terms[0], [term(t) for t in terms[1:]]
                    base = {"and": "and", "nand": "and", "or": "or", "nor": "or", "xor": "xor", "xnor": "xor"}[kw]
                    tree = ins[0]
                    for t in ins[1:]:
                        tree = (base, tree, t)
                    if kw in ("nand", "nor", "xnor"):
                        tree = ("not", tree)
                if o in m["drivers"]:
                    m["errors"].append(f"{where}: {o} has more than one driver")
                m["drivers"][o] = tree
            else:
                im = re.match(r"([A-Za-z_][\w$]*)\s+(?:#\s*\([^)]*\)\s*)?([A-Za-z_][\w$]*)\s*\((.*)\)$", st, re.S)
                if im:   # an instance of another module of the file: resolved below
                    m["insts"].append((im.group(1), im.group(2), im.group(3)))
                else:
                    m["errors"].append(f"{where}: statement not understood: '{st[:60]}'")
        for net, tree in delayed.items():   # a delayed copy is only a driver where nothing else drives the net
            m["drivers"].setdefault(net, tree)
    for name, m in mods.items():
        where = f"Verilog {path}: module {name}"
        m["mods"] = mods
        for sub, iname, conns in m["insts"]:
            if sub not in mods:
                m["errors"].append(f"{where}: instance {iname} of unknown module {sub}")
                continue
            ports = mods[sub]["ports"]
            parts = [c.strip() for c in conns.split(",") if c.strip()]
            cmap = {}
            for k, c in enumerate(parts):
                nm_ = re.match(r"\.([A-Za-z_][\w$]*)\s*\(\s*([^()]*?)\s*\)$", c)
                if nm_:
                    cmap[nm_.group(1)] = nm_.group(2)
                elif k < len(ports):
                    cmap[ports[k]] = c
            for pn, d in mods[sub]["dir"].items():
                if d == "output" and cmap.get(pn):
                    net_ = cmap[pn]
                    if net_ in m["drivers"]:
                        m["errors"].append(f"{where}: {net_} has more than one driver")
                    m["drivers"][net_] = ("sub", sub, cmap, pn)
        m["insts"] = []   # resolved (a second file's modules must not resolve them again)
    return mods


def verilog_eval(m, inputs, vec, where):
    """Value of every net for one input vector; nets with no driver and no input are an error.
    Values 0, 1 and 'z' (a disabled three-state gate); 'z' into logic is an error. A sequential UDP
    on the way raises NotEvaluated (the deck compares combinational functions only)."""
    val = dict(m["supply"])
    val.update(vec)
    memo = {}

    def net(nm_, stack):
        if nm_ in val:
            return val[nm_]
        if nm_ in memo:
            return memo[nm_]
        if nm_ in stack:
            raise QAError(f"{where}: combinational loop through {nm_}")
        if nm_ not in m["drivers"]:
            raise QAError(f"{where}: net {nm_} has no driver")
        tree = m["drivers"][nm_]
        r = ev_net(tree, stack | {nm_})
        memo[nm_] = r
        return r

    def bit(tree, stack):
        v = ev_net(tree, stack)
        if v not in (0, 1):
            raise QAError(f"{where}: a high-impedance net drives logic")
        return v

    def ev_net(tree, stack):
        k = tree[0]
        if k == "const":
            return tree[1]
        if k == "var":
            return net(tree[1], stack)
        if k == "not":
            return 1 - bit(tree[1], stack)
        if k == "mux":
            return ev_net(tree[2], stack) if bit(tree[1], stack) else ev_net(tree[3], stack)
        if k == "tri":
            _, kind, d, en = tree
            on = bit(en, stack) == (1 if kind.endswith("1") else 0)
            if not on:
                return Z
            v = bit(d, stack)
            return 1 - v if kind.startswith("not") else v
        if k == "udp":
            _, uname, terms = tree
            u = m["udps"][uname]
            if u["seq"]:
                raise NotEvaluated(f"sequential UDP {uname}")
            return udp_eval(u, uname, [bit(t, stack) for t in terms], where)
        if k == "sub":   # output of an instance: its module evaluated on the instance's input nets
            _, sub, cmap, port = tree
            sm = m["mods"][sub]
            if len(stack) > 200:
                raise QAError(f"{where}: instances nested too deep")
            sins = [p for p, d in sm["dir"].items() if d in ("input", "inout")]
            missing = [p for p in sins if not cmap.get(p)]
            if missing:
                raise QAError(f"{where}: instance of {sub} leaves input {missing[0]} open")
            svec = {p: net(cmap[p], stack) for p in sins}
            return verilog_eval(sm, sins, svec, f"{where} > {sub}")(port)
        a, b = bit(tree[1], stack), bit(tree[2], stack)
        return {"and": a & b, "or": a | b, "xor": a ^ b, "xnor": 1 - (a ^ b), "nand": 1 - (a & b), "nor": 1 - (a | b)}[k]

    return lambda out: net(out, frozenset())


# ---------------------------------------------------------------- Liberty against Verilog
# Liberty timing types that are constraints (compared with the model's timing checks, not its paths)
CONSTRAINT = {"setup": "setuphold", "hold": "setuphold", "non_seq_setup": "setuphold", "non_seq_hold": "setuphold",
              "recovery": "recrem", "removal": "recrem", "min_pulse_width": "width", "minimum_period": "period",
              "skew": "skew", "nochange": "nochange"}


def constraint_kind(tt):
    for pre, kind in CONSTRAINT.items():
        if tt == pre or tt.startswith(pre + "_"):
            return kind
    return None


def check_liberty(lib_path, mods, v_path, want_cells):
    cells = read_liberty(lib_path)
    tag = os.path.basename(lib_path)
    vtag = ",".join(os.path.basename(p) for p in v_path.split(","))
    for c in want_cells:  # (a cell in one view only is reported below)
        touch(c)
        if c not in cells and c not in mods:
            flag(c, "lib_v_pins", f"library cell {c} is neither in {tag} nor in {vtag}")
    for cname in sorted(set(cells) | set(mods)):
        touch(cname)
        if cname not in mods:
            flag(cname, "lib_v_pins", f"{tag}: cell {cname} has no Verilog module in {vtag}")
            continue
        if cname not in cells:
            flag(cname, "lib_v_pins", f"{tag}: no cell for Verilog module {cname}")
            continue
        L, V = cells[cname], mods[cname]
        for e in V["errors"]:
            flag(cname, "lib_v_pins", e)
        if L["dupe"]:
            flag(cname, "lib_v_pins", f"{tag}: cell {cname} defined more than once")
        # pins and directions (pg_pins count as pins with direction 'inout' unless stated; the model's
        # supply nets are not ports; Liberty 'internal' pins are state, not ports)
        ldir = {p: d["direction"] for p, d in L["pins"].items() if d["direction"] != "internal"}
        for p in L["pins"]:
            if L["pins"][p]["dupe"]:
                flag(cname, "lib_v_pins", f"{tag}: pin {p} defined more than once")
        vdir = {p: V["dir"].get(p) for p in V["ports"]}
        stat("ports", len(vdir))
        for p in sorted(set(ldir) | set(vdir) | L["pg"]):
            if p in L["pg"] and p not in vdir:
                continue  # a Liberty power pin is not a logic port
            if p not in ldir and p not in L["pg"]:
                flag(cname, "lib_v_pins", f"{tag}: Verilog port {p} ({vdir[p]}) has no Liberty pin")
            elif p not in vdir:
                flag(cname, "lib_v_pins", f"{tag}: Liberty pin {p} ({ldir[p]}) is not a Verilog port")
            elif vdir[p] is None:
                flag(cname, "lib_v_pins", f"Verilog port {p} has no direction")
            elif p in ldir and ldir[p] != vdir[p]:
                flag(cname, "lib_v_pins", f"{tag}: pin {p} is {ldir[p]} in Liberty, {vdir[p]} in Verilog")
        # functions over all inputs (inputs = input/inout pins of either view)
        ins = sorted({p for p, d in ldir.items() if d in ("input", "inout")} |
                     {p for p, d in vdir.items() if d in ("input", "inout")})
        louts = {p for p, d in ldir.items() if d == "output"}
        vouts = {p for p, d in vdir.items() if d == "output"}
        if len(ins) > 16:
            raise QAError(f"qa_v2: {cname}: {len(ins)} inputs, too many to enumerate")
        for out in sorted(louts & vouts):
            f = L["pins"][out]["function"]
            if f is None and L["pins"][out]["state_function"] is not None and L["seq"]:
                skip(cname, "lib_v_function", f"{out}: state_function of a {'/'.join(sorted(set(L['seq'])))} cell (sequential)")
                continue
            if f is None:
                flag(cname, "lib_v_function", f"{tag}: output {out} has no function; the Verilog model drives it")
                continue
            try:
                tree = Expr(f, "liberty", f"Liberty {lib_path}: cell {cname} pin {out}").tree
                ts = L["pins"][out]["three_state"]
                ttree = Expr(ts, "liberty", f"Liberty {lib_path}: cell {cname} pin {out} three_state").tree if ts else None
                used = names_in(tree) | (names_in(ttree) if ttree else set())
                bad_names = used - set(ins)
                if bad_names and bad_names <= L["state"]:
                    skip(cname, "lib_v_function",
                         f"{out} = '{f}' reads the state {' '.join(sorted(bad_names))} of a "
                         f"{'/'.join(sorted(set(L['seq'])))} cell (sequential)")
                    continue
                if bad_names:
                    flag(cname, "lib_v_function", f"{tag}: function of {out} '{f}' uses {sorted(bad_names)}, not inputs")
                    continue
                diffs = []
                for bits in itertools.product((0, 1), repeat=len(ins)):
                    vec = dict(zip(ins, bits))
                    lv = Z if ttree is not None and ev(ttree, vec) else ev(tree, vec)
                    vv = verilog_eval(V, ins, vec, f"Verilog {v_path}: module {cname}")(out)
                    if lv != vv:
                        diffs.append((vec, lv, vv))
            except NotEvaluated as e:
                skip(cname, "lib_v_function", f"{out}: Verilog model goes through a {e}")
                continue
            except QAError as e:
                flag(cname, "lib_v_function", f"{tag}: {out}: {e}")
                continue
            stat("functions")
            stat("vectors", 2 ** len(ins))
            if diffs:
                vec, lv, vv = diffs[0]
                at = " ".join(f"{k}={v}" for k, v in vec.items())
                flag(cname, "lib_v_function",
                     f"{tag}: {out} = '{f}' differs from the Verilog model on {len(diffs)} of {2 ** len(ins)} "
                     f"input vectors (first: {at}: Liberty {lv}, Verilog {vv})")
        # arcs: (related input, output) pairs in both directions; constraint arcs (setup, hold, recovery,
        # removal, pulse width ...) against the model's timing checks
        larcs, lchecks = set(), set()
        for p, d in L["pins"].items():
            for rel, tt in d["related"]:
                kind = constraint_kind(tt)
                for r in rel:
                    if kind:
                        lchecks.add((r, p, kind))
                    else:
                        larcs.add((r, p))
        stat("arcs_both", len(V["paths"] & larcs))
        if lchecks or V["checks"]:
            stat("checks_both", len(V["checks"] & lchecks))
        stat("lib_cells")
        for a, b in sorted(V["paths"] - larcs):
            flag(cname, "lib_v_arcs", f"{tag}: specify path ({a} => {b}) has no Liberty timing arc (pin {b}, related_pin {a})")
        for a, b in sorted(larcs - V["paths"]):
            flag(cname, "lib_v_arcs", f"{tag}: Liberty timing arc {a} -> {b} has no specify path in the Verilog model")
        for a, b, k in sorted(V["checks"] - lchecks):
            flag(cname, "lib_v_arcs", f"{tag}: timing check {k} ({a}, {b}) has no Liberty constraint arc (pin {b}, related_pin {a})")
        for a, b, k in sorted(lchecks - V["checks"]):
            flag(cname, "lib_v_arcs", f"{tag}: Liberty {k} constraint {a} -> {b} has no timing check in the Verilog model")

# ---------------------------------------------------------------- run
def main():
    report = gvar("report")
    if not report:
        raise QAError("qa_v2: -rd report=OUT.lyrdb is required")
    lef, gds_dir, libs, ver = gvar("lef"), gvar("gds_dir"), gvar("liberty"), gvar("verilog")
    want = [c for c in (gvar("cells") or "").split(",") if c]
    if not lef and not libs:
        raise QAError("qa_v2: nothing to check: give -rd lef=... -rd gds_dir=... and/or -rd liberty=... -rd verilog=...")
    gds_file = gvar("gds")
    if lef:
        if gds_file:
            if not os.path.isfile(gds_file):
                raise QAError(f"qa_v2: GDS {gds_file}: missing")
        elif not gds_dir:
            raise QAError("qa_v2: -rd lef needs -rd gds_dir=DIR (or -rd gds=LIB.gds)")
        elif not os.path.isdir(gds_dir):
            raise QAError(f"qa_v2: GDS directory {gds_dir}: missing")
        check_lef(lef, gds_dir, want, gds_file)
    if libs:
        if not ver:
            raise QAError("qa_v2: -rd liberty needs -rd verilog=LIB.v")
        mods = read_verilog(ver)
        for lib in libs.split(","):
            check_liberty(lib, mods, ver, want)
    RDB.save(report)
    lines = []
    for c in sorted(COUNT):
        h = COUNT[c]
        lines.append(f"QA2 {c} items={sum(h.values())}" + "".join(f" {r}={h[r]}" for r, _ in RULES if h.get(r)))
    tot = sum(sum(h.values()) for h in COUNT.values())
    seen = {}
    for c, r, why in SKIPS:   # once each (the same cell meets the same thing in every Liberty corner)
        seen.setdefault((c, r, why), None)
    for c, r, why in seen:
        lines.append(f"QA2 not_evaluated {c} {r} {why}")
    if seen:
        by = {}
        for c, r, _ in seen:
            by.setdefault(r, set()).add(c)
        lines.append("QA2 not_evaluated_total " + " ".join(
            f"{r}={sum(1 for k in seen if k[1] == r)}/{len(cs)}cells" for r, cs in sorted(by.items())))
    lines.append("QA2 checked " + " ".join(f"{k}={v}" for k, v in sorted(STATS.items())))
    if lef:
        lines.append(f"QA2 rule_time lef_pin_access_s={PA_TIME[0]:.3f}")
    lines.append(f"QA2 total items={tot} cells={len(COUNT)} time_s={time.time() - T0:.2f}")
    print("\n".join(lines))
    if gvar("summary"):
        with open(gvar("summary"), "w") as f:
            f.write("\n".join(lines) + "\n")


try:
    main()
except QAError as e:
    sys.stderr.write(str(e) + "\n")
    print(str(e))
    sys.exit(2)
