"""Merge of the clock generator's SDF, timed one clk edge at a time"""
import argparse
import re
import sys

_VALUE = re.compile(r"\(([-0-9.]*):([-0-9.]*):([-0-9.]*)\)")
# Icarus refuses a header triple with no typical value (VOLTAGE 1.800::1.800)
_EMPTY_TYPICAL = re.compile(r"([-0-9.]+)::([-0-9.]+)")


def split_cells(text):
    """Header, then one block for each CELL, keyed by its instance ('' for the top)."""
    body = text.rstrip()
    if not body.endswith(")"):
        raise ValueError("SDF does not end its DELAYFILE")
    parts = re.split(r"(?m)^(?= \(CELL$)", body[:-1].rstrip() + "\n")
    header, blocks = parts[0], {}
    for part in parts[1:]:
        found = re.search(r"\(INSTANCE\s*([^)]*)\)", part)
        if not found:
            raise ValueError("SDF cell without an INSTANCE line")
        instance = found.group(1).strip()
        if instance in blocks:
            raise ValueError(f"SDF instance {instance or '(top)'} twice")
        blocks[instance] = part
    if not blocks:
        raise ValueError("SDF without cells")
    return header, blocks


def interconnects(block):
    """INTERCONNECT lines of the top cell, keyed by their load pin."""
    lines = {}
    for line in block.splitlines():
        words = line.split()
        if words and words[0] == "(INTERCONNECT":
            lines[words[2]] = line.rstrip("\n")
    return lines


def _typical(found):
    low, high = found.group(1), found.group(2)
    return f"{low}:{low}:{high}" if low == high else found.group(0)


def merge(first, second, instances, pins):
    """The first SDF with the given cells and load pins' wires taken from the second."""
    header, cells = split_cells(first)
    _, others = split_cells(second)
    if set(cells) != set(others):
        raise ValueError("the two SDF files hold different cells")
    for instance in instances:
        if instance not in cells:
            raise ValueError(f"no cell {instance} in the SDF")
        cells[instance] = others[instance]
    wires, theirs = interconnects(cells[""]), interconnects(others[""])
    for pin in pins:
        if pin not in theirs:
            raise ValueError(f"no INTERCONNECT to {pin} in the second SDF")
        wires[pin] = theirs[pin]
    lines = cells[""].splitlines(keepends=True)
    first_wire = next(i for i, line in enumerate(lines) if "(INTERCONNECT" in line)
    kept = [line for line in lines if "(INTERCONNECT" not in line]
    ordered = sorted(wires.values(), key=lambda line: line.split()[1:3])
    cells[""] = "".join(kept[:first_wire] + [line + "\n" for line in ordered] + kept[first_wire:])
    header = _EMPTY_TYPICAL.sub(_typical, header)
    return header + "".join(cells[name] for name in sorted(cells)) + ")\n"



def zero_paths(text):
    """IOPATH lines whose delays are all zero: arcs that the timer left out."""
    found = []
    for line in text.splitlines():
        if "(IOPATH" in line:
            values = [float(v) for group in _VALUE.findall(line) for v in group if v]
            if not values or all(v == 0.0 for v in values):
                found.append(line.strip())
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--cells", nargs="+", default=[])
    parser.add_argument("--pins", nargs="*", default=[])
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    # Merge the two halves
    text = merge(open(args.first).read(), open(args.second).read(), args.cells, args.pins)

    # Refuse an arc left at zero
    zeros = zero_paths(text)
    if zeros:
        print("merge_sdf: arcs with no delay: " + "; ".join(zeros), file=sys.stderr)
        return 1
    with open(args.output, "w") as f:
        f.write(text)
    print(f"merge_sdf: {args.output}, {len(split_cells(text)[1]) - 1} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
