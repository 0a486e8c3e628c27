"""The folded-cascode OTA as a geometric program"""
import math
import os
import re

from .expr import Monomial, var

# Variables: W and L of each group (um), the current I1 of one input device,
# the cascode branch current Ic (through M10, M8, M6) and the sink current I4 (A).
# A matched pair is one group, and every constraint is repeated at each corner.
GROUPS = {           # group: device type
    "M0": "p", "M1": "p", "M4": "n", "M6": "n", "M8": "p", "M10": "p",
}
ROLE = {"M0": "tail", "M1": "input pair", "M4": "NMOS sinks", "M6": "NMOS cascodes",
        "M8": "PMOS cascodes", "M10": "PMOS load sources"}

# fixed figures
CS = 1e-12            # sampling capacitor per side, F
CL = 2e-12            # next stage per side, F (also C_L,min of the PM bound)
MIM_F_PER_UM2 = 2e-15  # cap_mim_m3_1 at tt, on (w + 0.15 um)(l + 0.15 um)
CMFB_NETLIST = os.path.join(os.path.dirname(__file__), "..", "..", "blocks", "cmfb.spice")
CMFB_HOLD_CAPS = ("XCCP", "XCRP")    # on outp in hold: Cc, and Cr through its p2 switch
C_X = 30e-15          # x plate: vcmi switch, flip wiring, top-plate parasitic, F
C_OUTW = 10e-15       # output wiring inside the OTA, F
C_FOLDW = 20e-15      # folding-node wiring, F
DAC_FRAC = 0.15       # trim DAC share of the folding node capacitance
C_PCASW = 10e-15      # PMOS cascode source node wiring, F
F_MIN = 22.4e6        # closed-loop bandwidth at the slowest corner, Hz
PM_DEG = 67.0         # phase-margin target of the GP
SR = 40e6             # slew rate, V/s
NEF_MAX = 3.0
MARGIN = 0.075        # V of Vds above Vdsat for each device of the signal path
TAIL_MARGIN = 0.05    # V for the tail, which carries no signal
SWING = 0.3           # V per side around vcmo
VCMI = 0.22           # input common mode as a fraction of vdd
# gain budget
GAIN_DB = {"tt": 66.0}    # other corners: GAIN_DB_OTHER
GAIN_DB_OTHER = 64.0
STARVE = 1.2         # Ic / I1 at least: the cascodes keep current with all the tail on one side
SOURCE_DV = 0.5       # V, Vds difference between a current source and its bias replica
SOURCE_ERR = 0.1      # largest relative current change over SOURCE_DV
W_MIN, L_MIN, W_MAX, L_MAX = 0.42, 0.15, 1000.0, 4.0
# The load sources' gate is shared with the CMFB's ctrl node: their gate area
# divides the CMFB's capacitors, so their length is held shorter.
L_MAX_GROUP = {"M10": 2.0}


def cmfb_load(path=CMFB_NETLIST):
    """Capacitance that the CMFB puts on one output in hold, from its netlist, F."""
    total, found = 0.0, set()
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words or words[0] not in CMFB_HOLD_CAPS:
                continue
            size = dict(re.findall(r"\b([wl])=([0-9.]+)", line))
            total += MIM_F_PER_UM2 * (float(size["w"]) + 0.15) * (float(size["l"]) + 0.15)
            found.add(words[0])
    missing = set(CMFB_HOLD_CAPS) - found
    if missing:
        raise ValueError(f"{path}: no capacitor {', '.join(sorted(missing))}")
    return total


C_CMFB = cmfb_load()


def current(g):
    """The drain current of one device of group g, a monomial."""
    if g == "M0":
        return 2 * var("I1")
    if g == "M1":
        return var("I1")
    if g == "M4":
        return var("I4")
    return var("Ic")


def variables():
    names = []
    for g in GROUPS:
        names += [f"W{g[1:]}", f"L{g[1:]}"]
    return names + ["I1", "Ic", "I4"]


def figure(fits, g, corner, name):
    """The monomial of one device figure of group g at a corner."""
    f = fits[g][corner][name]
    a, b, d = f.exps
    i = current(g)
    return Monomial(f.c, {f"W{g[1:]}": a, f"L{g[1:]}": b}) * i ** d


def corner_figures(fits, corner):
    F = {}
    for g in GROUPS:
        for name in ("gm", "gds", "cgs", "cgd", "cdb", "vov", "vgs"):
            F[name + g[1:]] = figure(fits, g, corner, name)
    return F


def expressions(F, vdd):
    """The program's posynomials at one corner, from its figure monomials F."""
    gm1, gm6, gm8 = F["gm1"], F["gm6"], F["gm8"]
    cp = F["cgs1"] + F["cgd1"] + C_X                        # parasitic on x
    c_out = F["cdb6"] + F["cgd6"] + F["cdb8"] + F["cgd8"] + C_OUTW
    # C_L,eff = C_L + Cs(1 - beta) + own + CMFB; Cs(1 - beta) = Cs*Cp/(Cs + Cp) <= Cp
    cl_eff = CL + cp + c_out + C_CMFB
    inv_beta = 1 + cp / CS
    c_fold = (1 + DAC_FRAC) * (F["cgs6"] + F["cdb6"] + F["cdb4"] + F["cgd4"]
                               + F["cdb1"] + F["cgd1"]) + C_FOLDW
    c_pcas = F["cgs8"] + F["cdb8"] + F["cdb10"] + F["cgd10"] + C_PCASW
    wu_hat = gm1 / CL                                       # monomial over-estimate
    inv_gain = (F["gds6"] * (F["gds4"] + F["gds1"]) / gm6 + F["gds8"] * F["gds10"] / gm8) / gm1
    return dict(cp=cp, c_out=c_out, cl_eff=cl_eff, inv_beta=inv_beta, c_fold=c_fold,
                c_pcas=c_pcas, wu_hat=wu_hat, inv_gain=inv_gain)


