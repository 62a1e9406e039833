"""gain: conversion gain from source EMF to the differential IF output at both ends and the middle of the IF band."""

import numpy as np

from receiver import RF_HZ, calibrate, edge_codes, last_fine, measure, middle_code, print_board_loss, spice

RF_DBM = -80  # about 63 uV of EMF, inside the chain's linear range
BAND = (1.5e6, 3.5e6)
MIDDLE = 2.5e6
BEYOND = 2  # listening codes read beyond each edge
EXTRA_CODES = 2  # per edge, where the run's own IFs do not bracket it
SETTLE_PULSE = 0.25e-6

# FIT WINDOW AFTER A CODE CHANGE
# Every code gets a settle pulse of its own, because a fine step without one upsets the chain for as long. How long
# the chain takes to recover from the pulse and the code change depends on the corner and on the codes before (at
# ff_hot about 1.2 us to within 0.1 dB, at ss_cold up to 2.6 us), so the fit window moves later until three
# windows SPACING apart agree within AGREE_DB. A code below the band starts later, because the slow tail of the
# recovery upsets a short fit most there. The output holds about 8 mV rms near the IF besides the tone, so that at
# 1 MHz on a settled chain at tt fits of 1.2 cycles wandered by 1.2 dB either way and fits of 2.5 cycles by 0.3 dB.
LEAD = 0.9e-6
BELOW_BAND_LEAD = 2.0e-6
WINDOW = 1.0e-6  # least fit length, and at least CYCLES
CYCLES = 2.5
SPACING = 0.3e-6
AGREE_DB = 0.3
ADVANCE = 0.2e-6
ADVANCES = 12

# The carrier is on from the start, so the board's resonator (time constant 0.43 us) has built up long before the
# first segment; it does not move the search, which counts the LO alone.
result, trials = calibrate(name="gain", rf_dbm=RF_DBM, saves=("v(ifp)", "v(ifn)"))
print_board_loss()
vdd = spice.corner()["vdd"]
emf = measure.dbm_to_emf(RF_DBM)

# LISTENING SWEEP (DIV_EN LOW) OUT FROM THE CALIBRATED CODE
# The sweep continues the search's own run. It reads the IF of each code up to 0.2 MHz from a settled ring, so it
# only chooses codes, and every segment measures its own IF.
trials.listen()
listening = {}


def read(code, settle=None):
    listening[code] = trials.measure(code, window=16e-9, settle=settle)
    return RF_HZ - listening[code]


def walk(step, beyond):
    """Adjacent fine codes of the calibrated coarse code until BEYOND of them lie beyond an edge; False where the
    coarse code runs out first. A step of +1 lowers the IF."""
    fine = result.fine if step > 0 else result.fine - 1
    found = 0
    while 0 <= fine <= 31:
        # The sweep's first code also waits for the prescaler's load to leave the ring, and the jump back to the
        # calibrated code's other side takes a whole fine settle
        if not listening:
            settle = 120e-9 if trials.code[0] == result.coarse else None
        elif step < 0 and fine == result.fine - 1:
            settle = None
        else:
            settle = 40e-9
        if beyond(read((result.coarse, fine), settle)):
            found += 1
            if found == BEYOND:
                return True
        fine += step
    return False


# A neighbouring coarse code is bisected for the codes around an edge that the calibrated one cannot reach. Its
# codes wait the settle of the change they make, because bisection jumps by several fine codes.
if not walk(+1, lambda value: value < BAND[0]) and result.coarse < 63:
    coarse = result.coarse + 1
    inside = last_fine(lambda fine: read((coarse, fine)), lambda value: value >= BAND[0])
    if inside + 2 <= 31:
        read((coarse, inside + 2))
if not walk(-1, lambda value: value > BAND[1]) and result.coarse > 0:
    coarse = result.coarse - 1
    beyond = last_fine(lambda fine: read((coarse, fine)), lambda value: value > BAND[1])
    if beyond >= 1:
        read((coarse, beyond - 1))
intermediate = {code: RF_HZ - lo for code, lo in listening.items()}


# SEGMENTS
def waveforms():
    return trials.vector("time"), trials.vector("v(xcore.lo)"), trials.vector("v(ifp)") - trials.vector("v(ifn)")


