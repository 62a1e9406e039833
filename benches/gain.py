"""gain: conversion gain from source EMF to the differential IF output at IF 1.5, 2.5 and 3.5 MHz."""

import numpy as np

from receiver import TuningTable, deck, measure, search, spice

RF_DBM = -80  # about 63 uV of EMF, inside the chain's linear range
CARRIER = 403.5e6
IFS = (1.5e6, 2.5e6, 3.5e6)
RELEASE = 1e-6
FIT_START = 2.5e-6
STOP = 5.5e-6

folder = spice.run_folder()
table = TuningTable()
result = search.calibrate(table.counter)
if not result.done:
    raise SystemExit("the search missed its target")

# Codes nearest each IF, from the fine curves of the calibrated coarse code and its neighbours
coarse_codes = [code for code in (result.coarse - 1, result.coarse, result.coarse + 1) if 0 <= code < 64]
table.measure([(coarse, fine) for coarse in coarse_codes for fine in range(32)])
emf = measure.dbm_to_emf(RF_DBM)
gains = []
for if_hz in IFS:
    wanted = CARRIER - if_hz
    code = min(table.frequencies, key=lambda key: abs(table.frequencies[key] - wanted))
    residual = table.frequencies[code] - wanted
    # The carrier moves with the LO by the residual, as the narrow resonator needs
    rf_hz = CARRIER + residual
    name = f"gain_{if_hz / 1e6:.1f}".replace(".", "p")
    text = deck(f"gain bench at IF {if_hz / 1e6} MHz", *code, STOP, rf_dbm=RF_DBM, rf_hz=rf_hz,
                settle_until=RELEASE, div_en_until=RELEASE, saves=("v(ifp)", "v(ifn)", "v(xcore.lo)"),
                after=f"wrdata {name}.txt v(ifp) v(ifn) v(xcore.lo)")
    spice.run(text, name, folder)
    wave = spice.read_table(folder / f"{name}.txt")
    t = wave["time"]
    lo = measure.frequency(t, wave["v(xcore.lo)"], spice.corner()["vdd"] / 2, start=FIT_START)
    amplitude, _ = measure.phasor(t, wave["v(ifp)"] - wave["v(ifn)"], rf_hz - lo, start=FIT_START)
    gain = 20 * np.log10(amplitude / emf)
    gains.append(gain)
    label = f"{if_hz / 1e6:.1f}".replace(".", "p")
    print(f"gain_db_{label} = {gain:.3f}")
    print(f"if_mhz_{label} = {(rf_hz - lo) / 1e6:.4f}")
print(f"gain_db = {min(gains):.3f}")
