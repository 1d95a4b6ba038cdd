Sizing of the block
===================

``hyadb size designs/vga.toml`` sizes every cell of ``vga`` from the design input, the device tables and an ngspice characterisation of the segments' line at every corner, and writes the netlists, ``layout/params.tcl`` and the report ``doc/sizing.txt``. The figures below come from that report for the default design unless a run is named. Those marked "our run" are the sizing's own values from a run of ``hyadb.sizing.size`` on the default design, which the report does not print. The steps run in this order.

Gain law and range
------------------

- The core's tail is four WTA input units on vc, so it carries four times the winner current. The winner runs up to 300 nA, which puts the tail at 1.2 uA at the top of the span.
- The core is sized first (``doc/core.rst``). Its compression between the ends of the tail range is taken from the tables at all seven corners, and the generator spans the block's 30 dB plus the worst compression (4.88 dB at ss_cold) plus 3 dB, which is 37.9 dB. The winner therefore starts at 3.83 nA.
- The WTA's output copy is predicted at the core's tail node against the winner's own drain node. The chord target is the winner current that makes the core's gain in dB a straight line in vctrl at tt, through both the compression and this copy.
- The pair's source and the WTA followers' sources sit off their bodies' rails, so the lvt tables carry a V_SB axis. With it the tail node comes out at 0.364 V and 0.227 V at the ends of the span (tt), against 0.362 V and 0.230 V in ngspice.

Control path and span
---------------------

Each segment forms its own line from vctrl less its tap, so there is no control current common to the segments (the generator notes, section The design). The law is fitted in line units, x = S (vctrl - span bottom), with S the slope of one line at tt. The span starts at 0.10 V.

- ``hyadb.lineform`` characterises a unit segment (slope 1/1, output held at 0.45 V, the input node of a winning WTA cell) in ngspice at every corner, first at two taps (0.10 V and 0.40 V) to choose the span. vctrl is ramped in one transient, because a dc sweep under the kit's start-up solves each point afresh and can land on a false solution. JB and the JL feed follow the bias cell's native reference at each corner, as in the block.
- S and the knee are read at tt from the 0.10 V line, through its currents 50 mV and 100 mV above the tap. The report gives S = 0.3272 uA/V and the knee 19.57 mV below the tap.
- The knee moves along vctrl with the corner, mostly as a shift common to the lines, which moves the whole law. In our run of the sizing on the default design (these figures are not printed in the report), the knee of the 0.10 V line lies 3.8 mV below its tap at ss_cold and 39.2 mV below at ff_hot, and its slope runs from 0.272 uA/V (ss_hot) to 0.404 uA/V (ff_cold).
- The span top walks down from 0.55 V in 10 mV steps, and the law is refitted at each step. The sizing takes the first top at which every segment's FA keeps 100 mV of V_DS at its segment's right end (the span top for the last segment) at every corner, read from the corner curves. FA's V_DS is read from a transient, which gives no V_DSAT, so the floor is set in V_DS. The figure is conservative, because FA's source sits higher in a segment than in the characterisation, so the model underestimates its V_GS, which the body effect lifts.
- The slope diode's V_SG takes FA's headroom, most at ss_cold. A segment that misses the floor has its p and q repeated, at most twice, which halves the current per diode finger and keeps the slope.
- The top lands at 0.470 V. Segment 6 sets it: its 8/1 is drawn as 16/2, and its FA keeps 102 mV at the span top (report, segment table). In our run, a top of 0.48 V left it 92 mV with p and q repeated twice. FA's V_DS at the right ends falls from 474 mV in segment 1 to 157 mV in segment 5.
- Each chord with offset X0 puts its tap at span bottom + X0 / S less the knee. A line's knee moves by a few mV with its tap, through the natives' body effect, so the taps are then set twice from curves taken at the taps themselves.
- Every segment above the first has on its WTA input a sink of two bias units in series for each of its output fingers (2.5 nA at tt), which takes an idle segment's off current out (design review Q1). Its segment gives m p / (m q) of its line less m p sinks, so its tap is lowered by a further m q sinks over S, 15 mV to 38 mV. The taps run from 0.0494 V to 0.3647 V. The bias string gives no tap below 0.02 V, and a design whose bottom tap falls lower is refused.
- The corner curves are taken once more at the final taps, and every later figure of the sizing (branch table, compensation, lin_err at each corner, idle leakage) reads them.

