"""OTA netlist and check bench from a GP solution"""
import math

from . import ota

FINGER_W = 5.0        # um, widest finger (the kit's bins; the sweeps use the same)
REPLICA_K = 4         # bias replicas: width and current divided by this
CASCODE_N = 5         # cascode gate diodes: W/L divided by this again (~2.2 Vov)

# instances of each group: (name, drain, gate, source, bulk)
INSTANCES = {
    "M0": [("XM0", "tail", "vbp", "vdd", "vdd")],
    "M1": [("XM1a", "foldn", "inp", "tail", "tail"), ("XM1b", "foldp", "inn", "tail", "tail")],
    "M4": [("XM4a", "foldp", "vbn", "vss", "vss"), ("XM4b", "foldn", "vbn", "vss", "vss")],
    "M6": [("XM6a", "outp", "vbnc", "foldp", "vss"), ("XM6b", "outn", "vbnc", "foldn", "vss")],
    "M8": [("XM8a", "outp", "vbpc", "pcp", "vdd"), ("XM8b", "outn", "vbpc", "pcn", "vdd")],
    "M10": [("XM10a", "pcp", "ctrl", "vdd", "vdd"), ("XM10b", "pcn", "ctrl", "vdd", "vdd")],
}
TYPE = {"M0": "p", "M1": "p", "M4": "n", "M6": "n", "M8": "p", "M10": "p"}
MODEL = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}


BIAS_UNIT = 10e-6     # A, the bias block's current in each replica leg


def round_device(w, l, ratio=1):
    """Fingers of at most FINGER_W, finger width and L on a 0.01 um grid; the
    finger count is a whole multiple of ratio, so that a replica of nf/ratio
    fingers of the same width carries the device's current over ratio."""
    unit = max(1, math.ceil(w / (ratio * FINGER_W) - 1e-9))
    nf = ratio * unit
    wf = max(0.42, round(w / nf, 2))
    return dict(nf=nf, wf=wf, w=round(nf * wf, 2), l=max(0.15, round(l, 2)),
                ratio=ratio, replica_nf=unit)


def source_ratios(x):
    """Whole current ratios of the bias unit: tail, sinks, loads and the
    cascodes of the load branch, with sink = tail/2 + load exactly, so that the
    bias block's replicas balance the folded branches and sit at the OTA's own
    drain levels."""
    half_tail = max(1, round(x["I1"] / BIAS_UNIT))
    load = max(1, round(x["Ic"] / BIAS_UNIT))
    return {"M0": 2 * half_tail, "M4": half_tail + load, "M6": load, "M8": load, "M10": load}


