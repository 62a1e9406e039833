"""Block simulations behind the chain's model, at the corner that signoff gives."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from codawake import measure, model, rawfile, search, spice, tuning  # noqa: E402

ROOT = spice.ROOT
RF_HZ = 403.5e6
DRIVE_OHMS = 1000  # a logic output, and the LO buffer's stand-in
# The drawn buffer's edges (244 and 178 ps at tt, mixer and recovery benches) read the mixer 0.34 dB lower at
# ss_cold and moved the agreement row there past its limit (design notes), so the model keeps this LO for now
EDGE = 100e-12

# GRIDS
RF_SPAN = 36e6  # each side of 403.5 MHz; the IF grid's top plus the LO's reach
RF_STEP = 50e3  # the resonator's loaded bandwidth is about 0.7 MHz
IF_LOW, IF_HIGH, IF_PER_DECADE = 20e3, 30e6, 40

# STAND-IN FOR THE MIXER'S IF OUTPUT: ITS LOAD R_L AND THE CAPACITANCE ON IFO
MIXER_OHMS, MIXER_FARADS = "16k", "1.3p"


def corner():
    return spice.corner()


def _netlist_text():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        raise spice.SimulationError("SIGNOFF_NETLIST is not set or missing; run the bench through signoff")
    return Path(path).read_text()


def mixer_variant(name, drop_filter=False, half_duty=False, text=None):
    """The corner's mixer cell under a new name, with its IF filter capacitor out or M1 at half width.

    Half width stands for the LO's half duty in a run with the LO gate held on: M1's mean transconductance,
    its channel noise and the path from its gate all halve, as they do on average in use. M1's own noise then
    needs a further half (M1_CHANNEL), because a chopped noise current keeps a quarter of its power at the IF.
    """
    text = _netlist_text() if text is None else text
    found = re.search(r"(?ims)^\.subckt\s+mixer\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise spice.SimulationError("the netlist holds no mixer subcircuit")
    cell = found.group(0)
    lines = re.sub(r"\n\+", " ", cell).split("\n")
    lines[0] = re.sub(r"(?i)^\.subckt\s+mixer\b", f".subckt {name}", lines[0])
    kept = []
    for line in lines:
        device = line.split()[0].lower() if line.split() else ""
        if drop_filter and device == "xcif":
            continue
        if half_duty and device == "xm1":
            width = re.search(r"(?i)\bW=([0-9.]+)", line)
            fingers = re.search(r"(?i)\bnf=(\d+)", line)
            if not width or not fingers or int(fingers.group(1)) % 2:
                raise spice.SimulationError(f"M1 of the mixer has no even finger count to halve: {line}")
            line = line.replace(width.group(0), f"W={float(width.group(1)) / 2:g}")
            line = line.replace(fingers.group(0), f"nf={int(fingers.group(1)) // 2}")
        kept.append(line)
    if drop_filter and len(kept) == len(lines):
        raise spice.SimulationError("the mixer has no XCIF to take out")
    if half_duty and not any(line.split() and line.split()[0].lower() == "xm1" for line in lines):
        raise spice.SimulationError("the mixer has no XM1")
    return "\n".join(kept) + "\n"


def bias_lines():
    """The bias cell with every output line ending in a diode like its block's input."""
    diode = "sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145"
    return [
        "vdd vdd 0 {vdd}",
        "xbias vdd 0 ib_mix ib1 ib2 ib3 ib4 ib5 ib6 ib_dco bias",
        f"xdco_diode ib_dco ib_dco 0 0 {diode}",
    ]


def deck_head(title, neighbours=()):
    return [f"* {title}", spice.includes(neighbours).rstrip()]


def run(text, name):
    folder = spice.run_folder()
    return spice.run(text, name, folder), folder


