"""agreement: the model against the whole receiver on detected envelope amplitude, at tt and one input."""

import numpy as np

import blocks
from blocks import db, emf, model, spice
from receiver import calibrate, measure, print_board_loss

RF_DBM = -80  # about 63 uV of EMF, inside the chain's linear range
SIGNAL = 3.2e-6  # from the fall of settle to the end of the fit; the chain recovers from the release in about 2.3 us
FIT_CYCLES = 3
QUIET = 0.2e-6  # the last of the search, settle still high and the chain held

# ONE RECEIVER RUN: THE SEARCH, THEN THE CALIBRATED CODE
# The carrier runs from time 0, while settle holds the chain, so that the resonator has built up by the fit.
saves = ("v(xcore.env)", "v(xcore.envref)", "v(ifp)", "v(ifn)")
result, run = calibrate(name="agreement", rf_dbm=RF_DBM, saves=saves)
print_board_loss()
vdd = spice.corner()["vdd"]
quiet = (run.time - QUIET, run.time)
settle_falls, cal_done = run.release()
stop = run.run_until(settle_falls + SIGNAL)
t = run.vector("time")
f_lo = measure.frequency(t, run.vector("v(xcore.lo)"), vdd / 2, stop - 0.4e-6, stop)
intermediate = blocks.RF_HZ - f_lo
cycle = 1 / intermediate
window = (stop - FIT_CYCLES * cycle, stop)
earlier = (stop - 2 * FIT_CYCLES * cycle, stop - FIT_CYCLES * cycle)
env, envref = run.vector("v(xcore.env)"), run.vector("v(xcore.envref)")
measured = model.envelope_step(t, env, envref, quiet, window)
drift = measured - model.envelope_step(t, env, envref, quiet, earlier)
if_measured, _ = measure.phasor(t, run.vector("v(ifp)") - run.vector("v(ifn)"), intermediate, *window)

# THE MODEL'S BLOCK RUNS AT THE RECEIVER'S LO
front_end, *_ = blocks.front_end()
mixer = blocks.mixer(f_lo)
if_hz, mixer_out, detector_in, *_ = blocks.if_chain()
linear, amplitude, detected = blocks.law(if_hz=intermediate)
compression = model.Table(linear, model.monotonic(amplitude, 1e-3), "compression")
law = model.Table(amplitude, model.monotonic(detected, 1e-3), "detector law")
conversion = mixer["gain"] / float(np.interp(intermediate, if_hz, mixer_out))
linear_if = model.if_amplitude(emf(RF_DBM), front_end, conversion, float(np.interp(intermediate, if_hz, detector_in)))
if_model = float(compression(linear_if))
predicted = float(law(if_model))

print(f"if_mhz = {intermediate / 1e6:.4f}")
print(f"if_receiver_mv = {if_measured * 1e3:.3f}")
print(f"if_model_mv = {if_model * 1e3:.3f}")
print(f"if_error_db = {db(if_model / if_measured):.3f}")
print(f"envelope_receiver_mv = {measured * 1e3:.4f}")
print(f"envelope_drift_mv = {drift * 1e3:.4f}")
print(f"envelope_model_mv = {predicted * 1e3:.4f}")
print(f"error_db = {model.error_db(predicted, measured):.3f}")
print(f"simulated_us = {t[-1] * 1e6:.4f}")
print(f"cpu_s = {spice.cpu_seconds():.1f}")
