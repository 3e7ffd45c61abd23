#!/usr/bin/env python3
"""ngspice on the extracted critical path of a routed block, against OpenRCX + OpenSTA (issue 7).

    block_spice.py BLOCK [BLOCK ...] [--out FILE] [--work DIR] [--only OUT]

For each block (build/flow/<BLOCK>/final.{odb,v}), typical corner only:
  1. openroad: read_db, our typ Liberty, comb.sdc, extract_parasitics (kit rcx_patterns.rules),
     write_spef / read_spef (as scripts/block_timing.py). For A_LT_B and A_EQU_B the worst max path:
     start port, pins, nets, arrival; and the same path's arrival for each start edge x output edge
     (find_timing_paths -rise_from/-fall_from START -through every path pin -rise_to/-fall_to OUT).
  2. A sensitising vector pair from the logic: final.v evaluated with the cells' functions (cells/*.stick); every
     bit pair (A[i], B[i]) and the start bit's partner is chosen (greedy coordinate search, then seeded
     restarts) until every net of the STA path toggles when the start port toggles and no other input of the
     path's gates does (else the first vector found that toggles every path net); a block with other inputs
     (alu32: CI, OP) gets its vector by SAT (sensitise_any, z3 -dimacs).
  3. The deck: the path's cells, the drivers of any of their inputs that switch under a phase's vector
     (transitively; switching = the start port and each net whose settled value differs between the start
     port low and high), and every cell reading a net of theirs that switches (the loads),
     as X instances of their Magic-extracted subckts (build/extract/<CELL>.spice; --whole: every logic
     instance of final.v), with every net's SPEF RC network: R as R, ground C as C to 0, coupling C as
     C between the two nets' nodes. A net whose driver is outside the deck is held at its logic value
     by an ideal source at the driver pin. Ports: an ideal
     PWL source at each input port node (0.05 ns 20-80 % ramp, the Liberty slew thresholds: linear
     0-100 % ramp of 0.05/0.6 ns), 5 fF at each output port node, VDD 1.2 V, 25 C, mos_tt, gear, the
     characterisation's tolerances (char/bench.py timing_options()).
     One transient per block: one phase per output (vector set, start rises, then falls).
  4. 50 %-50 % delay from the start port node to the output port node, output rise and fall.
One line per block and output:
  cmp64_tree A_LT_B start=A[1] sta_ns=.. spice_ns=.. ratio=.. spice_rise_ns=.. spice_fall_ns=..
      sta_rise_ns=.. sta_fall_ns=.. path_nets=.. devices=.. runtime_s=..
sta_ns: worst max arrival at the output (the timing.txt number); spice_ns: the worse of the simulated
output rise and fall through that start port; ratio = spice_ns / sta_ns; sta_rise/fall_ns: the same
path with the simulated start edge for that output edge (STA of exactly the simulated transition).
Missing inputs or tools fail with one line naming them (exit 2);
the report is written as FILE.tmp then renamed.
"""
import argparse
import itertools
import os
import random
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "char"))
import bench as B  # noqa: E402
import cellinfo as ci  # noqa: E402
sys.path.insert(0, HERE)
from yarqkit import block_outputs  # noqa: E402

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
KIT = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2")
CORNER = "typ_1p20V_25C"
SLEW_NS = 0.05      # comb.sdc set_input_transition (Liberty slew thresholds 20-80 %)
LOAD_F = 5e-15      # comb.sdc set_load 0.005 pF
SETTLE = 1.0e-9     # static inputs change at a phase start; start port rises SETTLE later
HALF = 2.5e-9       # start port falls HALF after it rose; the phase lasts 2 * HALF + SETTLE
MAX_STEP = 20e-12

