#!/usr/bin/env python3
"""Sign-off on the routed blocks (mk/signoff.mk, scripts/signoff.py, decks/toplabels.drc).
- per block (flow/blocks/*.mk): build/reports/signoff/<b>.txt (made by `make signoff`; made here when missing
  or older than the block's final.gds or scripts/signoff.py) holds one parsed line for each of density, density_filled, antenna
  and labels; zero kit antenna violations with the report naming its rules; zero top-level label violations
  with the label deck having compared something (ports > 0, labels > 0, items the sum of its rules).
  Density is not a gate: the kit's density rules are chip-level (global) minimums that no block meets, as
  routed or after the kit's filler (docs/signoff.md, "Density"; docs/open-goals.md); its figures are
  printed as NOTE lines, and a missing or unparsed density line fails the report;
- each label rule: tests/cases/toplabels/<rule>_ok*.txt gives no item at all, each <rule>_bad*.txt gives
  items under that rule and under no other (layouts built by tests/cases/toplabels/make_cases.py);
- planted faults on a copy of cmp64_tree's final.gds: one port label moved off its pin (label_on_pin only),
  one port label removed (port_label only); the unmodified copy is clean;
- planted antenna fault on a copy of cells_all's final.gds: a 400 x 40 um Metal3 plate joined to input a's
  pin is caught by the kit's antenna check under a Metal3 antenna rule;
- removed and garbled inputs (tests/lib/damage.py), each of which must fail: the sign-off report (removed,
  truncated, a line deleted, a word changed), the kit's antenna report and log as signoff.py judges them
  (removed, truncated, its rules deleted, its completion line cut, an exit status that disagrees), the
  kit's density log (a layer's figure deleted or garbled), the kit's DRC script, filler and KLayout missing,
  the label deck's summary line (removed, a word changed), the DEF without its PINS section, the label
  cases (a recipe removed or garbled, a rule's case missing)."""
import glob
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases", "toplabels"))
sys.path.insert(0, os.path.join(ROOT, "tests", "lib"))
import damage  # noqa: E402
import make_cases  # noqa: E402
import signoff as so  # noqa: E402
from yarqkit import PYTHON, say  # noqa: E402

import klayout.db as kdb  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "toplabels")
OUT = os.path.join(ROOT, "build", "signoff", "tests")
DAMAGE = os.path.join(OUT, "damage")
RULES = ["port_label", "label_on_pin", "label_no_port", "supply_label"]
BLOCKS = sorted(os.path.basename(p)[:-3] for p in glob.glob(os.path.join(ROOT, "flow", "blocks", "*.mk")))
CHECKS = ("density", "density_filled", "antenna", "labels")


def report_path(block):
    """build/reports/signoff/<block>.txt, made by scripts/signoff.py when missing or older than final.gds or
    than scripts/signoff.py (as mk/signoff.mk would)."""
    gds = os.path.join(ROOT, "build", "flow", block, "final.gds")
    rep = os.path.join(so.REPORTS, block + ".txt")
    if not os.path.exists(gds):
        raise RuntimeError(f"{gds}: missing (run make blocks)")
    newest = max(os.path.getmtime(p) for p in (gds, so.__file__))
    if not os.path.exists(rep) or os.path.getmtime(rep) < newest:
        r = subprocess.run([PYTHON, os.path.join(ROOT, "scripts", "signoff.py"), block], capture_output=True, text=True)
        if r.returncode != 0:
            raise RuntimeError(f"signoff.py {block}: exit {r.returncode}: {(r.stderr or r.stdout).strip()[-300:]}")
    return rep


def report_lines(block, path):
    """{check: line} of a sign-off report; raises RuntimeError naming the report and what is missing or
    unparsed."""
    rel = os.path.relpath(path, ROOT)
    if not os.path.exists(path):
        raise RuntimeError(f"{rel}: missing")
    lines = {}
    for ln in open(path).read().splitlines():
        if not ln.strip():
            continue
        w = ln.split()
        if w[0] not in CHECKS or len(w) < 3 or w[1] != block:
            raise RuntimeError(f"{rel}: unparsed line: {ln}")
        if w[0] in lines:
            raise RuntimeError(f"{rel}: two {w[0]} lines")
        lines[w[0]] = ln
    missing = [c for c in CHECKS if c not in lines]
    if missing:
        raise RuntimeError(f"{rel}: no {', '.join(missing)} line")
    return lines


