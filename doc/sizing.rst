Sizing of the block
===================

``hyadb size designs/vga.toml`` sizes every cell of ``vga`` from the design input and the device tables, and writes the netlists, ``layout/params.tcl`` and the report ``doc/sizing.txt``. The figures below come from that report for the default design unless a run is named. The steps run in this order.

Gain law and range
------------------

- The core's tail is four WTA input units on vc, so it carries four times the winner current. The winner runs up to 300 nA, which puts the tail at 1.2 uA at the top of the span.
- The core is sized first (``doc/core.rst``). Its compression between the ends of the tail range is taken from the tables at all seven corners, and the generator spans the block's 30 dB plus the worst compression (4.89 dB at ss_cold) plus 3 dB, which is 37.9 dB. The winner therefore starts at 3.83 nA.
- The WTA's output copy is predicted at the core's tail node against the winner's own drain node. The chord target is the winner current that makes the core's gain in dB a straight line in vctrl at tt, through both the compression and this copy.
- The pair's source and the WTA followers' sources sit off their bodies' rails, so the lvt tables carry a V_SB axis. With it the tail node comes out at 0.364 V and 0.227 V at the ends of the span (tt), against 0.362 V and 0.230 V in ngspice.

Control path and span
---------------------

- The span starts at 0.10 V. Its top walks down in 10 mV steps from 0.55 V until the converter sizes and the vctrl follower keeps 50 mV past V_DSAT at ss_cold with a further 50 mV of guard. The guard covers the follower's drain diode, which sits 36 mV further from vdd in ngspice than the 1 um tables predict, so the follower keeps 70 mV there rather than the predicted 103 mV. The top lands at 0.51 V.
- R_c is set so that I_A rises by the law's full I_IN over the span at tt. The native still carries 76.5 nA at the bottom of the span, and that pedestal rides in every segment's input copy and offset (case X3 of ``doc/design_review.rst``).
- The offset of each segment is a follower current at a tap of the string, placed by inverting the follower model at tt. The knee of a segment therefore falls where vctrl equals its tap at every corner, whatever the resistor and the follower's V_GS.

Law and segments
----------------

- The breakpoint search of ``hyadb.pwl`` quantizes each chord's slope to a finger ratio and judges a set of breakpoints by its worst segment. A slope with many diode fingers runs its diode sparse, and at ff_hot the offset copy on the diode's node then leaves saturation. With up to eight fingers the search took 5/8 for the third segment, which Hyadb predicts at -7.7% of slope at ff_hot. The finger limit therefore steps down until every segment's predicted slope error is within the segment testbench's 2% at every corner, which gives seven. The slopes are 1/6, 1/3, 2/3, 4/3, 3/1 and 7/1.
- Each segment is drawn from unit devices: the input copy 8/8 with an 8/2 cascode, the offset pair in eight 1/8 pfet fingers a side, and the slope mirror in 1/8 fingers. The offset pair is sparse on purpose. With four 2/8 fingers a side, its copy sat at the slope diode's V_SG and read the slope -2.4% and the knee -2.7% at ff_hot on the extracted vga_seg4. Eight 1/8 fingers give -1.3% and -1.2%.
- The bias cell's reference is a native follower too, so its outputs span 0.58 (ss_cold) to 1.62 (ff_hot) times their tt value, and the WTA's bias, the CMFB and the cascode bias follow it. The cascode bias is the current and cascode width that give the largest least margin, over every corner, of the input copy at the top of the span and of the master's cascode at the bottom. A larger current starves the master's cascode at ff_hot and a smaller one the copy at ss_cold. The tables put the best at 100 nA (tt) into the 0.5/8 diode with an 8/2 cascode, and ngspice keeps every device of the emitted netlist 50 mV past V_DSAT at all corners.

Budgets
-------

