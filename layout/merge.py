"""Merged netlist of an extraction"""
import re
import sys
from collections import OrderedDict

USAGE = "    python3 layout/merge.py build/extracted/th_core.spice build/extracted/th_core_merged.spice"
SUMMED = ("w", "ad", "as", "pd", "ps")


def parse_params(words):
    params = OrderedDict()
    for word in words:
        key, _, value = word.partition("=")
        params[key.lower()] = value
    return params


def merge(lines):
    """Join parallel elements, since Magic writes every finger as its own device
    and ngspice's time grows with them. Nothing else is estimated or left out."""
    head, tail, mos, caps, other = [], [], OrderedDict(), OrderedDict(), []
    count = {"mos_in": 0, "cap_in": 0, "dropped": 0}
    inside = False
    for raw in lines:
        line = raw.rstrip("\n")
        low = line.lower()
        if low.startswith(".subckt"):
            inside = True
            head.append(line)
            continue
        if low.startswith(".ends"):
            tail.append(line)
            inside = False
            continue
        if not inside or not line.strip() or line.startswith("*"):
            (head if not mos and not caps and not other else tail).append(line)
            continue
        if line.startswith("+"):
            raise ValueError(f"continuation lines are not handled: {line}")
        words = line.split()

        # join capacitors between the same two nets
        if words[0][0] in "Cc" and len(words) == 4:
            count["cap_in"] += 1
            a, b = sorted(words[1:3])
            if a == b:
                count["dropped"] += 1
                continue
            caps[(a, b)] = caps.get((a, b), 0.0) + float(words[3])
            continue

        # join transistors of one model, gate, bulk, length and source-drain pair
        model_at = next((i for i, w in enumerate(words) if "=" not in w and
                         re.match(r"sky130_fd_pr__[np]fet_", w)), None)
        if words[0][0] in "Xx" and model_at == 5:
            count["mos_in"] += 1
            d, g, s, b, model = words[1:6]
            params = parse_params(words[6:])
            if d == g == s == b:
                count["dropped"] += 1
                continue
            key = (model, g, b, params["l"], tuple(sorted((d, s))))
            nf = int(params.pop("nf", "1"))
            if key in mos:
                entry = mos[key]
                for p in SUMMED:
                    entry["params"][p] = float(entry["params"][p]) + float(params[p])
                entry["nf"] += nf
            else:
                params = OrderedDict((k, float(v) if k in SUMMED else v)
                                     for k, v in params.items())
                mos[key] = {"nodes": (d, g, s, b), "params": params, "nf": nf}
            continue

        # drop dummies, whose terminals all sit on one net
        terminals = [w for w in words[1:] if "=" not in w][:-1]
        if len(terminals) >= 2 and len(set(terminals)) == 1:
            count["dropped"] += 1
            continue
        other.append(line)
    out = list(head)
    for n, ((model, *_), entry) in enumerate(mos.items()):
        d, g, s, b = entry["nodes"]
        params = " ".join(f"{k}={v:.6g}" if isinstance(v, float) else f"{k}={v}"
                          for k, v in entry["params"].items())
        out.append(f"XM{n} {d} {g} {s} {b} {model} {params} nf={entry['nf']}")
    out += other
    for n, ((a, b), c) in enumerate(caps.items()):
        out.append(f"Cw{n} {a} {b} {c:.6g}")
    out += tail
    return out, count, len(mos), len(caps)


def main(argv):
    if len(argv) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    with open(argv[0]) as f:
        lines = f.readlines()
    if not any(l.lower().startswith(".subckt") for l in lines):
        print(f"merge: {argv[0]} holds no subcircuit", file=sys.stderr)
        return 1
    out, count, nmos, ncap = merge(lines)
    with open(argv[1], "w") as f:
        f.write("* merged from " + argv[0] + " by layout/merge.py\n")
        f.write("\n".join(out) + "\n")
    print(f"merge: {count['mos_in']} transistors -> {nmos}, {count['cap_in']} capacitors -> "
          f"{ncap}, {count['dropped']} shorted elements dropped; wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
