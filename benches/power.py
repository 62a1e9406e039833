"""power: calibration, then the receiver listening with the prescaler stopped."""

import numpy as np

from receiver import calibrate, deck, spice

RELEASE = 1e-6
WINDOW = (2e-6, 4e-6)

result, _ = calibrate()
vdd = spice.corner()["vdd"]
folder = spice.run_folder()

text = deck("power bench", result.coarse, result.fine, WINDOW[1], settle_until=RELEASE, div_en_until=RELEASE,
            saves=("i(vdd)",), after="wrdata power.txt i(vdd)")
spice.run(text, "power", folder)
wave = spice.read_table(folder / "power.txt")
t, current = wave["time"], -wave[[name for name in wave if name != "time"][0]]

inside = (t >= WINDOW[0]) & (t <= WINDOW[1])
average = np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0])
print(f"supply_ua = {average * 1e6:.3f}")
print(f"supply_uw = {average * vdd * 1e6:.3f}")
