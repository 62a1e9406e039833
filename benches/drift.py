"""drift: the calibrated LO after a 10 C step and after a 50 mV supply sag, at the same code."""

import blocks
from blocks import search, spice, tuning

STEP_K = 10.0
SAG_V = 0.05

# The search on the DCO and prescaler alone, as the model bench runs it: the drift is the DCO's own, and a corner
# run draws no mismatch, so the receiver around the DCO would only cost time
result, _, _ = blocks.calibrate()
search.require_done(result)
corner = spice.corner()
code = [(result.coarse, result.fine)]

# The receiver listens with the prescaler stopped
listening = tuning.tuning_curve(code, div_en=False, name="drift_listen")[0]
hot = tuning.tuning_curve(code, div_en=False, name="drift_hot", temp=corner["temp"] + STEP_K)[0]
sagged = tuning.tuning_curve(code, div_en=False, name="drift_sag", vdd=corner["vdd"] - SAG_V)[0]

print("\n".join(search.report(result, listening)))
print(f"lo_listen_mhz = {listening / 1e6:.4f}")
print(f"if_shift_mhz = {abs(hot - listening) / 1e6:.4f}")
print(f"temp_push_mhz_per_k = {(hot - listening) / STEP_K / 1e6:.4f}")
print(f"supply_push_mhz_per_v = {(listening - sagged) / SAG_V / 1e6:.3f}")
print(f"cpu_s = {spice.cpu_seconds():.1f}")
