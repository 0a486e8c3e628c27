"""Model bench: the real-number model against the transistors"""
import glob
import math
import os
import subprocess
import sys
import time

from clearhold import model_fit, spectrum
from clearhold.model_fit import FitError

ROOT = model_fit.ROOT
MODEL_DIR = os.path.join(ROOT, "model")
STEP = 0.5e-9            # the model bench's input and output update
LONG_POINTS = 1024
NOISE_SEED = 1
# At reltol 1e-4 the transistor record still carries a second harmonic that
# comes from the solver, above the circuit's own harmonics; at 1e-5 it is gone,
# at twice the run time.
TRANSISTOR_RELTOL = 1e-5


def long_bin(settings, points=LONG_POINTS):
    """The bin of the long record nearest the sfdr bench's tone, coprime with points."""
    target = settings["bin"] / settings["points"] * points
    candidates = [b for b in range(1, points // 2) if math.gcd(b, points) == 1]
    return min(candidates, key=lambda b: (abs(b - target), b))


def ron_spread(ron, amplitude):
    """Spread of the model's Ron over a side's excursion, -amplitude ... +amplitude."""
    x = [amplitude * (k / 50 - 1) for k in range(101)]
    values = [sum(c * v ** n for n, c in enumerate(ron)) for v in x]
    return max(values) - min(values)


def write_parameters(path, parameters, title):
    """The model's parameter file: one "name value" pair a line, SI units."""
    with open(path, "w") as f:
        f.write(f"# {title}\n")
        for name, value in parameters.items():
            if not math.isfinite(value):
                raise FitError(f"parameter {name} is not finite")
            f.write(f"{name} {value:.12g}\n")


def model_sources():
    """model/*.sv, the parameter package first."""
    sources = sorted(glob.glob(os.path.join(MODEL_DIR, "*.sv")))
    first = os.path.join(MODEL_DIR, "model_params.sv")
    if first not in sources:
        raise FitError(f"{first} is missing")
    return [first] + [s for s in sources if s != first]


def compile_model(run):
    """Compile the model and its bench with Icarus; return the vvp file."""
    out = os.path.join(run, "model.vvp")
    command = ["iverilog", "-g2012", "-s", "model_tb", "-o", out] + model_sources()
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(out):
        raise FitError("iverilog: " + (result.stderr or result.stdout).strip()[-2000:])
    return out


def run_vvp(run, name, args):
    """Run a compiled Icarus bench in the run folder; return what it printed.

    A non-zero exit, a $fatal, or any SDF error or warning (delays that were
    not annotated) stops the bench.
    """
    result = subprocess.run(["vvp", "-n", *args], capture_output=True, text=True, cwd=run)
    text = result.stdout + result.stderr
    with open(os.path.join(run, name + ".log"), "w") as f:
        f.write(text)
    if result.returncode != 0 or "FATAL" in text:
        raise FitError(f"vvp {name}: " + text.strip()[-2000:])
    if "SDF ERROR" in text or "SDF WARNING" in text:
        raise FitError(f"vvp {name}: delays not annotated: "
                       + "; ".join(l for l in text.splitlines() if l.startswith("SDF")))
    return text


def run_model(run, vvp, parameters, name, points, tone_bin, settings, step=STEP, extra=()):
    """One coherent record of the model; return its held samples."""
    read_steps = settings["read_s"] / step
    if abs(read_steps - round(read_steps)) > 1e-6:
        raise FitError(f"the read instant {settings['read_s']:.4g} s is not on the model's"
                       f" {step:.3g} s grid")
    record = os.path.join(run, name + ".txt")
    if os.path.exists(record):
        os.remove(record)
    run_vvp(run, name, [vvp, f"+model_params={parameters}", f"+record={record}",
                        f"+points={points}", f"+bin={tone_bin}", f"+warm={settings['warm']}",
                        f"+amplitude_v={settings['amplitude_v']}",
                        f"+period_s={settings['period_s']}",
                        f"+clock_rise_s={settings['clock_rise_s']}",
                        f"+clock_fall_s={settings['clock_fall_s']}",
                        f"+read_s={settings['read_s']}", f"+input_step_s={step}", *extra])
    try:
        held = spectrum.load(record)
    except (OSError, spectrum.RecordError) as err:
        raise FitError(f"vvp {name}: {err}")
    if len(held) != points:
        raise FitError(f"vvp {name}: {len(held)} samples written, {points} expected")
    return held


def start_transistor_record(run, header, netlist):
    """Start the sfdr bench's deck on signoff's netlists with reltol = TRANSISTOR_RELTOL."""
    text = model_fit.deck_text("benches/sfdr.sp", header, netlist)
    return model_fit.start_deck(run, "sfdr", model_fit.with_reltol(text, TRANSISTOR_RELTOL))


def transistor_record(run, started):
    """The held record of a started transistor run."""
    model_fit.finish_deck(started)
    try:
        return spectrum.load(os.path.join(run, "held.txt"))
    except (OSError, spectrum.RecordError) as err:
        raise FitError(f"sfdr: {err}")


def model_parameters(settings, vdd, clock, transfer, noise):
    """The model's parameters, named as model/*.sv reads them."""
    parameters = {"vin_cm_v": vdd / 2, "source_ohm": settings["source_ohm"],
                  "cs_f": transfer["cs_f"]}
    for k, c in enumerate(transfer["ron"]):
        parameters[f"ron_{k}"] = c
    parameters.update({
        "hold_offset_v": transfer["offset_v"],
        "hold_a1": transfer["a1"], "hold_a3": transfer["a3"], "hold_a5": transfer["a5"],
        "tau_s": transfer["tau_s"],
        "slew_v_per_s": transfer["slew_v_per_s"],
        "vcmo_v": transfer["vcmo_v"],
        "ktc_noise_v": noise["ktc_noise_v"],
        "ota_noise_v": noise["ota_noise_v"],
        "noise_seed": NOISE_SEED,
        "output_step_s": STEP,
    })
    parameters.update(clock)
    return parameters


def say(text):
    print(f"model: {text}", flush=True)


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


def main():
    try:
        given = model_fit.signoff_run()
    except FitError as err:
        print(f"model bench: {err}", file=sys.stderr)
        return 2
    header, netlist, run = given["header"], given["netlist"], given["run"]
    corner, vdd, temp = given["corner"], given["vdd"], given["temp"]
    title = f"clear-hold model parameters at {corner} ({vdd} V, {temp} C)"
    start = time.time()
    record = None
    try:
        settings = model_fit.bench_settings()

        # The transistor record, typical only, runs beside the fits: it is the
        # longest run of the bench.
        if corner == "tt":
            say(f"transistor record started: the sfdr deck with reltol {TRANSISTOR_RELTOL:g}")
            record = start_transistor_record(run, header, netlist)

        # block fits of the signal path
        say(f"clock generator at {corner}")
        clock = model_fit.clock_run(run, header, netlist)
        say("staircase of held levels, ramps and tone bursts (reltol 1e-4)")
        transfer = model_fit.transfer_run(run, header, netlist, vdd, settings, clock)
        for level, held, lag in transfer["levels"]:
            say(f"level {level:+.3f} V: settles to {held:+.7f} V, lag {lag * 1e12:+.3f} ps")
        say(f"fits took {time.time() - start:.0f} s")
        show({
            "slew_v_per_us": 1e-6 * transfer["slew_v_per_s"],
            "tau_ns": 1e9 * transfer["tau_s"],
            "ron_ohm": transfer["ron"][0],
            "ron_spread_ohm": ron_spread(transfer["ron"], settings["amplitude_v"]),
            "cs_pf": 1e12 * transfer["cs_f"],
            "offset_mv": 1e3 * transfer["offset_v"],
            "a1": transfer["a1"], "a3": transfer["a3"], "a5": transfer["a5"],
            "transfer_residual_uv": 1e6 * transfer["transfer_residual_v"],
            "settling_uv": 1e6 * transfer["settling_v"],
            "vcmo_v": transfer["vcmo_v"],
            "p1e_delay_ns": 1e9 * clock["clock_p1e_fall_s"],
            "p2_delay_ns": 1e9 * clock["clock_p2_rise_s"],
        })

        # model record of the sfdr bench, noise off as in the transistors
        quiet = model_parameters(settings, vdd, clock, transfer,
                                 {"ktc_noise_v": 0.0, "ota_noise_v": 0.0})
        write_parameters(os.path.join(run, "model_params_quiet.txt"), quiet,
                         title + ", noise off")
        vvp = compile_model(run)
        say(f"Icarus: {settings['points']}-point record, noise off")
        short = run_model(run, vvp, os.path.join(run, "model_params_quiet.txt"), "record",
                          settings["points"], settings["bin"], settings)
        model = spectrum.analyse(short, settings["points"], settings["bin"])
        show({"sfdr_dbc": model["sfdr_dbc"], "hd2_dbc": model["hd2_dbc"],
              "hd3_dbc": model["hd3_dbc"]})

        # noise estimate and the long record
        say("noise of the hold configuration (.noise)")
        noise = model_fit.noise_run(run, header, netlist, transfer["cs_f"], temp)
        show({"noise_uv": 1e6 * noise["noise_v"], "ota_noise_uv": 1e6 * noise["ota_noise_v"],
              "ktc_noise_uv": 1e6 * noise["ktc_noise_v"], "beta": noise["beta"]})
        parameters = model_parameters(settings, vdd, clock, transfer, noise)
        write_parameters(os.path.join(run, "model_params.txt"), parameters, title)
        tone_bin = long_bin(settings)
        say(f"Icarus: {LONG_POINTS}-point record at bin {tone_bin}, noise on (an estimate)")
        long = run_model(run, vvp, os.path.join(run, "model_params.txt"), "record_long",
                         LONG_POINTS, tone_bin, settings)
        show({"sndr_db": spectrum.analyse(long, LONG_POINTS, tone_bin)["sndr_db"]})
        say(f"model done in {time.time() - start:.0f} s")

        # transistor record, typical only
        if record:
            say("waiting for the transistor record")
            held = transistor_record(run, record)
            record = None
            transistor = spectrum.analyse(held, settings["points"], settings["bin"])
            show({"sfdr_transistor_dbc": transistor["sfdr_dbc"],
                  "hd2_transistor_dbc": transistor["hd2_dbc"],
                  "hd3_transistor_dbc": transistor["hd3_dbc"],
                  "sfdr_gap_db": abs(model["sfdr_dbc"] - transistor["sfdr_dbc"])})
    except (FitError, spectrum.RecordError, OSError) as err:
        print(f"model bench: error: {err}", file=sys.stderr)
        return 1
    finally:
        if record:
            record[2].kill()
            record[2].wait()
    say(f"done in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
