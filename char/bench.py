"""SPICE bench generation and ngspice batch runs for Yarq's characterisation.

Every bench is a text deck: the kit corner library (cornerMOSlv.lib), `.temp`, `.option method=gear`,
the cell netlist, then copies of the cell, each with its own VDD source so its supply charge can be
integrated. One ngspice process runs one deck. The characterisation decks (char/characterise.py) hold one
copy and run the table points one after another in a .control block.

Time-step control (docs/characterisation.md, "Run time and accuracy"): ngspice's truncation-error control
with reltol 1e-3 and trtol 0.05 (timing_options()), a 1 ns maximum step, input ramps as plain two-corner
PWL edges, supply and load charge integrated by charge-meter nodes. settings.REFERENCE = True restores the
earlier benches exactly (7 copies per deck, trtol 7, reltol 1e-4, 200 ps maximum step, PWL breakpoints
every 1-5 ps around each ramp, .meas integ charges): about 3.5x slower, kept to re-check accuracy.
Every setting that shapes a number lives in char/settings.py (no environment variable changes one).
"""
import math
import os
import re
import sys
import time
import subprocess
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_NGSPICE = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice")
KIT_SPICE = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

from settings import (CORNERS, EXTRA_OPTIONS, HALF, LOADS, POST_BREAKS, RAMP_DT, RAMP_PTS,  # noqa: E402,F401
                      REFERENCE, RELTOL, SLEWS, T0, TRTOL, TSTEP)


class Progress:
    """'WHAT: k/N cells, E s' lines while a long step runs: one when at least 30 s have passed since the
    last (and the last one), so a person watching make sees where it is."""

    def __init__(self, what, total, every=30.0, stream=None):
        self.what, self.total, self.every, self.stream = what, total, every, stream
        self.t0 = self.last = time.time()

    def tell(self, done, detail=""):
        """done: cells finished; detail: finer progress (e.g. 'k/M decks': the biggest decks run first, so
        cells finish late)."""
        now = time.time()
        if now - self.last >= self.every or done == self.total:
            self.last = now
            more = f", {detail}" if detail else ""
            print(f"{self.what}: {done}/{self.total} cells{more}, {now - self.t0:.0f} s",
                  file=self.stream or sys.stdout, flush=True)


class SimError(Exception):
    pass


def header(corner, title):
    sec, vdd, temp = CORNERS[corner]
    return (f"* {title}\n.lib cornerMOSlv.lib {sec}\n.temp {temp}\n.option method=gear\n"
            f".param vsup={vdd}\n" + ".option reltol=1e-4\n")


def timing_options():
    """Tolerance lines of the characterisation decks, after header() (a later .option wins): reltol and
    trtol (none in reference mode: the header's reltol 1e-4 and ngspice's trtol 7 apply) and
    settings.EXTRA_OPTIONS. The functional check keeps the bare header."""
    opts = "" if RELTOL == 1e-4 else f".option reltol={RELTOL:g}\n"
    opts += "" if REFERENCE else f".option trtol={TRTOL:g}\n"
    return opts + (f".option {EXTRA_OPTIONS}\n" if EXTRA_OPTIONS else "")


def _edge(t, r, v0, v1):
    """PWL points of one linear ramp from t. Default: its two corners only; the truncation-error control
    (trtol) sets the step where the copies switch. Reference mode: the repeated points are breakpoints
    that hold the step to RAMP_DT during the ramp and to 1-5 ps for 200 ps after it."""
    n = max(1, math.ceil(r / max(RAMP_DT, r / RAMP_PTS)))
    pts = [(t + r * k / n, v0 + (v1 - v0) * k / n) for k in range(n + 1)]
    if POST_BREAKS:
        pts += [(t + r + 1e-12 * k, v1) for k in range(1, 41)]
        pts += [(t + r + 40e-12 + 5e-12 * k, v1) for k in range(1, 33)]
    return pts


def pwl_pulse(slew_ns, vdd, t0=T0, half=HALF):
    """Rising edge at t0, falling edge at t0+half; linear ramps whose 20-80 % time is slew_ns."""
    r = slew_ns * 1e-9 / 0.6
    pts = [(0, 0)] + _edge(t0, r, 0, vdd) + _edge(t0 + half, r, vdd, 0)
    return "PWL(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in pts) + ")"


def instance(name, cellname, ports, conn):
    return f"{name} {' '.join(conn[p] for p in ports)} {cellname}\n"


RESULT = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", re.I)


def write_spiceinit(workdir):
    """The kit's .spiceinit with one line appended: one thread per ngspice. Two decks run side by side
    on two cores; ngspice's default OpenMP threads made two processes on two cores about 30x slower.
    Written atomically: decks of the same directory run concurrently."""
    text = open(os.path.join(KIT_NGSPICE, ".spiceinit")).read() + "\nset num_threads=1\n"
    init = os.path.join(workdir, ".spiceinit")
    if not os.path.exists(init) or open(init).read() != text:
        fd, tmp = tempfile.mkstemp(dir=workdir, suffix=".init")
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, init)


def parse_results(stdout):
    """{name: value} of every 'name = value' line ngspice printed (meas results, printed vectors)."""
    res = {}
    for line in stdout.splitlines():
        m = RESULT.match(line.strip())
        if m:
            res[m.group(1).lower()] = float(m.group(2))
    return res


# A line of ngspice's output that reports an error: these words never occur in a clean run of our decks
# (their logs hold 'Note:' lines and, for some leakage operating points, 'Warning: singular matrix', which
# ngspice resolves by gmin stepping), and each of ngspice's error messages holds one of them: 'Error:' (an
# unknown subcircuit, a missing include, a measurement out of its interval), 'fatal error', a .meas that
# '... failed!', 'Simulation interrupted', 'aborted', 'Timestep too small'.
ERROR_LINE = re.compile(r"\berror\b|\bfatal\b|\bfailed\b|\binterrupted\b|\baborted\b|timestep too small", re.I)


def error_lines(text):
    """The lines of an ngspice output that report an error (ERROR_LINE)."""
    return [line for line in text.splitlines() if ERROR_LINE.search(line)]


def run(deck, workdir, tag):
    """Write deck beside a copy of the kit .spiceinit, run ngspice -b, return {meas_name: float}. A non-zero
    exit, any error line (ERROR_LINE) or no result at all raises SimError naming the deck and its log."""
    os.makedirs(workdir, exist_ok=True)
    write_spiceinit(workdir)
    path = os.path.join(workdir, tag + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, OMP_NUM_THREADS="1")
    try:
        r = subprocess.run(["ngspice", "-b", tag + ".sp"], cwd=workdir, capture_output=True, text=True,
                           env=env)
    except OSError as e:
        raise SimError(f"{path}: ngspice cannot run ({e.strerror})")
    log = os.path.join(workdir, tag + ".log")
    with open(log, "w") as f:
        f.write(r.stdout + r.stderr)
    bad = error_lines(r.stdout + r.stderr)
    if r.returncode != 0 or bad:
        why = f"exited {r.returncode}" + (f", {len(bad)} error line(s), first: {bad[0].strip()}" if bad else "")
        raise SimError(f"{path}: ngspice {why} (log {log})")
    res = parse_results(r.stdout)
    if not res:
        raise SimError(f"{path}: ngspice printed no result (log {log})")
    return res


def need(res, key, where):
    key = key.lower()
    if key not in res:
        raise SimError(f"{where}: measurement {key} missing (failed or not settled)")
    return res[key]
