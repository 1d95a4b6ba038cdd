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

Three more testbenches run a single extracted cell: ``benches/wta.sp`` (vga_wta), ``benches/seg.sp`` (vga_seg4) and ``benches/core.sp`` (vga_core). The core testbench is written by ``hyadb size`` with its prediction table, and its rows and figures are in the core notes (section Sign-off testbench).

The dc testbench
----------------

Sign-off starts ngspice with the kit's init file, whose ``ngbehavior=hsa`` puts ngspice in HSPICE compatibility. In that mode a dc analysis solves every point afresh from its junction guesses, as an operating point, rather than from the point before. The block's operating point does not converge from those guesses within ngspice's 100 iterations, so a dc sweep went through gmin stepping at every one of its 84 points (46 s at tt), and at ff_hot one stepping ran the xhigh_po body expression out of range and voided the run.

The dc testbench therefore reaches its points as a staircase in one transient run. vctrl steps by 10 mV every 10 ms, and the differential input is +5 mV for the first 5 ms of each step and -5 mV for the second. ``linearize`` reads the outputs at the end of every half, so only the first point is solved from junction guesses and every other point starts from the last, as a dc sweep does in ngspice's default mode. A half of 5 ms is far longer than the slowest hand-over (about 130 us). The run uses Gear integration, because the trapezoidal rule rings on the long time steps of the flat halves and moved the gain by up to 0.04 dB.

At tt, ss_cold and ff_hot the staircase gives the same six figures, to the digits printed, as ngspice's dc sweep of the same netlist under the kit's start-up (at ff_hot with ``.option itl1=1000 itl2=1000``, which lets the sweep finish in 52 s). ``tests/test_dc_staircase.py`` holds the staircase to such a sweep at tt in CI. A dc run under ``signoff sim`` takes 6.6 s at tt, against 50.6 s for the sweep, and all 40 sampled runs at tt give their figures.

Figures on the schematic
------------------------

The spec check of ``signoff run signoff/vga.toml`` ran every bench on the schematic, under the kit's ngspice start-up and with the dc staircase, and gave the figures below at the seven corners of the specification, on the line form with the WTA's 8/1 pfet followers and the sinks on its inputs. The worst corner of each row is named.

============================ ==================== ========================== ==============
row                          limit                seven corners              worst
============================ ==================== ========================== ==============
gain_range (dB)              at least 30          32.01 to 33.33             ff_hot
lin_err (dB)                 at most 2            0.33 to 1.15               ss_cold
supply_current (uA)          at most 10           3.35 to 6.97               ff_hot
bandwidth (kHz)              at least 20          38.1 to 63.7               ss_cold, bottom
thd (%)                      at most 1            0.31 to 0.42               ss_cold
vocm_min, vocm_max (V)       0.65 to 0.75         0.696 to 0.699             ss_cold
cm_settling (us)             at most 100          0 to 3.6                   ss_cold
cm_ripple (mV)               at most 2            under 2e-7                 ss_hot
noise (uVrms, stretch)       at most 20           8.63 to 13.15              ss_hot
============================ ==================== ========================== ==============

Over 40 fixed-seed mismatch samples at tt (seeds 1 to 40) the gain at mid span has a sigma of 0.322 dB against the 0.5 dB stretch row, and lin_err reaches 1.14 dB on the worst sample (``signoff run``). The design before the 8/1 followers and the sinks gave 0.468 dB and 1.04 dB, and the first line-form design 0.370 dB and 1.29 dB on the same seeds (design review H5).

Hand-over settling
------------------

The step testbench steps vctrl from the middle of each segment to the middle of the next and back, with the middles of the sized law at tt, and reads how long imon takes to stay within 1% of its value at 300 us. The table gives the worst and the least of the ten steps on the schematic of the built block (``signoff run``), and the worst with vga_wta and the six segments taken from their extraction in the last ``signoff run`` and the rest on the schematic (``python3 doc/studies/wta_handover.py --extracted --variants built``). vga_comp is not drawn yet, so its banks are the schematic's in both.

========= ======================= ======================== =====================================
corner    worst step, schematic   least step, schematic    worst step, extracted vga_wta and segments
========= ======================= ======================== =====================================
tt        40.9                    27.0                     45.3
tt_cold   58.8                    12.1                     64.4
tt_hot    53.9                    18.7                     60.4
ss_cold   69.9                    5.9                      81.5
ss_hot    54.1                    32.8                     60.4
ff_cold   33.7                    13.0                     37.2
ff_hot    43.9                    8.7                      49.2
========= ======================= ======================== =====================================