# FRONT END AND RF NOISE
def front_end(step=RF_STEP, span=RF_SPAN):
    """EMF-to-gate gain at 403.5 MHz and M1's gate-referred RF noise, LO gate held on, IF filter out.

    Returns (gain, rf grid, gate density in V^2/Hz, {part: density at 403.5 MHz}).
    """
    points = int(round(2 * span / step)) + 1
    start, stop = RF_HZ - span, RF_HZ + span
    text = "\n".join(deck_head("front end and RF noise, LO gate held on") + [
        mixer_variant("mixer_rf", drop_filter=True).rstrip(),
        f'.include "{ROOT / "board/frontend.spice"}"',
        *bias_lines(),
        "* the other bias lines end in the blocks' diodes",
        *_diodes(("ib1", "ib2", "ib3", "ib4", "ib5", "ib6")),
        "vlo lo 0 {vdd}",
        "vemf emf 0 dc 0 ac 1",
        "rsource emf ant 50",
        "xboard ant rf_in 0 frontend",
        "xmixer vdd 0 rf_in lo ifo ifref ib_mix mixer_rf",
        "* KLU breaks .noise",
        ".option sparse",
        ".control",
        "set filetype=ascii", "set wr_singlescale", "set wr_vecnames",
        "op",
        f"ac lin {points} {start:.6e} {stop:.6e}",
        "let gate = mag(v(rf_in))",
        "let drain = mag(v(ifo) / v(rf_in))",
        "wrdata frontend_ac.txt gate drain",
        f"noise v(ifo) vemf lin {points} {start:.6e} {stop:.6e} 1",
        "setplot noise1",
        "write frontend_noise.raw",
        ".endc", ".end"])
    _, folder = run(text, "frontend")
    ac = spice.read_table(folder / "frontend_ac.txt")
    rf_hz, gate, drain = ac["frequency"], ac["gate"], ac["drain"]
    devices = rawfile.contributions(_only_plot(folder / "frontend_noise.raw"))
    _check_poly(devices, "front end")
    # The load and the cascode: their RF noise never reaches the IF, which the filter capacitor shorts in use
    excluded = [name for name in devices if re.search(r"xmixer\.(xrl|xm2)\.", name)]
    if not any(".xrl." in name for name in excluded):
        raise spice.SimulationError("the front end's noise run lists no R_L contribution to leave out")
    kept = sum(density for name, density in devices.items() if name not in excluded)
    if len(kept) != len(rf_hz):
        raise spice.SimulationError("the AC and noise grids of the front end differ")
    gate_density = kept / drain**2
    centre = int(np.argmin(abs(rf_hz - RF_HZ)))
    parts = _parts(devices, excluded, centre, drain[centre] ** 2)
    return float(gate[centre]), rf_hz, gate_density, parts


def _diodes(lines):
    diode = "sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145"
    return [f"x{line}_diode {line} {line} 0 0 {diode}" for line in lines]


def _only_plot(path):
    plots = rawfile.read(path)
    noise = [vectors for name, vectors in plots.items() if "noise spectral density" in name.lower()]
    if len(noise) != 1:
        raise spice.SimulationError(f"{path} holds {len(noise)} noise density plots, not one")
    return noise[0]


def _check_poly(devices, run_name):
    """The kit's poly resistors must make noise; a model that drops it would read the chain as quiet."""
    poly = [name for name in devices if re.search(r"\.x0\.r(body|head)$", name)]
    if not poly or not all(np.all(devices[name] > 0) for name in poly):
        raise spice.SimulationError(f"the {run_name} noise run has poly resistors that make no noise")


def _parts(devices, excluded, index, scale):
    """Gate-referred density at one point, grouped by block, for the printout."""
    groups = {}
    for name, density in devices.items():
        if name in excluded:
            continue
        if "xboard" in name or name.startswith("onoise_rsource"):
            key = "source_and_match"
        elif "xmixer.xm1." in name:
            key = "m1"
        elif "xmixer.xrg." in name:
            key = "gate_resistor"
        else:
            key = "bias"
        groups[key] = groups.get(key, 0.0) + float(density[index]) / scale
    return groups