def constraints(fits, corners, trust=None):
    """[(name, posynomial <= 1)] for every corner; trust = {var: (center, factor)}."""
    out = []
    I1, Ic, I4 = var("I1"), var("Ic"), var("I4")
    for g in GROUPS:
        W, L = var(f"W{g[1:]}"), var(f"L{g[1:]}")
        out += [(f"W{g[1:]} >= {W_MIN} um", W_MIN / W), (f"L{g[1:]} >= {L_MIN} um", L_MIN / L),
                (f"W{g[1:]} <= {W_MAX:g} um", W / W_MAX), (f"L{g[1:]} <= {L_MAX_GROUP.get(g, L_MAX):g} um", L / L_MAX_GROUP.get(g, L_MAX))]
    out.append(("sink current >= I1 + Ic", (I1 + Ic) / I4))
    out.append((f"fold branch not starved in slew: Ic >= {STARVE:g} I1", STARVE * I1 / Ic))
    for c, vdd in corners.items():
        F = corner_figures(fits, c)
        E = expressions(F, vdd)
        a_min = 10 ** (GAIN_DB.get(c, GAIN_DB_OTHER) / 20)
        out.append((f"{c}: gain >= {GAIN_DB.get(c, GAIN_DB_OTHER):g} dB", E["inv_gain"] * a_min))
        w_min = 2 * math.pi * F_MIN
        out.append((f"{c}: bandwidth beta*gm1/C_L,eff >= 2pi*{F_MIN/1e6:g} MHz",
                    E["inv_beta"] * E["cl_eff"] * w_min / F["gm1"]))
        budget = math.pi / 2 - math.radians(PM_DEG)
        out.append((f"{c}: phase margin >= {PM_DEG:g} deg",
                    E["wu_hat"] * (E["c_fold"] / F["gm6"] + E["c_pcas"] / F["gm8"]) / budget))
        room = vdd / 2 - SWING
        out.append((f"{c}: swing low, M4 + M6 saturated at vcmo - {SWING} V",
                    (F["vov4"] + F["vov6"] + 2 * MARGIN) / room))
        out.append((f"{c}: swing high, M10 + M8 saturated at vcmo + {SWING} V",
                    (F["vov10"] + F["vov8"] + 2 * MARGIN) / room))
        out.append((f"{c}: input CM, tail M0 saturated at vcmi = {VCMI} vdd",
                    (F["vov0"] + TAIL_MARGIN + F["vgs1"]) / ((1 - VCMI) * vdd)))
        out.append((f"{c}: input CM, M1 saturated above the folding node",
                    (F["vov4"] + F["vov1"] + 2 * MARGIN) / F["vgs1"]))
        out.append((f"{c}: slew >= {SR/1e6:g} V/us", E["cl_eff"] * SR / (2 * I1)))
        for g in ("M0", "M4", "M10"):
            out.append((f"{c}: current source {g}: gds*{SOURCE_DV:g} V <= {SOURCE_ERR:g} I",
                        F["gds" + g[1:]] * SOURCE_DV / (SOURCE_ERR * current(g))))
        out.append((f"{c}: NEF <= {NEF_MAX:g}", (F["gm4"] + F["gm10"]) / ((NEF_MAX - 1) * F["gm1"])))
    if trust:
        for v, (x0, k) in trust.items():
            out.append((f"trust region {v}", var(v) / (k * x0)))
            out.append((f"trust region {v} ", (x0 / k) / var(v)))
    return out


def objective():
    """Supply current of the OTA: the tail and the two load sources."""
    return 2 * var("I1") + 2 * var("Ic")


def predict(fits, corner, vdd, x):
    """The GP's figures at one corner for the solution x."""
    F = corner_figures(fits, corner)
    E = expressions(F, vdd)
    v = {k: m.value(x) for k, m in F.items()}
    e = {k: p.value(x) for k, p in E.items()}
    gain_db = -20 * math.log10(e["inv_gain"])
    cl_bench = 2.55e-12 + e["c_out"]                      # the OTA bench's load
    wu = v["gm1"] / cl_bench
    p_fold = v["gm6"] / e["c_fold"]
    p_pcas = v["gm8"] / e["c_pcas"]
    pm = 90 - math.degrees(math.atan(wu / p_fold) + math.atan(wu / p_pcas))
    beta = 1 / e["inv_beta"]
    f_loop = beta * v["gm1"] / e["cl_eff"] / (2 * math.pi)
    room = vdd / 2 - SWING
    return dict(gain_db=gain_db, ugf_mhz=wu / 2 / math.pi / 1e6, pm_deg=pm,
                f_fold_mhz=p_fold / 2 / math.pi / 1e6, f_pcas_mhz=p_pcas / 2 / math.pi / 1e6,
                beta=beta, cl_eff_pf=e["cl_eff"] * 1e12, loop_bw_mhz=f_loop / 1e6,
                swing_low_margin_mv=1000 * (room - v["vov4"] - v["vov6"]),
                swing_high_margin_mv=1000 * (room - v["vov10"] - v["vov8"]),
                tail_margin_mv=1000 * ((1 - VCMI) * vdd - v["vov0"] - v["vgs1"]),
                idd_ua=1e6 * (2 * x["I1"] + 2 * x["Ic"]),
                nef=1 + (v["gm4"] + v["gm10"]) / v["gm1"],
                figures={k: val for k, val in v.items()})
