"""wake: calibration, then the whole receiver quiet and under a 4 us burst at -50 dBm."""

import numpy as np

from receiver import calibrate, deck, measure, spice

SETTLE_OPENS = 1e-6  # settle switches open one step ahead of cal_done
CAL_DONE = 2e-6  # div_en falls and wake_out is enabled
BURST = (5e-6, 9e-6)
STOP = 9.5e-6
THRESHOLD = "xcore.xslicer.thr"  # envref plus the slicing offset

result, _ = calibrate()
vdd = spice.corner()["vdd"]
folder = spice.run_folder()

# The run pauses at the first wake edge inside the burst
before = "stop when v(wake_in_burst) > 0.5"
after = f"wrdata wake.txt v(wake) v(xcore.env) v({THRESHOLD})"
# A flag for the stop condition only; it drives nothing
flag = (f"bflag wake_in_burst 0 v = (time > {BURST[0]:.4e}) * (v(wake) > {vdd / 2:.4f})", "rflag wake_in_burst 0 1meg")
text = deck("wake bench", result.coarse, result.fine, STOP, rf_dbm=-50, burst=BURST,
            settle_until=SETTLE_OPENS, div_en_until=CAL_DONE,
            saves=("v(wake)", "v(xcore.env)", f"v({THRESHOLD})", "v(wake_in_burst)"), before=before, after=after, extra=flag)
spice.run(text, "wake", folder)
wave = spice.read_table(folder / "wake.txt")
t, wake, env, threshold = wave["time"], wave["v(wake)"], wave["v(xcore.env)"], wave[f"v({THRESHOLD})"]

# QUIET WINDOW
open_index = np.searchsorted(t, CAL_DONE)
wake_at_open = wake[open_index] > vdd / 2
rises, falls = measure.edge_count(t, wake, vdd / 2, start=CAL_DONE, stop=BURST[0])
quiet = (t >= CAL_DONE) & (t < BURST[0])
margin = np.min(threshold[quiet] - env[quiet])

# BURST
toggles, _ = measure.edge_count(t, wake, vdd / 2, start=BURST[0])
delay = measure.crossings(t, wake, vdd / 2, "rise", start=BURST[0])

print(f"wake_at_open = {int(wake_at_open)}")
print(f"quiet_edges = {rises + falls + int(wake_at_open)}")
print(f"quiet_margin_mv = {margin * 1e3:.3f}")
print(f"toggles = {toggles}")
if len(delay):
    print(f"wake_delay_us = {(delay[0] - BURST[0]) * 1e6:.4f}")
print(f"simulated_us = {t[-1] * 1e6:.4f}")
