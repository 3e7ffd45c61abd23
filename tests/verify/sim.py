"""ngspice decks of the verification bench (own stimulus, own measurements; nothing from char/).

One deck per (corner, cell, output): one copy of the extracted cell, every input driven by its own PULSE
source, one load capacitor on the measured output (the other outputs unloaded), and a .control block that
runs one transient per (related pin, side state, slew, load) one after the other (`alter` of the PULSE
sources and of the load). Each transient has two events: the related pin rises at T0, falls at T0 + WIN.
Per event the deck prints one line: output direction, 50 % delay, 20-80 % transition (thresholds from
the Liberty), supply charge, input charge, output voltage at the start and end of the window, and the
supply current over the window's last ns.
Charges: the current of the supply (and of each input source) drives a current-controlled current source
into a capacitor (the meter); the charge of an event is the meter's voltage difference across the
window. Leakage: a DC operating point per input state (`op`) in the cell's leakage deck.
"""
import os
import re
import subprocess
import time

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_INIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
SECTION = {"typ_1p20V_25C": "mos_tt", "slow_1p08V_125C": "mos_ss", "fast_1p32V_m40C": "mos_ff"}

T0 = 1e-9      # first input edge starts here (s)
WIN = 25e-9    # event window: second edge at T0 + WIN, end at T0 + 2 * WIN
# Time-step control (docs/verify.md, "Settings"): truncation-error control with a charge floor (chgtol)
# below the charge of a 1 fF node, so light loads are held to reltol too; trtol 0.3 keeps the small
# short-circuit energies of slow ramps within about 1 % of a tight run; maximum step 0.5 ns.
# No environment variable changes them: an accuracy study edits them in a copy of tests/verify.
OPTIONS = "reltol=1e-4 chgtol=1e-17 abstol=1e-14 trtol=0.3"
TMAX = 0.5e-9
# Meter: v(meter) = GAIN * charge / CM (1e3 V per pC); a parallel 1e12 ohm gives it a DC path for the
# operating point (time constant 1 s, 5e-8 of droop over a run); .ic starts it at 0 V in every transient.
GAIN, CM = 1e3, 1e-12


class SimError(Exception):
    pass


def _node(pin):
    return "n_" + pin.lower()


def _pulse(v1, v2, rise, fall):
    """PULSE vector for `alter`: v1 -> v2 ramp of `rise` s at T0, back over `fall` s at T0 + WIN."""
    return f"[ {v1:.6g} {v2:.6g} {T0:.6g} {rise:.6g} {fall:.6g} {WIN - rise:.6g} {4 * WIN:.6g} ]"


