"""model: the chain's sensitivity from its block runs, and calibration on the corner's DCO."""

import numpy as np

import blocks
from blocks import db, emf, model, search, spice

LARGEST_DBM = -20  # the strongest input the chain must recover from
MISMATCH_COPIES = 32  # enough for the offset sigma itself, without a confidence bound on it
RAMP = 20e-6  # slicer input ramp of the offset runs, 5 mV/us
IF_POINTS = (1.5e6, 2.0e6, 2.5e6, 3.0e6, 3.5e6)
BER_POINTS = (-75, -70, -65, -60, -55)
FLOOR_DBM = -40
NOISE_SETTLE = 5e-6  # from the run's start: the quiet chain to 2 us, then 3 us for the detector to settle into the noise
LAW_SPAN = 3.0  # the law is fitted on tones whose detected step reaches this many thresholds

# CALIBRATION ON THE CORNER'S TRANSISTOR DCO
result, trials, listening = blocks.calibrate()
cal_if = blocks.RF_HZ - listening
print("\n".join(search.report(result, listening)))
search.require_done(result)
print(f"cal_if_mhz = {cal_if / 1e6:.4f}")
print(f"cal_time_ms = {result.time_s * 1e3:.4f}")

# FRONT END, MIXER AND CHAIN
front_end, rf_hz, gate_density, gate_parts = blocks.front_end()
mixer = blocks.mixer(listening, large=emf(LARGEST_DBM) * front_end)
if_hz, mixer_out, detector_in, if_density, if_parts = blocks.if_chain()
conversion = mixer["gain"] / float(np.interp(cal_if, if_hz, mixer_out))
print(f"front_end_db = {db(front_end):.3f}")
print(f"mixer_db = {db(mixer['gain']):.3f}")
print(f"conversion_us = {conversion * 1e6:.2f}")
print(f"chain_db = {db(float(np.interp(2.5e6, if_hz, detector_in / mixer_out))):.3f}")
print(f"largest_if_mv = {mixer['if_large'] * 1e3:.1f}")
print(f"largest_shift_mv = {mixer['shift'] * 1e3:.1f}")
for part, density in gate_parts.items():
    print(f"gate_noise_{part}_nv = {np.sqrt(density) * 1e9:.3f}")

# DETECTOR, THRESHOLD AND OFFSETS
linear, amplitude, detected = blocks.law()
compression = model.Table(linear, model.monotonic(amplitude, 1e-3), "compression")
# The samples are ramped, and each is taken against the nominal copy ramped alike
threshold = blocks.offsets()[0]
ramped = blocks.offsets(ramp=RAMP)[0]
samples = np.array(blocks.offsets(copies=MISMATCH_COPIES, mismatch=True, ramp=RAMP)) - ramped
offset_sigma = float(np.sqrt(np.mean(samples**2)))
print(f"threshold_mv = {threshold * 1e3:.3f}")
print(f"offset_low_mv = {samples.min() * 1e3:.3f}")
print(f"offset_high_mv = {samples.max() * 1e3:.3f}")
print(f"offset_sigma_mv = {offset_sigma * 1e3:.3f}")
print(f"offset_copies = {len(samples)}")

# The detector's law, d = b ln I0(a A) for a tone, and its pole from a common-mode step
tau, common_gain = blocks.detector_pole()
fitted = detected <= LAW_SPAN * threshold
detector = model.fit_detector(amplitude[fitted], detected[fitted], tau)
law_error = np.max(np.abs(detector.steady(amplitude[fitted]) - detected[fitted]))
print(f"detector_scale_per_v = {detector.scale:.4f}")
print(f"detector_swing_mv = {detector.swing * 1e3:.3f}")
print(f"detector_tau_us = {detector.tau * 1e6:.4f}")
print(f"detector_common_gain = {common_gain:.4f}")
print(f"* the law's own common-mode gain, 2ab, is {2 * detector.scale * detector.swing:.4f}")
print(f"law_error_mv = {law_error * 1e3:.3f}")

# RECOVERY AFTER A 1 AT THE LARGEST IF LEVEL
# As the ifchain bench measures it; the mixer's mean shift is run and printed, not counted (see the notes)
residual, fall = blocks.recovery(mixer["if_large"], 0.0)
residual_shift, fall_shift = blocks.recovery(mixer["if_large"], mixer["shift"], name="recovery_shift")
print(f"recovery_us = {fall * 1e6:.3f}")
print(f"residual_mv = {residual * 1e3:.3f}")
print(f"recovery_shift_us = {fall_shift * 1e6:.3f}")
print(f"residual_shift_mv = {residual_shift * 1e3:.3f}")

# THE MODEL
slicing = model.Slicing(threshold, offset_sigma, max(residual, 0.0))
chain = model.Chain(front_end, conversion, if_hz, detector_in, if_density, rf_hz, gate_density, compression, detector,
                    slicing)
low, high = slicing.thresholds()

