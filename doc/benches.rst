Testbenches of the block
========================

The five testbenches of ``vga`` are written by ``hyadb size`` from the sized design (``hyadb/templates/benches``), so the span, the five ac points, mid span and the segment middles follow a re-sized block. Each is a plain ngspice deck that prints its figures as ``name = value``. Every bench drives the input through one differential source split evenly about 0.70 V, holds imon at 0.6 V and loads each output with 2 pF.

========= ========================================================================================== ===============================================
bench     what it runs                                                                               prints
========= ========================================================================================== ===============================================
dc        two sweeps of vctrl over the span in 10 mV steps, at +5 mV and -5 mV differential input    range_db, lin_err_db, idd_max_ua, gain_mid_db, vocm_min_v, vocm_max_v
ac        ac at five points evenly across the span, then a 50 mV common-mode input step at each end bw_khz and gain_db at each point, cm_settle_us and cm_ripple_mv at each end
thd       the gain at 1 kHz sets the input for 100 mVpp out, then four cycles of 256 samples         thd_pct, swing_mvpp, and ngspice ``fourier`` of the last cycle
noise     .noise at the top of the span, 20 Hz to 20 kHz, referred to the differential source      vn_in_uvrms
step      vctrl stepped from the middle of each segment to the middle of the next, up and down      settle_us, ten values
========= ========================================================================================== ===============================================

lin_err_db is the largest distance of the gain in dB from its own least-squares line against vctrl at that corner. The common-mode settling band is 1% of the 50 mV step, and the ripple is taken over the last 100 us of a 450 us run. The thd figure is a discrete Fourier sum over exactly four cycles with a rectangular window, which agreed with ngspice's ``fourier`` (0.3728% against 0.3729% at tt in a plain ngspice run of the emitted deck). settle_us is the time after the step until imon stays within 1% of its value at 300 us.

Figures on the schematic
------------------------

``signoff sim signoff/vga.toml BENCH --schematic --samples 0`` for each bench at commit e8d7ed4 gave the figures below at the seven corners of the specification. The step row is from ``signoff run`` at commit 4d3d14c, where the step testbench's time step became 1 us. The worst corner of each row is named.

============================ ==================== ========================== ==============
row                          limit                seven corners              worst
============================ ==================== ========================== ==============
gain_range (dB)              at least 30          32.93 to 33.86             ff_cold
lin_err (dB)                 at most 2            0.37 to 0.78               ss_cold
supply_current (uA)          at most 10           4.25 to 6.52               ff_cold
bandwidth (kHz)              at least 20          38.0 to 64.3               ss_cold, bottom
thd (%)                      at most 1            0.32 to 0.39               ss_cold
vocm_min, vocm_max (V)       0.65 to 0.75         0.695 to 0.698             ss_cold
cm_settling (us)             at most 100          0 to 4.1                   ss_cold
cm_ripple (mV)               at most 2            under 1e-6                 ff_cold
noise (uVrms, stretch)       at most 20           8.43 to 12.95              ss_hot
wta_settling (us, stretch)   at most 20           68 to 156                  ss_cold, missed
============================ ==================== ========================== ==============

The dc figures cover six corners. At ff_hot the run was voided by ngspice (``out of range for ^`` in the xhigh_po body expression) during the gmin stepping that signoff's ngspice set-up needs at every sweep point (``ngbehavior=hsa``). The same deck in ngspice's default mode converges at every point without stepping, and ``tests/test_predict.py`` runs it at ff_hot (33.30 dB of range, 0.39 dB of lin_err, 7.74 uA). The pending list keeps these rows with a reason that starts with ``tool:``.

The dc sweep takes 46 s at tt under signoff against 3 s in the default mode, because every point falls back to gmin stepping. We traced it to the core: the generator alone converges point to point, and so does the core with its load reference fed from an ideal source. A sweep in 10 mV steps rather than 5 mV halves the time of the 40 sampled runs that the gain_sigma and lin_err_mismatch rows ask for.

Hand-over settling
------------------

The control step misses its 20 us stretch row at every corner. At a hand-over the new winner's input node has been held near vss as a loser, and it must slew up by about 0.35 V into its compensation capacitor (see the design review, W2) with only the few nA that its segment has over the old winner. From the middle of segment 3 to the middle of segment 4 at tt, imon reached -17% in 10 us, stayed there while the node slewed, and settled to 1% after about 140 us. The loop itself is not slow: once the node has arrived, imon settles within a few us.

Crossings
---------

``python3 doc/studies/crossing.py`` runs the dc and ac testbenches once, outside CI, at the crossings that the specification's corners leave out: ss with fast passives at -20 C, ff with slow passives at 85 C, and the mixed process corners sf and fs at -20 C and 85 C with typical passives.

============================ =========== ============ ============== ============== ==========
crossing                     range dB    lin_err dB   supply uA      bandwidth kHz  vocm V
============================ =========== ============ ============== ============== ==========
ss, fast passives, -20 C     33.93       0.87         5.51           51.5 to 62.7   0.695
ff, slow passives, 85 C      33.17       0.37         5.89           38.4 to 46.5   0.698
sf, -20 C                    27.83       1.76         4.81           44.1 to 51.3   0.696
sf, 85 C                     22.27       3.77         6.63           44.4 to 52.4   0.697
fs, -20 C                    34.85       0.98         4.65           43.7 to 53.9   0.698
fs, 85 C                     30.55       2.26         5.75           43.8 to 52.2   0.699
============================ =========== ============ ============== ============== ==========

The passive crossings hold every row, and the common mode settles within 4.1 us at all six. The mixed process corners do not. At sf and 85 C the converter's I_A at the bottom of the span reads 124 nA against 77 nA at tt, and the winner 16.4 nA against 4.1 nA, so the bottom of the law is lost. At fs and 85 C an idle segment's WTA input (cell 6) sits at 0.47 V and carries the output at the bottom of the span. Both stand in ``signoff/pending`` as cases to mend.
