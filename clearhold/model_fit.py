"""Block fits of the real-number model"""
import math
import os
import re
import subprocess

import numpy as np
from scipy.optimize import brentq

from clearhold.kit import printed_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BOLTZMANN = 1.380649e-23

MACRO_INCLUDE = ".include benches/common/macro.spice"
STIMULUS_INCLUDE = ".include benches/common/stimulus.spice"
ABOVE_CELLS = ["top/wireloads.spice", "top/clear_hold.spice"]

# staircase
MAGNITUDES = 5           # differential levels 0 ... full scale, each of both signs
WARM_PERIODS = 8         # periods before the first reading
LEVEL_CHANGE = 193e-9    # into the period before a level, after its reading: the
                         # step couples through the open input switch into the output
# tone bursts early in track, ramps through the sampling edge
TONE_HZ = 100e6
TONE_V = 0.03            # a side, in antiphase
BURST_START = 20e-9      # into the period, at a zero crossing of the tone
BURST_CYCLES = 5
SETTLE_CYCLES = 1        # left out of the impedance window
RAMP_START = 80e-9
RAMP_STOP = 120e-9
# hold step: slew where the output crosses this band of the step, tau on the tail
SLEW_BAND = (0.25, 0.65)
TAIL = (0.005, 0.05)     # tau fitted where the error lies in this band of the step
KLU = True               # KLU as the staircase's solver


class FitError(RuntimeError):
    """A block run failed, or its result cannot be fitted."""


# ---- numeric fits ----