# FALSE WAKES, LISTENING AT THE CALIBRATED IF
quiet = chain.quiet(cal_if)
tail = quiet.tail("rate")
print(f"detector_noise_mv = {quiet.rms * 1e3:.4f}")
print(f"detector_rise_mv = {quiet.mean * 1e3:.4f}")
print(f"tail_slope_mv = {tail.slope * 1e3:.4f}")
print(f"tail_from_mv = {tail.low * 1e3:.3f}")
print(f"tail_to_mv = {tail.high * 1e3:.3f}")
print(f"tail_decades = {tail.decades:.2f}")
print(f"threshold_low_mv = {low * 1e3:.3f}")
print(f"false_wakes_per_hour = {chain.false_wakes(cal_if, low):.4g}")
print(f"false_wakes_nominal_per_hour = {chain.false_wakes(cal_if, threshold):.4g}")
print(f"* false wakes are rising crossings of the threshold by the detector's output with noise alone, from "
      f"{quiet.seconds * 1e3:.0f} ms of seeded noise; below {tail.high * 1e3:.2f} mV they are counted, beyond it "
      f"they are an extrapolation of the exponential tail fitted from {tail.low * 1e3:.2f} to {tail.high * 1e3:.2f} mV")

# THE LAW AGAINST A SEEDED-NOISE RUN OF THE TRANSISTORS
# The model's density at the detector, referred to a current into the mixer's output through the IF run's
# transimpedance where the chain passes it
passband = detector_in >= 1e-2 * detector_in.max()
current = np.where(passband, chain.noise_density(cal_if) / np.maximum(detector_in, 1e-30) ** 2, 0.0)
wave, quiet_level = blocks.seeded_noise(if_hz, current)
settled = wave["time"] >= wave["time"][0] + NOISE_SETTLE
t = wave["time"][settled]
spice_input = model.uniform(t, (wave["v(ifp)"] - wave["v(ifn)"])[settled], chain.step)
spice_output = model.uniform(t, (wave["v(env)"] - wave["v(envref)"])[settled], chain.step) - quiet_level
spice_seconds = len(spice_output) * chain.step
print(f"check_input_mv = {np.std(spice_input) * 1e3:.3f}")
print(f"check_model_input_mv = {chain.noise(cal_if) * 1e3:.3f}")
print(f"check_noise_mv = {np.std(spice_output) * 1e3:.4f}")
print(f"check_rise_mv = {np.mean(spice_output) * 1e3:.4f}")
for sigmas in (2, 3):
    level = quiet.mean + sigmas * quiet.rms
    counted = float(model.upcrossings(spice_output, [level])[0]) / spice_seconds
    print(f"check_rate_{sigmas}sigma_per_ms = {counted * 1e-3:.3f}")
    print(f"law_rate_{sigmas}sigma_per_ms = {quiet.rate(level) * 1e-3:.3f}")
print(f"check_us = {spice_seconds * 1e6:.1f}")

# BIT ERRORS
sensitivities = {}
for intermediate in IF_POINTS:
    label = f"{intermediate / 1e6:.1f}".replace(".", "p")
    sensitivities[label] = chain.sensitivity(intermediate)
    value = sensitivities[label]
    print(f"noise_mv_{label} = {chain.noise(intermediate) * 1e3:.3f}")
    if value is not None:
        print(f"sensitivity_dbm_{label} = {value:.3f}")
    else:
        print(f"* no input up to -10 dBm reaches a bit error rate of {model.TARGET_BER:g} at {label} MHz")
label, worst = model.worst(sensitivities)
print(f"* worst IF {label} MHz; sensitivity with the threshold at the high end of its offset spread")
if worst is not None:
    print(f"sensitivity_dbm = {worst:.3f}")
worst_if = float(label.replace("p", ".")) * 1e6
for dbm in BER_POINTS:
    print(f"ber_{-dbm}dbm = {chain.ber(dbm, worst_if):.4e}")
print(f"ber_floor = {chain.ber(FLOOR_DBM, worst_if):.4e}")
print(f"* ber_floor at {FLOOR_DBM} dBm, the worse end of the threshold's spread; where the detector's output was "
      f"not counted that far, its false side is the fitted tail's extrapolation")
# Curves for the datasheet: conversion gain from EMF to the detector's input against IF, and the bit error
# rate against input at the worst IF
folder = spice.run_folder()
with open(folder / "gain_if.csv", "w") as table:
    table.write("if_mhz,gain_db\n")
    for intermediate in if_hz[(if_hz >= 0.2e6) & (if_hz <= 20e6)]:
        table.write(f"{intermediate / 1e6:.4f},{db(front_end * conversion * chain.transimpedance_at(intermediate)):.3f}\n")
# The false-wake tail: rising crossings an hour, counted and fitted, up to the nominal threshold
with open(folder / "tail.csv", "w") as table:
    table.write("level_mv,counted_per_hour,fitted_per_hour,threshold_low_mv\n")
    for level, rises in zip(quiet.levels, quiet.rises):
        if level > threshold:
            break
        counted = 3600 * rises / quiet.seconds
        table.write(f"{level * 1e3:.4f},{counted:.5e},{3600 * tail.at(level):.5e},{low * 1e3:.3f}\n")
with open(folder / "ber.csv", "w") as table:
    table.write("input_dbm,ber\n")
    table.writelines(f"{dbm},{chain.ber(float(dbm), worst_if):.4e}\n" for dbm in range(-90, -44))
if worst is not None:
    print(f"if_mv_at_sensitivity = {chain.amplitude(worst, worst_if) * 1e3:.2f}")
print(f"cpu_s = {spice.cpu_seconds():.1f}")
