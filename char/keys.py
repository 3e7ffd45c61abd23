#!/usr/bin/env python3
"""Keys of the characterised Liberty groups: what each cell group's numbers are made from.

  keys.py plan CORNER PLAN [--all]    the cells to re-characterise at CORNER, one 'CELL why' line each
  keys.py dry-run [CORNER...]         the same for every corner, to stdout ('CELL CORNER why'); writes nothing
  keys.py check [CORNER...]           lib/yarq_<CORNER>.lib against the keys of this build: one line per
                                      group that is stale, edited, missing or garbled; exit 1 if any

Every cell group of lib/yarq_<corner>.lib carries a comment (written by char/liberty.py) with the digest of
each input its numbers come from, the key (the digest of those), and the digest of the group's own text:

  netlist    the extracted netlist (build/extract/CELL.spice of this tree), comment lines dropped
  cell       the cell's pins, port order, kind and functions as char/cellinfo.py reads them from cells/
  area       the cell area the group states (prBoundary of build/gds/CELL.gds)
  char/*.py  each characteriser source: bench, characterise, cellinfo and liberty
  settings   every setting of char/settings.py (each upper-case name, by value) but the corner table
  corner     name, cornerMOSlv.lib section, VDD and temperature of the corner (char/settings.py CORNERS)
  section    the text of that section of the kit's cornerMOSlv.lib
  models     every kit model file the section includes, transitively, and cornerMOSlv.lib's text outside
             any section
  limit_*    corner, section and models of settings.LIMIT_CORNER: every file's max_capacitance is read
             there (only in the groups of the other corners)
  spiceinit  the .spiceinit the decks run with (the kit's, plus one line) and the OSDI model files it loads
  ngspice    the output of 'ngspice -v'

Digests are the first 16 hex digits of SHA-256. A group is re-characterised when it is missing, its key
comment is missing or garbled, its text no longer matches its digest, or any input differs. A run of
`make` re-characterises exactly those cell-corners (mk/views.mk) and keeps the committed text of the rest.
Bad input (a missing netlist, GDS or model file) stops with one line naming the file.
"""
import hashlib
import json
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import cellinfo as ci  # noqa: E402
import settings as S  # noqa: E402

HEX = 16
CHAR_SOURCES = ("char/bench.py", "char/characterise.py", "char/cellinfo.py", "char/liberty.py")
SPICEINIT_EXTRA = "\nset num_threads=1\n"  # char/bench.py write_spiceinit appends this to the kit's file
LIB_DIR = os.path.join(ROOT, "lib")


class KeyError_(Exception):
    """An input that cannot be read: the message names the file."""


def digest(data):
    if isinstance(data, str):
        data = data.encode()
    return hashlib.sha256(data).hexdigest()[:HEX]


def _read(path, mode="r"):
    try:
        with open(path, mode) as f:
            return f.read()
    except OSError as e:
        raise KeyError_(f"{path}: unreadable ({e.strerror})")


def extract_dir():
    """The netlists the characteriser reads by default (char/characterise.py), in this tree's build/."""
    return os.path.join(ROOT, "build", "extract")


def kit_ngspice():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")


def netlist_input(cell):
    p = os.path.join(extract_dir(), cell + ".spice")
    lines = [l.strip() for l in _read(p).splitlines()]
    return digest("\n".join(l for l in lines if l and not l.startswith("*")))


def cell_input(cell):
    try:
        c = ci.load(cell)
    except ci.CellError as e:
        raise KeyError_(str(e))
    return digest(json.dumps({"kind": c.kind, "pins": c.pins, "ports": c.ports, "functions": c.functions},
                             sort_keys=True))


def area_input(cell):
    import liberty as L
    try:
        return digest(L.exact(round(L.area_um2(cell), 6)))
    except ci.CellError as e:
        raise KeyError_(str(e))
    except RuntimeError as e:  # KLayout's reader on a broken GDS
        raise KeyError_(f"build/gds/{cell}.gds: unreadable ({str(e).splitlines()[0]})")