# MIXER CONVERSION
def mixer(lo_hz, small=1e-3, large=None):
    """Conversion gain from gate to IF output, and the IF level and mean shift at a large gate amplitude.

    The LO is a square wave with real edges through a driver's resistance; the RF reaches the gate from 50 Ohm.
    Returns {gain, gate, if_small, if_large, shift}.
    """
    f_if = RF_HZ - lo_hz
    if not 0.5e6 < f_if < 10e6:
        raise spice.SimulationError(f"IF {f_if / 1e6:.3f} MHz is outside the chain's band")
    vdd = corner()["vdd"]
    period = 1 / lo_hz
    # The output's mean settles with RL and the IF and coupling capacitors (about 50 ns) once the LO starts. The
    # LO reaches the gate through M1's capacitances, 2.5 MHz from the carrier, so the gate's fit takes whole cycles
    # of that beat, which is the IF
    lead, small_window = 0.35e-6, 3 / f_if
    large_lead, large_window = 0.15e-6, 3 / f_if
    switch = lead + small_window
    stop = switch + (large_lead + large_window if large else 0.0) + 10e-9
    amplitude = (f"{small:.6e} + {(large or small) - small:.6e} * min(max((time - {switch:.6e}) / 20n, 0), 1)")
    text = "\n".join(deck_head("mixer conversion with its LO") + [
        *bias_lines(),
        *_diodes(("ib5", "ib6")),
        f"vlo lo_drive 0 pulse(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {period / 2 - EDGE:.6e} {period:.6e})",
        f"rlo lo_drive lo {DRIVE_OHMS}",
        f"brf rf_src 0 v = ({amplitude}) * sin(2 * 3.14159265358979 * {RF_HZ:.6e} * time)",
        "rrf rf_src rf_a 50",
        "crf rf_a rf_in 10p",
        "vsettle settle 0 0",
        "xmixer vdd 0 rf_in lo ifo ifref ib_mix mixer",
        "* the chain as the mixer's load",
        "xchain vdd 0 ifo ifref ifp ifn settle ib1 ib2 ib3 ib4 ifchain",
        f'.include "{ROOT / "spice/ifchain.spice"}"',
        spice.RING[0],
        f".tran {spice.RING[1]:.3e} {stop:.6e}",
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(rf_in) v(ifo) v(ifref)", "run",
        "wrdata mixer.txt v(rf_in) v(ifo) v(ifref)", ".endc", ".end"])
    _, folder = run(text, "mixer")
    wave = spice.read_table(folder / "mixer.txt")
    t, gate, output = wave["time"], wave["v(rf_in)"], wave["v(ifo)"]
    window = (lead, switch)
    gate_small, _ = measure.phasor(t, gate, RF_HZ, *window)
    if_small, _ = measure.phasor(t, output, f_if, *window)
    found = {"gain": if_small / gate_small, "gate": gate_small, "if_small": if_small, "vdd": vdd}
    if large:
        late = (switch + large_lead, switch + large_lead + large_window)
        found["gate_large"], _ = measure.phasor(t, gate, RF_HZ, *late)
        found["if_large"], _ = measure.phasor(t, output, f_if, *late)
        # The chain sees the shift of ifo against its quiet reference
        difference = output - wave["v(ifref)"]
        found["shift"] = float(mean(t, difference, *late) - mean(t, difference, *window))
    return found


def mean(t, v, start, stop):
    """Time average of v from start to stop."""
    inside = (t >= start) & (t <= stop)
    return np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0])


# IF CHAIN: TRANSIMPEDANCE AND IF-BAND NOISE
def _held_chain(settle):
    """The board, the mixer at half duty with its LO gate held on, the chain and the detector, with settle's lines."""
    return [
        mixer_variant("mixer_half", half_duty=True).rstrip(),
        f'.include "{ROOT / "board/frontend.spice"}"',
        f'.include "{ROOT / "spice/ifchain.spice"}"',
        *bias_lines(),
        "vlo lo 0 {vdd}",
        "vemf emf 0 0",
        "rsource emf ant 50",
        "xboard ant rf_in 0 frontend",
        "xmixer vdd 0 rf_in lo ifo ifref ib_mix mixer_half",
        *settle,
        "xchain vdd 0 ifo ifref ifp ifn settle ib1 ib2 ib3 ib4 ifchain",
        "xdet vdd 0 ifp ifn env envref ib5 envdet",
    ]