- The branch table gives the supply current of each branch at the top of the span at every corner, from the tables and the follower model. The string follows the corner's sheet resistance, and the bias cell's outputs follow its native reference. The worst is 7.62 uA at ff_hot, against the design target of 8.5 uA. ngspice gives 7.74 uA for the emitted netlist there, 6.45 uA at ff_cold against 6.50 uA, and 5.66 uA at tt against 5.67 uA (``tests/test_invariants.py`` holds them within 20%).
- The linear-in-dB budget of 2 dB is split in the design input into ripple (0.5 dB), compression residue (0.3 dB), corner copy error (0.3 dB) and mismatch (0.9 dB). The report puts the quantized law's ripple at 0.62 dB, over its term, and the whole error before mismatch at 0.39 dB to 0.85 dB over the corners. The latter includes each segment's slope and knee error at every corner, predicted from the g_ds tables with the offset copy on the slope diode's node and the slope copy at the winner's node. For vga_seg4 at ff_hot, with its output held at 0.45 V as in its testbench, this gives -1.64% and -1.17% against -1.33% and -1.22% from its testbench on the extracted cell.
- The mismatch term is predicted from the ratio pairs' sigma at each segment's first point, each lifted by the offset form, and held on the worst of 40 samples as 2.2 sigma. It comes to 7.3 dB and is not met. The largest term is the converter's follower pair, the vctrl follower against a segment's offset follower, whose threshold difference of about 20 mV moves a knee by about a third of a segment. Forty sampled pairs at vga_seg4's tap give a sigma of 5.5 nA against the predicted 5.2 nA (``tests/test_sizing.py``).
- The area limit is split between the cells in the design input, and the report sets each cell's gate and resistor area beside its share. The drawn cells are several times their gate area. In ``signoff run`` the six segments measure 2218 um2 each, 13.3k um2 against a share of 13.5k um2, and vga_wta 1355 um2.

Transfer against the law
------------------------

The law's error is computed from the breakpoints alone, so we hold it against the block's simulated dc transfer. The invariant is that both curves, each taken as its distance from its own straight line in dB, agree to 0.3 dB at every point of the span.

- The emitted schematic netlist of the block is swept in vctrl over the span in 2 mV steps (206 points), with inp = inn = 0.70 V and imon held at 0.6 V as in the port table. imon, the drain current of the converter's I_A master and that of every WTA input device are saved.
- The analytic curve is the law's max-of-lines output at the I_IN that the sized converter gives at each vctrl at tt.
- Both curves are turned to dB and each is taken as its signed distance from its own least-squares line against vctrl. The figure is the largest pointwise difference between the two distances.
- Each segment's slope and knee are fitted from imon against the simulated I_A over the middle half of the region where that segment's WTA input carries the most. The slope is compared with p/q and the knee with the segment's offset in I_A (pedestal plus X0).

In ``pytest tests/test_transfer.py`` at tt the worst difference is 0.140 dB at vctrl = 0.314 V, just past the hand-over from segment 3 to segment 4 at 0.310 V, so the invariant holds. The difference steps up at every hand-over and decays along the segment. To find the term behind it, the same comparison is made against refined analytic curves. The sized generator is the sizing's own model of the segments at tt, with the follower model and each segment's predicted slope and knee error, and two of its rows keep only one kind of error.

============================================================ ========= ==========
analytic curve                                               worst dB  at vctrl V
============================================================ ========= ==========
law (the invariant)                                          0.140     0.314
law with the sizing's model of the WTA copy into imon        0.135     0.314
sized generator with the WTA copy model                      0.087     0.384
sized generator with its knee errors alone, WTA copy model   0.077     0.246
sized generator with its slope errors alone, WTA copy model  0.137     0.316
============================================================ ========= ==========

The WTA copy into imon reads +8.39% at the bottom of the span and +1.04% at the top, a bend of 0.61 dB, but only 0.065 dB of it is left from its own straight line. The bend is therefore absorbed. The residue comes from the segments' knee errors (-0.16% to -0.67% at tt), which the offset form lifts at each segment's first point, so every segment starts a little early and high.

The same run gives the segment fits below, in percent. The imon columns carry the WTA copy's own gain, which is a level in dB and leaves the linear-in-dB error alone. The columns of each segment's own output (its WTA input device) are fitted the same way and agree with the sizing's predicted copy errors at tt within 0.1 point.

======= ======= ============ ============ =========== =========== ============ ============
segment slope   imon slope   imon knee    own slope   own knee    sized slope  sized knee
======= ======= ============ ============ =========== =========== ============ ============
1       1/6     +6.68        -1.57        +0.53       -0.63       +0.56        -0.67
2       1/3     +4.78        -1.22        +0.08       -0.45       +0.04        -0.42
3       2/3     +3.27        -1.04        -0.10       -0.41       -0.15        -0.40
4       4/3     +1.81        -0.92        -0.26       -0.40       -0.32        -0.38
5       3/1     +0.05        -0.54        -0.84       -0.17       -0.80        -0.16
6       7/1     -1.10        -0.45        -1.05       -0.20       -1.04        -0.18
======= ======= ============ ============ =========== =========== ============ ============

The test holds every imon slope within 10% of p/q and every knee within the segment cell's 2.5% goal, and each segment's own output within 0.5 point of the prediction. ``python3 -m hyadb.transfer`` prints the same report. Only tt is run, and the other corners are not.