Law and segments
----------------

- The breakpoint search of ``hyadb.pwl`` runs in line units. It quantizes each chord's slope to a finger ratio of up to eight fingers a side and judges a set of breakpoints by its worst segment. The slopes are 1/6, 1/3, 3/4, 8/5, 7/2 and 8/1, with peak errors of 0.231 dB to 0.383 dB, and the offsets X0 run from -22.66 nA to 85.17 nA.
- A segment's first point lies 53.1 mV (segment 6) to 69.3 mV (segment 1) above its knee. Every offset in vctrl is divided by this figure at the first point, which is where the mismatch terms below are judged.
- Every segment has the same line cell. The natives FA and FB are 32/0.905 in eight fingers, R is four sections of 55 um of 0.35 um xhigh_po, MS is 2/4, ML 1/8 and JL 1/8, and JB is eight pfet of 2/8 in series at 20 nA. The slope mirror is drawn in pfet fingers of 8/8, p output fingers on q diode fingers, and segment 6 takes 16 on 2.
- The natives are sized for the knee. The tail copy (the four core tail units against the winning WTA input) belongs to the WTA and the core and is taken as it is, and the natives' knee, JB's knee and the slope mirror share the rest of the mismatch term's spread equally in quadrature, at the nearest first point (the generator notes, section Mismatch budget).
- At 3 sigma the 0.9 dB term allows 3.51% at one sigma (our run). The tail copy at the smallest winner takes 3.04%, which leaves 1.02% to each term (report, mismatch terms). A knee of 1.02% at the nearest first point (53.1 mV) is 0.54 mV, which would take natives of about 230 um2 each (our run). Such natives buy nothing that shows while the tail copy stays at 3.04%, so the knee is sized only down to the tail copy's own level at the nearest first point, 1.61 mV, that is 25.9 um2 per native (our run). Eight fingers of 4/0.905, the narrowest scanned, meet it.
- The natives' knee sigma is scaled from the sampled lines of the cell study (the generator notes, section Figures of the cell study), not from the threshold column of the nvt mismatch table, which reads high for native pairs. At 32/0.905 it is 1.52 mV. JB copies its diode stack in the bias cell to 1.30% at one sigma (``hyadb.matching``), which moves the knee by n U_T times that, 0.45 mV. Both figures are from our run.

The bias cell vga_bias holds the string with the taps t1 to t6, vref and the reference tap tref. Its reference is a native follower (1/0.905, body at vss) on tref, 0.122 V in our run, driving 11 sections of 98.63 um of xhigh_po at 25 nA. Every output is a whole number of pfet units of 1/4 off the reference diode:

.. list-table::
   :header-rows: 1

   * - output
     - current at tt
     - drawn as
   * - ibn, WTA tail
     - 100 nA
     - four units (PN)
   * - icm, CMFB
     - 50 nA
     - two units (PM)
   * - ibp, WTA cell bias
     - 20 nA
     - one unit (PP) into an nfet mirror of five diode and four copy units of 1/4 (ND, NP)
   * - jbg, JB's gate
     - 20 nA
     - four nfet units (NJ) sunk off the same mirror out of a diode stack like JB (PBD, eight pfet of 2/8)
   * - jlg, JL's gate
     - 20 nA into two diodes
     - a copy of the stack (PBC) into two nfet diodes of 1/8 (NLD), so each JL carries 10 nA

The cascode bias of the offset form (vcas) is gone with the segments' input copies. The reference follows the native's V_GS and the sheet resistance, so every output moves with it, from 0.577 (ss_cold) to 1.623 (ff_hot) times its tt value in our run. JB and JL in the lines, the WTA's bias and the CMFB follow it, and the characterisation scales JB by the same factor.

Budgets
-------