def timing_deck(corner, vdd, temp, netlist, cell, ports, inputs, out, runs, th):
    """Deck text. runs: list of dicts with pin, state (other inputs 0/1), ramp_r, ramp_f (full ramp, s)
    and load (F). th: Liberty thresholds as fractions. Printed lines: '@E run edge dir delay trans
    qsup qin v0 v1 iend' (edge 0: related pin rising; dir +1 rising output, -1 falling, 0 none)."""
    lines = [f"* verify {cell} -> {out} at {corner}\n", f".lib cornerMOSlv.lib {SECTION[corner]}\n",
             f".temp {temp:g}\n", ".option method=gear\n", f".option {OPTIONS}\n", f".include {netlist}\n",
             f"Vsup vdd 0 {vdd:.6g}\n"]
    conn = {"VDD": "vdd", "VSS": "0"}
    for p in ports:
        if p in inputs:
            conn[p] = _node(p)
        elif p not in conn:
            conn[p] = "o_" + p.lower()
    for p in inputs:
        lines.append(f"Vi_{p.lower()} {_node(p)} 0 PULSE(0 0 {T0:g} 1e-11 1e-11 {WIN:g} {4 * WIN:g})\n")
    lines.append(f"Xdut {' '.join(conn[p] for p in ports)} {cell}\n")
    lines.append(f"Cload o_{out.lower()} 0 1e-15\n")
    meters = [("sup", "Vsup")] + [(p.lower(), f"Vi_{p.lower()}") for p in inputs]
    for name, src in meters:
        lines.append(f"Fm_{name} 0 q_{name} {src} {GAIN:g}\nCm_{name} q_{name} 0 {CM:g}\n"
                     f"Rm_{name} q_{name} 0 1e12\n.ic v(q_{name})=0\n")
    o = f"v(o_{out.lower()})"
    ctl = [".control\n"]
    for k, r in enumerate(runs):
        for p in inputs:
            v = vdd if r["state"].get(p, 0) else 0.0
            vec = _pulse(0.0, vdd, r["ramp_r"], r["ramp_f"]) if p == r["pin"] else _pulse(v, v, 1e-11, 1e-11)
            ctl.append(f"alter @Vi_{p.lower()}[pulse] = {vec}\n")
        ctl.append(f"alter Cload = {r['load']:.6g}\n")
        ctl.append(f"tran {TMAX:.6g} {T0 + 2 * WIN:.6g} 0 {TMAX:.6g}\n")
        i = f"v({_node(r['pin'])})"
        for e, (ta, tb, inedge) in enumerate(((T0, T0 + WIN, "rise"), (T0 + WIN, T0 + 2 * WIN, "fall"))):
            tin = th[f"input_threshold_pct_{inedge}"] * vdd
            # A failed `meas` leaves an existing vector as it was: clear this event's results first (an
            # undefined vector prints empty and counts as not measured).
            ctl.append("unlet va vb sa sb ia ib ie dd tt qs qi\nlet dir = 0\n")
            ctl.append(f"meas tran va find {o} at={ta:.6g}\nmeas tran vb find {o} at={tb:.6g}\n")
            ctl.append(f"meas tran sa find v(q_sup) at={ta:.6g}\nmeas tran sb find v(q_sup) at={tb:.6g}\n")
            ctl.append(f"meas tran ia find v(q_{r['pin'].lower()}) at={ta:.6g}\n"
                       f"meas tran ib find v(q_{r['pin'].lower()}) at={tb:.6g}\n")
            ctl.append(f"let qs = (sb - sa) * {CM / GAIN:g}\nlet qi = (ib - ia) * {CM / GAIN:g}\n")
            # supply current over the last ns of the window: equals the DC leakage once the cell has settled
            ctl.append(f"meas tran ie avg i(Vsup) from={tb - 1e-9:.6g} to={tb:.6g}\n")
            # the output's swing across the window decides its edge, then delay and transition of that edge
            for d, cond in (("rise", f"vb > va + {0.5 * vdd:.6g}"), ("fall", f"vb < va - {0.5 * vdd:.6g}")):
                tout = th[f"output_threshold_pct_{d}"] * vdd
                lo = th[f"slew_lower_threshold_pct_{d}"] * vdd
                hi = th[f"slew_upper_threshold_pct_{d}"] * vdd
                a, b = (lo, hi) if d == "rise" else (hi, lo)
                ctl.append(f"if {cond}\n"
                           f"  let dir = {1 if d == 'rise' else -1}\n"
                           f"  meas tran dd trig {i} val={tin:.6g} {inedge}=1 td={ta:.6g} "
                           f"targ {o} val={tout:.6g} {d}=1 td={ta:.6g}\n"
                           f"  meas tran tt trig {o} val={a:.6g} {d}=1 td={ta:.6g} "
                           f"targ {o} val={b:.6g} {d}=1 td={ta:.6g}\n"
                           "end\n")
            ctl.append(f"echo \"@E {k} {e} $&dir $&dd $&tt $&qs $&qi $&va $&vb $&ie\"\n")
        ctl.append("destroy all\n")
    ctl.append(".endc\n")
    return "".join(lines) + "".join(ctl) + ".end\n"


def leakage_deck(corner, vdd, temp, netlist, cell, ports, inputs, states):
    """One DC operating point per input state; prints '@L k supply-current'."""
    lines = [f"* verify leakage {cell} at {corner}\n", f".lib cornerMOSlv.lib {SECTION[corner]}\n",
             f".temp {temp:g}\n", ".option method=gear\n", f".option {OPTIONS}\n", f".include {netlist}\n",
             f"Vsup vdd 0 {vdd:.6g}\n"]
    conn = {"VDD": "vdd", "VSS": "0"}
    for p in ports:
        conn.setdefault(p, _node(p) if p in inputs else "o_" + p.lower())
    for p in inputs:
        lines.append(f"Vi_{p.lower()} {_node(p)} 0 0\n")
    lines.append(f"Xdut {' '.join(conn[p] for p in ports)} {cell}\n")
    ctl = [".control\n"]
    for k, s in enumerate(states):
        for p in inputs:
            ctl.append(f"alter Vi_{p.lower()} = {vdd if s[p] else 0.0:.6g}\n")
        ctl.append("op\nlet il = i(Vsup)\n" f"echo \"@L {k} $&il\"\n" "destroy all\n")
    ctl.append(".endc\n")
    return "".join(lines) + "".join(ctl) + ".end\n"