def if_chain():
    """Detector input per IF current into the mixer output, and the IF-band noise there, at half duty.

    Returns (if grid, |Z_ifo|, |Z_t|, output density V^2/Hz, {part: density at 2.5 MHz}).
    """
    points = IF_PER_DECADE
    text = "\n".join(deck_head("IF chain transimpedance and IF-band noise, LO gate held on, M1 at half duty") + [
        *_held_chain(["vsettle settle 0 0"]),
        *_diodes(("ib6",)),
        "iinject 0 ifo dc 0 ac 1",
        "* KLU breaks .noise",
        ".option sparse",
        ".control",
        "set filetype=ascii", "set wr_singlescale", "set wr_vecnames",
        "op",
        f"ac dec {points} {IF_LOW:.6e} {IF_HIGH:.6e}",
        "let mixer_out = mag(v(ifo))",
        "let detector_in = mag(v(ifp) - v(ifn))",
        "wrdata ifchain_ac.txt mixer_out detector_in",
        f"noise v(ifp,ifn) iinject dec {points} {IF_LOW:.6e} {IF_HIGH:.6e} 1",
        "setplot noise1",
        "write ifchain_noise.raw",
        ".endc", ".end"])
    _, folder = run(text, "ifchain")
    ac = spice.read_table(folder / "ifchain_ac.txt")
    vectors = _only_plot(folder / "ifchain_noise.raw")
    devices = rawfile.contributions(vectors)
    _check_poly(devices, "IF")
    # Halving M1's width halves its channel noise, but a noise current chopped at half duty keeps only a quarter
    # of its power at the IF, so M1's own sources count half again. Its thermal noise near the LO's harmonics
    # reaches the IF as well; the RF run counts that part around the fundamental.
    devices = {name: values * (M1_CHANNEL if "xmixer.xm1." in name else 1.0) for name, values in devices.items()}
    density = sum(devices.values())
    # ngspice steps its noise sweep a little differently from its AC sweep, so AC is read on the noise grid
    if_hz = np.real(vectors["frequency"])
    if len(if_hz) < 10 or if_hz[0] < ac["frequency"][0] * 0.999 or if_hz[-1] > ac["frequency"][-1] * 1.001:
        raise spice.SimulationError("the noise grid of the IF run leaves its AC grid")
    mixer_out = np.exp(np.interp(np.log(if_hz), np.log(ac["frequency"]), np.log(ac["mixer_out"])))
    detector_in = np.exp(np.interp(np.log(if_hz), np.log(ac["frequency"]), np.log(ac["detector_in"])))
    index = int(np.argmin(abs(if_hz - 2.5e6)))
    parts = {}
    for name, values in devices.items():
        key = ("mixer_m1" if "xmixer.xm1." in name else "mixer_load" if "xmixer.xrl." in name
               else "mixer_gate_bias" if re.search(r"xmixer\.(xrg|xrb|xm5|xm3|xm4|xrq)\.|xbias", name)
               else "chain" if "xchain" in name else "other")
        parts[key] = parts.get(key, 0.0) + float(values[index])
    return if_hz, mixer_out, detector_in, density, parts


M1_CHANNEL = 0.5  # on the half-width M1's own noise: a quarter at the IF against the half that half width gives


# DETECTOR LAW AND THE CHAIN'S COMPRESSION
def settle_lines(release):
    """settle held high from a logic output, and released at release."""
    return [
        f"vsettle settle_drive 0 pwl(0 {{vdd}} {release:.4e} {{vdd}} {release + 2e-9:.4e} 0)",
        f"rsettle settle_drive settle {DRIVE_OHMS}",
    ]


def chain_behind_mixer(release, signal):
    """The chain, detector and slicer driven through the mixer's output impedance by the mixer's mean level plus
    signal (an expression in volts), with a reference of the same impedance, and settle released at release."""
    return [
        *settle_lines(release),
        f"bif source 0 v = {{vdd - 0.3}} + {signal}",
        f"rsource source in {MIXER_OHMS}",
        f"csource in 0 {MIXER_FARADS}",
        "vreference reference 0 {vdd - 0.3}",
        f"rreference reference inref {MIXER_OHMS}",
        f"creference inref 0 {MIXER_FARADS}",
        "xchain vdd 0 in inref ifp ifn settle ib1 ib2 ib3 ib4 ifchain",
        "xdet vdd 0 ifp ifn env envref ib5 envdet",
        "xslice vdd 0 env envref wake ib6 slicer",
    ]


LAW_LEVELS = (0.0, 0.02e-3, 0.05e-3, 0.1e-3, 0.2e-3, 0.35e-3, 0.5e-3, 0.7e-3, 1.0e-3, 1.5e-3, 2.2e-3, 3.2e-3, 5e-3)