def transfer_fit(inputs, held, orders=(1, 3, 5)):
    """Held minus input as offset + sum a_n y^n over the odd orders, y = held."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(held, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError("transfer: inputs and held levels differ in shape")
    if len(y) < len(orders) + 2:
        raise FitError(f"transfer: {len(y)} levels cannot fit {len(orders) + 1} terms")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("transfer: a held level is not finite")
    if np.ptp(y) < 1e-3:
        raise FitError("transfer: the held levels do not span the input range")
    basis = np.column_stack([np.ones_like(y)] + [y ** n for n in orders])
    coef, *_ = np.linalg.lstsq(basis, y - x, rcond=None)
    residual = y - x - basis @ coef
    fit = {"offset": coef[0], "residual_v": float(np.sqrt(np.mean(residual ** 2)))}
    for n, c in zip(orders, coef[1:]):
        fit[f"a{n}"] = float(c)
    return fit


def polynomial_fit(x, y, degree):
    """Least-squares polynomial, coefficients lowest order first."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < degree + 2:
        raise FitError(f"polynomial: {len(x)} points cannot fit degree {degree}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("polynomial: a point is not finite")
    return np.polynomial.polynomial.polyfit(x, y, degree)


def fourier_coefficient(t, x, freq, start, stop):
    """Complex amplitude at freq of the piecewise-linear x(t) over [start, stop].

    The integral of each linear segment times exp(-j w t) is taken exactly, so
    a record with uneven time steps needs no resampling.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if not start < stop or start < t[0] or stop > t[-1]:
        raise FitError(f"fourier: window {start:.4g}..{stop:.4g} s is outside the record")
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    xw = np.interp(tw, t, x)
    keep = np.diff(tw) > 0
    t0, t1 = tw[:-1][keep], tw[1:][keep]
    x0, x1 = xw[:-1][keep], xw[1:][keep]
    w = 2 * math.pi * freq
    slope = (x1 - x0) / (t1 - t0)

    def primitive(tt, xx):
        return np.exp(-1j * w * tt) * (xx / (-1j * w) + slope / w ** 2)

    return 2 * np.sum(primitive(t1, x1) - primitive(t0, x0)) / (stop - start)


def step_figures(t, y, start, stop, final):
    """Slew and time constant of a step from start to stop settling to final.

    Slew is the largest |dy/dt| while the output crosses SLEW_BAND of the step,
    which leaves out the charge-sharing jump at the flip and the tail. The time
    constant is the slope of ln|final - y| where the error lies in the TAIL band
    of the step: below it, a full-scale step at low supply settles on a slower
    common-mode recovery, which the held level read at its instant carries.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 20:
        raise FitError("step: fewer than 20 points in the hold window")
    tw, yw = t[inside], y[inside]
    size = final - yw[0]
    if abs(size) < 1e-3:
        raise FitError(f"step: a step of {abs(size) * 1e3:.3g} mV has no slew or tail to fit")

    # slew inside the band
    share = (yw - yw[0]) / size
    keep = np.diff(tw) > 0
    rate = np.abs(np.diff(yw)[keep] / np.diff(tw)[keep])
    middle = (share[:-1][keep] >= SLEW_BAND[0]) & (share[1:][keep] <= SLEW_BAND[1])
    if middle.sum() < 3:
        raise FitError("step: fewer than 3 points in the slewing band")
    slew = float(np.max(rate[middle]))

    # time constant of the tail, after the last time the error leaves the band
    error = np.abs(final - yw)
    above = np.flatnonzero(error > TAIL[1] * abs(size))
    tail = np.arange(above[-1] + 1 if len(above) else 0, len(tw))
    tail = tail[error[tail] > TAIL[0] * abs(size)]
    if len(tail) < 5:
        raise FitError("step: fewer than 5 points in the settling tail")
    slope, _ = np.polyfit(tw[tail], np.log(error[tail]), 1)
    if not slope < 0:
        raise FitError("step: the tail does not settle")
    return slew, -1.0 / slope


def hold_level(final, elapsed, slew, tau):
    """The model's hold from 0: dy/dt = clamp((final - y)/tau, -slew, slew), at elapsed."""
    linear = slew * tau
    if abs(final) <= linear:
        return final * (1 - math.exp(-elapsed / tau))
    direction = math.copysign(1.0, final)
    t_slew = (abs(final) - linear) / slew
    if elapsed < t_slew:
        return direction * slew * elapsed
    return final - direction * linear * math.exp(-(elapsed - t_slew) / tau)


def settled_level(held, elapsed, slew, tau):
    """The final level from which the model's hold reaches held at elapsed."""
    if abs(held) >= slew * elapsed:
        raise FitError(f"the hold cannot reach {held:+.4f} V in {elapsed * 1e9:.1f} ns"
                       f" at {slew * 1e-6:.3g} V/us")
    if held == 0:
        return 0.0
    low, high = held, 2 * held
    for _ in range(60):
        if abs(hold_level(high, elapsed, slew, tau)) >= abs(held):
            break
        high *= 2
    else:
        raise FitError(f"no final level reaches {held:+.4f} V")
    return brentq(lambda f: hold_level(f, elapsed, slew, tau) - held, low, high,
                  xtol=1e-15, rtol=1e-14)


def ktc_noise(temp_c, cs, beta):
    """rms of the sampled kT/C of one side, referred to the held output: kT/(beta Cs)."""
    if not (cs > 0 and 0 < beta <= 1):
        raise FitError(f"noise: Cs {cs:.3g} F and beta {beta:.3g} cannot give kT/C")
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / (beta * cs))


# ---- ngspice ----

def deck_text(template, header, netlist, above=ABOVE_CELLS):
    """A deck of benches/ on signoff's header and netlist, with the files above them."""
    text = open(os.path.join(ROOT, template)).read()
    includes = [f".include {header}", f".include {netlist}"]
    if MACRO_INCLUDE in text:
        includes += [f".include {os.path.join(ROOT, path)}" for path in above]
        text = text.replace(MACRO_INCLUDE, "\n".join(includes))
    else:
        title, body = text.split("\n", 1)
        text = title + "\n" + "\n".join(includes) + "\n" + body
    return text.replace(STIMULUS_INCLUDE,
                        f".include {os.path.join(ROOT, 'benches/common/stimulus.spice')}")


RELTOL_LINE = re.compile(r"^\.options?\s+reltol\s*=\s*\S+\s*$", re.I | re.M)


def with_reltol(text, reltol):
    """A deck's text with its reltol line set to reltol, or one added after the title."""
    line = f".options reltol={reltol:g}"
    found = RELTOL_LINE.findall(text)
    if len(found) > 1:
        raise FitError(f"the deck sets reltol {len(found)} times")
    if found:
        return RELTOL_LINE.sub(line, text)
    title, body = text.split("\n", 1)
    return f"{title}\n{line}\n{body}"


