"""agreement: the model against the whole receiver on detected envelope amplitude, at tt and one input."""

import numpy as np

import blocks
from blocks import db, emf, model, spice
from receiver import calibrate, deck, measure, print_board_loss, release

RF_DBM = -80  # about 63 uV of EMF, inside the chain's linear range
SETTLE_FALLS = 0.5e-6
SIGNAL = 1.6e-6  # after settle falls; the board's resonator has been building up from time 0
QUIET = (0.3e-6, 0.5e-6)  # settle still high, the chain held

result, table = calibrate()
print_board_loss()
vdd = spice.corner()["vdd"]
folder = spice.run_folder()

# ONE RECEIVER RUN AT THE CALIBRATED CODE
# The carrier runs from time 0, while settle holds the chain, so that the resonator has built up by the fit.
cal_done, settle, div_en = release(result, table)
stop = SETTLE_FALLS + SIGNAL
saves = ("v(xcore.env)", "v(xcore.envref)", "v(xcore.lo)", "v(ifp)", "v(ifn)")
text = deck("agreement bench", [(0, (result.coarse, result.fine))], stop, settle, div_en, rf_dbm=RF_DBM,
            saves=saves, after="wrdata agreement.txt " + " ".join(saves))
spice.run(text, "agreement", folder)
wave = spice.read_table(folder / "agreement.txt")
t = wave["time"]
f_lo = measure.frequency(t, wave["v(xcore.lo)"], vdd / 2, stop - 0.4e-6, stop)
intermediate = blocks.RF_HZ - f_lo
cycle = 1 / intermediate
window = (stop - cycle, stop)
earlier = (stop - 2 * cycle, stop - cycle)
measured = model.envelope_step(t, wave["v(xcore.env)"], wave["v(xcore.envref)"], QUIET, window)
drift = measured - model.envelope_step(t, wave["v(xcore.env)"], wave["v(xcore.envref)"], QUIET, earlier)
# The phasor fit needs a little more than one whole cycle
if_measured, _ = measure.phasor(t, wave["v(ifp)"] - wave["v(ifn)"], intermediate, stop - 1.5 * cycle, stop)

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