ANTENNA = re.compile(r"^antenna (\S+) items=(\d+) s=[\d.]+ rules=(\d+)((?: [\w.]+:\d+)*)$")
DENSITY = re.compile(r"^(density\w*) (\S+) items=(\d+) s=[\d.]+( fill_shapes=\d+)?((?: [\w.]+:\d+)*) "
                     r"density=((?:\w+:[\d.]+ ?)+) limits=(\S+)$")


def antenna(line):
    """(items, rules, {rule: count}) of an antenna line; raises RuntimeError when unparsed."""
    m = ANTENNA.match(line)
    if not m:
        raise RuntimeError(f"unparsed antenna line: {line}")
    counts = {r: int(c) for r, c in re.findall(r"([\w.]+):(\d+)", m.group(4))}
    items, rules = int(m.group(2)), int(m.group(3))
    if rules == 0:
        raise RuntimeError(f"the kit's antenna report named no rule: {line}")
    if sum(counts.values()) != items:
        raise RuntimeError(f"items={items} but its rules add up to {sum(counts.values())}: {line}")
    return items, rules, counts


def labels(line):
    """{key: count} of a labels line; raises RuntimeError when unparsed or when the deck compared nothing."""
    c = so.parse_toplabels(line, "labels line")
    if c["items"] != sum(c[r] for r in RULES):
        raise RuntimeError(f"items={c['items']} but its rules add up to {sum(c[r] for r in RULES)}: {line}")
    if c["ports"] == 0 or c["labels"] == 0:
        raise RuntimeError(f"the label deck compared nothing (ports={c['ports']} labels={c['labels']}): {line}")
    return c


def density(line):
    """(items, {rule: count}, {layer: percent}, {layer: min}) of a density line; raises RuntimeError when
    unparsed or when a layer of the kit's rules has no figure or no limit."""
    m = DENSITY.match(line)
    if not m:
        raise RuntimeError(f"unparsed density line: {line}")
    if m.group(1) == "density_filled" and not (m.group(4) and int(m.group(4).split("=")[1]) > 0):
        raise RuntimeError(f"density_filled without fill shapes: {line}")
    counts = {r: int(c) for r, c in re.findall(r"([\w.]+):(\d+)", m.group(5))}
    dens = {k: float(v) for k, v in re.findall(r"(\w+):([\d.]+)", m.group(6))}
    lim = dict(re.findall(r"(\w+):([\d.]*)-[\d.]*", m.group(7)))
    missing = [k for k in so.DENSITY_LAYERS if k not in dens or k not in lim]
    if missing:
        raise RuntimeError(f"no density figure or limit for {', '.join(missing)}: {line}")
    if sum(counts.values()) != int(m.group(3)):
        raise RuntimeError(f"items={m.group(3)} but its rules add up to {sum(counts.values())}: {line}")
    return int(m.group(3)), counts, dens, {k: float(v) for k, v in lim.items() if v}


def judge_block(block, path):
    """The gates of one block's sign-off report at path (PASS/FAIL lines) and its density NOTE lines."""
    try:
        lines = report_lines(block, path)
    except RuntimeError as e:
        say(False, f"signoff {block} report", str(e))
        return
    try:
        n, rules, counts = antenna(lines["antenna"])
        say(n == 0, f"signoff {block} antenna: 0 violations ({rules} kit rules)", lines["antenna"])
    except RuntimeError as e:
        say(False, f"signoff {block} antenna", str(e))
    try:
        c = labels(lines["labels"])
        say(c["items"] == 0, f"signoff {block} labels: 0 violations ({c['ports']} ports)", lines["labels"])
    except RuntimeError as e:
        say(False, f"signoff {block} labels", str(e))
    for check in ("density", "density_filled"):
        try:
            n, counts, dens, mins = density(lines[check])
        except RuntimeError as e:
            say(False, f"signoff {block} {check} figures", str(e))
            continue
        below = ", ".join(f"{k} {dens[k]:.2f} < {mins[k]:.2f}" for k in so.DENSITY_LAYERS if k in mins and dens[k] < mins[k])
        print(f"NOTE signoff {block} {check} (not a gate, docs/open-goals.md): {n} kit density items "
              f"({', '.join(sorted(counts)) or 'none'}); % below the kit's global minimum: {below or 'none'}")