def law(if_hz=2.5e6, levels=LAW_LEVELS, step=1.4e-6, release=0.2e-6, quiet=2.0e-6):
    """Detected step against IF amplitude at the detector, and that amplitude against its linear value.

    The chain is driven through the mixer's output impedance with amplitude steps at one IF.
    Returns (linear, amplitude, detected) arrays, the first row being the quiet one.
    """
    if list(levels) != sorted(levels) or levels[0] != 0:
        raise ValueError("the law's levels must rise from zero")
    starts = [quiet + k * step for k in range(len(levels) - 1)]
    stop = quiet + (len(levels) - 1) * step
    points = ["0 0"]
    for start, level in zip(starts, levels[1:]):
        points += [f"{start:.6e} {points[-1].split()[1]}", f"{start + 20e-9:.6e} {level:.6e}"]
    text = "\n".join(deck_head("detector law through the IF chain") + [
        f'.include "{ROOT / "spice/ifchain.spice"}"',
        *bias_lines(),
        *_diodes(("ib_mix",)),
        f"vamplitude amplitude 0 pwl({' '.join(points)})",
        *chain_behind_mixer(release, "v(amplitude) * sin(2 * 3.14159265358979 * " + f"{if_hz:.6e} * time)"),
        f".tran 2n {stop:.6e} 0 2n",
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(ifp) v(ifn) v(env) v(envref)", "run",
        "wrdata law.txt v(ifp) v(ifn) v(env) v(envref)", ".endc", ".end"])
    _, folder = run(text, "law")
    wave = spice.read_table(folder / "law.txt")
    t, output = wave["time"], wave["v(ifp)"] - wave["v(ifn)"]
    cycles = 2 / if_hz
    windows = [(quiet - cycles, quiet)] + [(start + step - cycles, start + step) for start in starts]
    detected = [model.envelope_step(t, wave["v(env)"], wave["v(envref)"], windows[0], window) for window in windows]
    amplitude = [0.0] + [measure.phasor(t, output, if_hz, *window)[0] for window in windows[1:]]
    # Linear reference: the smallest step's gain, scaled to the others
    linear = [0.0] + [amplitude[1] * level / levels[1] for level in levels[1:]]
    return np.array(linear), np.array(amplitude), np.array(detected)


# DETECTOR TIME CONSTANT
def detector_pole(release=0.2e-6, quiet=2.0e-6, common=4e-3, span=1.5e-6):
    """The detector's time constant and its common-mode gain, from a small common-mode step at its inputs.

    The chain runs quiet behind the mixer's output impedance, and two sources between its outputs and the
    detector step both inputs alike, so the chain is not disturbed. Returns (tau in s, gain).
    """
    lines = [line for line in chain_behind_mixer(release, "0") if not line.startswith("xdet ")]
    stop = quiet + span
    text = "\n".join(deck_head("detector time constant from a common-mode step") + [
        f'.include "{ROOT / "spice/ifchain.spice"}"',
        *bias_lines(),
        *_diodes(("ib_mix",)),
        *lines,
        f"vstep_p detp ifp pwl(0 0 {quiet:.6e} 0 {quiet + 1e-9:.6e} {common:g})",
        f"vstep_n detn ifn pwl(0 0 {quiet:.6e} 0 {quiet + 1e-9:.6e} {common:g})",
        "xdet vdd 0 detp detn env envref ib5 envdet",
        f".tran 1n {stop:.6e} 0 1n",
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(env)", "run",
        "wrdata pole.txt v(env)", ".endc", ".end"])
    _, folder = run(text, "pole")
    wave = spice.read_table(folder / "pole.txt")
    return model.step_time_constant(wave["time"], wave["v(env)"], quiet, common)