KLU_LINE = re.compile(r"^\.options?\s+klu\s*$", re.I | re.M)


def with_klu(text):
    """A deck's text with KLU as its solver."""
    if KLU_LINE.search(text):
        return text
    title, body = text.split("\n", 1)
    return f"{title}\n.options klu\n{body}"


def start_deck(run, name, text):
    """Start a deck in the run folder; finish_deck waits for it."""
    deck = os.path.join(run, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    log = os.path.join(run, name + ".log")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", os.path.basename(deck)], cwd=run,
                                   stdout=out, stderr=subprocess.STDOUT)
    return name, log, process


def finish_deck(started):
    """Wait for a started deck; return what it printed."""
    name, log, process = started
    rc = process.wait()
    lines = open(log).read().splitlines()
    fatal = [l for l in lines if re.search(r"\berror\b|Timestep too small|aborted|redefinition of \.subckt", l, re.I)]
    if rc != 0 or fatal:
        raise FitError(f"ngspice {name}.sp exited {rc}: {(fatal or ['see ' + log])[0].strip()}")
    return lines


def run_deck(run, name, text):
    """Run a deck in the run folder; return what it printed."""
    return finish_deck(start_deck(run, name, text))


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise FitError(f"{path} was not written")
    with open(path) as f:
        head = f.readline().split()
        data = np.loadtxt(f, ndmin=2)
    for name in names:
        if name not in head:
            raise FitError(f"{path}: no column {name}")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    return {name: data[:, head.index(name)] for name in ["time"] + list(names)}


# ---- bench settings the model shares with the transistor benches ----

def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip(), re.I)
    if not m:
        raise FitError(f"cannot read the number {text!r}")
    return float(m.group(1)) * scale.get((m.group(2) or "").lower(), 1.0)


RUN_ENVIRONMENT = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                   "SIGNOFF_VDD", "SIGNOFF_TEMP")


def signoff_run(environment=None):
    """The run that signoff gives a command bench: header, netlist, folder, corner, vdd, temp."""
    environment = os.environ if environment is None else environment
    missing = [name for name in RUN_ENVIRONMENT if not environment.get(name)]
    if missing:
        raise FitError("missing environment " + " ".join(missing))
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise FitError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers")
    return {"header": environment["SIGNOFF_HEADER"], "netlist": environment["SIGNOFF_NETLIST"],
            "run": environment["SIGNOFF_DIR"], "corner": environment["SIGNOFF_CORNER"],
            "vdd": vdd, "temp": temp}


def bench_settings():
    """The sfdr bench's record and the stimulus's clock and source, read from the decks."""
    stimulus = open(os.path.join(ROOT, "benches/common/stimulus.spice")).read()
    sfdr = open(os.path.join(ROOT, "benches/sfdr.sp")).read()
    clock = re.search(r"^Vclkp\s+\S+\s+0\s+pulse\(\s*0\s+\{vdd\}\s+(\S+)\s+(\S+)\s+(\S+)"
                      r"\s+(\S+)\s+(\S+)\s*\)", stimulus, re.M | re.I)
    source = re.search(r"^Rsp\s+sp\s+vinp\s+(\S+)", stimulus, re.M | re.I)
    params = re.search(r"^\.param\s+fs=(\S+)\s+fin=\{(\d+)/(\d+)\*fs\}\s+ampl=(\S+)", sfdr,
                       re.M | re.I)
    warm = re.search(r"^let nwarm = (\d+)", sfdr, re.M)
    read = re.search(r"^\s*let tk = \(nwarm \+ k\) \* (\S+) \+ (\S+)", sfdr, re.M)
    if not (clock and source and params and warm and read):
        raise FitError("the clock, source or record of benches/sfdr.sp and "
                       "benches/common/stimulus.spice cannot be read")
    delay, rise, fall, width, period = (_number(g) for g in clock.groups())
    if abs(period - 1 / _number(params.group(1))) > 1e-12 or \
            abs(period - _number(read.group(1))) > 1e-12:
        raise FitError("the stimulus clock and the sfdr record have different periods")
    return {
        "period_s": period,
        "clock_rise_s": delay + rise / 2,
        "clock_fall_s": delay + rise + width + fall / 2,
        "source_ohm": _number(source.group(1)),
        "bin": int(params.group(2)),
        "points": int(params.group(3)),
        "amplitude_v": _number(params.group(4)),
        "warm": int(warm.group(1)),
        "read_s": _number(read.group(2)),
    }


