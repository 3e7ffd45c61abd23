#!/usr/bin/env python3
"""Block power two ways: OpenSTA's report_power with our Liberty against ngspice on the same netlist of
Magic-extracted cells (issue 14). Shares no code with the characteriser (char/) or the Liberty bench.

    block_power.py [--lib LIB] [--out FILE] [--work DIR] [--name NAME]

Block: tests/cases/power/pwr16.v (two bytes of the comparator trees as cmp64_tree and cmp64_mod build
them, every multi-output cell of the trees, two BUF_X1 port buffers), flattened by Yosys (write_json for
the deck, write_verilog for OpenSTA and Icarus); no wires between the cells, on either side.
Vectors: random.Random(SEED); the 32 inputs start at random levels, then in each PERIOD exactly one input,
drawn at random, toggles at the middle of the period (NVEC periods). One toggle at a time keeps the logic's
toggle counts exact on both sides (zero-delay Icarus counts no glitch that simultaneous inputs would make).
  - ngspice (mos_tt at the Liberty's nom_voltage and nom_temperature; gear; MAX_STEP): each input an
    ideal PWL source with linear ramps of RAMP_NS (0-100 %), comb.sdc's set_load on each output, the cells as their build/extract subckts; power = VDD x the
    mean supply current over the NVEC periods.
  - OpenSTA: the same netlist, the Liberty, comb.sdc's set_load on the outputs, set_input_transition the ramp's
    20-80 % time, read_vcd of Icarus's run of the same vectors on lib/yarq.v; report_power's total.
Prints and writes one line:  NAME vectors=.. toggles=.. sta_uW=.. spice_uW=.. ratio=.. spice_s=..
(ratio = sta / spice). Missing tools or inputs stop with one line (exit 2); FILE is written as FILE.tmp
and renamed.
"""
import argparse
import json
import os
import random
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_NGSPICE = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")
BLOCK = os.path.join(ROOT, "tests", "cases", "power", "pwr16.v")
MODELS = os.path.join(ROOT, "lib", "yarq.v")
EXTRACT = os.path.join(ROOT, "build", "extract")
TOP = "pwr16"
SEED = 14
NVEC = 200
PERIOD_NS = 1.0      # the 8-bit trees settle in about 0.4 ns (typ)
RAMP_NS = 0.1        # 0-100 % input ramp; 20-80 % = 0.06 ns
SDC = os.path.join(ROOT, "flow", "blocks", "comb.sdc")   # its set_load is the load on each output


def read_number(path, pattern, what):
    m = re.search(pattern, open(path).read(), re.M)
    if not m:
        fail(f"{path}: no {what}")
    return float(m.group(1))
MAX_STEP_PS = 20


def fail(msg):
    print("block_power: " + msg)
    sys.exit(2)


def run(cmd, cwd, log, what):
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)  # the kit's .spiceinit reads $PDK
    with open(os.path.join(cwd, log), "w") as f:
        r = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT, env=env)
    if r.returncode:
        fail(f"{what} failed (exit {r.returncode}, log {os.path.join(cwd, log)})")


def flatten(work, lib):
    """Yosys: the block flattened onto our cells (blackboxes from the Liberty); JSON and Verilog."""
    script = (f"read_liberty -lib {lib}\nread_verilog {BLOCK}\nhierarchy -top {TOP}\nflatten\n"
              f"opt_clean -purge\nwrite_json {work}/flat.json\nwrite_verilog -noattr -noexpr {work}/flat.v\n")
    open(os.path.join(work, "flat.ys"), "w").write(script)
    run(["yosys", "-q", "-s", "flat.ys"], work, "yosys.log", "yosys")
    mod = json.load(open(os.path.join(work, "flat.json")))["modules"][TOP]
    names = {}
    for name, n in mod["netnames"].items():
        for k, bit in enumerate(n["bits"]):
            if isinstance(bit, int) and (bit not in names or not n.get("hide_name")):
                names[bit] = f"{name}[{k}]" if len(n["bits"]) > 1 else name
    ports = {p: [names[b] for b in v["bits"]] for p, v in mod["ports"].items()}
    inputs = [n for p, v in mod["ports"].items() if v["direction"] == "input" for n in ports[p]]
    outputs = [n for p, v in mod["ports"].items() if v["direction"] == "output" for n in ports[p]]
    cells = [(iname, c["type"], {pin: names[b[0]] for pin, b in c["connections"].items()})
             for iname, c in mod["cells"].items()]
    return inputs, outputs, cells