def mos(name, d, g, s, b, typ, w, l, nf=1):
    a, p = 0.29 * w, 2 * (w + 0.29)
    return (f"{name} {d} {g} {s} {b} {MODEL[typ]} w={w:.2f} l={l:.2f} nf={nf} "
            f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")


def ota_subckt(sizes):
    """sizes: {group: dict(w, l, nf)} (rounded)."""
    out = [".subckt ota inp inn outp outn foldp foldn ctrl vbp vbpc vbnc vbn vdd vss"]
    for g, insts in INSTANCES.items():
        s = sizes[g]
        for name, d, gate, src, b in insts:
            out.append(mos(name, d, gate, src, b, TYPE[g], s["w"], s["l"], s["nf"]))
    out.append(".ends ota")
    return "\n".join(out) + "\n"


def replicas(sizes, currents, shifts):
    """Bias replica lines of the bench: ideal currents into diode-connected
    replicas (width and current divided by REPLICA_K). A cascode gate is its
    replica diode's Vgs shifted by the Vds that the device below it needs
    (shifts = dict(n=V, p=V))."""
    k = REPLICA_K
    lines = []
    def dev(name, node, g, cur):
        s = sizes[g]
        w = max(0.42, round(s["w"] / k, 2))
        nf = max(1, math.ceil(w / FINGER_W - 1e-9))
        typ = TYPE[g]
        sup = "vddb" if typ == "p" else "0"
        lines.append(mos(name, node, node, sup, sup, typ, w, s["l"], nf))
        if typ == "p":
            lines.append(f"I{name[1:]} {node} 0 {cur / k:.4g}")
        else:
            lines.append(f"I{name[1:]} vddb {node} {cur / k:.4g}")
    dev("XR0", "vbp", "M0", currents["M0"])
    dev("XR4", "vbn", "M4", currents["M4"])
    dev("XR10", "vbcm", "M10", currents["M10"])
    dev("XR6", "dnc", "M6", currents["M6"])
    dev("XR8", "dpc", "M8", currents["M8"])
    lines.append(f"* cascode gates: the replica's Vgs plus the Vds of the device below")
    lines.append(f"Ebnc vbnc dnc vshn 0 1")
    lines.append(f"Vshn vshn 0 {shifts['n']:.3f}")
    lines.append(f"Ebpc vbpc dpc vshp 0 -1")
    lines.append(f"Vshp vshp 0 {shifts['p']:.3f}")
    return "\n".join(lines) + "\n"


BENCH_HEAD = """ota_dc: OTA open-loop gain of a GP solution

"""

BENCH_BODY = """.param vod_target = {vod}
* supplies: the OTA alone on vdd_ota (its current is idd_ua), references apart
Vdd vdd_ota 0 {{vdd}}
Vddb vddb 0 {{vdd}}
Vcmo vcmo 0 {{vdd/2}}
Vcmi vcmi 0 {{{vcmi}*vdd}}

* bias replicas (diode-connected, ideal currents)
{replicas}
* ideal common-mode feedback: ctrl = vbcm + (output CM - vdd/2), kept inside the
* rails; a gain of 1 keeps the CM loop (gm10/C_L, about 30 MHz) stable
Bcm ctrl 0 V = min(max(v(vbcm) + ((v(outp)+v(outn))/2 - v(vcmo)), 0), v(vddb))

* DC-only differential servo: the inputs at vcmi -/+ half the output error
Bfbp fbp 0 V = v(vcmi) - 0.5*(v(outp)-v(outn)-vod_target)
Bfbn fbn 0 V = v(vcmi) + 0.5*(v(outp)-v(outn)-vod_target)
Lfbp inp fbp 1G
Lfbn inn fbn 1G
* AC drive through 1 F: open at DC, a short at every AC frequency
Cacp inp acp 1
Cacn inn acn 1
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac 0.5 180

XOTA inp inn outp outn foldp foldn ctrl vbp vbpc vbnc vbn vdd_ota 0 ota
CLp outp 0 2.55p
CLn outn 0 2.55p

.control
set num_threads=1
op
let op_outp = v(outp)
let op_outn = v(outn)
let op_foldp = v(foldp)
let op_foldn = v(foldn)
echo "op: outp $&op_outp outn $&op_outn foldp $&op_foldp foldn $&op_foldn ctrl $&v(ctrl)"
* the servo's input difference that nulls the differential output: the OTA's
* input-referred offset (mismatch runs), in mV
let input_offset_mv = 1000*(v(inp) - v(inn))
echo "input_offset_mv = $&input_offset_mv"
{probes}* the transient: the same circuit with its DC servo made fast (1 nH, and the AC
* coupling 1 fF), so that the servo holds the inputs as it does at DC and the
* transient settles where the circuit really rests; then both go back for the AC.
alter lfbp = 1e-9
alter lfbn = 1e-9
alter cacp = 1e-15
alter cacn = 1e-15
tran 0.2n 200n
let np = length(v(outp)) - 1
let e1 = abs(v(outp)[np] - op1.op_outp)
let e2 = abs(v(outn)[np] - op1.op_outn)
let e3 = abs(v(foldp)[np] - op1.op_foldp)
let e4 = abs(v(foldn)[np] - op1.op_foldn)
* largest of the four differences, max(a, b) = (a + b + |a - b|)/2
let m12 = (e1 + e2 + abs(e1 - e2))/2
let m34 = (e3 + e4 + abs(e3 - e4))/2
let op_error_mv = 1000*(m12 + m34 + abs(m12 - m34))/2
meas tran idd_avg avg i(vdd) from=100n to=200n
let idd_ua = -1e6*idd_avg
echo "op_error_mv = $&op_error_mv"
echo "idd_ua = $&idd_ua"
if op_error_mv > 5
  echo "error: the operating point differs from the transient by more than 5 mV; gain not reported"
  quit 1
end
alter lfbp = 1e9
alter lfbn = 1e9
alter cacp = 1
alter cacn = 1
ac dec 20 1 10G
let vod = v(outp) - v(outn)
let gdb = db(vod)
let gph = 180/pi*cph(vod)
meas ac gain_at_10hz find gdb at=10
meas ac ugf_hz when gdb=0
meas ac ph_ugf find gph at=ugf_hz
let gain_db = gain_at_10hz
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + ph_ugf
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
"""


def probe_lines():
    """Control lines that print Vds - Vdsat of every OTA device (mV)."""
    out = []
    for g, insts in INSTANCES.items():
        m = MODEL[TYPE[g]]
        for name, *_ in insts:
            inst = f"@m.xota.{name.lower()}.m{m}"
            out.append(f"let sat_{name.lower()} = 1000*(abs({inst}[vds]) - abs({inst}[vdsat]))")
            out.append(f'echo "sat_{name.lower()}_mv = $&sat_{name.lower()}"')
    return "\n".join(out) + "\n"


def bench_text(sizes, currents, shifts, vod=0.0, probes=False):
    return BENCH_HEAD + BENCH_BODY.format(vod=f"{vod:g}", vcmi=f"{ota.VCMI:g}",
                                          replicas=replicas(sizes, currents, shifts),
                                          probes=probe_lines() if probes else "")