TCL = r"""
read_db {odb}
read_liberty {lib}
read_sdc {sdc}
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}
foreach out {{{outputs}}} {{
  # The output port, or of a bus (Y for Y[31:0]) the bit with the worst arrival.
  set port ""
  set best -1e30
  foreach q [get_ports *] {{
    if {{[get_property $q direction] ne "output"}} {{ continue }}
    regsub {{\[[0-9]+\]$}} [get_full_name $q] {{}} bus
    if {{$bus ne $out}} {{ continue }}
    set e [find_timing_paths -to $q -path_delay max]
    if {{[llength $e] == 0}} {{ continue }}
    set a [[[lindex $e 0] path] arrival]
    if {{$a > $best}} {{ set best $a; set port $q }}
  }}
  if {{$port eq ""}} {{ puts "BS error no output port or path $out"; exit 1 }}
  puts "BS port $out [get_full_name $port]"
  set ends [find_timing_paths -to $port -path_delay max]
  set p [[lindex $ends 0] path]
  puts [format "BS arrival %s %.5f" $out [expr {{[$p arrival] * 1e9}}]]
  set pins [$p pins]
  set start [lindex $pins end]
  set thr {{}}
  foreach pin [lrange [lreverse $pins] 1 end-1] {{
    set n [get_full_name $pin]
    set net [get_full_name [get_nets -of_objects $pin]]
    puts "BS pin $out $n $net"
    lappend thr -through [get_pins $n]
  }}
  puts "BS start $out [get_full_name $start]"
  foreach fe {{rise fall}} {{
    foreach te {{rise fall}} {{
      set q [eval find_timing_paths -${{fe}}_from [list [get_ports [get_full_name $start]]] $thr -${{te}}_to [list $port] -path_delay max]
      if {{[llength $q] == 0}} {{ continue }}
      puts [format "BS edge %s %s %s %.5f" $out $fe $te [expr {{[[[lindex $q 0] path] arrival] * 1e9}}]]
    }}
  }}
}}
"""


def fail(msg):
    print("block_spice: " + msg, file=sys.stderr, flush=True)
    sys.exit(2)


def need(path, what):
    if not path or not os.path.isfile(path):
        fail("%s missing: %s" % (what, path))


# ---------------------------------------------------------------- cell functions and netlist
def cell_functions():
    """{cell: {output pin: callable(dict pin->0/1)}} from the cell recipes (cells/*.stick), the source
    the Liberty functions are written from (tests/suites/45_qa_v2.py holds the two equal)."""
    return {c: dict(ci.load(c).eval) for c in ci.all_cells()}


def vname(s):
    """Verilog identifier -> plain name (escaped identifiers lose the backslash and trailing blank)."""
    s = s.strip()
    return s[1:] if s.startswith("\\") else s


def read_verilog(path):
    text = open(path).read()
    text = re.sub(r"//.*", "", text)
    mod = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    body = mod.group(3)
    ports = {}
    for m in re.finditer(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", body, re.M):
        for name in m.group(4).split(","):
            name = vname(name)
            if m.group(2) is not None:
                hi, lo = int(m.group(2)), int(m.group(3))
                for i in range(min(hi, lo), max(hi, lo) + 1):
                    ports["%s[%d]" % (name, i)] = m.group(1)
            else:
                ports[name] = m.group(1)
    insts = []
    for m in re.finditer(r"^\s*(\w+)\s+(\\\S+\s|\w+)\s*\((\s*\..*?)\);", body, re.M | re.S):
        conns = {}
        for pm in re.finditer(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]+)\s*\)", m.group(3)):
            conns[pm.group(1)] = vname(pm.group(2))
        insts.append((vname(m.group(2)), m.group(1), conns))
    return ports, insts


class Logic:
    """Zero-delay evaluation of the routed netlist with the cells' functions."""

    def __init__(self, ports, insts, funcs):
        self.inputs = [p for p, d in ports.items() if d == "input"]
        gates = []
        for name, cell, conns in insts:
            outs = funcs.get(cell, {})
            if not outs:
                continue
            ins = {p: n for p, n in conns.items() if p not in outs}
            for pin, f in outs.items():
                if pin in conns:
                    gates.append((conns[pin], f, ins))
        # topological order by repeated passes
        known = set(self.inputs)
        order, rest = [], gates
        while rest:
            nxt = [g for g in rest if all(n in known for n in g[2].values())]
            if not nxt:
                raise ValueError("combinational loop or undriven net")
            order += nxt
            known |= {g[0] for g in nxt}
            rest = [g for g in rest if g not in nxt]
        self.order = order

    def run(self, vec):
        v = dict(vec)
        for out, f, ins in self.order:
            v[out] = f({p: v[n] for p, n in ins.items()})
        return v