# ---- block runs ----

def slope_of(settings):
    """The sfdr bench's largest input slope, a side (V/s)."""
    frequency = settings["bin"] / settings["points"] / settings["period_s"]
    return 2 * math.pi * frequency * settings["amplitude_v"]


def staircase(vdd, settings):
    """levels.spice and the reading plan: (period, level, slope sign) a reading.

    Each level is sampled on a ramp of the sfdr bench's largest slope that
    passes through the level at the clock's hold edge, once rising and once
    falling. As in the sfdr record, whose tone sits near half the sample rate,
    the period before each reading sits at the opposite level with the
    opposite slope: for each magnitude M the periods run (-M, fall), (M, rise),
    (-M, fall), then (-M, rise), (M, fall), (-M, rise), and the first of each
    three only sets up the one after it.
    """
    period = settings["period_s"]
    edge = settings["clock_fall_s"]
    if not settings["read_s"] < LEVEL_CHANGE < period:
        raise FitError("the staircase would change its level before the reading")
    slope = slope_of(settings)
    fullscale = 2 * settings["amplitude_v"]
    magnitudes = [fullscale * k / (MAGNITUDES - 1) for k in range(MAGNITUDES)]
    plan = [(-magnitudes[0], 0, False)] * WARM_PERIODS
    for m in magnitudes:
        plan += [(-m, -1, False), (m, 1, True), (-m, -1, True)]
        if m > 0:
            plan += [(-m, 1, False), (m, -1, True), (-m, 1, True)]
    reads = [(i, level, sign) for i, (level, sign, read) in enumerate(plan) if read]
    plan = [(level, sign) for level, sign, _ in plan]

    def side(level, sign, t, polarity):
        return vdd / 2 + polarity * (level / 2 + sign * slope * (t - edge))

    def pwl(polarity):
        points = [(0.0, side(*plan[0], RAMP_START, polarity))]
        for i, (level, sign) in enumerate(plan):
            if i > 0:
                before = (i - 1) * period + LEVEL_CHANGE
                points += [(before, side(*plan[i - 1], RAMP_STOP, polarity)),
                           (before + 1e-9, side(level, sign, RAMP_START, polarity))]
            points += [(i * period + RAMP_START, side(level, sign, RAMP_START, polarity)),
                       (i * period + RAMP_STOP, side(level, sign, RAMP_STOP, polarity))]
        return " ".join(f"{t:.7e} {v:.8f}" for t, v in points)

    text = ["* levels: written by clearhold.model_fit",
            f".param tburst={BURST_START:.6e} nburst={BURST_CYCLES} ftone={TONE_HZ:.6e}"
            f" atone={TONE_V}",
            f"Vdcp dcp 0 pwl({pwl(1)})",
            f"Vdcn dcn 0 pwl({pwl(-1)})",
            f".tran 0.05n {len(plan) * period:.6e} 0 0.2n"]
    return "\n".join(text) + "\n", reads


def transfer_run(run, header, netlist, vdd, settings, clock=None):
    """Ron(vin), Cs, the static transfer, offset, slew and tau from one macro run.

    clock holds the phase delays of clock_run; without it, clock_run is run here.
    """
    if clock is None:
        clock = clock_run(run, header, netlist)
    levels_text, reads = staircase(vdd, settings)
    with open(os.path.join(run, "levels.spice"), "w") as f:
        f.write(levels_text)
    text = deck_text("benches/model/transfer.sp", header, netlist)
    run_deck(run, "transfer", with_klu(text) if KLU else text)
    names = ["v(outp)", "v(outn)", "v(vinp)", "v(vinn)", "i(vmp)", "i(vmn)"]
    data = read_columns(os.path.join(run, "transfer.txt"), names)
    return transfer_figures(data, reads, settings, clock["clock_p2_rise_s"])