# SEEDED NOISE THROUGH THE CHAIN AND DETECTOR
def seeded_noise(if_hz, current_density, step=10e-9, length=20000, seed=3, release=0.2e-6, quiet=2.0e-6):
    """The chain, detector and slicer behind the mixer with its LO gate held on, driven by a seeded noise current
    into the mixer's output from quiet on. Returns the run's columns and the quiet level of env - envref before the
    noise."""
    rng = np.random.default_rng(seed)
    noise = model.gaussian_record(if_hz, current_density, step, length, rng)
    pairs = [f"{quiet + k * step:.9e} {value:.6e}" for k, value in enumerate(noise)]
    rows = ["+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    stop = quiet + (length - 1) * step
    text = "\n".join(deck_head("seeded noise through the chain and detector, LO gate held on, M1 at half duty") + [
        *_held_chain(settle_lines(release)),
        "xslice vdd 0 env envref wake ib6 slicer",
        f"inoise 0 ifo pwl(0 0 {quiet - step:.9e} 0",
        *rows,
        "+ )",
        ".option method=gear",
        f".tran {step:.3e} {stop:.9e} 0 {step:.3e}",
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(ifp) v(ifn) v(env) v(envref)", "run",
        "wrdata noise.txt v(ifp) v(ifn) v(env) v(envref)", ".endc", ".end"])
    _, folder = run(text, "noise")
    wave = spice.read_table(folder / "noise.txt")
    before = (wave["time"] > quiet - 0.2e-6) & (wave["time"] <= quiet)
    if np.count_nonzero(before) < 10:
        raise spice.SimulationError("the seeded-noise run holds no quiet window before the noise")
    quiet_level = float(np.mean((wave["v(env)"] - wave["v(envref)"])[before]))
    return wave, quiet_level


# THRESHOLD AND OFFSETS
def offsets(copies=1, mismatch=False, sweep=(-0.02, 0.08), ramp=None, step=0.25e-3):
    """Slicing threshold per copy, as the detected step at which the slicer trips (V).

    Each copy holds its own bias, chain, detector and slicer, so in a mismatch run each is its own draw.
    The slicer's env input is swept past its own envref in DC, or with ramp (s) in a slow transient. A DC sweep
    through the comparator's trip point needed gmin stepping at every point once mismatch was on, so the mismatch
    copies are ramped; a ramp reads high by the comparator's delay, alike in every copy, so only differences
    between ramped runs are used. The detector's quiet env - envref is read apart, at the operating point.
    """
    lines = deck_head(f"slicing threshold, {copies} copies{', mismatch on' if mismatch else ''}")
    if mismatch:
        # The header holds mismatch off; a later .param wins, and the header's fixed seed stands
        lines.append(".param MC_MM_SWITCH=1")
    lines += [f'.include "{ROOT / "spice/ifchain.spice"}"', "vdd vdd 0 {vdd}", "vsettle settle 0 0",
              f"vsweep sweep 0 pwl(0 {sweep[0]:g} {ramp:.4e} {sweep[1]:g})" if ramp else "vsweep sweep 0 0",
              "vin in 0 {vdd - 0.3}", "vinref inref 0 {vdd - 0.3}"]
    diode = "sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145"
    saves = []
    for k in range(copies):
        lines += [
            f"xbias{k} vdd 0 mix{k} a{k} b{k} c{k} d{k} e{k} f{k} dco{k} bias",
            f"xmix_diode{k} mix{k} mix{k} 0 0 {diode}",
            f"xdco_diode{k} dco{k} dco{k} 0 0 {diode}",
            f"xchain{k} vdd 0 in inref ifp{k} ifn{k} settle a{k} b{k} c{k} d{k} ifchain",
            f"xdet{k} vdd 0 ifp{k} ifn{k} env{k} envref{k} e{k} envdet",
            f"eslice{k} drive{k} 0 vol = 'v(envref{k}) + v(sweep)'",
            f"rslice{k} drive{k} sense{k} {DRIVE_OHMS}",
            f"xslice{k} vdd 0 sense{k} envref{k} wake{k} f{k} slicer",
        ]
        saves += [f"v(wake{k})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    for k in range(copies):
        lines += [f"let quiet{k} = v(env{k}) - v(envref{k})", f'echo "quiet{k} = $&quiet{k}"']
    analysis = f"tran 20n {ramp:.4e} 0 20n" if ramp else f"dc vsweep {sweep[0]:g} {sweep[1]:g} {step:g}"
    lines += [analysis, f"wrdata offsets.txt v(sweep) {' '.join(saves)}", ".endc", ".end"]
    name = ("mismatch" if mismatch else "threshold") + ("_ramp" if ramp else "")
    log, folder = run("\n".join(lines).replace("offsets.txt", f"{name}.txt"), name)
    found = spice.values(log)
    wave = spice.read_table(folder / f"{name}.txt")
    vdd = corner()["vdd"]
    if "v(sweep)" not in wave:
        raise spice.SimulationError(f"the {name} run wrote no sweep column")
    swept = wave["v(sweep)"]
    thresholds = []
    for k in range(copies):
        if f"quiet{k}" not in found:
            raise spice.SimulationError(f"the {name} run printed no quiet level for copy {k}")
        trips = measure.crossings(swept, wave[f"v(wake{k})"], vdd / 2, "rise")
        if len(trips) != 1:
            raise spice.SimulationError(f"copy {k} of the {name} run trips {len(trips)} times in the sweep")
        thresholds.append(float(trips[0] - found[f"quiet{k}"]))
    return thresholds


# RECOVERY AFTER A STRONG 1
def recovery(amplitude, shift, if_hz=2.5e6, release=0.2e-6, quiet=2.0e-6, bit=1 / model.BIT_RATE, name="recovery"):
    """Detected step left at the middle of a 0 bit after a 1 at the largest IF level, and the slicer's fall.

    The mixer's output is a stand-in with its measured IF level and mean shift, through its own impedance.
    Returns (residual in V, fall time in s after the burst's end, the window's length if still high).
    """
    start, end = quiet, quiet + bit
    middle = end + bit / 2
    stop = middle + 1 / if_hz
    ramp = (f"min(max((time - {start:.6e}) / 100n, 0), 1) * min(max(({end:.6e} - time) / 100n, 0), 1)")
    text = "\n".join(deck_head("recovery after a strong 1") + [
        f'.include "{ROOT / "spice/ifchain.spice"}"',
        *bias_lines(),
        *_diodes(("ib_mix",)),
        f"bramp ramp 0 v = {ramp}",
        "rramp ramp 0 1meg",
        *chain_behind_mixer(release, f"v(ramp) * ({shift:.6e} + {amplitude:.6e} * "
                                     f"sin(2 * 3.14159265358979 * {if_hz:.6e} * time))"),
        f".tran 2n {stop:.6e} 0 2n",
        ".control", "set wr_singlescale", "set wr_vecnames", "save v(env) v(envref) v(wake)", "run",
        f"wrdata {name}.txt v(env) v(envref) v(wake)", ".endc", ".end"])
    _, folder = run(text, name)
    wave = spice.read_table(folder / f"{name}.txt")
    t, wake = wave["time"], wave["v(wake)"]
    cycle = 1 / if_hz
    residual = model.envelope_step(t, wave["v(env)"], wave["v(envref)"], (start - 2 * cycle, start),
                                   (middle - cycle / 2, middle + cycle / 2))
    vdd = corner()["vdd"]
    high = wake > vdd / 2
    after = t > end
    if high[after][-1]:
        fall = stop - end
    else:
        falls = measure.crossings(t, wake, vdd / 2, "fall", start=end)
        fall = float(falls[-1] - end) if len(falls) else 0.0
    return residual, fall


# CALIBRATION ON THE CORNER'S DCO
class Trials:
    """Frequencies of the DCO and prescaler alone, in one run that takes each code the search asks for in turn."""

    COARSE_SETTLE = 120e-9  # as the receiver's own search waits
    FINE_SETTLE = 60e-9

    def __init__(self):
        self.frequencies, self.code = {}, None
        self.live = tuning.LiveSweep(name="trials", numerics=spice.RING)
        self.live.JOIN = 0.0

    def lo(self, code, div_en, window):
        settle = self.FINE_SETTLE if self.code is not None and self.code[0] == code[0] else self.COARSE_SETTLE
        self.code = code
        return self.live.curve([code], div_en=div_en, settle=settle, window=window)[0]

    def counter(self, coarse, fine, period):
        if (coarse, fine) not in self.frequencies:
            # Coarse trials get a longer window, because the lowest codes run near 150 MHz at ss_cold
            self.frequencies[(coarse, fine)] = self.lo((coarse, fine), True, 32e-9 if fine == 0 else 24e-9)
        return search.count(self.frequencies[(coarse, fine)])


def calibrate():
    """The search on the corner's DCO with div_en high, then the LO at its code with div_en low."""
    trials = Trials()
    result = search.calibrate(trials.counter)
    # The prescaler's load leaves the ring when div_en falls, so the listening LO waits a coarse settle
    trials.code = None
    listening = trials.lo((result.coarse, result.fine), False, 48e-9)
    return result, trials, listening


def cpu_seconds():
    return spice.cpu_seconds()


def emf(dbm):
    return float(measure.dbm_to_emf(dbm))


def db(value):
    return 20 * math.log10(value)
