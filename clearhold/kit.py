"""SKY130 model headers for the project's own ngspice runs"""
import argparse
import os
import re
import sys

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

RESCAP = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high",
          "low": "res_low__cap_low"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def printed_figures(lines):
    """Figures that an ngspice run printed as 'name = number'; the last wins."""
    figs = {}
    for line in lines:
        m = _FIGURE.match(line)
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return figs


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the SKY130 kit cannot be found")
    pdk = os.environ.get("PDK", "sky130A")
    path = os.path.join(root, pdk, "libs.tech", "combined")
    if not os.path.isdir(path):
        raise RuntimeError(f"kit models not found at {path}")
    return path


def header(process="tt", rescap="typical", temp=27.0, vdd=1.8, seed=1):
    """SPICE lines that load the kit's models for one corner.

    The continuous models are included directly, because the kit's .lib call
    is slow. signoff writes its own header for the runs it makes."""
    if process not in PROCESSES:
        raise ValueError(f"unknown process corner {process!r}")
    if rescap not in RESCAP:
        raise ValueError(f"unknown resistor/capacitor corner {rescap!r}")
    base = pdk_root()
    cont = os.path.join(base, "continuous")
    res = {"typical": "nom", "high": "high", "low": "low"}[rescap]
    lines = [f"* kit models: {process}, R/C {rescap}, {vdd} V, {temp} C",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{process}.spice", f"parameters_res_{res}.spice",
                 f"parameters_cap_{res}.spice", "models_global.spice",
                 "models_fet.spice", "models_bjt.spice", "models_diodes.spice",
                 "models_resistors.spice", "models_capacitors.spice"):
        lines.append(f".include {os.path.join(cont, name)}")
    lines.append(f".include {os.path.join(base, 'corners', process + '.spice')}")
    lines.append(f".include {os.path.join(base, 'corners', process, 'specialized_cells.spice')}")
    rc = os.path.join(base, "rescap", RESCAP[rescap])
    lines.append(f".include {rc}.spice")
    lines.append(f".include {rc}__lin.spice")
    lines += [f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("process", choices=PROCESSES)
    ap.add_argument("--rescap", default="typical", choices=sorted(RESCAP))
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--vdd", type=float, default=1.8)
    args = ap.parse_args(argv)
    sys.stdout.write(header(args.process, args.rescap, args.temp, args.vdd))


if __name__ == "__main__":
    main()