def transfer_figures(data, reads, settings, p2_delay):
    """Reduce the staircase run to the model's parameters.

    The held levels are read where the sfdr bench reads them. Each is taken
    back, through the model's own hold with the fitted slew and tau, to the
    final level that the model must settle to, so that a slow hold is not
    counted twice.
    """
    t = data["time"]
    vod = data["v(outp)"] - data["v(outn)"]
    vcm = (data["v(outp)"] + data["v(outn)"]) / 2
    period = settings["period_s"]
    edge = settings["clock_fall_s"]

    # input impedance in each burst: R and C at mid-scale
    w = 2 * math.pi * TONE_HZ
    start = BURST_START + SETTLE_CYCLES / TONE_HZ
    stop = BURST_START + BURST_CYCLES / TONE_HZ
    slope = slope_of(settings)
    sides, resistance, capacitance = [], [], []
    for index, level, sign in reads:
        t0, t1 = index * period + start, index * period + stop
        for polarity, pin, meter in ((1, "v(vinp)", "i(vmp)"), (-1, "v(vinn)", "i(vmn)")):
            z = (fourier_coefficient(t, data[pin], TONE_HZ, t0, t1) /
                 fourier_coefficient(t, data[meter], TONE_HZ, t0, t1))
            if not (z.real > 0 and z.imag < 0):
                raise FitError(f"transfer: input impedance {z:.4g} ohm at level"
                               f" {level:+.3f} V is not a resistor and a capacitor")
            sides.append(polarity * (level / 2 + sign * slope * (RAMP_START - edge)))
            resistance.append(z.real)
            capacitance.append(-1 / (w * z.imag))
    cs = float(np.mean(capacitance))
    ron_mid = float(polynomial_fit(sides, resistance, 2)[0])

    # held levels where the sfdr bench reads them
    held = {}
    cm = []
    for index, level, sign in reads:
        when = index * period + settings["read_s"]
        held[level, sign] = float(np.interp(when, t, vod))
        cm.append(float(np.interp(when, t, vcm)))
    levels = sorted({level for _, level, _ in reads})

    # hold steps at the two ends of the range
    slews, taus = [], []
    for index, level, sign in reads:
        if abs(level) == max(abs(l) for l in levels):
            when = index * period + settings["read_s"]
            slew, tau = step_figures(t, vod, index * period + edge, when, held[level, sign])
            slews.append(slew)
            taus.append(tau)
    slew, tau = max(slews), float(np.mean(taus))

    # final levels: the mean of each pair is static, the difference is the lag
    elapsed = settings["read_s"] - edge - p2_delay
    final = {key: settled_level(value, elapsed, slew, tau) for key, value in held.items()}
    static = [(final[l, 1] + final[l, -1]) / 2 for l in levels]
    lag = [(final[l, 1] - final[l, -1]) / (4 * slope) for l in levels]
    fit = transfer_fit(levels, static)
    tau_track = track_fit(levels, lag, (settings["source_ohm"] + ron_mid) * cs)
    ron = [c / cs for c in tau_track]
    ron[0] -= settings["source_ohm"]
    return {
        "levels": list(zip(levels, static, lag)),
        "ron": ron,
        "ron_points": list(zip(sides, resistance)),
        "ron_mid_ohm": ron_mid,
        "cs_f": cs,
        "cs_spread_f": float(np.ptp(capacitance)),
        "offset_v": fit["offset"],
        "a1": fit["a1"], "a3": fit["a3"], "a5": fit["a5"],
        "transfer_residual_v": fit["residual_v"],
        "vcmo_v": float(np.mean(cm)),
        "slew_v_per_s": slew,
        "tau_s": tau,
        "settling_v": max(abs(final[k] - held[k]) for k in held),
    }


def track_fit(levels, lag, tau_mid, degree=3):
    """The tracking time constant of a side against its own excursion x.

    lag(L) is the delay of the held differential level behind the input at
    differential level L, up to a constant; the two sides sit at +L/2 and
    -L/2, so a side at excursion x (its polarity applied) is given
    tau(x) = tau_mid + lag(0) - lag(2x). The constant is the one of the input
    impedance at mid-scale. Returns the polynomial of tau(x), lowest order first.
    """
    coef = polynomial_fit(levels, lag, degree)
    tau = -coef * 2.0 ** np.arange(degree + 1)
    tau[0] = tau_mid
    return list(tau)