- The branch table gives the supply current of each branch at the top of the span at every corner. The lines and the segment outputs come from the corner curves at the design's taps, the string from the corner's sheet resistance, and every branch that the bias cell feeds follows its native reference. The worst is 5.41 uA at ff_hot, against the design target of 8.5 uA, and tt takes 3.79 uA, of which the lines carry 0.617 uA and their followers 0.180 uA. ``tests/test_invariants.py`` holds the total against ngspice on the emitted netlist within 20% at tt and ff_hot, and the simulated supply under the target at ff_cold and ff_hot.
- The linear-in-dB budget of 2 dB is split in the design input into ripple (0.5 dB), compression residue (0.3 dB), corner copy error (0.3 dB) and mismatch (0.9 dB).
- The ripple is the quantized law's own error at tt, 0.535 dB, over its term.
- lin_err is predicted at every corner from the corner curves: each line's current at the corner through its finger ratio, the winner's copy into the tail at the corner's own tail node, and the core's gain from the tables. It runs from 0.430 dB (ff_cold) to 1.242 dB (ff_hot). The report sets the worst corner less the ripple, 0.708 dB, against the 0.6 dB of compression residue and corner copy together.
- The mismatch term is judged at each segment's first point, from three terms at one sigma: the knee (natives and JB) divided by vctrl above the knee, the slope mirror (p on q pfet fingers at the line's current per finger) and the tail copy. Their root sum of squares is held at 3 sigma on the worst of 40 samples, because the worst of 40 over six segments and both signs lies near 3 sigma (design review, case Z2). It comes to 1.298 dB, from segment 2, against 0.9 dB, and the report finds that meeting it would take 2.1 times the gate area of every term at once.
- At the first points the knee reads 2.30% to 3.00%, the slope mirror 1.58% to 3.09% and the tail copy 2.37% to 3.04%. The knee stays above its target of 1.44% (the natives' and JB's shares together), because the natives are sized only to the tail copy's level, and the tail copy is the WTA's and the core's, which the sizing takes as they are.
- The area limit is split between the cells in the design input, and the report sets each cell's gate and resistor body area beside its share. The converter's share went to the segments, which now hold 19k um2 of the split. The segments take 5434 um2 of gate and body against it, and the block 10453 um2 against 40k um2. The drawn cells are several times their gate area: in ``signoff run --only drc,lvs,pex`` the six line-form segments measure 1693 um2 to 4436 um2, 15.9k um2 together.

Transfer against the law
------------------------

The law's error is computed from the breakpoints alone, so we hold it against the block's simulated dc transfer. The invariant is that both curves, each taken as its distance from its own straight line in dB, agree to 0.3 dB at every point of the span.

- The emitted schematic netlist of the block is swept in vctrl over the span in 2 mV steps, with inp = inn = 0.70 V and imon held at 0.6 V as in the port table. imon and the drain current of every WTA input device are saved.
- The analytic curve is the law's max-of-lines output at the law's x, S (vctrl - span bottom), at each vctrl.
- Both curves are turned to dB and each is taken as its signed distance from its own least-squares line against vctrl. The figure is the largest pointwise difference between the two distances.
- Each segment's slope and knee are fitted from imon against vctrl over the middle half of the region where that segment's WTA input carries the most. The slope is compared with p/q S, and the knee with the crossing of the segment's chord, span bottom + X0 / S. The knee error is taken as a share of the segment's current at its first point.
- The same fits are made from each segment's own output (its WTA input device) and from the sizing's own generator, the corner curves through the finger ratios, over the same regions.

The test holds every imon slope within 10% of p/q S, every knee within the segment cell's 2.5% goal, and each segment's own output within 0.5 point of the sizing's generator. ``python3 -m hyadb.transfer`` prints the same report. Only tt is run, and the other corners are not.

The last figures of this comparison were made on the offset form and are not redone for the line form yet. At tt the worst difference was 0.140 dB at vctrl = 0.314 V, just past a hand-over, and the difference stepped up at every hand-over and decayed along the segment. The WTA copy into imon read +8.39% at the bottom of the span and +1.04% at the top, a bend of 0.61 dB, of which only 0.065 dB was left from its own straight line, so the bend was absorbed.

