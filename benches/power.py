"""power: calibration, then the receiver listening with the prescaler stopped, in one run."""

import numpy as np

from receiver import calibrate, print_board_loss, spice

WINDOW = (0.1e-6, 0.5e-6)  # after cal_done: 160 LO cycles

result, run = calibrate(name="power", saves=("i(vdd)",))
print_board_loss()
vdd = spice.corner()["vdd"]

settle_falls, cal_done = run.release()
start, stop = cal_done + WINDOW[0], cal_done + WINDOW[1]
run.run_until(stop)
t, current = run.vector("time"), -run.vector("i(vdd)")

inside = (t >= start) & (t <= stop)
average = np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0])
print(f"supply_ua = {average * 1e6:.3f}")
print(f"supply_uw = {average * vdd * 1e6:.3f}")
print(f"simulated_us = {t[-1] * 1e6:.4f}")
print(f"cpu_s = {spice.cpu_seconds():.1f}")
