#!/usr/bin/env python3
"""Post-route area, delay and power of a routed combinational block (issue 7).

    block_timing.py ODB [ODB ...] [--kit] [--typ LIB] [--slow LIB] [--sdc SDC] [--rules RULES]
                    [--activity A] [--name NAME] [--spef-dir DIR]

For each routed odb and each corner (typ, slow: one `openroad -exit` run each, about 0.5 s): OpenRCX
(extract_parasitics with the kit's rcx_patterns.rules) writes a SPEF, OpenSTA reads it back with that
corner's Liberty and reports
  - t_<OUT>_ns for each output port (a bus as one, e.g. t_Y_ns for Y[31:0]), in name order: the worst
    (max) arrival time there over all input-to-output paths, with the SDC's input delay 0, input
    transition and output load (flow/blocks/comb.sdc);
  - power: report_power total after `set_power_activity -input -activity A` (default 0.1) relative to
    the SDC clock (vclk 2.0 ns in comb.sdc: 0.1 means 0.05 toggles/ns = 50 M transitions/s per input);
  - area_um2: core area; cell_um2 / cells: placed logic cells (fillers, decaps and taps left out).
One line per block and corner:
  cmp64_tree corner=typ area_um2=.. t_A_EQU_B_ns=.. t_A_GT_B_ns=.. t_A_LT_B_ns=.. power_uW=.. cells=.. cell_um2=..
Defaults: our Liberty lib/yarq_{typ_1p20V_25C,slow_1p08V_125C}.lib; --kit takes the stock platform's
sg13g2_stdcell typ/slow Liberty instead. Any missing input fails with one line naming it (exit 2).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
KIT = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2")

TCL = r"""
read_db {odb}
read_liberty {lib}
read_sdc {sdc}
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_um2 [expr {{double([$core dx]) * [$core dy] / $dbu / $dbu}}]
set n 0
set a 0.0
foreach inst [$block getInsts] {{
  set m [$inst getMaster]
  set name [$m getName]
  if {{[$m isFiller] || [$m getType] eq "CORE_WELLTAP" || [regexp -nocase {{fill|decap|^tap$}} $name]}} {{ continue }}
  incr n
  set a [expr {{$a + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}}]
}}
puts [format "BT area core_um2=%.1f cells=%d cell_um2=%.1f" $core_um2 $n $a]
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}
set_power_activity -input -activity {activity}
# Worst (max) arrival per output bus: Y[0..31] report as Y.
set worst [dict create]
foreach p [get_ports *] {{
  if {{[get_property $p direction] ne "output"}} {{ continue }}
  regsub {{\[[0-9]+\]$}} [get_full_name $p] {{}} bus
  set ends [find_timing_paths -to $p -path_delay max]
  if {{[llength $ends] == 0}} {{ puts "BT error no path to [get_full_name $p]"; exit 1 }}
  set arr [[[lindex $ends 0] path] arrival]
  if {{![dict exists $worst $bus] || $arr > [dict get $worst $bus]}} {{ dict set worst $bus $arr }}
}}
if {{[dict size $worst] == 0}} {{ puts "BT error no output port"; exit 1 }}
foreach bus [lsort [dict keys $worst]] {{
  puts [format "BT delay %s %.4f" $bus [expr {{[dict get $worst $bus] * 1e9}}]]
}}
report_power -digits 6
"""


def fail(msg):
    print("block_timing: " + msg)
    sys.exit(2)


def need(path, what):
    if not path or not os.path.isfile(path):
        fail("%s missing: %s" % (what, path))


def run_corner(odb, name, corner, lib, args, tmp):
    spef = os.path.join(tmp, "%s_%s.spef" % (name, corner))
    tcl = TCL.format(odb=odb, lib=lib, sdc=args.sdc, rules=args.rules, spef=spef,
                     activity=args.activity)
    tcl_file = os.path.join(tmp, "%s_%s.tcl" % (name, corner))
    with open(tcl_file, "w") as f:
        f.write(tcl)
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", tcl_file],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = proc.stdout
    with open(os.path.join(tmp, "%s_%s.log" % (name, corner)), "w") as f:
        f.write(log)
    err = re.search(r"^BT error (.*)$", log, re.M)
    if err:
        fail("%s: %s" % (name, err.group(1)))
    m = re.search(r"^BT area core_um2=(\S+) cells=(\d+) cell_um2=(\S+)", log, re.M)
    delays = dict(re.findall(r"^BT delay (\S+) (\S+)", log, re.M))
    # report_power's "Total" row: internal, switching, leakage, total (W).
    totals = [float(t.split()[4]) for t in re.findall(r"^Total\s.*$", log, re.M)]
    if proc.returncode != 0 or not m or not delays or len(totals) != 1:
        first = re.search(r"^\[?ERROR.*$|^Error.*$", log, re.M)
        fail("%s %s: openroad failed (%s)" % (name, corner, first.group(0) if first else "rc=%d" % proc.returncode))
    print("%s corner=%s area_um2=%s %s power_uW=%.2f cells=%s cell_um2=%s"
          % (name, corner, m.group(1), " ".join("t_%s_ns=%.3f" % (o, float(t)) for o, t in delays.items()),
             totals[0] * 1e6, m.group(2), m.group(3)))
    sys.stdout.flush()


def run_block(odb, name, args):
    tmp = args.spef_dir or tempfile.mkdtemp(prefix="bt_")
    os.makedirs(tmp, exist_ok=True)
    try:
        for corner, lib in (("typ", args.typ), ("slow", args.slow)):
            run_corner(odb, name, corner, lib, args, tmp)
    finally:
        if not args.spef_dir:
            shutil.rmtree(tmp, ignore_errors=True)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("odb", nargs="+", help="routed odb (e.g. build/flow/cmp64_tree/final.odb)")
    ap.add_argument("--kit", action="store_true", help="stock sg13g2_stdcell Liberty (kit-cell blocks)")
    ap.add_argument("--typ", help="typical Liberty")
    ap.add_argument("--slow", help="slow Liberty")
    ap.add_argument("--sdc", default=os.path.join(ROOT, "flow", "blocks", "comb.sdc"))
    ap.add_argument("--rules", default=os.path.join(KIT, "rcx_patterns.rules"))
    ap.add_argument("--activity", default="0.1", help="input activity per SDC clock period (default 0.1)")
    ap.add_argument("--name", help="block name (default: the odb's folder name)")
    ap.add_argument("--spef-dir", help="keep SPEF, Tcl and log here (default: a temporary folder)")
    args = ap.parse_args()
    if args.kit:
        args.typ = args.typ or os.path.join(KIT, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
        args.slow = args.slow or os.path.join(KIT, "lib", "sg13g2_stdcell_slow_1p08V_125C.lib")
    else:
        args.typ = args.typ or os.path.join(ROOT, "lib", "yarq_typ_1p20V_25C.lib")
        args.slow = args.slow or os.path.join(ROOT, "lib", "yarq_slow_1p08V_125C.lib")
    if shutil.which("openroad") is None:
        fail("openroad not found on PATH")
    for p, what in ((args.typ, "typ Liberty"), (args.slow, "slow Liberty"), (args.sdc, "SDC"),
                    (args.rules, "RCX rules")):
        need(p, what)
    for odb in args.odb:
        need(odb, "routed odb")
    try:
        float(args.activity)
    except ValueError:
        fail("--activity not a number: %s" % args.activity)
    if args.name and len(args.odb) > 1:
        fail("--name takes one odb")
    for odb in args.odb:
        name = args.name or os.path.basename(os.path.dirname(os.path.abspath(odb)))
        run_block(os.path.abspath(odb), name, args)


if __name__ == "__main__":
    main()
