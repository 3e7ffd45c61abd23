#!/usr/bin/env python3
"""ngspice on the extracted critical paths of the routed blocks (issue 7; alu32 since issue 15). Prints PASS/FAIL lines.

build/reports/blocks/spice.txt (make, scripts/block_spice.py) holds one line per block and output with
the OpenRCX + OpenSTA arrival of the worst path (sta_ns) and the ngspice 50-50 % delay through the same
start port with a sensitising vector pair (spice_ns, the worse of output rise and fall).

- block_spice_report_fresh: the report exists and is newer than every input (routed odbs, extracted cells,
  typ Liberty, char/bench.py, the script).
- block_spice_<B>_sta_matches_timing: its sta_ns equal t_<OUT>_ns of timing.txt (typ) to 1 ps, for each of the
  block's outputs (YARQ_OUTPUTS of its flow/blocks/<B>.mk: the comparators' A_LT_B and A_EQU_B, alu32's Y and CO).
- block_spice_<B>_<OUT>: spice_ns / sta_ns in BAND, and each output edge's ngspice delay against the
  STA arrival of exactly that transition (sta_rise_ns / sta_fall_ns) in BAND too.
- block_spice_<B>_deck_size: the deck holds at most DEVICES_MAX transistors (a count, not a time);
  block_spice_deck_size_limits: DEVICES_MAX passes, DEVICES_MAX + 1 and an empty deck fail.
- block_spice_fault_cap_x10: the cmp64_tree A_LT_B deck rebuilt with the SPEF capacitances of the path
  net with the largest capacitance multiplied by 10 (STA kept on the real SPEF) must leave BAND.

BAND 0.90..1.10 (why, docs/blocks.md): the Liberty was characterised from the same Magic-extracted cells
with the same ngspice, models, corner and tolerances, so STA and ngspice differ only by (a) table
interpolation (our points sit in the tables' first slew and load interval, a few % a stage on a convex
curve), (b) STA's ramp model of slews against the real gate waveforms between stages (the Liberty's
inputs were linear ramps), (c) OpenSTA's reduced wire model and grounded coupling caps against the full
RC network with real coupling, (d) the worst choice over non-unate arcs (XNOR) in STA against one vector,
(e) ngspice's step control (about 2 % between trtol 0.05 and 7, measured once on the tree). The path repeats one
cell (CMPMRG_X1) up to six times, so per-stage errors add rather than average: 10 % either way.
The planted fault (one net of ~4 fF to ~39 fF) adds about 15 % and must fall outside.
"""
import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import yarqkit as yk  # noqa: E402

say = yk.say
PY = os.environ.get("PY", sys.executable)
REPORT = os.path.join(ROOT, "build", "reports", "blocks", "spice.txt")
TIMING = os.path.join(ROOT, "build", "reports", "blocks", "timing.txt")
SCRIPT = os.path.join(ROOT, "scripts", "block_spice.py")
WORK = os.path.join(ROOT, "build", "test_block_spice")
BLOCKS = sorted(b for b in (os.path.splitext(f)[0] for f in os.listdir(os.path.join(ROOT, "flow", "blocks"))
                            if f.endswith(".mk")) if yk.block_outputs(b))
BAND = (0.90, 1.10)
DEVICES_MAX = 6000


def parse(text):
    rows = {}
    for ln in text.splitlines():
        w = ln.split()
        if len(w) >= 3:
            rows[(w[0], w[1])] = dict(x.split("=", 1) for x in w[2:] if "=" in x)
    return rows


def deck_size_ok(n):
    return 0 < n <= DEVICES_MAX


def inside(x):
    return BAND[0] <= x <= BAND[1]


