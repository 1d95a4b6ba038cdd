Testbenches of the block
========================

The five testbenches of ``vga`` are written by ``hyadb size`` from the sized design (``hyadb/templates/benches``), so the span, the five ac points, mid span and the segment middles follow a re-sized block. Each is a plain ngspice deck that prints its figures as ``name = value``. Every bench drives the input through one differential source split evenly about 0.70 V, holds imon at 0.6 V and loads each output with 2 pF.

========= ========================================================================================== ===============================================
bench     what it runs                                                                               prints
========= ========================================================================================== ===============================================
dc        a staircase of vctrl over the span in 10 mV steps, at +5 mV and -5 mV differential input   range_db, lin_err_db, idd_max_ua, gain_mid_db, vocm_min_v, vocm_max_v
ac        ac at five points evenly across the span, then a 50 mV common-mode input step at each end bw_khz and gain_db at each point, cm_settle_us and cm_ripple_mv at each end
thd       the gain at 1 kHz sets the input for 100 mVpp out, then four cycles of 256 samples         thd_pct, swing_mvpp, and ngspice ``fourier`` of the last cycle
noise     .noise at the top of the span, 20 Hz to 20 kHz, referred to the differential source      vn_in_uvrms
step      vctrl stepped from the middle of each segment to the middle of the next, up and down      settle_us, ten values
========= ========================================================================================== ===============================================

lin_err_db is the largest distance of the gain in dB from its own least-squares line against vctrl at that corner. The common-mode settling band is 1% of the 50 mV step, and the ripple is taken over the last 100 us of a 450 us run. The thd figure is a discrete Fourier sum over exactly four cycles with a rectangular window, which agreed with ngspice's ``fourier`` (0.3728% against 0.3729% at tt in a plain ngspice run of the emitted deck). settle_us is the time after the step until imon stays within 1% of its value at 300 us.

The dc testbench
----------------

Sign-off starts ngspice with the kit's init file, whose ``ngbehavior=hsa`` puts ngspice in HSPICE compatibility. In that mode a dc analysis solves every point afresh from its junction guesses, as an operating point, rather than from the point before. The block's operating point does not converge from those guesses within ngspice's 100 iterations, so a dc sweep went through gmin stepping at every one of its 84 points (46 s at tt), and at ff_hot one stepping ran the xhigh_po body expression out of range and voided the run.

The dc testbench therefore reaches its points as a staircase in one transient run. vctrl steps by 10 mV every 10 ms, and the differential input is +5 mV for the first 5 ms of each step and -5 mV for the second. ``linearize`` reads the outputs at the end of every half, so only the first point is solved from junction guesses and every other point starts from the last, as a dc sweep does in ngspice's default mode. A half of 5 ms is far longer than the slowest hand-over (about 160 us). The run uses Gear integration, because the trapezoidal rule rings on the long time steps of the flat halves and moved the gain by up to 0.04 dB.

At tt, ss_cold and ff_hot the staircase gives the same six figures, to the digits printed, as ngspice's dc sweep of the same netlist under the kit's start-up (at ff_hot with ``.option itl1=1000 itl2=1000``, which lets the sweep finish in 52 s). ``tests/test_dc_staircase.py`` holds the staircase to such a sweep at tt in CI. A dc run under ``signoff sim`` takes 6.6 s at tt, against 50.6 s for the sweep, and all 40 sampled runs at tt give their figures.

Figures on the schematic
------------------------

``signoff sim signoff/vga.toml BENCH --schematic --samples 0`` for each bench, under the kit's ngspice start-up and with the dc staircase, gave the figures below at the seven corners of the specification. The worst corner of each row is named.

============================ ==================== ========================== ==============
row                          limit                seven corners              worst
============================ ==================== ========================== ==============
gain_range (dB)              at least 30          32.92 to 33.85             ff_cold
lin_err (dB)                 at most 2            0.34 to 0.78               ss_cold
supply_current (uA)          at most 10           4.25 to 7.82               ff_hot
bandwidth (kHz)              at least 20          38.0 to 64.3               ss_cold, bottom
thd (%)                      at most 1            0.32 to 0.39               ss_cold
vocm_min, vocm_max (V)       0.65 to 0.75         0.695 to 0.699             ss_cold
cm_settling (us)             at most 100          0 to 4.1                   ss_cold
cm_ripple (mV)               at most 2            under 2e-7                 tt_cold
noise (uVrms, stretch)       at most 20           8.43 to 12.95              ss_hot
wta_settling (us, stretch)   at most 20           68 to 156                  ss_cold, missed
============================ ==================== ========================== ==============

Over 40 fixed-seed mismatch samples at tt (``--corner tt --samples 40``) the gain at mid span has a sigma of 1.65 dB against the 0.5 dB stretch row, and lin_err reaches 4.56 dB on the worst sample, with 15 of 40 above the 2 dB row.

Hand-over settling
------------------

The control step misses its 20 us stretch row at every corner. At a hand-over the new winner's input node has been held near vss as a loser, and it must slew up by about 0.35 V into its compensation capacitor (see the design review, W2) with only the few nA that its segment has over the old winner. From the middle of segment 3 to the middle of segment 4 at tt, imon reached -17% in 10 us, stayed there while the node slewed, and settled to 1% after about 140 us. The loop itself is not slow: once the node has arrived, imon settles within a few us.

Crossings
---------

``python3 doc/studies/crossing.py`` runs the dc and ac testbenches once, outside CI, at the crossings that the specification's corners leave out: ss with fast passives at -20 C, ff with slow passives at 85 C, and the mixed process corners sf and fs at -20 C and 85 C with typical passives.

============================ =========== ============ ============== ============== ==========
crossing                     range dB    lin_err dB   supply uA      bandwidth kHz  vocm V
============================ =========== ============ ============== ============== ==========
ss, fast passives, -20 C     33.94       0.81         5.61           51.5 to 63.1   0.695
ff, slow passives, 85 C      33.11       0.30         5.94           38.4 to 46.6   0.698
sf, -20 C                    30.00       0.72         5.39           44.1 to 53.8   0.696
sf, 85 C                     22.78       3.81         6.81           44.4 to 53.0   0.697
fs, -20 C                    34.83       0.94         4.70           43.7 to 54.1   0.698
fs, 85 C                     30.68       2.19         5.82           43.8 to 52.4   0.699
============================ =========== ============ ============== ============== ==========

These are from a run under the kit's ngspice start-up with the dc staircase (74 s). The passive crossings hold every row, and the common mode settles within 4.6 us at all six. The mixed process corners do not. At sf and -20 C the range is 30.00 dB, at the row itself. At sf and 85 C the bottom of the law is lost, and at fs and 85 C lin_err is 2.19 dB. An earlier run in ngspice's default mode found at sf and 85 C the converter's I_A at the bottom of the span at 124 nA against 77 nA at tt, and the winner at 16.4 nA against 4.1 nA, and at fs and 85 C an idle segment's WTA input (cell 6) at 0.47 V carrying the output at the bottom of the span. Both stand in ``signoff/pending`` as cases to mend.
