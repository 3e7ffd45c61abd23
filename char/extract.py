#!/usr/bin/env python3
"""Parasitic extraction with Magic 8.3 (kit magicrc) of each cell placed as TAP | CELL | TAP.

  extract.py CELL...   -> build/extract/CELL.spice  (.SUBCKT CELL <ports of cells/CELL.cdl>)

The cell is extracted between two TAP cells (scripts/assemble.py sandwich) and flattened, so the
NWell and substrate of a tapless cell connect to VDD/VSS through the TAPs' ties, as in a row.
Nets are named from the Metal1 labels (8/25); the TAPs add only rail capacitance. Every device gets
pre_layout=0 (the extracted overlap caps must not be counted twice by the model).
Fails with one line if a port is missing or the device count differs from cells/CELL.cdl.
"""
import os
import re
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import cellinfo as ci  # noqa: E402
import assemble  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc")
OUT = os.path.join(ROOT, "build", "extract")


def die(msg):
    sys.exit("extract: " + msg)


def magic_extract(cell, work):
    gds = assemble.sandwich(cell, work)
    top = "T_" + cell
    tcl = os.path.join(work, "extract.tcl")
    with open(tcl, "w") as f:
        f.write(f"""gds read {os.path.basename(gds)}
load {top}
flatten F_{cell}
load F_{cell}
select top cell
extract all
ext2spice cthresh 0
ext2spice -o F_{cell}.spice
quit -noprompt
""")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "extract.tcl"], cwd=work,
                       capture_output=True, text=True, env=env)
    out = os.path.join(work, f"F_{cell}.spice")
    if r.returncode != 0 or not os.path.exists(out):
        die(f"{gds}: Magic extraction failed (log in {work})")
    open(os.path.join(work, "magic.log"), "w").write(r.stdout + r.stderr)
    return out


def convert(cell, raw):
    """Magic's flat netlist -> .SUBCKT with the CDL's port order, nets renamed to their labels."""
    c = ci.load(cell)
    ports = c.ports
    lines = []
    for line in open(raw):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    def net(n):
        last = n.split(".")[-1].split("/")[-1]
        if last in ports:
            return last
        return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", n)

    body, seen, ndev = [], set(), 0
    for l in lines:
        l = l.split("**")[0].strip()  # drops Magic's '**FLOATING' notes
        if not l or l[0] in "*." or l.lower().startswith(".end"):
            continue
        w = l.split()
        if w[0][0] in "Xx":
            model = next(x for x in w if not "=" in x and x.startswith("sg13_"))
            mi = w.index(model)
            nets = [net(x) for x in w[1:mi]]
            params = [p for p in w[mi + 1:] if p.split("=")[0] in ("w", "l", "ad", "as", "pd", "ps", "ng", "m")]
            body.append(f"X{ndev} {' '.join(nets)} {model} {' '.join(params)} pre_layout=0")
            seen.update(nets)
            ndev += 1
        elif w[0][0] in "Cc":
            a, b = net(w[1]), net(w[2])
            if a != b and float(re.sub(r'[a-zA-Z]+$', '', w[3])) != 0:
                body.append(f"C{len(body)} {a} {b} {w[3]}")
                seen.update((a, b))
        elif w[0][0] in "Rr":
            a, b = net(w[1]), net(w[2])
            body.append(f"R{len(body)} {a} {b} {w[3]}")
            seen.update((a, b))
        else:
            die(f"{raw}: unexpected element '{w[0]}'")
    for p in ports:
        if p not in seen and c.kind == "logic":
            die(f"{raw}: port {p} of cells/{cell}.cdl not found in the extracted netlist")
    # Magic writes elements in hash order, which differs from run to run; ngspice at reltol 1e-3 then
    # lands a few 1e-4 ns apart. One canonical order (devices, then capacitors by net pair) makes the
    # extracted netlist, and so the Liberty, the same on every run.
    body = canonical(body)
    got, want = ci.widths(l for l in body if l.startswith("X")), c.cdl_widths()
    if got != want:
        die(f"{raw}: extracted gate widths {got} differ from cells/{cell}.cdl {want}")
    text = (f"* {cell}: Magic 8.3 extraction of TAP|{cell}|TAP (flattened), ext2spice cthresh 0\n"
            f".SUBCKT {cell} {' '.join(ports)}\n" + "\n".join(body) + f"\n.ENDS {cell}\n")
    return text


def canonical(body):
    """Elements renumbered in a fixed order: devices by their text, then C and R by (nets, value)."""
    devs = sorted(l.split(None, 1)[1] for l in body if l[0] == "X")
    out = [f"X{k} {d}" for k, d in enumerate(devs)]
    rest = []
    for l in body:
        if l[0] in "CR":
            kind, a, b, v = l.split()
            a, b = sorted((a, b))
            rest.append((kind[0], a, b, v))
    for k, (kind, a, b, v) in enumerate(sorted(rest)):
        out.append(f"{kind}{len(devs) + k} {a} {b} {v}")
    return out


def main(cells):
    os.makedirs(OUT, exist_ok=True)
    assemble.GDS_DIR = os.path.join(ROOT, "build", "gds")
    for cell in cells:
        try:
            ci.load(cell)
        except ci.CellError as e:
            die(str(e))
        if not os.path.exists(os.path.join(assemble.GDS_DIR, cell + ".gds")):
            die(f"build/gds/{cell}.gds: missing, run make cells")
        work = os.path.join(ROOT, "build", "extract", "work", cell)
        os.makedirs(work, exist_ok=True)
        text = convert(cell, magic_extract(cell, work))
        fd, tmp = tempfile.mkstemp(dir=OUT, suffix=".tmp")
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.chmod(tmp, 0o644)
        os.replace(tmp, os.path.join(OUT, cell + ".spice"))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    main(sys.argv[1:])
