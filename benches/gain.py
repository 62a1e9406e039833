"""gain: conversion gain from source EMF to the differential IF output at both ends and the middle of the IF band."""

import numpy as np

from receiver import RF_HZ, band_codes, calibrate, last_fine, measure, print_board_loss, spice

RF_DBM = -80  # about 63 uV of EMF, inside the chain's linear range
BAND = (1.5e6, 3.5e6)
MIDDLE = 2.5e6
MARGIN = 0.15e6
NEIGHBOURS = 8  # fine codes on each side of the calibrated one; 2 MHz is about 4 LSBs
SEGMENT = 2.0e-6  # one code: settle pulse, recovery, fit
SETTLE_PULSE = 0.25e-6
FIT = (0.8e-6, 2.0e-6)  # inside a segment
# The chain recovers from a settle pulse in up to 2.6 us (ss_cold), and its last slow tail upsets a fit of one
# cycle at the low edge, so that segment runs longer
LOW_LEAD = 1.2e-6

# The carrier is on from the start, so the board's resonator (time constant 0.43 us) has built up long before the
# first segment; it does not move the search, which counts the LO alone.
result, trials = calibrate(name="gain", rf_dbm=RF_DBM, saves=("v(ifp)", "v(ifn)"))
print_board_loss()
vdd = spice.corner()["vdd"]

# CODES AT THE BAND EDGES AND THE MIDDLE, FROM THE LISTENING DCO (DIV_EN LOW)
# Short slots read the LO up to 0.2 MHz away from a settled ring, so the codes are taken MARGIN beyond each
# edge. A neighbouring coarse code is searched only where an edge lies beyond the calibrated one's reach. The
# sweep continues the search's own run, with div_en lowered.
trials.listen()
listening = {}


def sweep(coarse, fines, settle=40e-9):
    for fine in fines:
        # The first code also waits for the prescaler's load to leave the ring
        wait = settle if listening else 120e-9
        listening[(coarse, fine)] = trials.measure((coarse, fine), window=16e-9, settle=wait)
    return {code: RF_HZ - lo for code, lo in listening.items()}


def if_of(coarse, fine):
    # Bisection jumps by several fine codes, and its first code changes the coarse code as well, so each of its
    # codes waits the settle of the change it makes
    listening[(coarse, fine)] = trials.measure((coarse, fine), window=16e-9)
    return RF_HZ - listening[(coarse, fine)]


# A neighbouring coarse code is bisected for the code just beyond the edge that the calibrated one cannot reach
reach = range(max(0, result.fine - NEIGHBOURS), min(31, result.fine + NEIGHBOURS) + 1)
intermediate = sweep(result.coarse, reach)
if max(intermediate.values()) < BAND[1] + MARGIN and result.coarse > 0:
    last_fine(lambda fine: if_of(result.coarse - 1, fine), lambda value: value >= BAND[1] + MARGIN)
if min(intermediate.values()) > BAND[0] - MARGIN and result.coarse < 63:
    last_fine(lambda fine: if_of(result.coarse + 1, fine), lambda value: value > BAND[0] - MARGIN)
intermediate = {code: RF_HZ - lo for code, lo in listening.items()}
chosen = band_codes(intermediate, (BAND[0] - MARGIN, BAND[1] + MARGIN), MIDDLE)

# ONE SEGMENT A CODE, EACH OPENED BY A SETTLE PULSE
ends = {}
for label, code in chosen.items():
    trials.change_code(code)
    trials.set("settle", 1)
    start = trials.time
    trials.run_until(start + SETTLE_PULSE)
    trials.set("settle", 0)
    ends[label] = trials.run_until(start + SEGMENT + (LOW_LEAD if label == "low" else 0.0))

t, lo = trials.vector("time"), trials.vector("v(xcore.lo)")
output = trials.vector("v(ifp)") - trials.vector("v(ifn)")
emf = measure.dbm_to_emf(RF_DBM)

gains = {}
for label in chosen:
    # A code beyond the low edge may sit below 0.83 MHz, where the fit takes 1.1 cycles from further back
    window = (ends[label] - FIT[1] + FIT[0], ends[label])
    f_lo = measure.frequency(t, lo, vdd / 2, *window)
    window = (min(window[0], ends[label] - 1.1 / (RF_HZ - f_lo)), ends[label])
    amplitude, _ = measure.phasor(t, output, RF_HZ - f_lo, *window)
    gains[label] = 20 * np.log10(amplitude / emf)
    print(f"gain_db_{label} = {gains[label]:.3f}")
    print(f"if_mhz_{label} = {(RF_HZ - f_lo) / 1e6:.4f}")
    print(f"* {label}: code {chosen[label]}, IF from the listening sweep {intermediate[chosen[label]] / 1e6:.4f} MHz")
print(f"gain_db = {min(gains.values()):.3f}")
print(f"simulated_us = {t[-1] * 1e6:.4f}")
print(f"cpu_s = {spice.cpu_seconds():.1f}")
