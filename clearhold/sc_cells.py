"""Standard cells of the clock generator, copied from the kit's transistor netlist.

The clock generator (blocks/clkgen.spice) is built from sky130_fd_sc_hd cells at
transistor level. This module copies the subcircuit of every cell that the clock
generator instantiates, verbatim, from the kit's netlist

    $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

into blocks/sc_hd_cells.spice, a generated file whose first lines say so.

    python3 -m clearhold.sc_cells              # (make cells)
    python3 -m clearhold.sc_cells --check      # compare, write nothing

It fails with a clear error when the kit's netlist or one of the cells is
missing. The kit's cell netlists give no junction areas (ad, as, pd, ps), so the
devices in them have no drain or source junction capacitance; the clock
generator adds an estimate of it on each cell's output net.
"""
import argparse
import os
import re
import sys

PREFIX = "sky130_fd_sc_hd__"
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CLKGEN = os.path.join(ROOT, "blocks", "clkgen.spice")
OUTPUT = os.path.join(ROOT, "blocks", "sc_hd_cells.spice")


class CellError(RuntimeError):
    """The kit's netlist or a cell in it is missing."""


def kit_netlist_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CellError("PDK_ROOT is not set: the kit's standard-cell netlist cannot be found")
    pdk = os.environ.get("PDK", "sky130A")
    return os.path.join(root, pdk, "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")


def read_kit(path=None):
    path = path or kit_netlist_path()
    if not os.path.isfile(path):
        raise CellError(f"kit standard-cell netlist not found: {path}")
    with open(path) as f:
        return path, f.read()


def subckt_blocks(text):
    """Map each subcircuit name to its text, from .subckt to .ends inclusive."""
    blocks = {}
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        m = re.match(r"\s*\.subckt\s+(\S+)", lines[i], re.I)
        if not m:
            i += 1
            continue
        name = m.group(1)
        j = i
        while j < len(lines) and not re.match(r"\s*\.ends\b", lines[j], re.I):
            j += 1
        if j == len(lines):
            raise CellError(f"subcircuit {name} has no .ends")
        blocks[name] = "\n".join(lines[i:j + 1])
        i = j + 1
    return blocks


def cells_used(netlist_text):
    """Names of the sky130_fd_sc_hd cells that a netlist instantiates (X lines)."""
    names = []
    joined = re.sub(r"\n\+", " ", netlist_text)
    for line in joined.splitlines():
        s = line.strip()
        if not s or s[0] in "*." or s[0] not in "xX":
            continue
        s = s.split(";")[0]
        for tok in s.split():
            if tok.startswith(PREFIX) and tok not in names:
                names.append(tok)
    return names


def extract(kit_text, names):
    """Verbatim subcircuits of the named cells; CellError names the missing ones."""
    blocks = subckt_blocks(kit_text)
    missing = [n for n in names if n not in blocks]
    if missing:
        raise CellError("cell(s) not in the kit's netlist: " + ", ".join(missing))
    return [blocks[n] for n in names]


def render(names, kit_path, kit_text):
    out = ["* GENERATED FILE, do not edit: written by clearhold/sc_cells.py (make cells).",
           "* Subcircuits copied verbatim from the kit's standard-cell netlist",
           f"*   {kit_path.replace(os.environ.get('PDK_ROOT', '//'), '$PDK_ROOT')}",
           "* for the cells that blocks/clkgen.spice instantiates. The kit's netlist gives",
           "* no junction areas: the clock generator adds its estimate on the output nets.",
           "* Cells: " + " ".join(n[len(PREFIX):] for n in names),
           ""]
    for block in extract(kit_text, names):
        out.append(block)
        out.append("")
    return "\n".join(out)


def generate(clkgen_path=CLKGEN, kit_path=None):
    if not os.path.isfile(clkgen_path):
        raise CellError(f"clock generator netlist not found: {clkgen_path}")
    with open(clkgen_path) as f:
        names = cells_used(f.read())
    if not names:
        raise CellError(f"{clkgen_path} instantiates no {PREFIX} cell")
    kit_path, kit_text = read_kit(kit_path)
    return render(names, kit_path, kit_text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true",
                    help="fail if the generated file differs; write nothing")
    ap.add_argument("--out", default=OUTPUT)
    args = ap.parse_args(argv)
    try:
        text = generate()
    except CellError as e:
        sys.stderr.write(f"sc_cells: error: {e}\n")
        return 1
    if args.check:
        old = open(args.out).read() if os.path.isfile(args.out) else None
        if old != text:
            sys.stderr.write(f"sc_cells: {args.out} is out of date\n")
            return 1
        return 0
    with open(args.out, "w") as f:
        f.write(text)
    print(f"sc_cells: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