def vectors(inputs):
    rng = random.Random(SEED)
    start = {n: rng.randint(0, 1) for n in inputs}
    return start, [rng.choice(inputs) for _ in range(NVEC)]


def spice_node(net):
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)


def subckt_ports(cell):
    path = os.path.join(EXTRACT, cell + ".spice")
    if not os.path.exists(path):
        fail(f"{path}: missing extracted netlist of {cell} (run make)")
    for line in open(path):
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == cell:
            return path, w[2:]
    fail(f"{path}: no .subckt {cell}")


def spice_deck(inputs, outputs, cells, start, toggles, vdd, temp, load_pf):
    t_end = NVEC * PERIOD_NS
    lines = [f"* block_power {TOP}: {NVEC} single-input toggles, seed {SEED}\n",
             ".lib cornerMOSlv.lib mos_tt\n", f".temp {temp:g}\n", ".option method=gear reltol=1e-4\n",
             f"Vdd vdd 0 {vdd:g}\n"]
    for cell in sorted({c[1] for c in cells}):
        path, _ = subckt_ports(cell)
        lines.append(f".include {path}\n")
    level = dict(start)
    pwl = {n: [(0.0, level[n])] for n in inputs}
    for k, n in enumerate(toggles):
        t = (k + 0.5) * PERIOD_NS
        pwl[n] += [(t, level[n]), (t + RAMP_NS, 1 - level[n])]
        level[n] = 1 - level[n]
    for n in inputs:
        pts = " ".join(f"{t:g}n {v * vdd:g}" for t, v in pwl[n])
        lines.append(f"V{spice_node(n)} {spice_node(n)} 0 PWL({pts})\n")
    for iname, cell, conn in cells:
        _, ports = subckt_ports(cell)
        nodes = []
        for p in ports:
            if p == "VDD":
                nodes.append("vdd")
            elif p == "VSS":
                nodes.append("0")
            elif p in conn:
                nodes.append(spice_node(conn[p]))
            else:
                fail(f"{cell}: extracted port {p} not in the netlist's connections of {iname}")
        lines.append(f"X{spice_node(iname)} {' '.join(nodes)} {cell}\n")
    for n in outputs:
        lines.append(f"C{spice_node(n)} {spice_node(n)} 0 {load_pf:g}p\n")
    lines += [f".tran 1p {t_end:g}n 0 {MAX_STEP_PS}p\n",
              f".meas tran qsup INTEG i(Vdd) from=0 to={t_end:g}n\n", ".end\n"]
    return "".join(lines)


def spice_power(work, deck, vdd):
    init = os.path.join(work, ".spiceinit")
    shutil.copy(os.path.join(KIT_NGSPICE, ".spiceinit"), init)
    with open(init, "a") as f:
        f.write("\nset num_threads=1\n")
    open(os.path.join(work, "pwr.sp"), "w").write(deck)
    t0 = time.time()
    run(["ngspice", "-b", "pwr.sp"], work, "ngspice.log", "ngspice")
    secs = time.time() - t0
    m = re.search(r"^qsup\s*=\s*(\S+)", open(os.path.join(work, "ngspice.log")).read(), re.M)
    if not m:
        fail(f"ngspice gave no qsup (log {work}/ngspice.log)")
    q = float(m.group(1))  # charge into the + terminal: negative when the supply delivers
    return -q * vdd / (NVEC * PERIOD_NS * 1e-9), secs