def bit_of(port):
    m = re.match(r"([AB])\[(\d+)\]$", port)
    return (m.group(1), int(m.group(2))) if m else (None, None)


def sensitise(logic, start, path_nets, out, work):
    """Vector (dict input->0/1, start excluded) under which start toggles every path net and out."""
    word, k = bit_of(start)
    if word is None or any(bit_of(p)[0] is None for p in logic.inputs):
        return sensitise_any(logic, start, path_nets, out, work)
    other = "B" if word == "A" else "A"
    nbits = 1 + max(bit_of(p)[1] for p in logic.inputs if bit_of(p)[0])
    states = ((0, 0), (1, 1), (0, 1), (1, 0))
    nets = list(path_nets) + [out]

    def vec(choice):
        v = {}
        for i in range(nbits):
            if i == k:
                v["%s[%d]" % (other, k)] = choice[i]
            else:
                v["A[%d]" % i], v["B[%d]" % i] = states[choice[i]]
        return v

    # Side inputs of the path's gates: a vector that toggles one of them too lets another path decide the
    # output edge (the start bit's G and EQ both reach the top merge), so the search asks for none.
    side = {n for o, _, ins in logic.order if o in nets for n in ins.values()} - set(nets) - {start}
    goal = (len(nets), len(nets))
    full = []

    def score(choice):
        v = vec(choice)
        v[start] = 0
        r0 = logic.run(v)
        v[start] = 1
        r1 = logic.run(v)
        toggled = sum(1 for n in nets if r0[n] != r1[n])
        stray = sum(1 for n in side if r0[n] != r1[n])
        if toggled == len(nets) and not full:
            full.append(vec(choice))  # the fallback: every path net toggles, and a side input too
        return (toggled - stray, toggled)  # climb on the first; the second tells a full path

    def climb(choice):
        best = score(choice)
        for _ in range(6):
            improved = False
            for i in range(nbits):
                for s in (range(2) if i == k else range(4)):
                    if s == choice[i]:
                        continue
                    old = choice[i]
                    choice[i] = s
                    sc = score(choice)
                    if sc > best:
                        best, improved = sc, True
                    else:
                        choice[i] = old
                if best == goal:
                    return best
            if not improved:
                break
        return best

    rng = random.Random(7)
    for attempt in range(40):
        choice = [0] * nbits if attempt == 0 else [rng.randrange(4) for _ in range(nbits)]
        if attempt:
            choice[k] = rng.randrange(2)
        if climb(choice) == goal:
            return vec(choice)
    return full[0] if full else None


