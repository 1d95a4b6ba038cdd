PWL exponential law
===================

The generator's output is the largest of N segment currents ``max(0, m_i * (I_IN - X0_i))``, which the WTA passes. ``hyadb/pwl.py`` holds the law that Hyadb sizes the segments from. The chords of a target through the breakpoints give each slope and offset by equations 2.10 and 2.11 of the thesis "A CMOS Automatic Gain Control design based on Piece-wise Linear circuits" (section 2.2). The error curve is computed from the breakpoints alone, as 20 log10 of the max-of-lines transfer over the target, and each segment's peak is taken over the part of the span where that segment is passed.

The target is a plain function of ``I_IN``. Two are provided:

- ``exponential``, linear in dB over the span;
- ``straight_gain``, the tail current that makes a given core gain law a straight line in dB, so that the chords carry the core's compression (design review C2).

With the core model of ``doc/studies/compression_budget.py`` (35 dB of gain from a 40 dB tail span, six chords), the least-squares deviation is 2.00 dB with the exponential target and 0.56 dB with ``straight_gain``. Both figures are printed by that script and held by ``tests/test_pwl.py``. The core's real gain law comes from the sizing, so the case stays on the pending list until then.

Finger-ratio slopes
-------------------

Slopes are ratios of whole finger counts (``p/q`` with both at most 8 by default), so the chord slopes are quantized. A quantized line keeps its offset free, and the offset is fitted so that the line's dB error over its own segment is equal above and below. The segments are then unequal, and the breakpoint search moves the interior breakpoints on a shrinking grid and keeps the set whose worst segment error is smallest. A set is never judged by its best segment, because one good segment says nothing about the law. The planted fault ``best_segment`` (``tests/faults/best_segment.patch``) makes the search keep the best segment error instead, and the tests on unequal segments must catch it.

Comparison with the thesis
--------------------------

``python3 -m hyadb.pwl`` prints Table 2.6 and Table 2.8 of the thesis beside Hyadb's own figures. They are a comparison, never a limit.

- Table 2.6: equation 2.14 agrees with 5 of the 28 printed cells at two decimals (20 dB and 30 dB with N = 8, 40 dB with N = 4, 6 and 7). The equation depends on the range per segment alone, and the printed cells are not consistent with that (20 dB with N = 2 is printed 1.53 and 40 dB with N = 4 is printed 1.41, with the same range per segment). Equation 2.14 gives 1.41 for both. The 23 misses are listed one by one in ``tests/test_pwl.py`` as expected failures with both values.
- Table 2.8: the breakpoints, the lower values and the lower slopes agree. The thesis gives X0 = 0.00 uA for segment 1, where equation 2.11 gives -2.27 uA. Its Y values at 16.92, 20.90 and 24.88 uA (30.21, 66.95 and 148.40 uA) are not e^(0.2 x) at those points (29.49, 65.37 and 144.89 uA), so the upper slopes and offsets differ by up to 2.4%.

Halved slope
------------

The planted fault of the generator halves one segment's slope mirror and keeps its offset, because the offset is added ahead of the slope mirror (thesis Fig. 2.21). ``halved_slope_deviation`` gives the least-squares deviation of the faulted law for each segment. For 40 dB with six equidistant exact chords, ``python3 -m hyadb.pwl`` prints:

=========== ======== ======
slope        halved   dB
=========== ======== ======
as drawn     none     0.43
1 (bottom)   yes      4.06
2            yes      1.93
3            yes      2.05
4            yes      2.03
5            yes      1.87
6 (top)      yes      2.28
=========== ======== ======

Only the bottom segment clears the lin_err limit of 2 dB by 1 dB or more, which is why the fault is planted there (design review R3). The margin of the sized design is asserted once the sizing exists.