Predicted figures
-----------------

``hyadb.predict`` gives a figure for each row that the dc, ac, noise and thd testbenches print, from the sizing and the device tables alone. It is held against ngspice on the emitted schematic netlist to 1 dB for figures in dB and to 20% of the simulated value for the others. A prediction that misses is kept as an expected failure with its measured miss and listed as pending.

======================== ===================================================================================
figure                   prediction
======================== ===================================================================================
gain, range, lin_err     20 log10(gm R_out) at the tail current that the generator (the corner's line curves through the finger ratios) and the tail copy give at each vctrl, with R_out the load resistor in parallel with the r_o of the pair, the load and the trim
supply                   the branch table at the top of the span
output common mode       vref, which the CMFB holds at the resistors' midpoint
bandwidth                1 / (2 pi R_out C) with 2 pF of load and 0.15 pF of node capacitance
thd                      harmonics of the pair's EKV law over one period, its inversion level fitted to gm/I_D against the table's weak-inversion plateau, with the input peak for 100 mVpp at the predicted mid-span gain (a^2 / 12 of tanh in weak inversion)
noise                    sqrt(2 i_n^2) / gm, where i_n^2 is one output's noise current from the noise tables (pair, load, trim copies) and 4kT / R_L, over 20 Hz to 20 kHz
gain sigma               the tail's 4:1 copy, the winning segment's knee (natives and JB, divided by vctrl above the knee) and slope mirror at mid span, and the pair's offset, each taken to dB through the gain's slope in ln I_T
area                     drawn gate, resistor and MIM area, a lower bound and not the cell area
settling                 the hand-over model of ``hyadb.settling`` over the testbench's ten steps, held on the row's worst value
======================== ===================================================================================

The table below and the figures after it were made on the offset form, with its control converter and the segments' input and offset copies, and are not redone for the line form yet. ``python3 -m hyadb.predict tt ss_cold ff_hot`` gave them, under the kit's ngspice start-up and with the dc testbench as a staircase. The same figures are held in ``pytest tests/test_predict.py``. The bandwidth and the ac gain are given at the five control points, from the bottom of the span to the top.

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

On the offset form every figure but thd was within its tolerance at the three corners. The thd prediction read 20% to 24% high, outside the 20% at ss_cold and ff_hot, and stands on the pending list as ``hyadb:predict:thd``. About 8% of it came from the mid-span gain, which was predicted 0.3 dB to 0.5 dB low, so the input for 100 mVpp out was taken too large. With the tanh law a^2 / 12 it read higher still, and the EKV law of the pair at its inversion level of 0.03 to 0.07 brought it to these figures. The bandwidth was predicted 6% to 7% low at every point and corner.

Before the runs started ngspice with the kit's init file, the same comparison ran in ngspice's default mode, where a multi-finger device is another device. There every figure was within its tolerance, thd read 16% to 17% high and the mid-span gain 0.13 dB to 0.31 dB low, and the ff_hot figures came from the default mode alone, since the dc sweep at ff_hot was voided under the kit's start-up.

The gain sigma is held against 40 fixed-seed mismatch samples of the dc testbench at tt under the kit's start-up (``hyadb.predict.sampled_dc``). On the offset form they gave 1.65 dB against its predicted 1.40 dB and the 0.5 dB stretch row, and 1.41 dB with the same seeds in ngspice's default mode. The same samples put the offset form's linear-in-dB error at 4.56 dB on the worst of 40 (median 1.76 dB, 15 of 40 above the 2 dB row), against 7.85 dB from that form's mismatch term.

The figures below have no simulated counterpart.

- The drawn gate, resistor and capacitor area is 9377 um2, of which the MIM banks take 1548 um2 (43 units of 6/6). It is a lower bound, because a drawn cell measures several times its gate area (vga_wta about three times), and the top cell is not drawn. The MIM banks can sit over other circuits on metal 3 and 4.
- The common-mode settling and ripple are not predicted, because the sizing holds no model of the CMFB loop's poles. On the schematic of the offset form the common mode settled within 4.1 us (see "Testbenches of the block", section "Figures on the schematic"). Both rows stand on the pending list as ``hyadb:predict:cm_settling`` and ``hyadb:predict:cm_ripple``.

The WTA's settling after a control step is predicted by ``hyadb.settling`` from the sizing alone. Each segment's output moves to its new value through its slope mirror, as a logistic with the diode's gm/I_D from the tables over the mirror's gate capacitance (0.26 of Cox W L per 8/8 finger, from ngspice at tt). Each WTA input node charges with its segment's output less what its input device sinks, at vc in saturation and less in triode, into its bank and 20 fF plus 3 fF per output finger. vc is a soft maximum of the input nodes through the followers' gain about the final winner's point from the tables. The model is integrated from the static point before the step, and settle_us is read as the testbench reads it. It holds both parts of the hand-over, the slew of the new winner's node and the loop's approach to its point, and the segments' own settling.

.. list-table::
   :header-rows: 1

   * - corner
     - predicted, ten steps (us)
     - ngspice, ten steps (us)
     - row's worst value
   * - tt
     - 43.1 61.0 39.3 49.6 41.7 43.7 30.7 39.9 27.4 42.9
     - 35.9 52.2 26.6 45.0 29.7 44.1 27.8 36.0 29.9 53.1
     - 61.0 against 53.1, +15%
   * - ss_cold
     - 158.6 41.1 151.8 106.5 215.0 60.7 162.0 98.8 137.0 85.9
     - 93.2 36.3 65.9 59.2 77.9 40.2 86.9 25.2 80.0 64.2
     - 215.0 against 93.2, +131%
   * - ff_hot
     - 10.4 87.8 221.0 37.9 102.9 94.9 58.6 58.7 2.7 4.4
     - 68.7 51.9 66.5 54.7 70.6 32.8 52.7 63.9 15.8 25.9
     - 221.0 against 70.6, +213%

The ngspice figures are the emitted step testbench's under the kit's start-up (``hyadb.predict.simulate``). ``tests/test_predict.py`` holds the row's worst value at tt within 20%, and lists ss_cold and ff_hot as misses (``hyadb:predict:wta_settling``). At tt the single steps lie within -19% and +48%. Away from tt the testbench's steps end within a few percent of a tie of two segments, where the time goes as one over that margin, and the sizing's corner curves do not place the ties that well (design review H3).

WTA compensation
----------------

The winning WTA cell closes a loop from its input node through its pfet and nfet followers to vc and back through its input device. The input node has the loop's only high impedance, so its bank sets the dominant pole. vc carries the gates of all six input devices, the output copy and the core's five tail devices (about 1.8 pF at tt), and the winner's nfet follower drives it, so its pole is the follower's gm plus gmbs over that capacitance. The pfet follower drives the nfet follower's gate and sets a second, higher pole.

Every capacitor on an input node slows the hand-over, because a new winner's node must rise into it with only the few nA that its segment has over the old winner (the testbench notes, section Hand-over settling). The banks are therefore sized to the loop's need and no larger, and the tail current is set high enough that the need is small.

- The WTA's tail is 400 nA and its cell bias 40 nA (``hyadb.sizing.WTA_TAIL``, ``WTA_CELL``). At tt this puts the vc pole near 1.0 MHz in the sizing's model, against 1.04 MHz from ngspice's operating point at the middle of segment 4.
- The pfet followers are 8/1. The winner's input node sits at the V_GS of its input device and nfet follower less the V_SG of its pfet follower, and with 4/2 followers it fell to 0.02 V for the smallest winner at sf and 85 C (design review Y4). With 8/1 it sits at 0.54 V at tt for 100 nA (``hyadb.sizing.WINNER_NODE``).
- For each cell and corner the sizing takes the cell's largest current, its input device's gm, both poles from the tables at the corner's bias (gm and gmbs of each follower, 0.57 of Cox W L for every gate on vc and on the follower's gate) and the followers' gain. The loop crosses unity near gain * gm / (2 pi C), and C is chosen so that the crossing falls where the two poles leave 45 degrees (``hyadb.sizing.compensation``). The corner that asks the most sets the bank.
- The banks are MIM capacitors (cap_mim_m3_1, 6/6 units of 75.6 fF), top plate on the input node and bottom plate on vdd. They are counted at the low capacitor corner (65.3 fF), which a crossing can pair with slow devices (design review H6). A pfet bank with its gate on the node loses half its capacitance at a winner's node and keeps all of it near vss (design review H2).