def icarus_vcd(work, inputs, start, toggles):
    t_end = NVEC * PERIOD_NS
    tb = ["`timescale 1ns/1ps\n", "module tb;\n"]
    for n in inputs:
        tb.append(f"  reg {spice_node(n)};\n")
    conn = {}
    for n in inputs:
        port, idx = re.match(r"(\w+)(?:\[(\d+)\])?", n).groups()
        conn.setdefault(port, {})[int(idx or 0)] = spice_node(n)
    args = [f".{p}({{{', '.join(bits[i] for i in sorted(bits, reverse=True))}}})" for p, bits in conn.items()]
    tb.append(f"  {TOP} dut ({', '.join(args)});\n  initial begin\n")
    tb.append('    $dumpfile("pwr.vcd");\n    $dumpvars(0, dut);\n')
    for n in inputs:
        tb.append(f"    {spice_node(n)} = {start[n]};\n")
    now = 0.0
    for k, n in enumerate(toggles):
        t = (k + 0.5) * PERIOD_NS + RAMP_NS / 2
        tb.append(f"    #{t - now:.4f} {spice_node(n)} = ~{spice_node(n)};\n")
        now = t
    tb.append(f"    #{t_end - now:.4f} $dumpflush;\n    $finish;\n  end\nendmodule\n")
    open(os.path.join(work, "tb.v"), "w").writelines(tb)
    run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", "flat.v", MODELS], work, "iverilog.log", "iverilog")
    run(["vvp", "-n", "tb.vvp"], work, "vvp.log", "vvp")
    vcd = open(os.path.join(work, "pwr.vcd")).read()
    if f"#{int(round(t_end * 1000))}" not in vcd:  # the timescale is 1 ps: the window must end in the file
        with open(os.path.join(work, "pwr.vcd"), "a") as f:
            f.write(f"#{int(round(t_end * 1000))}\n")


def sta_power(work, lib, load_pf):
    tcl = (f"read_liberty {lib}\nread_verilog flat.v\nlink_design {TOP}\n"
           f"create_clock -name vclk -period {PERIOD_NS:g}\nset_load {load_pf:g} [all_outputs]\nset_input_transition {RAMP_NS * 0.6:g} [all_inputs]\n"
           f"read_vcd -scope tb/dut pwr.vcd\nreport_power -digits 6\n")
    open(os.path.join(work, "pwr.tcl"), "w").write(tcl)
    run(["sta", "-no_init", "-no_splash", "-exit", "pwr.tcl"], work, "sta.log", "OpenSTA")
    m = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", open(os.path.join(work, "sta.log")).read(), re.M)
    if not m:
        fail(f"OpenSTA printed no Total row (log {work}/sta.log)")
    return float(m.group(4))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--lib", default=os.path.join(ROOT, "lib", "yarq_typ_1p20V_25C.lib"))
    ap.add_argument("--out", default=None)
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "power"))
    ap.add_argument("--name", default=TOP)
    a = ap.parse_args()
    for tool in ("yosys", "iverilog", "vvp", "sta", "ngspice"):
        if not shutil.which(tool):
            fail(f"{tool} not found")
    for f in (a.lib, BLOCK, MODELS, SDC):
        if not os.path.exists(f):
            fail(f"{f}: missing")
    work = os.path.join(a.work, a.name)
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    inputs, outputs, cells = flatten(work, a.lib)
    start, toggles = vectors(inputs)
    icarus_vcd(work, inputs, start, toggles)
    # The operating point is the Liberty's (the corner it was characterised at), the load comb.sdc's.
    vdd = read_number(a.lib, r"^\s*nom_voltage\s*:\s*([\d.]+)", "nom_voltage")
    temp = read_number(a.lib, r"^\s*nom_temperature\s*:\s*(-?[\d.]+)", "nom_temperature")
    load_pf = read_number(SDC, r"^set_load\s+([\d.]+)", "set_load")
    sta = sta_power(work, a.lib, load_pf)
    spice, secs = spice_power(work, spice_deck(inputs, outputs, cells, start, toggles, vdd, temp, load_pf), vdd)
    line = (f"{a.name} vectors={NVEC} toggles={len(toggles)} cells={len(cells)} sta_uW={sta * 1e6:.3f} "
            f"spice_uW={spice * 1e6:.3f} ratio={sta / spice:.4f} spice_s={secs:.0f}")
    print(line)
    if a.out:
        os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
        with open(a.out + ".tmp", "w") as f:
            f.write(line + "\n")
        os.replace(a.out + ".tmp", a.out)


if __name__ == "__main__":
    main()