_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)?"
_E = re.compile(r"^@E (\d+) (\d+) " + " ".join([_NUM] * 8) + r"\s*$")
_L = re.compile(r"^@L (\d+) " + _NUM + r"\s*$")


# A line of ngspice's output that reports an error. None of these words occurs in a clean run of the
# bench's decks; every ngspice error message holds one ('Error:', 'fatal error', a measure that
# '... failed!', 'Simulation interrupted', 'aborted', 'Timestep too small').
ERROR_LINE = re.compile(r"\berror\b|\bfatal\b|\bfailed\b|\binterrupted\b|\baborted\b|timestep too small", re.I)


def judge_output(stdout, stderr, returncode):
    """What run() reads from one ngspice output: (events, leak, failure or None). The failure names the
    first thing wrong: a non-zero exit, an error line, a result line ('@E' / '@L') that does not parse,
    or no result at all."""
    events, leak, unparsed = {}, {}, []
    for line in stdout.splitlines():
        t = line.strip()
        m = _E.match(t)
        if m:
            events[(int(m.group(1)), int(m.group(2)))] = [float(x) if x else None for x in m.groups()[2:]]
            continue
        m = _L.match(t)
        if m and m.group(2):
            leak[int(m.group(1))] = float(m.group(2))
        elif t.startswith(("@E", "@L")):
            unparsed.append(t)
    errors = [l.strip() for l in (stdout + "\n" + stderr).splitlines() if ERROR_LINE.search(l)]
    why = None
    if returncode != 0:
        why = f"ngspice exited {returncode}"
    elif errors:
        why = f"{len(errors)} error line(s), first: {errors[0][:120]}"
    elif unparsed:
        why = f"{len(unparsed)} result line(s) not understood, first: {unparsed[0][:120]}"
    elif not events and not leak:
        why = "no result line"
    return events, leak, why


def run(deck, workdir, tag):
    """Run one deck (ngspice -b, one thread) beside the kit .spiceinit; returns (events, leak, seconds,
    failure: None, or 'log PATH: what' when ngspice exited non-zero, printed an error line or a result line
    that does not parse): events {(run, edge): [dir, delay, trans, qsup, qin, v0, v1]} (None where a
    measure failed), leak {k: supply current, A}. The comparison reports every failure on its cell."""
    os.makedirs(workdir, exist_ok=True)
    init = open(KIT_INIT).read() + "\nset num_threads=1\n"
    ipath = os.path.join(workdir, ".spiceinit")
    if not os.path.exists(ipath) or open(ipath).read() != init:
        tmp = ipath + f".{os.getpid()}.{tag}"
        with open(tmp, "w") as f:
            f.write(init)
        os.replace(tmp, ipath)
    with open(os.path.join(workdir, tag + ".sp"), "w") as f:
        f.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
    t = time.time()
    try:
        r = subprocess.run(["ngspice", "-b", tag + ".sp"], cwd=workdir, env=env, capture_output=True, text=True)
    except OSError as e:
        raise SimError(f"{os.path.join(workdir, tag)}.sp: ngspice cannot run ({e.strerror})") from None
    dt = time.time() - t
    log = os.path.join(workdir, tag + ".log")
    with open(log, "w") as f:
        f.write(r.stdout + "\n--- stderr\n" + r.stderr)
    events, leak, why = judge_output(r.stdout, r.stderr, r.returncode)
    # A failed transient (e.g. "Timestep too small") leaves its measurements empty: the comparison
    # reports those runs and this failure on the cell. Only a deck that produced nothing at all stops
    # the bench.
    if not events and not leak:
        raise SimError(f"{os.path.join(workdir, tag)}.sp: {why} (log {log})")
    return events, leak, dt, (f"log {log}: {why}" if why else None)