def main():
    say(deck_size_ok(DEVICES_MAX) and not deck_size_ok(DEVICES_MAX + 1) and not deck_size_ok(0),
        "block_spice_deck_size_limits", f"{DEVICES_MAX} passes, {DEVICES_MAX + 1} and 0 fail")
    inputs = [SCRIPT, os.path.join(ROOT, "char", "bench.py"), os.path.join(ROOT, "lib", "yarq_typ_1p20V_25C.lib")]
    inputs += [os.path.join(ROOT, "build", "flow", b, "final.odb") for b in BLOCKS]
    inputs += glob.glob(os.path.join(ROOT, "build", "extract", "*.spice"))
    if not os.path.exists(REPORT):
        say(False, "block_spice_report_fresh", f"{REPORT} missing (make)")
        return
    missing = [p for p in inputs if not os.path.exists(p)]
    stale = [p for p in inputs if os.path.exists(p) and os.path.getmtime(p) > os.path.getmtime(REPORT)]
    say(not missing and not stale, "block_spice_report_fresh",
        "missing: %s; newer than the report: %s" % (", ".join(missing) or "-", ", ".join(os.path.relpath(p, ROOT) for p in stale) or "-"))
    rows = parse(open(REPORT).read())
    timing = {}
    for ln in (open(TIMING).read().splitlines() if os.path.exists(TIMING) else []):
        w = ln.split()
        kv = dict(x.split("=", 1) for x in w[1:] if "=" in x)
        if kv.get("corner") == "typ":
            timing[w[0]] = kv

    for b in BLOCKS:
        try:
            diffs = [abs(float(rows[(b, o)]["sta_ns"]) - float(timing[b]["t_%s_ns" % o])) for o in yk.block_outputs(b)]
            say(max(diffs) <= 0.0015, f"block_spice_{b}_sta_matches_timing", f"differences {diffs} ns")
        except (KeyError, ValueError) as e:
            say(False, f"block_spice_{b}_sta_matches_timing", f"no value ({e})")
        for o in yk.block_outputs(b):
            r = rows.get((b, o))
            if r is None:
                say(False, f"block_spice_{b}_{o}", f"no line in {REPORT}")
                continue
            try:
                sta, sp = float(r["sta_ns"]), float(r["spice_ns"])
                er = float(r["spice_rise_ns"]) / float(r["sta_rise_ns"])
                ef = float(r["spice_fall_ns"]) / float(r["sta_fall_ns"])
                ok = sta > 0 and sp > 0 and inside(sp / sta) and inside(er) and inside(ef) and int(r["devices"]) > 0
                why = f"spice {sp} / STA {sta} ns = {sp / sta:.3f}, rise {er:.3f}, fall {ef:.3f}, band {BAND}"
            except (KeyError, ValueError, ZeroDivisionError) as e:
                ok, why = False, f"bad line: {e}"
            say(ok, f"block_spice_{b}_{o}", why)
    # The decks' size is held by count (transistors in each block's deck); their time is reported, not judged.
    for b in BLOCKS:
        r = rows.get((b, yk.block_outputs(b)[0]), {})
        n = int(r.get("devices", 0))
        say(deck_size_ok(n), f"block_spice_{b}_deck_size",
            f"{n} transistors in the deck, limit {DEVICES_MAX} ({r.get('runtime_s', '?')} s)")

    # Planted fault: one path net's SPEF capacitance x10 must move the ngspice delay out of the band.
    b, o = "cmp64_tree", "A_LT_B"
    r = subprocess.run([PY, SCRIPT, b, "--only", o, "--scale-path-cap", "10", "--work", WORK],
                       capture_output=True, text=True)
    got = parse(r.stdout).get((b, o))
    if r.returncode != 0 or got is None:
        say(False, "block_spice_fault_cap_x10", "script failed: " + (r.stderr.strip() or r.stdout.strip())[-300:])
        return
    ratio = float(got["spice_ns"]) / float(got["sta_ns"])
    base = rows.get((b, o), {}).get("spice_ns", "?")
    say(not inside(ratio), "block_spice_fault_cap_x10",
        f"{got.get('fault')}: spice {got['spice_ns']} ns (unfaulted {base}) / STA {got['sta_ns']} ns = {ratio:.3f}, band {BAND}")


if __name__ == "__main__":
    main()