def block_checks():
    for b in BLOCKS:
        try:
            path = report_path(b)
        except RuntimeError as e:
            say(False, f"signoff {b} report", str(e))
            continue
        judge_block(b, path)


def case_inventory(names):
    """FAIL for each rule without a clean and a violating case among the recipe names."""
    ok = True
    for rule in RULES:
        for kind in ("ok", "bad"):
            if not any(re.match(rf"{rule}_{kind}(_\w+)?$", n) for n in names):
                ok = say(False, f"toplabels case {rule}_{kind}", "missing: every rule needs a clean and a violating case")
    return ok


def judge_case(recipe, lmap, out_dir):
    """One label case: its recipe built and run through the deck; PASS/FAIL line."""
    base = os.path.basename(recipe)[:-4]
    name = f"toplabels case {base}"
    m = re.match(r"(.*?)_(ok|bad)(_\w+)?$", base)
    if not m or m.group(1) not in RULES:
        return say(False, name, "name is not <rule>_ok|bad[_what].txt")
    rule, kind = m.group(1), m.group(2)
    try:
        gds = os.path.join(out_dir, base + ".gds")
        ports = make_cases.build(recipe, gds, lmap)
        c = so.run_labels(gds, make_cases.TOP, [tuple(p.split(":", 1)) if ":" in p else (p, None) for p in ports],
                          os.path.join(out_dir, base + ".lyrdb"))
    except (RuntimeError, OSError) as e:
        return say(False, name, str(e))
    got = {k: c[k] for k in RULES if c[k]}
    if kind == "ok":
        return say(not got and c["ports"] > 0 and c["labels"] > 0, name,
                   f"items {got or 'none'}, ports={c['ports']} labels={c['labels']}")
    return say(set(got) == {rule}, name, f"expected items under {rule} only, got {got or 'none'}")


def case_checks():
    recipes = sorted(glob.glob(os.path.join(CASES, "*.txt")))
    case_inventory([os.path.basename(r)[:-4] for r in recipes])
    lmap = make_cases.read_map()
    for r in recipes:
        judge_case(r, lmap, os.path.join(OUT, "cases"))


def block_ports(block):
    return so.def_ports(os.path.join(ROOT, "build", "flow", block, "final.def"))


def label_faults(block="cmp64_tree", gds=None):
    """Label faults planted on copies of the block's final.gds (or gds). Returns the path of the clean copy's
    saved deck summary line (for the garbled-input cases), or None."""
    gds = gds or os.path.join(ROOT, "build", "flow", block, "final.gds")
    if not os.path.exists(gds):
        say(False, f"toplabels faults on {block}", f"{gds}: missing (run make blocks)")
        return None
    ports = block_ports(block)
    sig = [n for n, _ in ports if n not in ("VDD", "VSS")]
    lmap = make_cases.read_map()
    moved, dropped = sig[0], sig[-1]

    def variant(tag, edit):
        ly = kdb.Layout()
        ly.read(gds)
        top = ly.cell(block)
        for lname, lds in lmap.items():
            if "text" not in lds:
                continue
            li = ly.find_layer(*lds["text"])
            if li is None:
                continue
            for s in list(top.shapes(li).each()):
                if s.is_text():
                    edit(s)
        out = os.path.join(OUT, "faults", f"{block}_{tag}.gds")
        os.makedirs(os.path.dirname(out), exist_ok=True)
        ly.write(out)
        return so.run_labels(out, block, ports, out[:-4] + ".lyrdb", summary=out[:-4] + ".summary")

    def nothing(s):
        pass

    def move(s):
        if s.text_string == moved:
            t = s.text
            s.text = kdb.Text(t.string, kdb.Trans(t.x + 2000, t.y + 2000))   # 2 um off, diagonally

    def drop(s):
        if s.text_string == dropped:
            s.delete()

    try:
        c0 = variant("copy", nothing)
        say(c0["items"] == 0 and c0["labels"] == len(ports), f"toplabels {block} copy clean", str(c0))
        c1 = variant("label_moved", move)
        got = {k: c1[k] for k in RULES if c1[k]}
        say(got == {"label_on_pin": 1}, f"toplabels fault {block}: label {moved} moved 2 um off its pin caught",
            f"got {got or 'none'}")
        c2 = variant("label_removed", drop)
        got = {k: c2[k] for k in RULES if c2[k]}
        say(got == {"port_label": 1}, f"toplabels fault {block}: label {dropped} removed caught", f"got {got or 'none'}")
    except RuntimeError as e:
        say(False, f"toplabels faults on {block}", str(e))
        return None
    return os.path.join(OUT, "faults", f"{block}_copy.summary")


