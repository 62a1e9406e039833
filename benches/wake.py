"""wake: calibration, then the whole receiver quiet and under a 4 us burst at -50 dBm."""

import numpy as np

from receiver import calibrate, deck, measure, print_board_loss, release, spice

QUIET = 1.0e-6  # from cal_done to the burst
BURST = 4.0e-6
THRESHOLD = "xcore.xslicer.thr"  # envref plus the slicing offset

result, table = calibrate()
print_board_loss()
vdd = spice.corner()["vdd"]
folder = spice.run_folder()

cal_done, settle, div_en = release(result, table)
burst = (cal_done + QUIET, cal_done + QUIET + BURST)
stop = burst[1] + 0.5e-6

# The run pauses at the first wake edge inside the burst
before = "stop when v(wake_in_burst) > 0.5"
after = f"wrdata wake.txt v(wake) v(xcore.env) v({THRESHOLD})"
# A flag for the stop condition only; it drives nothing
flag = (f"bflag wake_in_burst 0 v = (time > {burst[0]:.4e}) * (v(wake) > {vdd / 2:.4f})", "rflag wake_in_burst 0 1meg")
text = deck("wake bench", [(0, (result.coarse, result.fine))], stop, settle, div_en, rf_dbm=-50, burst=burst,
            saves=("v(wake)", "v(xcore.env)", f"v({THRESHOLD})", "v(wake_in_burst)"), before=before, after=after,
            extra=flag)
spice.run(text, "wake", folder)
wave = spice.read_table(folder / "wake.txt")
t, wake, env, threshold = wave["time"], wave["v(wake)"], wave["v(xcore.env)"], wave[f"v({THRESHOLD})"]

# QUIET WINDOW, FROM CAL_DONE
open_index = np.searchsorted(t, cal_done)
wake_at_open = wake[open_index] > vdd / 2
rises, falls = measure.edge_count(t, wake, vdd / 2, start=cal_done, stop=burst[0])
quiet = (t >= cal_done) & (t < burst[0])
margin = np.min(threshold[quiet] - env[quiet])

# BURST
toggles, _ = measure.edge_count(t, wake, vdd / 2, start=burst[0])
delay = measure.crossings(t, wake, vdd / 2, "rise", start=burst[0])

print(f"cal_done_us = {cal_done * 1e6:.4f}")
print(f"wake_at_open = {int(wake_at_open)}")
print(f"quiet_edges = {rises + falls + int(wake_at_open)}")
print(f"quiet_margin_mv = {margin * 1e3:.3f}")
print(f"toggles = {toggles}")
if len(delay):
    print(f"wake_delay_us = {(delay[0] - burst[0]) * 1e6:.4f}")
print(f"simulated_us = {t[-1] * 1e6:.4f}")
print(f"cpu_s = {spice.cpu_seconds():.1f}")
