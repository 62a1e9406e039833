"""wake: calibration, then the whole receiver quiet and under a 4 us burst at -50 dBm, in one run."""

import numpy as np

from receiver import calibrate, measure, print_board_loss, spice

QUIET = 1.0e-6  # from cal_done to the burst
BURST = 4.0e-6
THRESHOLD = "xcore.xslicer.thr"  # envref plus the slicing offset

vdd = spice.corner()["vdd"]
# A flag for the stop at the first wake edge inside the burst; it drives nothing
flag = (f"bflag wake_in_burst 0 v = (time > v(burst_at)) * (v(wake) > {vdd / 2:.4f})", "rflag wake_in_burst 0 1meg")
result, run = calibrate(name="wake", rf_dbm=-50, burst=BURST, extra=flag,
                        saves=("v(wake)", "v(xcore.env)", f"v({THRESHOLD})", "v(wake_in_burst)"))
print_board_loss()

# RELEASE, QUIET WINDOW, BURST
settle_falls, cal_done = run.release()
burst = (cal_done + QUIET, cal_done + QUIET + BURST)
run.session.alter("vburst_at", burst[0])
stopped = run.run_until(burst[1] + 0.5e-6, condition="v(wake_in_burst) > 0.5")
t, wake = run.vector("time"), run.vector("v(wake)")
env, threshold = run.vector("v(xcore.env)"), run.vector(f"v({THRESHOLD})")

# Waveforms from cal_done on, for the datasheet's figure
keep = t >= cal_done
np.savetxt(run.session.folder / "wake.txt", np.column_stack([t[keep], wake[keep], env[keep], threshold[keep]]),
           header=f"time v(wake) v(xcore.env) v({THRESHOLD})", comments="", fmt="%.6e")

# QUIET WINDOW, FROM CAL_DONE
open_index = np.searchsorted(t, cal_done)
wake_at_open = wake[open_index] > vdd / 2
rises, falls = measure.edge_count(t, wake, vdd / 2, start=cal_done, stop=burst[0])
quiet = (t >= cal_done) & (t < burst[0])
margin = np.min(threshold[quiet] - env[quiet])

# BURST
toggles, _ = measure.edge_count(t, wake, vdd / 2, start=burst[0])
delay = measure.crossings(t, wake, vdd / 2, "rise", start=burst[0])

print(f"settle_falls_us = {settle_falls * 1e6:.4f}")
print(f"cal_done_us = {cal_done * 1e6:.4f}")
print(f"wake_at_open = {int(wake_at_open)}")
print(f"quiet_edges = {rises + falls + int(wake_at_open)}")
print(f"quiet_margin_mv = {margin * 1e3:.3f}")
print(f"toggles = {toggles}")
if len(delay):
    print(f"wake_delay_us = {(delay[0] - burst[0]) * 1e6:.4f}")
print(f"simulated_us = {stopped * 1e6:.4f}")
print(f"cpu_s = {spice.cpu_seconds():.1f}")
