import numpy as np

from hyadb import pwl

# Core gain A = a * I_T / (1 + c * I_T), with c set so that a 40 dB tail
# sweep (12 nA to 1.2 uA) gives 35 dB of gain, as in the check after the
# first review. The control axis is normalised to 0..1 and I_IN is linear in it.
LOW, HIGH = 12e-9, 1.2e-6
SEGMENTS = 6
control = np.linspace(0, 1, 2001)
points = pwl.breakpoints(0, 1, SEGMENTS)


def compression_constant(tail_range_db=40, gain_range_db=35):
    ratio = 10 ** ((tail_range_db - gain_range_db) / 20)
    return (ratio - 1) / (HIGH - ratio * LOW)


def gain_db(tail):
    return 20 * np.log10(tail) - 20 * np.log10(1 + c * tail)


def chords(target):
    return pwl.transfer(control, *pwl.chords(target, points))


c = compression_constant()
exponential = pwl.exponential(LOW, 40, 0, 1)

# CASES
compressed = gain_db(exponential(control))
print(f"gain range {compressed[-1] - compressed[0]:.2f} dB")
print(f"compression alone      {pwl.deviation_db(control, compressed):.2f} dB")
print(f"{SEGMENTS}-segment ripple alone  {pwl.deviation_db(control, 20 * np.log10(chords(exponential))):.2f} dB")
print(f"both                   {pwl.deviation_db(control, gain_db(chords(exponential))):.2f} dB")

# chords fitted to the tail current that gives a straight gain in dB
required = pwl.straight_gain(gain_db, LOW, HIGH, 0, 1)
print(f"chords through the compression {pwl.deviation_db(control, gain_db(chords(required))):.2f} dB")
