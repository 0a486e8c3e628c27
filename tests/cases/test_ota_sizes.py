"""OTA sizes against the geometric program"""
import json
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SOLUTION = os.path.join(ROOT, "build", "gp", "solution.json")
OTA = os.path.join(ROOT, "blocks", "ota.spice")
# device -> (GP group, side); a group's device may be drawn as shares (the load
# sources: M10 on vbcm and M10c on ctrl), whose widths and fingers add up to the GP's
GROUP_OF = {"xm0": ("M0", ""), "xm1a": ("M1", "a"), "xm1b": ("M1", "b"),
            "xm4a": ("M4", "a"), "xm4b": ("M4", "b"), "xm6a": ("M6", "a"),
            "xm6b": ("M6", "b"), "xm8a": ("M8", "a"), "xm8b": ("M8", "b"),
            "xm10a": ("M10", "a"), "xm10b": ("M10", "b"),
            "xm10ca": ("M10", "a"), "xm10cb": ("M10", "b")}


def devices():
    out = {}
    for line in open(OTA):
        line = line.split("*")[0].strip()
        m = re.match(r"^(x\w+)\s", line, re.I)
        if not m:
            continue
        p = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line))
        out[m.group(1).lower()] = {k: float(v) for k, v in p.items()}
    return out


def test_solution_exists():
    assert os.path.exists(SOLUTION), "build/gp/solution.json is missing: run make gp"


def test_ota_sizes_match_the_gp():
    """blocks/ota.spice holds build/gp/solution.json's sizes within the 0.01 um grid."""
    assert os.path.exists(SOLUTION), "build/gp/solution.json is missing: run make gp"
    groups = json.load(open(SOLUTION))["groups"]
    devs = devices()
    assert set(devs) == set(GROUP_OF), f"devices in ota.spice: {sorted(devs)}"
    totals = {}
    for name, (g, side) in GROUP_OF.items():
        d, s = devs[name], groups[g]
        nf = int(d.get("nf", 1))
        w_tot, nf_tot = totals.get((g, side), (0.0, 0))
        totals[(g, side)] = (w_tot + d["w"], nf_tot + nf)
        # L on the 0.01 um grid, within its rounding of the GP's
        assert abs(d["l"] - s["l_gp"]) <= 0.005 + 1e-9, (name, d["l"], s["l_gp"])
        # each share keeps the GP's finger width
        assert abs(d["w"] / nf - s["w_finger"]) < 1e-6, (name, d["w"] / nf, s["w_finger"])
        # junction areas as the project's rule: ad = 0.29 W, pd = 2 (W + 0.29)
        assert abs(d["ad"] - 0.29 * d["w"]) <= 0.01 * d["ad"]
        assert abs(d["pd"] - 2 * (d["w"] + 0.29)) <= 0.01 * d["pd"]
    for (g, side), (w_tot, nf_tot) in totals.items():
        s = groups[g]
        # each finger on the 0.01 um grid: the total differs from the GP by at
        # most nf * 0.005 um, and equals the rounded width of solution.json
        assert abs(w_tot - s["w_gp"]) <= nf_tot * 0.005 + 1e-9, (g, side, w_tot, s["w_gp"])
        assert abs(w_tot - s["w"]) < 1e-6, (g, side, w_tot, s["w"])
        assert nf_tot == s["nf"], (g, side, nf_tot, s["nf"])


def test_matched_pairs_are_equal():
    devs = devices()
    for a, b in (("xm1a", "xm1b"), ("xm4a", "xm4b"), ("xm6a", "xm6b"),
                 ("xm8a", "xm8b"), ("xm10a", "xm10b"), ("xm10ca", "xm10cb")):
        assert devs[a] == devs[b], (a, b)