def gain_over(t, output, frequency, start, stop):
    amplitude, _ = measure.phasor(t, output, frequency, start, stop)
    return 20 * np.log10(amplitude / emf)


def hold(code, label):
    """Move to a code behind a settle pulse and fit its gain once the chain has recovered, at the IF that the run
    itself gives there. Returns that IF and the gain."""
    start = trials.time
    trials.change_code(code)
    trials.set("settle", 1)
    trials.run_until(start + SETTLE_PULSE)
    trials.set("settle", 0)
    begin = start + (BELOW_BAND_LEAD if intermediate[code] < BAND[0] else LEAD)
    frequency, gains = intermediate[code], [np.nan] * 3
    for _ in range(ADVANCES + 1):
        stop = begin + max(WINDOW, 1.02 * CYCLES / frequency)
        if trials.time < stop:
            trials.run_until(stop)
        t, lo, output = waveforms()
        frequency = RF_HZ - measure.frequency(t, lo, vdd / 2, begin, stop)
        if frequency <= 0:
            raise measure.MeasurementError(f"code {code}: the LO is above the carrier")
        if (stop - begin) * frequency < CYCLES:
            continue
        gains = [gain_over(t, output, frequency, begin - k * SPACING, stop - k * SPACING) for k in range(3)]
        if max(gains) - min(gains) <= AGREE_DB:
            break
        begin += ADVANCE
    else:
        raise measure.MeasurementError(f"code {code}: the chain had not recovered {(stop - start) * 1e6:.2f} us "
                                       f"after the code change (last windows {gains[2]:.2f}, {gains[1]:.2f} and "
                                       f"{gains[0]:.2f} dB)")
    print(f"* {label}: code {code}, IF {frequency / 1e6:.4f} MHz (listening sweep {intermediate[code] / 1e6:.4f}), "
          f"gain {gains[0]:.3f} dB over {(begin - start) * 1e6:.2f} to {(stop - start) * 1e6:.2f} us after the code "
          f"change; windows {SPACING * 1e6:.1f} and {2 * SPACING * 1e6:.1f} us earlier {gains[1] - gains[0]:+.3f} "
          f"and {gains[2] - gains[0]:+.3f} dB")
    return frequency, gains[0]


def read_edge(label, edge, inside_above):
    """Gain at the edge itself, linear in dB against log IF between the nearest measured codes on either side."""
    inside, beyond = edge_codes(intermediate, edge, inside_above)
    # Lower IF first: settle has been high since the ring started, and the chain takes longest to recover from its
    # first fall, so the run's first segment is the low edge's code below the band, which waits longest
    points = {code: hold(code, label) for code in sorted([inside[0], beyond[0]], key=intermediate.get)}

    for extra in range(EXTRA_CODES + 1):
        seen = [code for code in points if (points[code][0] >= edge) == inside_above]
        if seen and len(seen) < len(points):
            break
        side, candidates = ("inside", inside) if not seen else ("beyond", beyond)
        following = next((code for code in candidates if code not in points), None)
        if extra == EXTRA_CODES or following is None:
            raise measure.MeasurementError(f"{label}: the run's own IFs do not bracket {edge / 1e6:.2f} MHz after "
                                           f"{len(points)} codes, and no further code {side} the band was swept")
        values = ", ".join(f"{points[code][0] / 1e6:.4f}" for code in points)
        print(f"* {label}: the run's own IFs ({values} MHz) all lie {'beyond' if not seen else 'inside'} "
              f"{edge / 1e6:.2f} MHz, so code {following} {side} the band is read as well")
        points[following] = hold(following, label)

    value = measure.log_interpolate(points.values(), edge)
    print(f"gain_db_{label} = {value:.3f}")
    return value


low = read_edge("low", BAND[0], inside_above=True)
middle_if, middle = hold(middle_code(intermediate, MIDDLE), "middle")
print(f"gain_db_middle = {middle:.3f}")
print(f"if_mhz_middle = {middle_if / 1e6:.4f}")
high = read_edge("high", BAND[1], inside_above=False)

print("* edges interpolated linear in dB against log IF")
print(f"gain_db = {min(low, middle, high):.3f}")
print(f"simulated_us = {trials.time * 1e6:.4f}")
print(f"cpu_s = {spice.cpu_seconds():.1f}")