def sensitise_any(logic, start, path_nets, out, work):
    """sensitise() for a block with inputs besides A/B bit pairs (alu32: CI, OP), exactly, by SAT: two
    copies of the path's fan-in cone, the start port 0 in one and 1 in the other, every other input shared;
    every path net must differ between them. A carry chain toggles nothing downstream until each of its
    bits propagates, so a climb over single input flips (sensitise) finds no slope there. First asked with
    every side input of the path's gates equal in both copies (no other path decides the edge), then
    without. Each gate is its truth table as clauses (at most 2^8 rows). z3 -dimacs solves it."""
    nets = list(path_nets) + [out]
    driver = {o: (f, ins) for o, f, ins in logic.order}
    side = {n for o, _, ins in logic.order if o in nets for n in ins.values()} - set(nets) - {start}
    cone, todo = set(), list(nets) + sorted(side)
    while todo:
        n = todo.pop()
        if n in cone or n not in driver:
            continue
        cone.add(n)
        todo.extend(driver[n][1].values())
    var = {}

    def lit(net, copy):
        key = (net, copy) if net in driver else (net, 0)   # inputs are shared by the two copies
        if key not in var:
            var[key] = len(var) + 1
        return var[key]

    base = []
    for o, (f, ins) in sorted((o, driver[o]) for o in cone):
        pins = sorted(ins)
        for copy in (0, 1):
            q = lit(o, copy)
            for row in itertools.product((0, 1), repeat=len(pins)):
                val = f(dict(zip(pins, row)))
                ls = [lit(ins[p], copy) if ins[p] != start else None for p in pins]
                clause, dead = [], False
                for p, b, L in zip(pins, row, ls):
                    if L is None:       # the start port: constant 0 in copy 0, 1 in copy 1
                        if b != copy:
                            dead = True
                        continue
                    clause.append(-L if b else L)
                if not dead:
                    base.append(clause + [q if val else -q])
    toggle = []
    for n in nets:
        a, b = lit(n, 0), lit(n, 1)
        toggle += [[a, b], [-a, -b]]
    calm = []
    for n in sorted(side):
        a, b = lit(n, 0), lit(n, 1)
        if a != b:
            calm += [[-a, b], [a, -b]]
    for extra in (calm, []):
        cnf = os.path.join(work, "sensitise.cnf")
        clauses = base + toggle + extra
        with open(cnf, "w") as fh:
            fh.write("p cnf %d %d\n" % (len(var), len(clauses)))
            fh.writelines(" ".join(map(str, c)) + " 0\n" for c in clauses)
        proc = subprocess.run(["z3", "-dimacs", cnf], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if "s SATISFIABLE" not in proc.stdout:
            if "s UNSATISFIABLE" not in proc.stdout:
                fail("z3 -dimacs %s: %s" % (cnf, (proc.stdout.strip().splitlines() or ["no answer"])[0]))
            continue
        true = {int(w) for line in proc.stdout.splitlines() if line.startswith("v ")
                for w in line.split()[1:] if int(w) > 0}
        return {p: int(var.get((p, 0)) in true) for p in logic.inputs if p != start}
    return None


def path_deck(insts, funcs, logic, phases, path_insts):
    """Names of the instances simulated as transistors: the path's cells, the drivers of every input of a
    kept driver that switches under the phase's vector (transitively: a side input that moves is
    simulated, not held), and every cell reading a net those drive that switches (its loads). A load's
    own output drives nothing simulated; every other cell is held at its output by an ideal source.
    Switching: the start port, and each net whose settled value differs between the start port low and
    high under a phase's vector."""
    moving = set()
    for _, start, vec in phases:
        v = dict(vec)
        v[start] = 0
        r0 = logic.run(v)
        v[start] = 1
        r1 = logic.run(v)
        moving |= {n for n in r0 if r0[n] != r1.get(n)} | {start}
    driver, readers, ins_of = {}, {}, {}
    for iname, cell, conns in insts:
        o = funcs.get(cell, {})
        ins_of[iname] = [n for p, n in conns.items() if p not in o]
        for p, n in conns.items():
            if p in o:
                driver[n] = iname
            else:
                readers.setdefault(n, []).append(iname)
    drivers, todo = set(), list(path_insts)
    while todo:
        i = todo.pop()
        if i in drivers or i not in ins_of:
            continue
        drivers.add(i)
        todo += [driver[n] for n in ins_of[i] if n in moving and n in driver]
    nets = {n for i in drivers for n in ins_of[i] if n in moving} | {n for n, d in driver.items() if d in drivers and n in moving}
    return drivers | {r for n in nets for r in readers.get(n, [])}


# ---------------------------------------------------------------- SPEF
def spef_unescape(s):
    return s.replace("\\", "")


def read_spef(path):
    """-> {net: {'conn': [...], 'cap': [(n1, n2 or None, F)], 'res': [(n1, n2, ohm)]}}, names plain;
    node names: 'inst:pin', 'net:k' or a port name."""
    nm = {}
    nets = {}
    sec = None
    cur = None
    cunit = 1e-12
    for line in open(path):
        w = line.split()
        if not w:
            continue
        if w[0] == "*C_UNIT":
            cunit = float(w[1]) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[w[2].upper()]
        elif w[0] == "*NAME_MAP":
            sec = "map"
        elif w[0] == "*PORTS":
            sec = "ports"
        elif w[0] == "*D_NET":
            sec = "net"
            cur = {"conn": [], "cap": [], "res": []}
            nets[spef_unescape(nm.get(w[1], w[1]))] = cur
        elif w[0] in ("*CONN", "*CAP", "*RES"):
            sec = w[0][1:].lower()
        elif w[0] == "*END":
            sec = None
        elif sec == "map" and w[0].startswith("*") and len(w) == 2:
            nm[w[0]] = w[1]
        elif sec in ("cap", "res") and cur is not None:
            def node(t):
                if t.startswith("*"):
                    a, _, b = t.partition(":")
                    a = nm.get(a, a)
                    return spef_unescape(a) + (":" + b if b else "")
                return spef_unescape(t)
            if sec == "cap" and len(w) == 3:
                cur["cap"].append((node(w[1]), None, float(w[2]) * cunit))
            elif sec == "cap" and len(w) == 4:
                cur["cap"].append((node(w[1]), node(w[2]), float(w[3]) * cunit))
            elif sec == "res" and len(w) == 4:
                cur["res"].append((node(w[1]), node(w[2]), float(w[3])))
    return nets


# ---------------------------------------------------------------- openroad
def run_sta(odb, lib, sdc, rules, work, name, outputs):
    spef = os.path.join(work, name + ".spef")
    tcl = os.path.join(work, name + "_sta.tcl")
    open(tcl, "w").write(TCL.format(odb=odb, lib=lib, sdc=sdc, rules=rules, spef=spef,
                                    outputs=" ".join(outputs)))
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", tcl],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = proc.stdout
    open(os.path.join(work, name + "_sta.log"), "w").write(log)
    err = re.search(r"^BS error (.*)$", log, re.M)
    if err:
        fail("%s: %s" % (name, err.group(1)))
    sta = {}
    for out in outputs:
        port = re.search(r"^BS port %s (\S+)" % re.escape(out), log, re.M)
        arr = re.search(r"^BS arrival %s (\S+)" % out, log, re.M)
        st = re.search(r"^BS start %s (\S+)" % out, log, re.M)
        if proc.returncode != 0 or not port or not arr or not st or not os.path.isfile(spef):
            first = re.search(r"^\[?ERROR.*$|^Error.*$", log, re.M)
            fail("%s: openroad failed (%s)" % (name, first.group(0) if first else "rc=%d" % proc.returncode))
        pins = re.findall(r"^BS pin %s (\S+) (\S+)" % out, log, re.M)
        edges = {(a, b): float(t) for a, b, t in re.findall(r"^BS edge %s (\w+) (\w+) (\S+)" % out, log, re.M)}
        nets = []
        for _, n in pins:
            if n not in nets:
                nets.append(n)
        sta[out] = {"arrival": float(arr.group(1)), "start": st.group(1), "pins": [p for p, _ in pins],
                    "port": port.group(1), "nets": [n for n in nets if n not in (st.group(1), port.group(1))],
                    "edges": edges}
    return sta, spef


# ---------------------------------------------------------------- deck
class Nodes:
    def __init__(self):
        self.ids = {}

    def __call__(self, key):
        if key not in self.ids:
            self.ids[key] = "n%d" % (len(self.ids) + 1)
        return self.ids[key]


def subckt_ports(path):
    for line in open(path):
        if line.upper().startswith(".SUBCKT"):
            return line.split()[2:]
    return None


def device_count(path):
    return sum(1 for line in open(path) if re.match(r"^[XM]\S*\s", line, re.I))


def build_deck(name, ports, insts, spef_nets, extract, phases, funcs, logic, keep=None):
    """phases: [(out, start, vector)]; keep: instance names simulated as transistors (None: all).
    Every other instance's output nets are driven at their driver pin by an ideal source at the
    net's logic value in each phase. Returns deck text, device count."""
    vdd = B.CORNERS[CORNER][1]
    tph = SETTLE + 2 * HALF
    r = SLEW_NS * 1e-9 / 0.6
    node = Nodes()
    for p in ports:
        node(p)  # port nodes first: the node named like the port is the port pin
    lines, incl, devices = [], {}, 0
    pin_node = {}
    driven = []  # (node, net) driven by an ideal source in place of a cell left out
    for iname, cell, conns in insts:
        path = os.path.join(extract, cell + ".spice")
        if cell not in incl:
            need(path, "extracted netlist of " + cell)
            incl[cell] = (subckt_ports(path), device_count(path))
        sp, nd = incl[cell]
        if nd == 0:
            continue  # taps, fillers: no devices
        for p, net in conns.items():
            pin_node["%s:%s" % (iname, p)] = net
        if keep is not None and iname not in keep:
            for p in funcs.get(cell, {}):
                if p in conns:
                    net = conns[p]
                    key = "%s:%s" % (iname, p)
                    driven.append((node(key) if net in spef_nets else node(net), net))
            continue
        devices += nd
        args = []
        for p in sp:
            if p == "VDD":
                args.append("vdd")
            elif p == "VSS":
                args.append("0")
            else:
                net = conns.get(p)
                if net is None:
                    args.append(node("nc:%s:%s" % (iname, p)))
                    continue
                key = "%s:%s" % (iname, p)
                args.append(node(key) if net in spef_nets else node(net))
        lines.append("X%d %s %s  $ %s\n" % (len(lines) + 1, " ".join(args), cell, iname))
    # SPEF networks; pins of a net without a SPEF entry sit on one node per net ("net:" keys). With a
    # keep set, only the nets touching a kept cell (live) are written; a coupling C from a live net to a
    # dead one (held still by its source, or not switching) is written as C to ground.
    if keep is None:
        live = set(spef_nets) | set(ports)
    else:
        live = {n for iname, cell, conns in insts if iname in keep for n in conns.values()}
    owner = {}
    for net, d in spef_nets.items():
        for a, b, _ in d["res"]:
            owner[a] = owner[b] = net
        for a, _, _ in d["cap"]:
            owner.setdefault(a, net)
    rc, seen = [], set()
    nr = nc = 0
    for net, d in spef_nets.items():
        if net in live:
            for a, b, ohm in d["res"]:
                nr += 1
                rc.append("R%d %s %s %.6g\n" % (nr, node(a), node(b), max(ohm, 1e-3)))
        for a, b, c in d["cap"]:
            if c <= 0:
                continue
            if b is None:
                if net in live:
                    nc += 1
                    rc.append("C%d %s 0 %.6g\n" % (nc, node(a), c))
                continue
            a_live, b_live = net in live, owner.get(b, net) in live
            if not a_live and not b_live:
                continue
            pair = tuple(sorted((a, b)))
            if pair in seen:
                continue
            seen.add(pair)
            nc += 1
            if a_live and b_live:
                rc.append("C%d %s %s %.6g\n" % (nc, node(a), node(b), c))
            else:
                rc.append("C%d %s 0 %.6g\n" % (nc, node(a) if a_live else node(b), c))
    # A pin missing from its net's RC lines (or a net with none) is tied to the net's first RC node.
    for net, d in spef_nets.items():
        if net not in live:
            continue
        ends = {x for r in d["res"] for x in r[:2]}
        anchor = d["res"][0][0] if d["res"] else net
        for key in sorted(k for k, n in pin_node.items() if n == net and k not in ends):
            nr += 1
            rc.append("R%d %s %s 1e-3\n" % (nr, node(key), node(anchor)))
        if anchor != net and net in ports and net not in ends:
            nr += 1
            rc.append("R%d %s %s 1e-3\n" % (nr, node(net), node(anchor)))
    driven = [(nd_, net) for nd_, net in driven if net in live]
    # Sources: every input a PWL over the phases (each change a linear ramp of the SDC slew); outputs
    # loaded with the SDC load.
    src = []
    for i, p in enumerate(ports):
        if p not in live:
            continue
        if ports[p] == "output":
            src.append("Cload_%d %s 0 %.6g\n" % (i, node(p), LOAD_F))
            continue
        events = []  # (time a ramp starts, new value)
        for j, (out, start, vec) in enumerate(phases):
            t0 = j * tph
            if p == start:
                events += [(t0, 0), (t0 + SETTLE, 1), (t0 + SETTLE + HALF, 0)]
            else:
                events.append((t0, vec[p]))
        cur = events[0][1]
        pts = [(0.0, cur)]
        for t, v in events[1:]:
            if v != cur:
                pts += [(t, cur), (t + r, v)]
                cur = v
        pts.append((len(phases) * tph, cur))
        src.append("V_%d %s 0 PWL(%s)\n" % (i, node(p), " ".join("%.6g %.6g" % (t, v * vdd) for t, v in pts)))
    if driven:
        vals = []
        for out, start, vec in phases:
            v = dict(vec)
            v[start] = 0
            vals.append(logic.run(v))
        for i, (nd_, net) in enumerate(driven):
            cur = vals[0][net]
            pts = [(0.0, cur)]
            for j in range(1, len(phases)):
                if vals[j][net] != cur:
                    pts += [(j * tph, cur), (j * tph + r, vals[j][net])]
                    cur = vals[j][net]
            pts.append((len(phases) * tph, cur))
            src.append("Vdrv_%d %s 0 PWL(%s)\n" % (i, nd_, " ".join("%.6g %.6g" % (t, v * vdd) for t, v in pts)))
    half_v = vdd / 2
    for j, (out, start, vec) in enumerate(phases):
        t0 = j * tph
        tr, tf = t0 + SETTLE, t0 + SETTLE + HALF
        tag = "p%d" % j
        for edge_name, tin in (("up", tr), ("dn", tf)):
            src.append(".meas tran d_%s_%s TRIG v(%s) VAL=%.4g TD=%.6g CROSS=1 TARG v(%s) VAL=%.4g TD=%.6g CROSS=1\n"
                       % (tag, edge_name, node(start), half_v, tin - 0.05e-9, node(out), half_v, tin - 0.05e-9))
            src.append(".meas tran b_%s_%s FIND v(%s) AT=%.6g\n" % (tag, edge_name, node(out), tin - 0.05e-9))
            src.append(".meas tran a_%s_%s FIND v(%s) AT=%.6g\n" % (tag, edge_name, node(out), tin + HALF - 0.1e-9))
    tend = len(phases) * tph
    deck = (B.header(CORNER, "Yarq %s: routed block with SPEF RC, ngspice on the critical paths" % name)
            + B.timing_options()
            + "".join(".include %s\n" % os.path.join(extract, c + ".spice") for c in sorted(incl) if incl[c][1])
            + "Vsup vdd 0 {vsup}\n" + "".join(lines) + "".join(rc) + "".join(src)
            + ".tran 1p %.6g 0 %.6g\n.end\n" % (tend, MAX_STEP))
    return deck, devices


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("blocks", nargs="+", help="block names (build/flow/<block>/final.odb)")
    ap.add_argument("--out", help="report file (written as .tmp, then renamed); default stdout only")
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "block_spice"))
    ap.add_argument("--flow", default=os.path.join(ROOT, "build", "flow"))
    ap.add_argument("--extract", default=os.path.join(ROOT, "build", "extract"))
    ap.add_argument("--lib", default=os.path.join(ROOT, "lib", "yarq_typ_1p20V_25C.lib"))
    ap.add_argument("--sdc", default=os.path.join(ROOT, "flow", "blocks", "comb.sdc"))
    ap.add_argument("--rules", default=os.path.join(KIT, "rcx_patterns.rules"))
    ap.add_argument("--whole", action="store_true",
                    help="every logic instance as transistors (default: the path's cells, the drivers of their switching inputs, their loads)")
    ap.add_argument("--only", help="simulate this output only (one of the block's YARQ_OUTPUTS)")
    args = ap.parse_args()
    for tool in ("openroad", "ngspice", "z3"):
        if shutil.which(tool) is None:
            fail("%s not found on PATH" % tool)
    for p, what in ((args.lib, "typ Liberty"), (args.sdc, "SDC"), (args.rules, "RCX rules"),
                    (os.path.join(B.KIT_NGSPICE, ".spiceinit"), "kit .spiceinit"),
                    (os.path.join(B.KIT_NGSPICE, "models", "cornerMOSlv.lib"), "kit cornerMOSlv.lib")):
        need(p, what)
    for b in args.blocks:
        need(os.path.join(args.flow, b, "final.odb"), "routed odb")
        need(os.path.join(args.flow, b, "final.v"), "routed netlist")
    funcs = cell_functions()
    rows = []
    for b in args.blocks:
        t_start = time.time()
        work = os.path.join(args.work, b)
        os.makedirs(work, exist_ok=True)
        outputs = block_outputs(b)
        if args.only and args.only not in outputs:
            fail("%s: --only %s is none of its outputs %s" % (b, args.only, " ".join(outputs)))
        outs = [args.only] if args.only else list(outputs)
        sta, spef = run_sta(os.path.join(args.flow, b, "final.odb"), args.lib, args.sdc, args.rules, work, b, outs)
        ports, insts = read_verilog(os.path.join(args.flow, b, "final.v"))
        logic = Logic(ports, insts, funcs)
        spef_nets = read_spef(spef)
        phases, info = [], {}
        for out in outs:
            s = sta[out]
            vec = sensitise(logic, s["start"], s["nets"], s["port"], work)
            if vec is None:
                fail("%s %s: no vector found that toggles every net of the STA path from %s"
                     % (b, out, s["start"]))
            v = dict(vec)
            v[s["start"]] = 0
            lo = logic.run(v)[s["port"]]
            v[s["start"]] = 1
            hi = logic.run(v)[s["port"]]
            info[out] = {"vec": vec, "out_when_start_high": hi, "out_when_start_low": lo}
            phases.append((s["port"], s["start"], vec))
        path_insts = {p.split("/")[0] for out in outs for p in sta[out]["pins"]}
        keep = None if args.whole else path_deck(insts, funcs, logic, phases, path_insts)
        deck, devices = build_deck(b, ports, insts, spef_nets, args.extract, phases, funcs, logic,
                                   keep)
        tag = b
        t_sim = time.time()
        try:
            res = B.run(deck, work, tag)
        except B.SimError as e:
            fail(str(e))
        sim_s = time.time() - t_sim
        for j, out in enumerate(outs):
            s, inf = sta[out], info[out]
            d = {}
            for edge in ("up", "dn"):
                key = "d_p%d_%s" % (j, edge)
                if key not in res:
                    fail("%s %s: ngspice measurement %s missing (log %s)" % (b, out, key, os.path.join(work, tag + ".log")))
                d[edge] = res[key] * 1e9
                # the output must sit at the logic levels before and after this edge (else the
                # crossing found belongs to something else)
                lv_b = inf["out_when_start_low"] if edge == "up" else inf["out_when_start_high"]
                lv_a = inf["out_when_start_high"] if edge == "up" else inf["out_when_start_low"]
                vdd = B.CORNERS[CORNER][1]
                for k2, lv in (("b", lv_b), ("a", lv_a)):
                    got = res.get("%s_p%d_%s" % (k2, j, edge))
                    if got is None or abs(got - lv * vdd) > 0.1 * vdd:
                        fail("%s %s: output %s the start %s edge is %s V, logic says %d (log %s)"
                             % (b, out, "before" if k2 == "b" else "after", edge, got, lv,
                                os.path.join(work, tag + ".log")))
            # start up -> output goes to its value with start high
            up_is_rise = inf["out_when_start_high"] == 1
            rise_ns = d["up"] if up_is_rise else d["dn"]
            fall_ns = d["dn"] if up_is_rise else d["up"]
            sta_rise = s["edges"].get(("rise" if up_is_rise else "fall", "rise"))
            sta_fall = s["edges"].get(("fall" if up_is_rise else "rise", "fall"))
            spice = max(rise_ns, fall_ns)
            rows.append("%s %s start=%s port=%s sta_ns=%.3f spice_ns=%.3f ratio=%.3f spice_rise_ns=%.3f spice_fall_ns=%.3f "
                        "sta_rise_ns=%s sta_fall_ns=%s path_nets=%d deck=%s devices=%d sim_s=%.1f runtime_s=%.1f"
                        % (b, out, s["start"], s["port"], s["arrival"], spice, spice / s["arrival"], rise_ns, fall_ns,
                           "%.3f" % sta_rise if sta_rise is not None else "none",
                           "%.3f" % sta_fall if sta_fall is not None else "none",
                           len(s["nets"]), "whole" if args.whole else "path", devices, sim_s, time.time() - t_start))
            if not args.out:
                print(rows[-1], flush=True)
    if args.out:
        tmp = args.out + ".tmp"
        os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
        open(tmp, "w").write("".join(r + "\n" for r in rows))
        os.replace(tmp, args.out)


if __name__ == "__main__":
    main()