def antenna_fault(block="cells_all", port="a", gds=None):
    gds = gds or os.path.join(ROOT, "build", "flow", block, "final.gds")
    name = f"antenna fault {block}: Metal3 plate on input {port} caught"
    if not os.path.exists(gds):
        say(False, name, f"{gds}: missing (run make blocks)")
        return
    pins = [p for p in block_ports(block) if p[0] == port]
    if not pins or pins[0][1] != "Metal3":
        say(False, name, f"port {port} of {block} is not a Metal3 pin any more: {pins}")
        return
    lmap = make_cases.read_map()
    ly = kdb.Layout()
    try:
        ly.read(gds)
    except RuntimeError as e:
        say(False, name, f"{gds}: unreadable: {str(e).splitlines()[0]}")
        return
    top = ly.cell(block)
    pin_li = ly.find_layer(*lmap["Metal3"]["pin"])
    box = next((s.bbox() for s in top.shapes(pin_li).each() if not s.is_text()
                and any(t.text_string == port and s.bbox().contains(kdb.Point(t.text.x, t.text.y))
                        for t in top.shapes(ly.find_layer(*lmap["Metal3"]["text"])).each() if t.is_text())), None)
    if box is None:
        say(False, name, f"no Metal3 pin shape under label {port}")
        return
    m3 = ly.layer(*lmap["Metal3"]["drw"])
    cy = box.center().y
    # a neck from the pin westwards out of the die, then a 400 x 40 um plate beside it (no other pin touched)
    top.shapes(m3).insert(kdb.Box(box.left - 1000, box.bottom, box.right, box.top))
    top.shapes(m3).insert(kdb.Box(box.left - 401000, cy - 20000, box.left - 1000, cy + 20000))
    out = os.path.join(OUT, "faults", f"{block}_antenna.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    ly.write(out)
    try:
        c, _, _ = so.kit_drc(out, block, os.path.join(OUT, "faults", "antenna"), "antenna")
    except RuntimeError as e:
        say(False, name, str(e))
        return
    # the kit's Ant.b rules are cumulative: a plate on Metal3 adds to the ratio of Metal3 and every layer above
    above = ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
    say(c.get("Ant.b_Metal3", 0) > 0 and all(r.startswith("Ant.b_") and r[6:] in above for r in c),
        name + " under Ant.b_Metal3 (and the cumulative rules above it only)", f"got {dict(c) or 'none'}")


# ---------------------------------------------------------------- removed and garbled inputs
def bytes_truncated(path, name):
    """The first half of a binary file (a GDS written short), as DAMAGE/truncated/<name>; returns its path."""
    data = open(path, "rb").read()
    out = os.path.join(DAMAGE, "truncated", name)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    with open(out, "wb") as f:
        f.write(data[:len(data) // 2])
    return out


def damaged_inputs(summary_line_path):
    """Each case gives a check of this suite or of scripts/signoff.py a removed or garbled copy of its input
    (written under DAMAGE; the real files are only read) and must fail for that damage."""
    b = "cmp64_tree"
    ef = damage.expect_fail
    rep = os.path.join(so.REPORTS, b + ".txt")
    if not os.path.exists(rep):
        say(False, "input cases on the sign-off report", f"{rep}: missing")
    else:
        text = open(rep).read()
        w = lambda tag, t: damage.write(DAMAGE, f"report/{tag}.txt", t)  # noqa: E731
        ef("input_signoff_report_removed", judge_block, b, damage.missing(DAMAGE, "signoff.txt"), expect="missing")
        ef("input_signoff_report_truncated", judge_block, b, w("truncated", damage.truncated(text)),
           expect="no antenna, labels line")
        ef("input_signoff_antenna_line_deleted", judge_block, b, w("antenna_deleted", damage.lines_deleted(text, "^antenna ")),
           expect="no antenna line")
        ef("input_signoff_density_filled_line_deleted", judge_block, b,
           w("filled_deleted", damage.lines_deleted(text, "^density_filled ")), expect="no density_filled line")
        ef("input_signoff_antenna_word_changed", judge_block, b,
           w("antenna_word", damage.word_changed(text, "^antenna ", "items=0", "items=none")), expect="unparsed antenna line")
        ef("input_signoff_antenna_rules_word_changed", judge_block, b,
           w("antenna_rules", damage.word_changed(text, "^antenna ", re.search(r"rules=\d+", text).group(0), "rules=0")),
           expect="named no rule")
        ef("input_signoff_labels_word_changed", judge_block, b,
           w("labels_word", damage.word_changed(text, "^labels ", "label_on_pin=0", "label_onpin=0")),
           expect="lacks label_on_pin")
        ports = re.search(r"^labels .*?(ports=\d+)", text, re.M).group(1)
        ef("input_signoff_labels_ports_zero", judge_block, b,
           w("labels_ports", damage.word_changed(text, "^labels ", ports, "ports=0")), expect="compared nothing")
        g = re.search(r"^density_filled .*?density=.*?(GatPoly:[\d.]+)", text, re.M).group(1)
        ef("input_signoff_density_word_changed", judge_block, b,
           w("density_word", damage.word_changed(text, "^density_filled ", g, "GatPoly:n/a")), expect="unparsed density line")
        ef("input_signoff_unknown_line", judge_block, b,
           w("unknown_line", damage.word_changed(text, "^labels ", "labels", "label")), expect="unparsed line")

    # the kit's antenna run as signoff.py judges it (its report, its log, its exit status)
    run = os.path.join(ROOT, "build", "flow", b, "signoff", "antenna")
    lyrdb = os.path.join(run, f"final_{b}_antenna.lyrdb")
    logs = [os.path.join(run, "run.log"), os.path.join(run, f"final_{b}_antenna.log")]
    if not all(os.path.exists(p) for p in [lyrdb] + logs):
        say(False, "input cases on the kit's antenna run", f"{run}: no report or log (run make signoff)")
    else:
        rdb, log = open(lyrdb).read(), "".join(open(p).read() for p in logs)
        w = lambda tag, t: damage.write(DAMAGE, f"antenna/{tag}.lyrdb", t)  # noqa: E731
        ef("input_kit_antenna_report_removed", so.judge_kit_run, "antenna", 0, damage.missing(DAMAGE, "antenna.lyrdb"), log,
           expect="no report written")
        ef("input_kit_antenna_report_truncated", so.judge_kit_run, "antenna", 0, w("truncated", damage.truncated(rdb)), log,
           expect="report unreadable")
        ef("input_kit_antenna_report_rules_deleted", so.judge_kit_run, "antenna", 0,
           w("rules_deleted", damage.section_deleted(rdb, r"^  <category>", r"^ </categories>")), log, expect="names no rule")
        ef("input_kit_antenna_log_truncated", so.judge_kit_run, "antenna", 0, lyrdb,
           damage.truncated(open(logs[0]).read()) + open(logs[1]).read(),
           expect="Completed running Antenna checks")
        ef("input_kit_antenna_exit_nonzero", so.judge_kit_run, "antenna", 1, lyrdb, log, expect="exit 1 with 0 items")
        ef("input_kit_antenna_tool_missing", so.kit_drc, os.path.join(ROOT, "build", "flow", b, "final.gds"), b,
           os.path.join(DAMAGE, "antenna_run"), "antenna", script=damage.missing(DAMAGE, "run_drc.py"),
           expect="no report written")

    # the kit's density log as signoff.py reads its figures
    dlog_path = os.path.join(ROOT, "build", "flow", b, "signoff", "density_filled", "run.log")
    if not os.path.exists(dlog_path):
        say(False, "input cases on the kit's density log", f"{dlog_path}: missing (run make signoff)")
    else:
        dlog = open(dlog_path).read()
        ef("input_kit_density_layer_deleted", so.densities, damage.lines_deleted(dlog, r"Metal3\s+Density %"),
           expect="no density figure for Metal3")
        ef("input_kit_density_word_changed", so.densities,
           damage.word_changed(dlog, r"Activ\s+Density %", "Density", "Densty"), expect="no density figure for Activ")
        ef("input_kit_density_log_removed", so.densities, "", expect="no density figure for Activ")
    ef("input_kit_filler_missing", so.fill_copy, os.path.join(ROOT, "build", "flow", b, "final.gds"), b,
       os.path.join(DAMAGE, "fill"), filler=damage.missing(DAMAGE, "filler.py"), expect="kit filler .* exit")

    # the planted faults' layouts
    ef("input_toplabels_faults_gds_removed", label_faults, b, damage.missing(DAMAGE, "label_faults.gds"),
       expect="missing")
    ef("input_antenna_fault_gds_removed", antenna_fault, "cells_all", "a", damage.missing(DAMAGE, "antenna_fault.gds"),
       expect="missing")
    ef("input_toplabels_faults_gds_truncated", label_faults, b,
       bytes_truncated(os.path.join(ROOT, "build", "flow", b, "final.gds"), "label_faults.gds"),
       expect="Unexpected end-of-file")
    ef("input_antenna_fault_gds_truncated", antenna_fault, "cells_all", "a",
       bytes_truncated(os.path.join(ROOT, "build", "flow", "cells_all", "final.gds"), "antenna_fault.gds"),
       expect="unreadable")

    # the label deck: its tool, its summary line, the DEF's ports
    ef("input_labels_tool_missing", so.run_labels, os.path.join(ROOT, "build", "flow", b, "final.gds"), b,
       [("A[0]", "Metal3")], os.path.join(DAMAGE, "labels.lyrdb"), klayout=damage.missing(DAMAGE, "klayout"),
       expect="cannot run")
    if summary_line_path and os.path.exists(summary_line_path):
        line = open(summary_line_path).read()
        ef("input_labels_summary_removed", so.parse_toplabels, None, expect="no TOPLABELS summary line")
        ef("input_labels_summary_word_changed", so.parse_toplabels,
           damage.word_changed(line, "TOPLABELS", "label_no_port=0", "label_no_port=zero"), expect="not a count: label_no_port")
        ef("input_labels_summary_truncated", so.parse_toplabels, line.split(" ports=")[0], expect="lacks ports, labels")
    else:
        say(False, "input cases on the label deck's summary line", f"{summary_line_path}: missing (label_faults did not run)")
    dfile = os.path.join(ROOT, "build", "flow", b, "final.def")
    if os.path.exists(dfile):
        ef("input_def_pins_deleted", so.def_ports,
           damage.write(DAMAGE, "def/no_pins.def", damage.section_deleted(open(dfile).read(), r"^PINS ", r"^END PINS")),
           expect="no PINS section")
        ef("input_def_removed", so.def_ports, damage.missing(DAMAGE, "final.def"), expect="No such file")
    else:
        say(False, "input cases on the DEF", f"{dfile}: missing")

    # the label cases: a recipe removed or garbled, a rule's case missing
    lmap = make_cases.read_map()
    recipe = os.path.join(CASES, "label_on_pin_bad.txt")
    ef("input_toplabels_case_removed", judge_case, damage.missing(DAMAGE, "label_on_pin_bad.txt"), lmap,
       os.path.join(DAMAGE, "cases"), expect="No such file")
    ef("input_toplabels_case_word_changed", judge_case,
       damage.write(DAMAGE, "cases/label_on_pin_bad.txt", damage.word_changed(open(recipe).read(), "^pin Metal2", "pin", "pn")),
       lmap, os.path.join(DAMAGE, "cases"), expect="cannot read 'pn Metal2")
    names = [os.path.basename(r)[:-4] for r in glob.glob(os.path.join(CASES, "*.txt"))]
    ef("input_toplabels_cases_one_missing", case_inventory, [n for n in names if n != "supply_label_ok"],
       expect="toplabels case supply_label_ok: missing")


if __name__ == "__main__":
    block_checks()
    case_checks()
    summary = label_faults()
    antenna_fault()
    damaged_inputs(summary)
