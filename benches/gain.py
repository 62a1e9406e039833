"""gain: conversion gain from source EMF to the differential IF output near both ends and the middle of the IF band."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from receiver import TuningTable, deck, measure, search, spice

RF_DBM = -80  # about 63 uV of EMF, inside the chain's linear range
CARRIER = 403.5e6
# Aimed inside the band edges, because the receiver's own LO lands within about 0.3 MHz of the sweep's
IFS = {"low": 1.7e6, "mid": 2.5e6, "high": 3.3e6}
RELEASE = 1e-6
FIT_START = 2.5e-6
STOP = 5.5e-6

folder = spice.run_folder()
vdd = spice.corner()["vdd"]
table = TuningTable()
result = search.calibrate(table.counter)
if not result.done:
    raise SystemExit("the search missed its target")

# Codes nearest each IF, from the fine curves of the calibrated coarse code and its neighbours
coarse_codes = [code for code in (result.coarse - 1, result.coarse, result.coarse + 1) if 0 <= code < 64]
table.measure([(coarse, fine) for coarse in coarse_codes for fine in range(32)])
emf = measure.dbm_to_emf(RF_DBM)


def run(label):
    wanted = CARRIER - IFS[label]
    code = min(table.frequencies, key=lambda key: abs(table.frequencies[key] - wanted))
    # The carrier moves with the LO by the residual, as the narrow resonator needs
    rf_hz = CARRIER + table.frequencies[code] - wanted
    name = f"gain_{label}"
    text = deck(f"gain bench, IF near {IFS[label] / 1e6} MHz", *code, STOP, rf_dbm=RF_DBM, rf_hz=rf_hz,
                settle_until=RELEASE, div_en_until=RELEASE, saves=("v(ifp)", "v(ifn)", "v(xcore.lo)"),
                after=f"wrdata {name}.txt v(ifp) v(ifn) v(xcore.lo)")
    spice.run(text, name, folder)
    wave = spice.read_table(folder / f"{name}.txt")
    t = wave["time"]
    lo = measure.frequency(t, wave["v(xcore.lo)"], vdd / 2, start=FIT_START)
    amplitude, _ = measure.phasor(t, wave["v(ifp)"] - wave["v(ifn)"], rf_hz - lo, start=FIT_START)
    return 20 * np.log10(amplitude / emf), rf_hz - lo


# The three runs are independent, so they share the bench's time
with ThreadPoolExecutor(len(IFS)) as pool:
    outcomes = dict(zip(IFS, pool.map(run, IFS)))
for label, (gain, if_hz) in outcomes.items():
    print(f"gain_db_{label} = {gain:.3f}")
    print(f"if_mhz_{label} = {if_hz / 1e6:.4f}")
print(f"gain_db = {min(gain for gain, _ in outcomes.values()):.3f}")