class Kit:
    """Digests of the kit model files, .spiceinit and ngspice, each read once per process."""

    def __init__(self):
        self.dir = kit_ngspice()
        self.models = os.path.join(self.dir, "models")
        self._memo = {}

    def _once(self, key, fn):
        if key not in self._memo:
            self._memo[key] = fn()
        return self._memo[key]

    def corner_lib(self):
        return self._once("corner_lib", lambda: _read(os.path.join(self.models, "cornerMOSlv.lib")))

    def section_text(self, section):
        """Lines of cornerMOSlv.lib from '.LIB section' to its '.ENDL'."""
        text = self.corner_lib()
        m = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(section)}\s*$.*?^\s*\.endl\b[^\n]*$", text)
        if not m:
            raise KeyError_(f"{os.path.join(self.models, 'cornerMOSlv.lib')}: no section {section}")
        return m.group(0)

    def outside_sections(self):
        return re.sub(r"(?ims)^\s*\.lib\s+\S+\s*$.*?^\s*\.endl\b[^\n]*$", "", self.corner_lib())

    def _includes(self, text):
        """Files named by .include / .inc / .lib FILE SECTION lines of a model text (relative to models/)."""
        out = []
        for line in text.splitlines():
            w = line.split()
            if len(w) >= 2 and w[0].lower() in (".include", ".inc"):
                out.append(w[1].strip("'\""))
            elif len(w) >= 3 and w[0].lower() == ".lib":
                out.append(w[1].strip("'\""))
        return out

    def model_files(self, section):
        """{file: digest} of every model file the section reaches, transitively."""
        def walk():
            seen, todo = {}, self._includes(self.section_text(section))
            while todo:
                name = todo.pop(0)
                if name in seen:
                    continue
                path = name if os.path.isabs(name) else os.path.join(self.models, name)
                text = _read(path, "rb")
                seen[name] = digest(text)
                todo += self._includes(text.decode(errors="replace"))
            return seen
        return self._once(("models", section), walk)

    def section_input(self, section):
        return digest(self.section_text(section))

    def models_input(self, section):
        files = self.model_files(section)
        return digest(json.dumps({"files": files, "outside": digest(self.outside_sections())}, sort_keys=True))

    def spiceinit_input(self):
        def compute():
            init = os.path.join(self.dir, ".spiceinit")
            text = _read(init) + SPICEINIT_EXTRA
            parts = {"spiceinit": digest(text)}
            for m in re.finditer(r"(?m)^\s*osdi\s+'?([^'\s]+)'?", text):
                path = m.group(1).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
                path = path.replace("$PDK", "ihp-sg13g2")
                parts[os.path.basename(path)] = digest(_read(path, "rb"))
            return digest(json.dumps(parts, sort_keys=True))
        return self._once("spiceinit", compute)

    def ngspice_input(self):
        def compute():
            try:
                r = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
            except OSError as e:
                raise KeyError_(f"ngspice: cannot run ({e.strerror})")
            if r.returncode != 0 or "ngspice" not in r.stdout:
                raise KeyError_(f"ngspice -v: exited {r.returncode} without a version")
            return digest(r.stdout)
        return self._once("ngspice", compute)


def corner_inputs(kit, corner, prefix=""):
    if corner not in S.CORNERS:
        raise KeyError_(f"char/settings.py: no corner '{corner}' (known: {', '.join(S.CORNERS)})")
    sec, vdd, temp = S.CORNERS[corner]
    return [(prefix + "corner", digest(f"{corner} {sec} {vdd!r} {temp!r}")),
            (prefix + "section", kit.section_input(sec)), (prefix + "models", kit.models_input(sec))]


def inputs(cell, corner, kit):
    """[(input name, digest)] of one cell group at one corner, in the order the comment writes them."""
    out = [("netlist", netlist_input(cell)), ("cell", cell_input(cell)), ("area", area_input(cell))]
    out += corner_inputs(kit, corner)
    if corner != S.LIMIT_CORNER:
        out += corner_inputs(kit, S.LIMIT_CORNER, "limit_")
    out += [("spiceinit", kit.spiceinit_input()), ("ngspice", kit.ngspice_input()), ("settings", settings_input())]
    out += [(src, digest(_read(os.path.join(ROOT, src), "rb"))) for src in CHAR_SOURCES]
    return out


def settings_input():
    """Every setting by value, so that a setting added later enters too; the corners enter one by one."""
    values = {k: repr(getattr(S, k)) for k in dir(S) if k.isupper() and k != "CORNERS"}
    return digest(json.dumps(values, sort_keys=True))


def key_of(ins):
    return digest("\n".join(f"{n} {d}" for n, d in ins))


# --- the comment in a Liberty cell group -------------------------------------------------------------
COMMENT = re.compile(r"(?s)\n    /\* yarq key (.*?) \*/")
GROUP = re.compile(r"(?ms)^  cell \(([^)\s]+)\) \{\n.*?^  \}\n")


def strip_comment(group):
    return COMMENT.sub("", group, count=1)


def comment(ins, group_text):
    """The key comment for a group whose text (without comment) is group_text: three inputs a line."""
    words = [f"key {key_of(ins)}", f"text {digest(group_text)}"] + [f"{n} {d}" for n, d in ins]
    rows = [" ".join(words[k:k + 3]) for k in range(0, len(words), 3)]
    return "\n    /* yarq key " + "\n       ".join(rows)[len("key "):] + " */"


def with_comment(group_text, ins):
    """group_text ('  cell (X) {\\n' ... '  }\\n', no comment) with the key comment after its first line."""
    head, rest = group_text.split("\n", 1)
    return head + comment(ins, group_text) + "\n" + rest