The default design gets 1, 2, 4, 7, 11 and 20 units, 3.40 pF in all at the nominal corner, against 22 pF of pfet units in the first design. The model is a rough one. Against ngspice's stage transfers its follower-gate pole reads about half, and it leaves out the input device's own lag at a few nA, so its errors partly cancel (design review H9). ngspice holds the margins instead.

``tests/test_stability.py`` breaks the loop at the winning follower's gate, hangs a copy of the follower, its bias, the nfet followers and the tail on the input node in the follower's place, and holds at least 45 degrees. The points are the middle and nine tenths along every segment's winning stretch and the top of the span at tt, ss_cold and ff_hot, and nine tenths along every stretch and the top at sf and fs at -20 C and 85 C, at ss with fast passives at -20 C and at ff with slow passives at 85 C. At each point the loop is that of the cell whose input node sits highest in ngspice. ``python3 -m hyadb.stability`` prints every point of the three corners. Run with ``hyadb.stability.winning_loop`` at these points over all seven corners of the specification and the six crossings, with the 8/1 pfet followers and the sinks on the inputs, the built banks left at least 58.9 degrees (ff_cold, cell 1 at 0.149 V) and 55.3 degrees (ss with fast passives at -20 C, cell 1 at 0.148 V). At fs and -20 C two of the points fall on hand-overs where two cells share the win, and no loop closes there (``tests/test_stability.py`` lists them). Under mismatch at ss with fast passives at -20 C, near the end of segment 4's stretch, seeds 1, 2 and 6 of the kit's mismatch section left 49.2, 49.6 and 52.8 degrees on the design before the followers and sinks, and this was not run again.