def clock_run(run, header, netlist):
    """Phase delays from the clk pin, from the clock generator's own bench."""
    text = deck_text("benches/clkgen.sp", header, netlist)
    # signoff's netlist carries the listed clock generator
    text = text.replace(".include blocks/clkgen.spice\n", "")
    # the track edge is not among the bench's figures: measure clk rising to p2 falling
    extra = ("meas tran tclkr when v(clk)=$&h rise=3\n"
             "let track_delay_ns = (tp2f - tclkr)*1e9\n"
             "echo \"track_delay_ns = $&track_delay_ns\"\n")
    if "\n.endc" not in text:
        raise FitError("benches/clkgen.sp has no .endc")
    text = text.replace("\n.endc", "\n" + extra + ".endc", 1)
    figures = printed_figures(run_deck(run, "clock", text))
    need = ("delay_ns", "gap_ns", "lead_ns", "gap2_ns", "gap2p1_ns", "track_delay_ns")
    missing = [n for n in need if n not in figures]
    if missing:
        raise FitError("clock: no figure " + ", ".join(missing))
    f = {n: figures[n] * 1e-9 for n in need}
    delays = {
        "clock_p1e_fall_s": f["delay_ns"] - f["gap_ns"] - f["lead_ns"],
        "clock_p1_fall_s": f["delay_ns"] - f["gap_ns"],
        "clock_p2_rise_s": f["delay_ns"],
        "clock_p2_fall_s": f["track_delay_ns"],
        "clock_p1e_rise_s": f["track_delay_ns"] + f["gap2_ns"],
        "clock_p1_rise_s": f["track_delay_ns"] + f["gap2p1_ns"],
    }
    if not all(v > 0 for v in delays.values()):
        raise FitError(f"clock: a phase delay is not positive: {delays}")
    return delays


def x_wiring(netlist, side="p"):
    """Extracted wiring capacitance on x and the OTA input of one side, other
    than to its own bottom plate (0 for a schematic)."""
    nets = {f"x{side}", f"xo{side}"}
    plate = f"a{side}"
    total = 0.0
    inside = False
    for line in open(netlist):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == "th_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "cC" and len(words) >= 4:
            a, b = words[1], words[2]
            if (a in nets) != (b in nets) and plate not in (a, b):
                total += _number(words[3])
    return total


def noise_run(run, header, netlist, cs, temp_c):
    """Noise of a held sample: the OTA's through the hold loop, and kT/C; an estimate."""
    with open(os.path.join(run, "fitted.spice"), "w") as f:
        f.write(f"* fitted: written by clearhold.model_fit\n.param cs={cs:.6e}\n")
    figures = printed_figures(run_deck(run, "noise", deck_text("benches/model/noise.sp",
                                                               header, netlist)))
    missing = [n for n in ("vod_op_mv", "x_error_mv", "vcm_error_mv", "ota_cin_f",
                           "ota_noise_v") if n not in figures]
    if missing:
        raise FitError("noise: no figure " + ", ".join(missing))
    for name, limit in (("vod_op_mv", 1.0), ("x_error_mv", 1.0), ("vcm_error_mv", 10.0)):
        if abs(figures[name]) > limit:
            raise FitError(f"noise: the operating point is off ({name} = {figures[name]:.4g})")
    wiring = x_wiring(netlist)
    beta = cs / (cs + figures["ota_cin_f"] + wiring)
    ktc = ktc_noise(temp_c, cs, beta)
    ota = figures["ota_noise_v"]
    if not ota > 0:
        raise FitError(f"noise: the OTA's output noise reads {ota:.4g} V")
    return {"beta": beta, "x_wiring_f": wiring, "ota_cin_f": figures["ota_cin_f"],
            "ota_noise_v": ota, "ktc_noise_v": ktc,
            "noise_v": math.sqrt(ota ** 2 + 2 * ktc ** 2)}
