import numpy as np

# Core gain A = a * I_T / (1 + c * I_T), with c set so that a 40 dB tail
# sweep (12 nA to 1.2 uA) gives 35 dB of gain, as in the check after the
# first review. The control axis is normalised to 0..1 and I_IN is linear in it.
LOW, HIGH = 12e-9, 1.2e-6
SEGMENTS = 6
control = np.linspace(0, 1, 2001)


def compression_constant(tail_range_db=40, gain_range_db=35):
    ratio = 10 ** ((tail_range_db - gain_range_db) / 20)
    return (ratio - 1) / (HIGH - ratio * LOW)


def deviation(gain_db):
    line = np.polyval(np.polyfit(control, gain_db, 1), control)
    return np.max(np.abs(gain_db - line))


def gain_db(tail, c):
    return 20 * np.log10(tail) - 20 * np.log10(1 + c * tail)


def chords(target):
    breakpoints = np.linspace(0, 1, SEGMENTS + 1)
    return np.interp(control, breakpoints, np.interp(breakpoints, control, target))


c = compression_constant()
exponential = LOW * (HIGH / LOW) ** control

# CASES
compressed = gain_db(exponential, c)
print(f"gain range {compressed[-1] - compressed[0]:.2f} dB")
print(f"compression alone      {deviation(compressed):.2f} dB")
print(f"{SEGMENTS}-segment ripple alone  {deviation(20 * np.log10(chords(exponential))):.2f} dB")
print(f"both                   {deviation(gain_db(chords(exponential), c)):.2f} dB")

# chords fitted to the tail current that gives a straight gain in dB
straight = np.linspace(compressed[0], compressed[-1], control.size)
amplitude = 10 ** (straight / 20)
required = amplitude / (1 - c * amplitude)
print(f"chords through the compression {deviation(gain_db(chords(required), c)):.2f} dB")