Predicted figures
-----------------

``hyadb.predict`` gives a figure for each row that the dc, ac, noise and thd testbenches print, from the sizing and the device tables alone. It is held against ngspice on the emitted schematic netlist to 1 dB for figures in dB and to 20% of the simulated value for the others. A prediction that misses is kept as an expected failure with its measured miss and listed as pending.

======================== ===================================================================================
figure                   prediction
======================== ===================================================================================
gain, range, lin_err     20 log10(gm R_out) at the tail current that the generator and the tail copy give at each vctrl, with R_out the load resistor in parallel with the r_o of the pair, the load and the trim
supply                   the branch table at the top of the span
output common mode       vref, which the CMFB holds at the resistors' midpoint
bandwidth                1 / (2 pi R_out C) with 2 pF of load and 0.15 pF of node capacitance
thd                      harmonics of the pair's EKV law over one period, its inversion level fitted to gm/I_D against the table's weak-inversion plateau, with the input peak for 100 mVpp at the predicted mid-span gain (a^2 / 12 of tanh in weak inversion)
noise                    sqrt(2 i_n^2) / gm, where i_n^2 is one output's noise current from the noise tables (pair, load, trim copies) and 4kT / R_L, over 20 Hz to 20 kHz
gain sigma               the tail's 4:1 copy, the winning segment's copy errors at mid span lifted by the offset form, and the pair's offset, each taken to dB through the gain's slope in ln I_T
area                     drawn gate and resistor area, a lower bound and not the cell area
======================== ===================================================================================

``python3 -m hyadb.predict tt ss_cold ff_hot`` gives the table below, under the kit's ngspice start-up and with the dc testbench as a staircase. The same figures are held in ``pytest tests/test_predict.py``. The bandwidth and the ac gain are given at the five control points, from the bottom of the span to the top.

============ ========= ============================== ============================== ==============================
figure       corner    predicted                      ngspice                        worst difference
============ ========= ============================== ============================== ==============================
range_db     tt        33.57                          33.48                          +0.09 dB
range_db     ss_cold   33.91                          33.74                          +0.18 dB
range_db     ff_hot    33.04                          33.23                          -0.19 dB
lin_err_db   tt        0.53                           0.45                           +0.09 dB
lin_err_db   ss_cold   0.86                           0.78                           +0.08 dB
lin_err_db   ff_hot    0.35                           0.34                           +0.01 dB
idd_max_ua   tt        5.67                           5.72                           -1.0%
idd_max_ua   ss_cold   4.27                           4.25                           +0.5%
idd_max_ua   ff_hot    7.62                           7.82                           -2.6%
gain_mid_db  tt        9.21                           9.53                           -0.32 dB
gain_mid_db  ss_cold   9.88                           10.20                          -0.31 dB
gain_mid_db  ff_hot    8.29                           8.81                           -0.53 dB
vocm_min_v   tt        0.700                          0.697                          +0.4%
vocm_min_v   ss_cold   0.700                          0.695                          +0.7%
vocm_min_v   ff_hot    0.700                          0.698                          +0.3%
vocm_max_v   tt        0.700                          0.698                          +0.3%
vocm_max_v   ss_cold   0.700                          0.698                          +0.3%
vocm_max_v   ff_hot    0.700                          0.699                          +0.2%
gain_db      tt        -7.8 1.2 9.2 17.8 25.7         -7.4 1.5 9.5 18.2 26.1         -0.44 dB
gain_db      ss_cold   -7.7 1.8 9.9 18.4 26.2         -7.3 2.1 10.2 18.7 26.5        -0.49 dB
gain_db      ff_hot    -8.1 0.3 8.3 16.9 25.0         -7.8 0.7 8.8 17.4 25.4         -0.58 dB
bw_khz       tt        41.2 41.5 42.3 44.5 50.2       43.9 44.1 45.0 47.5 53.6       -6.4%
bw_khz       ss_cold   36.0 36.3 37.1 39.2 44.7       38.0 38.3 39.1 41.5 47.4       -5.7%
bw_khz       ff_hot    48.2 48.6 49.4 51.7 57.8       51.8 52.0 53.0 55.6 62.2       -7.0%
vn_in_uvrms  tt        10.53                          10.36                          +1.6%
vn_in_uvrms  ss_cold   9.79                           9.63                           +1.7%
vn_in_uvrms  ff_hot    11.41                          11.27                          +1.3%
thd_pct      tt        0.430                          0.360                          +19.5%
thd_pct      ss_cold   0.475                          0.391                          +21.5%
thd_pct      ff_hot    0.398                          0.321                          +23.8%
gain_sigma   tt        1.40 dB                        1.65 dB over 40 samples        -0.25 dB
============ ========= ============================== ============================== ==============================