All figures are in us. 63 of the 70 steps are outside the 20 us stretch row. With the 4/2 followers and no sinks the worst steps were 53.1 us at tt and 33.8 us to 120.8 us on the schematic. The same bench on the first line-form design, with a 100 nA tail, a 20 nA cell bias and pfet banks of 0.5 pF to 10 pF, gave 100.9 us to 216.2 us at tt and 76.2 us to 263.9 us at ss_cold (``python3 doc/studies/wta_handover.py``, variant first).

A hand-over has three parts. The new winner's segment output moves through its slope mirror, which takes up to 22 us at tt for the top segment alone (outputs held at 0.35 V, ``python3 doc/studies/wta_handover.py --segments``). The new winner's input node then rises from its loser's level near vss to the winner's level, about 0.3 V, into its bank and its own capacitance, with only the difference between its segment's output and the old winner's. The old winner's node falls the same way until its follower lets go of vc. At tt the new winner leads by 13% to 21% at the end of each step. At other corners the knees move, and some steps end within 3% to 5% of a tie of two segments (up steps at ss_cold, down steps at the hot corners), where the time goes as one over that lead. The loop's own approach to its point takes a few us once the node has arrived. The figures of this paragraph are from the design before the 8/1 followers and the sinks, and were not run again. ``hyadb.settling`` predicts the steps from the sizing (the sizing notes, section Predicted figures).

Crossings
---------

``python3 doc/studies/crossing.py`` runs the dc and ac testbenches outside sign-off at the crossings that the specification's corners leave out: ss with fast passives at -20 C, ff with slow passives at 85 C, and the mixed process corners sf and fs at -20 C and 85 C with typical passives. In this kit sf has fast nfets, natives included, and slow pfets, and fs the reverse. The study also runs the WTA testbench at sf and fs, and the dc and ac testbenches at the six hot and cold corners of the specification with every xhigh_po body at its value at the corner's temperature (``hyadb.passives``), because ngspice leaves the body at its 25 C value. ``tests/test_crossings.py`` holds the binding rows of all twelve and the WTA goals at the four mixed corners.

The figures below are from a run of the study on the schematic under the kit's ngspice start-up, at the commit that brought the WTA's 8/1 pfet followers and the sinks on the WTA inputs. The first figure of each pair is from a run of the same study on the commit before it (WTA followers 4/2, no sinks).

============================ ================ ================ ============ ==============
crossing                     range dB         lin_err dB       supply uA    bandwidth kHz
============================ ================ ================ ============ ==============
ss, fast passives, -20 C     32.96 / 33.41    0.78 / 1.22      4.11 / 4.37  51.5 to 60.7
ff, slow passives, 85 C      29.27 / 31.92    2.04 / 1.09      5.31 / 5.34  38.4 to 47.2
sf, -20 C                    30.90 / 31.28    0.53 / 0.70      4.24 / 4.36  44.1 to 53.0
sf, 85 C                     26.61 / 31.42    2.70 / 1.11      5.81 / 5.82  44.1 to 53.0
fs, -20 C                    33.37 / 33.87    0.56 / 1.15      3.62 / 3.86  43.7 to 53.1
fs, 85 C                     20.03 / 32.34    4.38 / 0.74      5.06 / 5.17  43.8 to 52.7
============================ ================ ================ ============ ==============

The bandwidth is of the design after the change, and it moved by less than 1 kHz. Before the change, the bottom of the law was lost at sf and 85 C, because the winner's input node fell to 0.02 V and the output copy read the smallest winner 131% high, and at fs and 85 C and at ff with slow passives at 85 C, because the idle segments' output fingers passed more current into their WTA inputs than the winner carried (design review, section Findings at the crossings).

``python3 doc/studies/crossing.py --samples 40`` runs the dc testbench over seeds 1 to 40 of the kit's mismatch section at fs and at sf at 85 C. Every sample meets range and lin_err at both: 31.42 dB to 33.44 dB and up to 1.37 dB at fs, and 30.37 dB to 32.47 dB and up to 1.68 dB at sf, which leaves the least margin on range.

With the resistor's drift applied, every binding row holds at the six hot and cold corners. The supply at the top of the span rises from 6.97 uA to 7.87 uA at ff_hot, the lowest bandwidth falls from 38.1 kHz to 33.9 kHz at ss_cold, and the range stays between 32.03 dB and 33.29 dB.

The WTA testbench at the mixed corners, with the 8/1 followers:

============ ============== ================ ==============
corner       copy_small %   copy_large %     copy_spread %
============ ============== ================ ==============
sf, -20 C    6.58           -2.50            9.08
sf, 85 C     9.78           -2.25            12.02
fs, -20 C    -6.02          -8.51            2.49
fs, 85 C     -3.85          -6.71            2.85
============ ============== ================ ==============

The goals that sign-off holds at the seven corners are -5% to 10% on the copy and 3.1% to 6.1% on the spread. The spread misses at all four and the copy of the smallest winner at fs and -20 C, and these stand in ``signoff/pending``.
