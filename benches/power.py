"""power: calibration, then the receiver listening with the prescaler stopped."""

import numpy as np

from receiver import calibrate, deck, print_board_loss, release, spice

WINDOW = (0.1e-6, 0.9e-6)  # after cal_done

result, table = calibrate()
print_board_loss()
vdd = spice.corner()["vdd"]
folder = spice.run_folder()

cal_done, settle, div_en = release(result, table)
start, stop = cal_done + WINDOW[0], cal_done + WINDOW[1]
text = deck("power bench", [(0, (result.coarse, result.fine))], stop, settle, div_en,
            saves=("i(vdd)",), after="wrdata power.txt i(vdd)")
spice.run(text, "power", folder)
wave = spice.read_table(folder / "power.txt")
t, current = wave["time"], -wave[[name for name in wave if name != "time"][0]]

inside = (t >= start) & (t <= stop)
average = np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0])
print(f"supply_ua = {average * 1e6:.3f}")
print(f"supply_uw = {average * vdd * 1e6:.3f}")
print(f"simulated_us = {t[-1] * 1e6:.4f}")
print(f"cpu_s = {spice.cpu_seconds():.1f}")