Every figure but thd is within its tolerance at the three corners. The thd prediction reads 20% to 24% high, outside the 20% at ss_cold and ff_hot, and stands on the pending list as ``hyadb:predict:thd``. About 8% of it comes from the mid-span gain, which is predicted 0.3 dB to 0.5 dB low, so the input for 100 mVpp out is taken too large. With the tanh law a^2 / 12 it read higher still, and the EKV law of the pair at its inversion level of 0.03 to 0.07 brought it to these figures. The bandwidth is predicted 6% to 7% low at every point and corner.

Before the runs started ngspice with the kit's init file, the same comparison ran in ngspice's default mode, where vga_ctrl's nf=8 mirror and the compensation banks are other devices. There every figure was within its tolerance, thd read 16% to 17% high and the mid-span gain 0.13 dB to 0.31 dB low, and the ff_hot figures came from the default mode alone, since the dc sweep at ff_hot was voided under the kit's start-up.

The gain sigma is held against 40 fixed-seed mismatch samples of the dc testbench at tt under the kit's start-up (``hyadb.predict.sampled_dc``), which give 1.65 dB against the predicted 1.40 dB and the 0.5 dB stretch row. In ngspice's default mode the same seeds gave 1.41 dB. The same samples put the linear-in-dB error at 4.56 dB on the worst of 40 (median 1.76 dB, 15 of 40 above the 2 dB row), where the sizing's mismatch term predicts 7.85 dB, so that prediction is a listed miss too.

The figures below have no simulated counterpart.

- The drawn gate and resistor area is 7266 um2, of which the compensation banks take 2816 um2. It is a lower bound, because the drawn segments measure about nine times their gate area and vga_wta about three times, and the top cell is not drawn.
- The WTA's settling after a control step is not predicted. It is a large-signal slew of a losing cell's input node into its compensation bank.
- The common-mode settling and ripple are not predicted, because the sizing holds no model of the CMFB loop's poles. On the schematic the common mode settles within 4.1 us (see "Testbenches of the block", section "Figures on the schematic").
- These three rows stand on the pending list as ``hyadb:predict:wta_settling``, ``hyadb:predict:cm_settling`` and ``hyadb:predict:cm_ripple`` until they are predicted.

WTA compensation
----------------

The winning WTA cell closes a loop from its input node through its pfet and nfet followers to vc and back through its input device. vc carries the gates of the core's tail, so it sets a pole near 150 kHz, and without compensation the loop crossed unity at 1.6 MHz to 3.2 MHz with no phase margin left. The whole block then oscillated with an 18 us period at the bottom of the span (tt).

vga_comp places a bank of pfet_01v8_lvt capacitors (8/8, nf = 8, gate on the input node) on each WTA input. The bank makes the input node the dominant pole, and the loop crosses unity near gm * 0.65 / C, with gm of the input device at the largest current that the cell passes at any corner. Hyadb sizes each bank for a crossing at 70 kHz, which gives 1, 2, 3, 6, 12 and 20 units from segment 1 to segment 6 in the default design. ``tests/test_stability.py`` breaks the loop at the winning follower's gate and holds at least 45 degrees at the middle and three quarters along every segment and at the top of the span, at tt, ss_cold and ff_hot. ``python3 -m hyadb.stability`` prints every point. The margin falls with the cell's current and with the corner's speed, from 83.6 degrees (ff_hot, segment 2) to 54.3 degrees at ss_cold three quarters along segment 6, and 50.4 degrees at the top of the span (ss_cold, a separate run of the same loop at 0.51 V).

Checks
------

- ``tests/test_invariants.py`` holds every size to the 5 nm grid, the kit's minimums and the legal-size scan, every judged device 50 mV past V_DSAT at seven corners and eight control points on the emitted netlist, and the supply at the top of the span at ff_cold and ff_hot.
- Losing WTA cells and the segments that do not carry the output at a control point are exempt by role. Everything else is judged, which includes the core, the converter, the followers and the bias.
- At ff_hot and the bottom of the span a segment whose offset lies well above I_A still sources up to 2.47 nA into its losing WTA input (ngspice 2.46 nA in cell 6), against a winner of 5.00 nA (ngspice 4.98 nA), because the offset copy's small V_SD is the slope mirror's V_SG. The current enters a losing cell, and imon follows the winner.