def parse_comment(group):
    """(recorded inputs [(name, digest)], key, text digest) of a group, or a string saying what is wrong."""
    m = COMMENT.search(group)
    if not m:
        return "key missing"
    words = m.group(1).split()  # KEY text TEXT name digest name digest ...
    if len(words) < 5 or (len(words) - 3) % 2 or words[1] != "text":
        return "key garbled"
    pairs = [(words[k], words[k + 1]) for k in range(3, len(words), 2)]
    if any(not re.fullmatch(f"[0-9a-f]{{{HEX}}}", d) for d in [words[0], words[2]] + [d for _, d in pairs]):
        return "key garbled"
    return pairs, words[0], words[2]


def split_groups(text, where):
    """{cell: group text} of a Liberty file written by char/liberty.py; raises KeyError_ if none."""
    groups = {}
    for m in GROUP.finditer(text):
        if m.group(1) in groups:
            raise KeyError_(f"{where}: cell {m.group(1)} twice")
        groups[m.group(1)] = m.group(0)
    if not groups:
        raise KeyError_(f"{where}: no cell groups")
    return groups


def verdict(group, ins):
    """None if the committed group is current for these inputs, else one phrase saying why not."""
    if group is None:
        return "no group in the committed Liberty"
    got = parse_comment(group)
    if isinstance(got, str):
        return got
    recorded, key, text = got
    if key != key_of(recorded):
        return "key garbled (the key is not the digest of the inputs it lists)"
    if text != digest(strip_comment(group)):
        return "text differs from its digest (group edited)"
    now, was = dict(ins), dict(recorded)
    changed = [n for n, _ in ins if was.get(n) != now[n]]
    gone = [n for n in was if n not in now]
    if changed or gone:
        return "stale: input " + ", ".join(changed + gone) + " changed"
    return None


def committed(corner, lib_dir=None):
    path = os.path.join(lib_dir or LIB_DIR, f"yarq_{corner}.lib")
    if not os.path.exists(path):
        return path, None
    return path, split_groups(_read(path), path)


def plan(corner, cells, kit, lib_dir=None, everything=False):
    """[(cell, key, why)] to re-characterise at corner."""
    path, groups = committed(corner, lib_dir)
    out = []
    for c in cells:
        ins = inputs(c, corner, kit)
        if everything:
            out.append((c, key_of(ins), "make recharacterise"))
        elif groups is None:
            out.append((c, key_of(ins), f"{os.path.relpath(path, ROOT)} missing"))
        else:
            why = verdict(groups.get(c), ins)
            if why:
                out.append((c, key_of(ins), why))
    return out


def plan_pairs(text):
    """[(cell, key)] of a plan's lines (the reason after them left out)."""
    return [tuple(l.split()[:2]) for l in text.splitlines() if l.strip()]


def write_plan(path, rows):
    """Lines 'CELL KEY why'. The file is left untouched when its cells and keys would not change (the
    reason may: after `make recharacterise` every cell is listed again as stale against lib/ with the key
    it was just characterised with), so that make runs the characterisation again only when the list or
    a listed cell's key changes."""
    text = "".join(f"{c} {k} {why}\n" for c, k, why in rows)
    if os.path.exists(path) and plan_pairs(open(path).read()) == plan_pairs(text):
        return
    d = os.path.dirname(os.path.abspath(path))
    os.makedirs(d, exist_ok=True)
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def check(corners, cells, kit, lib_dir=None):
    """Lines 'CELL CORNER: why' for every committed group that is not current; [] when all are."""
    bad = []
    for corner in corners:
        path, groups = committed(corner, lib_dir)
        if groups is None:
            bad.append(f"* {corner}: {os.path.relpath(path, ROOT)} missing")
            continue
        for c in cells:
            why = verdict(groups.get(c), inputs(c, corner, kit))
            if why:
                bad.append(f"{c} {corner}: {why}")
        for c in sorted(set(groups) - set(cells)):
            bad.append(f"{c} {corner}: group for a cell with no recipe in cells/")
    return bad


def main(argv):
    if not argv or argv[0] not in ("plan", "dry-run", "check"):
        sys.exit(__doc__)
    cells = ci.all_cells()
    kit = Kit()
    try:
        if argv[0] == "plan":
            args = [a for a in argv[1:] if a != "--all"]
            if len(args) != 2:
                sys.exit(__doc__)
            corner, out = args
            corner_inputs(kit, corner)
            rows = plan(corner, cells, kit, everything="--all" in argv)
            write_plan(out, rows)
            print(f"keys {corner}: {len(rows)} of {len(cells)} cells to characterise"
                  + (f" ({', '.join(r[0] for r in rows[:6])}{' ...' if len(rows) > 6 else ''})" if rows else ""))
            return 0
        corners = argv[1:] or list(S.CORNERS)
        for k in corners:
            corner_inputs(kit, k)
        if argv[0] == "dry-run":
            for corner in corners:
                for c, _, why in plan(corner, cells, kit):
                    print(f"{c} {corner} {why}")
            return 0
        bad = check(corners, cells, kit)
        for line in bad:
            print(line)
        print(f"keys: {len(cells) * len(corners) - len(bad)} of {len(cells) * len(corners)} groups current")
        return 1 if bad else 0
    except KeyError_ as e:
        sys.exit(f"keys: {e}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