Design space
------------

The keys that Hyadb sizes and their ranges are in the README (section Design space) and in ``hyadb.spec.SPACE``, each with the reason that bounds it. An input outside is refused when it is read, with the key, the range and that reason. Inside, the sizing makes two trades and says so in ``doc/sizing.txt``: the load resistors are sized for 1.75 times the asked bandwidth into the asked load at the high-resistor corner, so a wider bandwidth or a larger load costs gain, and ``segments = "auto"`` takes the fewest segments of the space whose ripple meets the ripple share, which ``hyadb size`` prints. A refusal after sizing names the key to change and by how much.

``python3 doc/studies/design_space.py --workers 4`` runs the grid of ``hyadb.space.GRID``, 24 points that each move one or two keys of the default input. They take every key of the space to both of its ends, the corners of range against segment count among them, and one step past each end. A point is sized, refused with a key of the design input, or a defect. A sized point must pass the invariants at every corner (sizes on the grid and in the scan, every signal device 50 mV past V_DSAT at both span ends and in each segment's middle, every segment winning somewhere), its predicted dc and ac figures must hold against ngspice at tt and ss_cold within 1 dB or 20%, and the simulated range, lin_err, supply and lowest bandwidth at both corners must meet its own input. The figures below are from that run at commit a0d9987, under the kit's ngspice start-up; the later changes to the study and to the reasons of the space move no figure. ``tests/test_space.py`` holds the grid's reach over the space, the sorting of outcomes and the judgement against the input, but it sizes no point.

==================== ================= ======== ============= ============ ========== ========= ===================================
point                keys moved        outcome  range dB      lin_err dB   supply uA  lowest bw  verdict
                                                (tt / ss_cold) (tt / ss_cold)           kHz
==================== ================= ======== ============= ============ ========== ========= ===================================
default              none              sized    32.69 / 33.33 0.33 / 1.15  4.81       38.1      ac gain at ss_cold (-1.06 dB)
range25_seg5         25 dB, 5          sized    27.85 / 28.54 0.41 / 1.94  4.59       38.0      ac gain at ss_cold (-1.04 dB)
range25_seg7         25 dB, 7          refused                                                  bottom tap at 0.010 V
range33_seg5         33 dB, 5          refused                                                  ripple 0.525 dB against 0.5 dB
range33_seg7         33 dB, 7          sized    35.36 / 36.43 0.35 / 1.28  4.93       38.2      ac gain at tt and ss_cold (-1.19 dB)
range28_auto         28 dB, auto (5)   sized    31.01 / 32.08 0.40 / 1.44  4.49       38.0      ac gain at ss_cold (-1.01 dB)
range33_auto         33 dB, auto (6)   sized    35.24 / 36.30 0.47 / 1.62  4.66       38.2      ac gain at tt and ss_cold (-1.19 dB)
lin1.5               1.5 dB            sized    32.69 / 33.33 0.33 / 1.15  4.81       38.1      ac gain at ss_cold (-1.06 dB)
lin3                 3 dB              sized    32.69 / 33.33 0.33 / 1.15  4.81       38.1      ac gain at ss_cold (-1.06 dB)
load1                1 pF              sized    32.73 / 33.75 0.50 / 1.66  4.67       41.0      ac gain at tt and ss_cold (-1.20 dB)
bw10                 10 kHz            sized    32.66 / 33.72 0.55 / 1.62  4.62       19.3      ac gain at tt and ss_cold (-1.22 dB)
load1_bw10           1 pF, 10 kHz      defect                                                   ngspice voids the line characterisation
supply_tight         6.5 uA, 6.0 uA    refused                                                  draws 6.72 uA at ff_hot
==================== ================= ======== ============= ============ ========== ========= ===================================

The other eleven points lie one step past an end of the space (range 24 dB and 34 dB, 4 and 8 segments, lin_err 1.4 dB and 3.1 dB, load 0.9 pF and 2.1 pF, bandwidth 9 kHz and 21 kHz, common mode 0.75 V), and each is refused when it is read, with its key and reason. In all, 9 points are sized, 14 refused and one is a defect. The supply column is the larger of the two corners.

Every sized point passes the invariants at every corner and meets its own input at both corners. Every sized point also misses one prediction, the ac gain at the bottom of the span, by 1.01 dB to 1.22 dB against the 1 dB tolerance, always low (``hyadb:predict:ac_gain_bottom``, and the core notes, section Gain law, for the pair's body effect that the tables leave out). That is the worst predicted-against-simulated figure of the grid, -1.22 dB at bw10, and the dc figures all hold. The lin_err points size the default's law, because the sizing does not tighten the law below its ripple share and the natives stop at the tail copy's level at both ends.

The points listed as misses, which the study keeps:

- load1_bw10 is a defect. Its load resistors come to 3.7 times the default's, and during the line characterisation at -20 C ngspice voids the run with "Error: -7.6742e+156, 2 out of range for ^" in the xhigh_po body of a line resistor, the same overflow that a gmin stepping once gave in the dc testbench (testbench notes, section The dc testbench). The point is inside the space and is not sized.
- range25_seg7 is refused from inside the sizing, by the bottom line's tap at 0.010 V. Its message names the keys to change (fewer segments or a wider range), but the space's corner is not sized.
- Every sized point misses the ac gain prediction at the bottom of the span.

Checks
------

- ``tests/test_invariants.py`` holds every size to the 5 nm grid, the kit's minimums and the legal-size scan, every judged device 50 mV past V_DSAT at seven corners and eight control points on the emitted netlist, and the supply at the top of the span at ff_cold and ff_hot.
- Losing WTA cells, the segments that do not carry the output at a control point, the compensation capacitors and the inner devices of a series stack (all but the drain-side device of JB in every line and of PBD and PBC in the bias cell) are exempt by role. Everything else is judged, which includes the core, the winning segment's line and flipped follower, the WTA and the bias.
- At ff_hot and the bottom of the span a segment whose line lies below its knee still sources up to 3.61 nA into its losing WTA input, against a winner of 5.76 nA, 1.60 times less. It is read from the ff_hot curve below the knee (design review Z1). The current enters a losing cell, and imon follows the winner. The ngspice figure of this leak is not redone for the line form yet.
