"""Clock generator logic bench"""
import os
import subprocess
import sys
import time

from clearhold import model_bench, model_fit, spectrum
from clearhold.kit import printed_figures
from clearhold.model_fit import FitError

ROOT = model_fit.ROOT
SDF = os.path.join(ROOT, "build", "flow", "clkgen_tt.sdf")
RTL = os.path.join(ROOT, "rtl", "clkgen.sv")
BENCHES = {"clkgen_tb": "failures", "clkgen_reset_tb": "unknown_outputs"}
MODEL_ONLY = ("model_tb.sv", "clock_standin.sv")
CLOCK_RTL = os.path.join(ROOT, "benches", "logic", "clock_rtl.sv")


def cell_models():
    """The kit's timing Verilog of the sky130_fd_sc_hd cells."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FitError("PDK_ROOT is not set")
    folder = os.path.join(root, os.environ.get("PDK", "sky130A"), "libs.ref",
                          "sky130_fd_sc_hd", "verilog")
    files = [os.path.join(folder, name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    for path in files:
        if not os.path.exists(path):
            raise FitError(f"{path} is missing")
    return folder, files


def compile_bench(run, top, benches):
    """Icarus: the kit's cells with their specify paths, the RTL, the model and the testbench files."""
    folder, cells = cell_models()
    model = [path for path in model_bench.model_sources()
             if os.path.basename(path) not in MODEL_ONLY]
    out = os.path.join(run, top + ".vvp")
    # The kit's bleeder cell names a supply that its module lacks, and
    # Icarus stops on it: the define leaves that cell out.
    args = ["iverilog", "-g2012", "-gspecify", "-ginterconnect",
            "-DSKY130_FD_SC_HD__LPFLOW_BLEEDER_1_V", "-s", top, "-o", out, "-I", folder,
            *cells, RTL, *model, *benches]
    result = subprocess.run(args, capture_output=True, text=True)
    with open(os.path.join(run, top + ".compile.log"), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.exists(out):
        raise FitError(f"iverilog {top}: " + (result.stderr or result.stdout).strip()[-2000:])
    return out


def run_bench(run, vvp, top, parameters, sdf, figure):
    """Run one testbench with the routed block's delays; return its figures."""
    text = model_bench.run_vvp(run, top, [vvp, f"+model_params={parameters}", f"+sdf={sdf}"])
    for line in text.splitlines():
        if line.startswith("logic bench: FAIL") or line.startswith("reset test:"):
            print(line, flush=True)
    figures = printed_figures(text.splitlines())
    if figure not in figures:
        raise FitError(f"vvp {top}: no '{figure} = N' line")
    return figures


def say(text):
    print(f"logic: {text}", flush=True)


def main():
    try:
        given = model_fit.signoff_run()
    except FitError as err:
        print(f"logic bench: {err}", file=sys.stderr)
        return 2
    header, netlist, run = given["header"], given["netlist"], given["run"]
    corner, vdd, temp = given["corner"], given["vdd"], given["temp"]
    start = time.time()
    figures = {}
    try:
        if not os.path.exists(SDF):
            raise FitError(f"{SDF} is missing: make flow writes it")
        settings = model_fit.bench_settings()

        # block fits at this corner
        say(f"staircase of held levels at {corner}")
        transfer = model_fit.transfer_run(run, header, netlist, vdd, settings)
        say(f"fits took {time.time() - start:.0f} s")

        # model parameters, noise off
        quiet = {"ktc_noise_v": 0.0, "ota_noise_v": 0.0}
        parameters = model_bench.model_parameters(settings, vdd, {}, transfer, quiet)
        path = os.path.join(run, "model_params.txt")
        model_bench.write_parameters(path, parameters,
                                     f"clear-hold model parameters at {corner} ({vdd} V, {temp} C), noise off")

        # testbenches around the routed clock generator
        for top, figure in BENCHES.items():
            say(f"Icarus: {top}")
            vvp = compile_bench(run, top, [os.path.join(ROOT, "benches", "logic", top + ".sv")])
            figures.update(run_bench(run, vvp, top, path, SDF, figure))

        # the model's record, clocked by the RTL
        say(f"Icarus: the model's {settings['points']}-point record clocked by the RTL")
        vvp = compile_bench(run, "model_tb", [os.path.join(ROOT, "model", "model_tb.sv"), CLOCK_RTL])
        held = model_bench.run_model(run, vvp, path, "record", settings["points"],
                                     settings["bin"], settings, extra=[f"+sdf={SDF}"])
        model = spectrum.analyse(held, settings["points"], settings["bin"])
        figures.update({"sfdr_dbc": model["sfdr_dbc"], "hd2_dbc": model["hd2_dbc"],
                        "hd3_dbc": model["hd3_dbc"]})
        figures.update({
            "slew_v_per_us": 1e-6 * transfer["slew_v_per_s"],
            "tau_ns": 1e9 * transfer["tau_s"],
            "ron_ohm": transfer["ron"][0],
            "offset_mv": 1e3 * transfer["offset_v"],
        })
    except (FitError, spectrum.RecordError, OSError) as err:
        print(f"logic bench: error: {err}", file=sys.stderr)
        return 1
    say(f"done in {time.time() - start:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
