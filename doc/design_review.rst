Design review
=============

The plan of the first release was broken by reviewers who had no part in it (R1 to R9), then read a second time against the specification (C1 and C2). Later findings from our own runs and from the review of the first cells are listed as W1, W2, S1, X1, X2 and X3, those of the review of the sized block on its schematic that are mended so far as Y1, Y2 and Y6, the supply above the span from a review of the datasheet as D1, those of the review of the generator's line form (``doc/generator.rst``) as Z1 to Z5, with Z6 to Z8 from our own runs of its prototype, and those of the WTA's hand-over as H1 to H5 from our own runs and H6 to H9 from the review of that change. The crossings (Y4) and the idle segments' outputs (Q1) are from the review of the built block, and our own runs of them are in the section Findings at the crossings. Every row names the test or run that covers it, or says that none does. A test that is still planned names the part that will hold it, and that part stands in ``signoff/pending``.

Findings of the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - A 40/1 pair with 4/1 loads and 2 MOhm per side gives 29.0 dB of range at tt and 28.3 dB at ss_cold for a 66:1 tail sweep. The devices' r_o shunt the load and cost 4 to 7 dB at the top.
     - high
     - Gain law with g_ds, pair L of 2 um or more, loads and tail L of 4 um or more, a low gain window, and a generator range of 30 dB plus the worst-corner compression plus margin, taken from the bottom.
     - ``tests/test_core.py`` holds Hyadb's gain at the top and bottom tail current against an ngspice run of the emitted vga_core within 1 dB at tt, ss_cold and ff_hot (worst -0.71 dB at ff_hot). Planned: signoff gain_range at seven corners (``vga:spec:gain_range``).
   * - R2
     - An lvt mirror at 100 nA moves 4% per 100 mV of V_DS at L = 1 um. The offset form multiplies an unshared copy error by 3.6 to 4.8 in the upper segments, so 1% costs 0.32 dB.
     - high
     - Mirrors at L of 4 um or more. In vga_seg the input copy is cascoded against a cascoded master (S1), and the offset copy lands on the slope diode's own node at the finger size of its master. The segment pfets are 1/8, which took the worst knee error of the segment testbench on the schematic from -5.9% with 2/4 to -1.7%, both at ff_hot.
     - The segment testbench (``seg_slope``, ``seg_knee``) at seven corners on the extracted cell. At tt each segment's slope and knee are also fitted from the block's vctrl sweep on the schematic netlist (``tests/test_transfer.py``), and each segment's own output agrees with the predicted copy errors within 0.1 point.
   * - R3
     - Halving a middle or top slope mirror costs only 1.4 to 2.2 dB, so the planted fault need not fail the 2 dB row. The design input has no slope key to patch.
     - high
     - Plant the fault as a deliberate-test-bug patch to the sizing code on the bottom segment, whose offset is ahead of its slope mirror (3.6 to 4.3 dB).
     - ``hyadb.pwl.halved_slope_deviation`` gives each segment's faulted figure, and ``python3 -m hyadb.pwl`` prints 4.06 dB for the bottom segment and 1.87 dB to 2.28 dB for the others (40 dB, six exact chords). ``tests/test_faults.py`` predicts the sized design with its bottom slope halved at 3.81 dB (tt), 1.81 dB past the row, and the ``[[fault]]`` slope_halved (``tests/faults/slope_halved.patch``, fails = "spec:lin_err") plants it in the sizing. A plain ngspice run of the faulted dc testbench gave 3.66 dB at tt.
   * - R4
     - A 4/1 pfet diode at 13.5 nA at ff_hot keeps 28 mV past V_DSAT and leaks 5.1 nA at V_SG = 0. L = 1 um load copies read 1.6 times their reference.
     - high
     - Size every nA device from the ff_hot tables with long L, keep the smallest current ten times above the leakage into its node, and trim the CMFB over the worst imbalance plus three sigma. Note that an idle segment of vga_seg still sources 0.97 nA into its WTA input at ff_hot on the extracted cell, which the sizing must keep under a tenth of the smallest winner.
     - The segment testbench's ``seg_idle`` row (1.11 nA at ff_hot on the extracted vga_seg4), ``tests/test_tables.py`` (off-state current per um of every device and length at ff_hot, held against a direct operating point), and the headroom invariant on the emitted top netlist at ff_hot with vctrl at the bottom of the span (``tests/test_invariants.py``). In the block the idle outputs are larger than the cell's own figure, because the offset copy leaves saturation and its V_SD becomes the slope mirror's V_SG. At ff_hot and the bottom of the span ngspice puts 2.46 nA into losing cell 6 against a 4.98 nA winner (Hyadb predicts 2.47 nA and 5.00 nA), so the tenth asked here is not met. The current enters a losing WTA input, not the winner's node, and imon still follows the winner. Listed as ``hyadb:case:idle_segments``.
   * - R5
     - In a three-cell WTA II at 100, 60 and 20 nA the losing cells sit in triode with their followers off, so "every WTA device 50 mV past V_DSAT" fails at every control point.
     - medium
     - The margin is judged on the winning cell, its followers and bias source, the tail and the output copy. Losing cells and idle segments are exempt by role and listed.
     - ``tests/test_invariants.py`` on the emitted top netlist at all seven corners, with vctrl at both span ends and in the middle of each segment, and a copy with a starved winning input device that must fail. ``tests/test_headroom.py`` keeps the cell-level check of vga_wta at ss_cold and ff_hot.
   * - R6
     - A 2/0.9 native follower with 2.5 MOhm has a gain of 0.61 to 0.77 V/V, sticks near 0.55 V at ss_cold and draws a pedestal of 20 to 72 nA.
     - medium
     - Model the followers with body effect, place taps in current, cap the span at the ss_cold headroom less a margin, and budget 1.2 uA for the control path.
     - ``tests/test_follower.py`` sweeps the follower at ss_cold and ff_hot against Hyadb's model (within 0.8%). The span is capped where the ss_cold follower keeps its V_DS margin (0.51 V). Planned: the crossing study (``hyadb:study:crossing``) and signoff supply_current.
   * - R7
     - With 0.70 V in and 0.60 V out the pair keeps 0.12 V of V_DS at ff_hot and 27 nA, and 27 mV at 0.50 V out, where the minimum gain drops by 1.9 dB.
     - medium
     - Output common mode at 0.70 V, held within 50 mV.
     - The pair's margin at ff_hot at the bottom of the span and ss_cold at the top in ``tests/test_invariants.py``, and ``tests/test_core.py``. The own rows ``vocm_min`` and ``vocm_max``, 0.695 V to 0.698 V on the schematic at six corners (``doc/benches.rst``).
   * - R8
     - The supply table left out the load reference branch, follower pedestals and V_lo copies, and the 1.18 rise of resistor currents at the low-resistor corner, so ff_hot came to 9.1 to 9.6 uA.
     - medium
     - Full branch list at every corner at the top of the span, designed to 8.5 uA at the worst simulated corner, with the resistor caveat in the datasheet.
     - ``hyadb size`` prints the branch table at every corner (worst 7.62 uA at ff_hot, 7.74 uA in ngspice). The bias cell's outputs follow its native reference, 0.58 to 1.62 times their tt value, rather than the sheet resistance, and the table scales them so. ``tests/test_invariants.py`` holds the emitted netlist's supply at the top of the span to 8.5 uA at ff_cold and ff_hot and the table's total to ngspice within 20%. signoff supply_current gives 4.25 uA to 6.52 uA on the schematic at six corners, and 7.74 uA at ff_hot in a plain ngspice run (``tests/test_predict.py``).
   * - R9
     - A half circuit at 0.9 uA gives 8.3 uVrms with flicker noise against 4 uVrms without, and the top bandwidth is 80 kHz, not the 40 kHz of R_L and 2 pF.
     - medium
     - Noise, leakage and mismatch in the tables, and bandwidth predicted with both r_o and the node capacitance.
     - The noise and mismatch tables (``tests/cases/tables``), each held once against a second simulation or the kit's coefficient in ``tests/test_tables.py``. ``tests/test_predict.py`` holds the predicted bandwidth at the five points (5% to 7% low) and the noise (within 0.6%) against ngspice at tt, ss_cold and ff_hot.
   * - C1
     - A CMFB loop that oscillates at the top of the span passes every row of the specification. dc and ac linearise, thd runs at mid span where the loop is ten times slower, step watches imon outside the loop, and no row limits vocm.
     - high
     - Own binding rows at every corner: vocm_min at least 0.65 V, vocm_max at most 0.75 V, and the settling (100 us to 1%) and residual ripple (2 mVpp) of the output common mode after a 50 mV common-mode input step at both span ends. The CMFB must be stable at I_T = 1.2 uA.
     - The rows ``vocm_min``, ``vocm_max``, ``cm_settling`` and ``cm_ripple`` in ``signoff/vga.toml``, On the schematic the common mode settles within 4.1 us at both span ends and seven corners, with under 1e-6 mV of ripple (``doc/benches.rst``). They stay pending until the top cell is drawn. The first run of the ac testbench did show 20 mV to 74 mV of common-mode ripple, but its source was the WTA loop (W2), not the CMFB. A loop-gain run of the CMFB alone, broken at its sense input, gave 75 degrees at 95 kHz (tt, bottom of the span).
   * - C2
     - Core compression alone leaves 1.72 dB against a least-squares line, six-segment ripple 0.43 dB, and both together 2.00 dB with ideal mirrors, before any copy error.
     - high
     - The chords are fitted to the tail current that gives a straight gain in dB through the core's tabulated compression, which brings the same model to 0.56 dB.
     - ``python3 doc/studies/compression_budget.py`` (numeric model, no ngspice), and its test in ``tests/test_pwl.py``. The sizing now fits the chords to the core's gain law from the tables at tt, and predicts 0.39 dB to 0.85 dB of linear-in-dB error over the seven corners before mismatch (``doc/sizing.txt``). signoff lin_err on the schematic gives 0.37 dB to 0.78 dB (ss_cold) at six corners (``doc/benches.rst``).

Findings of our own runs
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - W1
     - The PMOS form of the WTA II has no headroom at 1.2 V. The winner's input device, the cell bias source and the tail stack two pfet V_SG against the rail, and the lvt pfet's V_SG moves by about 0.38 V from ff_hot to ss_cold (0.14 V to 0.52 V at 10 nA for 4/4). With the sizes of vga_wta the least margin is -36 mV at ss_cold and -47 mV at ff_hot and 10 nA.
     - high
     - vga_wta is the NMOS form of the same cell (input nfet on vss, pfet follower, nfet follower into vc, pfet cell bias). Its least margin is 123 mV at ss_cold and 300 nA. The segments therefore source their current into the WTA, with a pfet slope mirror, and vc can drive the core's tail copy directly.
     - ``python3 doc/studies/wta_polarity.py`` compares both forms. ``tests/test_headroom.py`` holds the NMOS form.
   * - W2
     - The first transient of the whole block (the ac testbench's common-mode step, tt) found vc swinging between 0.19 V and 0.33 V with an 18 us period at the bottom of the span, and the output common mode with it. The winning cell's loop (input node, both followers, vc, input device) crossed unity at 1.6 MHz to 3.2 MHz with a phase margin below zero, because vc carries the gates of the core's tail and sets a pole near 150 kHz.
     - high
     - A bank of pfet_01v8_lvt capacitors (8/8, nf = 8) on each WTA input node, in the new cell vga_comp. Each bank makes its input node the dominant pole and is sized from the input device's gm at the largest current that the cell passes at any corner, for a crossing near 70 kHz (``hyadb.sizing.compensation``). The loop now keeps 50 degrees at ss_cold and 69 degrees at tt at the top of the span. It costs 44 units (2816 um2 of gate) and slows the hand-over, because a new winner's input node slews up from near vss into its bank (68 us to 156 us against the 20 us stretch row). The banks are now MIM units sized from the loop's poles, with a four times larger tail (H1, H2).
     - ``tests/test_stability.py`` breaks the winning cell's loop at its follower's gate and holds 45 degrees of phase margin at the middle and three quarters along every segment and at the top of the span, at tt, ss_cold and ff_hot, with its own cases against a hand calculation. The ac testbench's common-mode step (``cm_settling``, ``cm_ripple``) and the step testbench would show an oscillation again. Listed: ``hyadb:case:wta_settling``.
   * - S1
     - With a plain input copy in vga_seg, the copy's drain sits at 0.63 V to 1.0 V against its master's 0.37 V to 0.48 V, and the segment testbench on the schematic read a knee error of -6.5% at ss_cold to -16.4% at ff_hot.
     - high
     - Low-voltage cascode on the input copy and on its master, biased from a long nfet diode, which brought the same testbench to -1.4% to -5.9%. The input node stays at the master's V_GS, so the control converter keeps its headroom.
     - The segment testbench (``seg_knee``).
   * - X1
     - The WTA output copy, held at 0.6 V, reads +6.65% at a 10 nA winner and -0.24% at 1 uA (tt), and +8.14% to +0.07% at ss_cold. The winner's input node moves from 0.31 V to 0.63 V over that sweep, so the law bends by about 0.6 dB over 40 dB. The testbench sampled only 300 nA and 30 nA winners.
     - medium
     - Carried into the chord target. Hyadb predicts the tail copy from the tables at the core's tail node against the winner's own drain node (``hyadb.sizing.copy_ratio``), 5.2% at 10 nA to -0.2% at 1 uA with the output at 0.6 V (tt), and fits the chords to the winner current that gives the straight gain, so the bend of the design's span (6.5% between 3.83 nA and 300 nA) is absorbed at tt. The WTA testbench now reads the copy at the design's smallest and largest winner with the output at the core's tail node at each end (0.361 V and 0.229 V). On the extracted vga_wta the spread is 6.28% at tt and 5.88% to 7.00% over the seven corners (``signoff run``), so 0.2% at tt and at most 0.6% over the corners is left, under 0.1 dB. The tables carry a V_SB axis for the lvt devices, because without it the tail node and the winner's drain read 73 mV and 104 mV high at the bottom of the span (tt). With it the tail node agrees with ngspice within 3 mV, and the winner's drain still reads 44 mV high, from its 4 um devices (``hyadb:case:width_scaling``).
     - The stretch row ``wta_copy_spread`` with its goal of 5.0% to 8.0% about what the sizing absorbs, and the test in ``tests/test_bench_figures.py`` that holds the goal's centre to the sizing and the testbench's two winners to the design. The 0.3 dB invariant at tt (``tests/test_transfer.py``): the copy into imon bends by 0.61 dB over the span and 0.065 dB of it is left from a straight line, and the law agrees with the simulated transfer to 0.140 dB.
   * - X2
     - With 40 mismatch samples at tt, the WTA copy sigma is 3.6%, the segment slope sigma 5.8% and the knee sigma 7.5%, against corner errors within 1.7%. Amplified 3.6 to 4.8 times by the offset form, one sigma of knee error is about 2 dB in an upper segment.
     - high
     - Not met. ``hyadb.matching`` predicts each ratio pair's current sigma from the tabled A_VT and gm/I_D, and the sizing prints it for every pair with the lift of each segment's first point and the worst-of-40 linear-in-dB error that follows. With the cells resized in this issue (input copy 8/8, offset pair in eight 1/8 fingers a side, slope mirror in 1/8 fingers) it predicts 7.3 dB against the 0.9 dB mismatch term, which would take 94 times the gate area of every ratio pair. The largest term is the converter's follower pair (the vctrl follower against a segment's offset follower, 1/0.905 natives): its threshold difference moves a knee by 4 to 8% of the offset current, a third of a segment at one sigma. Forty sampled follower pairs at vga_seg4's tap give 5.5 nA against the predicted 5.2 nA. The extracted cells give a copy sigma of 2.54% and a hand-over sigma of 1.01% for vga_wta, and a slope sigma of 4.61% and a knee sigma of 3.07% for vga_seg4 (40 samples, tt, ``signoff run``), against predictions of 4.29% (slope) and 3.36% (knee).
     - The sampled stretch rows ``wta_copy_sigma``, ``wta_handover_sigma``, ``seg_slope_sigma`` and ``seg_knee_sigma``, whose goals stand in ``signoff/pending``. ``tests/test_matching.py`` holds the prediction for a 1/8 pfet pair at 100 nA (4.58%) against 40 sampled pairs (4.58%). Planned: the specification's gain_sigma and lin_err_mismatch rows (``hyadb:bench:mismatch``).
   * - X3
     - The converter delivers I_A with its pedestal (76.5 nA at the bottom of the span), and every segment subtracts its offset from a copy of I_A. A copy error is therefore lifted by (pedestal + I_IN) / (I_IN - X0) at a segment's first point, 3.5 to 9.8 in the sized law, where I_IN / (I_IN - X0) would be 1.1 to 6.2 in segments 2 to 6.
     - medium
     - None yet. Subtracting the V_lo follower's current once, ahead of the input copies, as the plan's converter does, is not enough, because every offset comes from a follower of the same kind and carries the same pedestal. The lift falls only with a smaller pedestal against the span, which the bottom segment's tap (it must stay above 0 V) and the ss_cold span top both bound, or with offsets drawn as differences of tap voltages rather than follower currents.
     - Found by reasoning from the sizing report (``doc/sizing.txt``, offset lift column). Listed as ``hyadb:case:mismatch``.

Note that the segment's input copy and its offset cannot both be nfet sinks on one node, because two sinks on one node add. The offset copy is therefore a pfet on the slope diode's node, drawn at the finger size of its own master, and the input copy is cascoded so that its error is that of its master.

Findings of the sized block on its schematic
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - Y1
     - The project's ngspice runs left out the kit's start-up (``set ngbehavior=hsa``), which sign-off applies. A pfet_01v8_lvt W=8 L=8 nf=8 at V_SG 0.4 V and V_SD 1.2 V carries 40.3 nA with it and 17.9 nA without, and an nfet_01v8_lvt W=8 L=8 nf=8 at V_GS 0.35 V and V_DS 0.5 V 26.4 nA against 35.8 nA. vga_ctrl's PA and PC and every vga_comp bank are nf=8, so every prediction, invariant and stability test described another circuit than the one signed off.
     - high
     - ``hyadb.ngspice`` reads the commands of the kit's init file (``libs.tech/ngspice/spinit``) and starts every run with them, and it points ``SPICE_USERINIT_DIR`` at the run's own folder so that no other start-up file is read. Every run of the project goes through it. The device tables were extracted again under it. The single-finger sweeps moved by under 1% at tt and by up to 25% at ss and ff where the currents are a few pA. The scan now refuses no size (53 were refused in the default mode). The mismatch tables are a fresh draw of 40 pairs, whose A_VT moved by -11% to +25%. The sizing moved only the bias string's taps and the converter's resistors (87.755 um to 87.75 um per section). Every prediction was held again (the closing note of this change gives the table).
     - ``tests/test_startup.py`` runs one nf=8 pfet and nfet through the runner and holds them to 0.1% of a direct ngspice run with the kit's init file (``tests/cases/startup``). The same deck in the default mode reads 0.45 and 1.36 times those currents, which the test also checks, and no other file of the project starts ngspice.
   * - Y2
     - Under the kit's start-up the dc testbench fell back to gmin stepping at every point (84 steppings, 46 s at tt), and at ff_hot one stepping ended in ``8.55e175, 2 out of range for ^`` in the xhigh_po body expression, which voided the run, as it voided 5 of 40 sampled runs at tt. The pending list blamed sign-off for it.
     - high
     - The cause is ngspice's own, not the circuit's convergence from a near point. In HSPICE compatibility mode a dc sweep solves every point afresh from its junction guesses, as an operating point, where the default mode starts each point from the last one. A diode-connected nfet swept in ten steps takes 53 iterations this way against 31. From its junction guesses the block's operating point does not converge in the 100 iterations of itl1, so every point went through gmin stepping. The core's load reference alone (four MD diodes, eight 1/4 MX cascodes and MR) takes 138 iterations from its guesses and converges in 8 with node sets, and so does the whole block at the node set's own point. The WTA with a load on vc fails the same way. The dc testbench therefore reaches its points as a staircase in one transient. vctrl steps every 10 ms, the input takes +5 mV and -5 mV for 5 ms each, and each half is read at its end, so only the first point is solved from junction guesses. Gear integration is used, because the trapezoidal rule rang by up to 0.04 dB on the long steps. With 0.5 ms halves a hand-over had not settled (0.02 dB), and with 50 us halves the error was 0.58 dB.
     - ``signoff sim signoff/vga.toml dc --schematic`` at tt, ss_cold and ff_hot against the same netlists swept by ngspice's dc analysis (at ff_hot with itl1 = itl2 = 1000, which lets the sweep finish): all six figures agree to the digits printed (33.480, 33.737 and 33.234 dB of range). ``tests/test_dc_staircase.py`` holds the staircase's range, lin_err and supply at tt to a dc sweep of the emitted netlist (0.005 dB, 0.1%), and checks that every reading falls at the end of a settled half. A dc run takes 6.6 s at tt under sign-off, against 50.6 s before. All 40 sampled runs at tt give values. The ``tool:`` rows of the pending list are gone.
   * - Y6
     - Seven modules of hyadb imported each other in a circle (emit with sizing, core, control, datasheet, benches and invariants), because the device models rendered their own netlists and the emitter reached back into the sizing. Four readers parsed the corner list.
     - medium
     - The shared constants (grid, resistor widths) are in ``hyadb.rules``, below both sides. The control and core netlists are rendered by ``hyadb.emit``, the sizing report by ``hyadb.report`` and the views are written by ``hyadb.views``, so the sizing computes and the view writers render from a sized design. ``hyadb.corners`` is the one reader of the corner list, and it refuses a missing or garbled entry with its name.
     - ``tests/test_imports.py`` builds the import graph of hyadb, imports inside functions included, and holds it free of cycles, with its own cases of a planted cycle. ``tests/test_corners.py`` holds the reader against the locked corner list and against missing and garbled entries. Every view was written before and after and compared equal, and signoff's rebuilt check holds the committed views.
   * - D1
     - At ff_hot and vctrl 0.6 V, its rated top, the block draws over 10 uA.
     - low
     - The datasheet's vctrl note: the supply row holds over the sized span only.
     - None; no testbench reads above the span.

Findings of the generator's line form
-------------------------------------

The plan of the line form (``doc/generator.rst``, at commit 75da013) went to a reviewer who had no part in it, with the requirements and nothing else. The reviewer ran the plan's line cell under the kit's start-up at tt, ss_cold and ff_hot with the kit's own resistor corners, with ideal and with transistor bias sources, 40 mismatch samples at tt, supply ramps and the loop of FB, ML and MS. The cell reproduced the plan's table (knees -6.1 mV to -7.2 mV from the taps at tt, FB's least V_DS 0.067 V at ff_hot). Z6 to Z8 are from our own runs of the prototype and its cell, after the review. The line form is now built (the generator notes, section The built block), and the last column says what covers each finding in the built block. What is still open stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - Z1
     - At ff_hot and the span bottom, idle segments source 0.65 nA to 1.02 nA into their WTA inputs (p = 6 to 12 output fingers of 2/16), against a limit of a tenth of the 3.8 nA winner. The lines carry only pA. The leak is the output pfets' own off current, because an idle slope diode settles near V_SG = 0 while its outputs keep the full V_SD, so an idle output passes about p times 90 pA per 2/16 finger at 85 C. The plan counted only the line current.
     - high
     - Not met by sizing alone. The leak per um at ff_hot (137 pA at L = 8 um) against the current per um that the slope diode may carry at ss_cold within FA's headroom (about 10 nA at 0.62 V of V_SG) fixes the leak at about 1.4% of a segment's largest output, so the top segment leaks about 4 nA whatever its fingers (``doc/generator.rst``, Open before the build). The build must subtract a replica of the leak at each WTA input or raise the bottom winner current. In the line form's prototype (``python3 doc/studies/line_leak.py``, commit 9536174), one output finger with its gate on vdd feeding an nfet diode, copied p times into each WTA input, brought the idle inputs at ff_hot and the span bottom from 1.25 nA, 2.19 nA and 2.14 nA (segments 4 to 6) to 0.47 nA, 0.37 nA and 0.32 nA against a 5.0 nA winner, within a tenth. The block's dc testbench moved by +0.45 dB of range and +0.05 dB of lin_err at ff_hot, and by 0.01 dB or less at tt and ss_cold. The present offset form has the same mechanism (2.46 nA in cell 6, ``hyadb:case:idle_segments``).
     - Open. In the built block the sizing reports the largest output of a segment below its knee at ff_hot and the span bottom (3.61 nA against a 5.76 nA winner, a ratio of 1.60, ``doc/sizing.txt``), and the segment testbench's seg_idle row reads it on vga_seg4. No replica is drawn, and ``hyadb:case:idle_segments`` stays in ``signoff/pending``.
   * - Z2
     - The sizing holds the worst of 40 samples at 2.2 sigma, which is the expected worst of one signed figure. The dB row takes the worst over six segments and both signs. Order statistics of 40 by 6 draws of abs N(0, 1) put the median worst at 2.98 sigma. With the plan's 4.1% at the first point, the expected worst is about 1.05 dB against the 0.9 dB term.
     - high
     - ``hyadb.lineform`` holds the worst of 40 at 3 sigma, so the first point may spread by 3.5%, not 4.8%. Its prediction for the block prototype is then 1.80 dB against 1.223 dB sampled. The present sizing keeps 2.2 sigma until the line form replaces it.
     - ``hyadb.sizing`` now holds the mismatch term at 3 sigma (``hyadb.lineform``), and ``tests/test_predict.py`` holds the predicted worst of 40 (the law's error at tt plus the mismatch term) and the gain sigma against 40 sampled dc runs of the built block.
   * - Z3
     - With a transistor JB (2/16 pfet off a shared diode, sampled sigma 3.2% to 4.1%) the knee sigma rose from 1.25 mV to 1.75 mV to 1.74 mV to 1.92 mV, above the 1.5 mV target on all six lines, and the current at the first point spread by 3.05% to 3.48% against 2.5%.
     - medium
     - JB enters each knee as n U_T times its relative error, so JB is sized to 1% or better with a long pfet in moderate to strong inversion (about 190 um2 of gate per segment for 1.5%, which the area estimate must carry), or with a larger JB. In our block prototype with transistor bias sources (commit 7461b27) JB is eight pfet of 1/8 in series, about 64 um2, and its copies spread by 1.20% to 1.28% at tt, but it then leaves saturation at the span top (Z6).
     - In the built block JB is eight pfet of 2/8 in series, in every segment and in the bias cell's diode stack (``hyadb.lineform.CELL``), and ``tests/test_control.py`` runs the bias cell's JB diode, JL feed and JL diodes. The segment testbench's seg_knee_sigma row holds the knee over 40 samples.
   * - Z4
     - FA's headroom at ss_cold was taken with the study's 16/8 slope diode. With four fingers of 2/16 the top line's diode needs 0.620 V of V_SG at 0.51 V, which leaves FA 64 mV of V_DS against 42 mV of V_DSAT, and the top line falls by 6% (0.5 dB). A three-finger diode at 130 nA leaves FA in triode.
     - medium
     - q is sized from each line's largest current at ss_cold, together with Z1.
     - Built: the sizing walks the span top down until every FA keeps 100 mV of V_DS at its segment's right end at every corner, reading FA's V_DS from the corner's unit-segment curve with the segment's own diode fingers, and repeats a slope's p and q to ease its diode. With 8/8 slope fingers the span top is 0.47 V (``doc/sizing.txt``). ``tests/test_invariants.py`` holds every winning device 50 mV past V_DSAT at the seven corners, at points where each segment wins at that corner.
   * - Z5
     - The loop of FB, ML and MS keeps 22 to 35 degrees of phase margin (loop gain 38 to 358, crossing 0.66 MHz to 3.1 MHz) at tt, ss_cold and ff_hot, at both span ends, with 5 fF or 20 fF on its nodes. A 10 mV step of vctrl rang at about 2 MHz and settled in about 2 us.
     - low
     - A capacitor on FB's drain, the dominant node, splits the poles. Not run. The ringing is far above the block's 20 kHz band, but layout parasitics will lower the margin.
     - The stability test, extended to the line's loop; not built.
   * - Z6
     - Our own run of the block prototype with transistor bias sources (``doc/studies/line_block_bias.py``, commit 7461b27): FB's drain sits a V_GS of ML above MS's gate, at up to 1.067 V at ss_cold and 1.089 V at fs and -20 C at the span top. The JB copy (eight pfet of 1/8 in series) has fallen by 1% at 0.895 V to 0.97 V of drain, so it leaves saturation at the span top at tt, tt_cold, ss_cold, ff_cold and fs at -20 C. A shorter stack moved the edge by about 10 mV only.
     - medium
     - Not met by ML's size. In the line cell, ML of 1/8, 2/2, 4/1 and 8/1 put FB's highest drain at ss_cold at 1.072 V, 1.010 V, 0.982 V and 0.961 V, but FB's least V_DS at ff_hot at 67 mV, 15 mV, 5 mV and 2 mV, because ML's and MS's V_GS together move by about 0.4 V over the corners while FB's source moves by about 0.1 V. JB must be drawn with a lower V_DSAT at the match that Z3 asks, from area, or FB's drain held by a loop of its own. Not run.
     - Built: with JB of 2/8 fingers the drain-side device keeps its 50 mV past V_DSAT at every corner in ``tests/test_invariants.py``, where with 1/8 it kept 46 mV to 49 mV. The inner devices of a series stack are exempt from the judge, because they sit in triode by design.
   * - Z7
     - In the same run, seed 33 of 40 at tt was voided by ``1.8798e+230, 2 out of range for ^`` in the xhigh_po body expression, the failure of Y2, although the dc testbench reaches its points as a staircase.
     - medium
     - Find which resistor's terminals run away at the first operating point of that sample, and give the node a path or a node set in the testbench. Not run.
     - The 40 sampled dc runs of the built block under ``signoff sim`` gave figures for every sample, seed 1 to 40. The cause was not looked for.
   * - Z8
     - Our own runs of the line cell (six lines, ideal bias sources, ``python3 doc/studies/generator_form.py``) at the crossings: at sf the top lines' FA leaves saturation at the span top, with 4 mV of V_DS at -20 C and 35 mV at 85 C. At 0.51 V and -20 C the first line's slope diode node sits at 0.499 V against 0.623 V at tt_cold, while FA's source sits at 0.496 V against 0.503 V, so the pfet diode, slow in this crossing, takes FA's headroom. The six slopes then spread by 90.5% at -20 C and 23.1% at 85 C (3.0% at tt_cold), and the top line's knee moves by 176 mV and 44 mV, which accounts for the prototype's range of 26.0 dB and 20.8 dB at sf. At sf and 85 C FB also keeps only 35 mV of V_DS. At fs the lines are sound (knees within 1 mV of each other, FA at 0.30 V of V_DS or more), so the prototype's 2.48 dB at fs and 85 C comes from outside the generator's lines.
     - high
     - Not met yet. In the prototype's own law (``python3 doc/studies/line_headroom.py``, commit c19b35a), FA's V_DS at the right end of the top segment's range is 58 mV at ss_cold, 3 mV at sf and -20 C and 21 mV at sf and 85 C. Moving the span and the taps down by 60 mV (FB's source sits above its tap at every corner, so the taps can go lower) and doubling both p and q raise it to 138 mV, 25 mV and 86 mV. At sf and -20 C FA's source follows vctrl almost exactly and the slope diode's V_SG is largest, so the top segment needs its slope diode at about a quarter of the prototype's density, fewer nA in its line (a longer R with more output fingers), or a lower span top, together with Z1 and Z4.
     - The crossing study on the built block (Y4 and Q1 in the section Findings at the crossings). With the WTA's 8/1 followers and the sinks on its inputs every binding row holds at sf and fs at -20 C and 85 C (``tests/test_crossings.py``).


The reviewer found the budget's arithmetic sound apart from Z2 (0.144 dB per mV at 60 mV above a knee, 0.086 dB per mV at 100 mV), counted the resistor's mismatch (0.53% for 0.35 by 220 um, 0.5% to 0.8% of slope sigma in the samples), and found one operating point: supply ramps of 100 us at tt, ss_cold and ff_hot, with vctrl at 0.10 V, 0.30 V and 0.51 V, ended within 0.1 nA of the slow sweep on every line. With transistor biases at ss_cold, MS kept 0.162 V of V_DS and the JB pfet 61 mV past V_DSAT. Not checked by the reviewer: the p/q of the law (the reviewer chose its own), the WTA, the core, extraction, mismatch at ss and ff, and the sf and fs corners. At ff_hot and the span bottom the two lines just above vctrl carry 1.3 nA and 3.5 nA into their inputs against a 5.0 nA winner, a near tie that the sizing must keep apart.

Findings of the WTA's hand-over
-------------------------------

The control step missed its 20 us stretch row at every corner, by 68 us to 156 us on the offset form and by 17.8 us to 263.9 us on the first line-form design (``signoff run`` at the commit "Take the bias cell's default JB current from the line cell's constant, and drop a redundant fallback in the knee reader"). We took the hand-over apart on the schematic (``python3 doc/studies/wta_handover.py``, with its variants first, tail4_ideal, tail8_ideal, tail4_pfet and built), changed the WTA's bias and its banks, and put the change to a reviewer who had no part in it, with the requirements and a description of the change. H1 to H5 are from our own runs, and H6 to H9 from the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - H1
     - At a hand-over the new winner's input node rises from near vss to the winner's level, about 0.3 V, into its bank with only the 13% to 21% (tt) that its segment has over the old winner, and the old winner's node falls the same way through its own bank. The banks of the first design (pfet 8/8, 0.5 pF to 10 pF) were sized for a fixed 70 kHz crossing, 3.5 to 5 times what ngspice's loop runs asked for 50 degrees at tt (0.10 pF to 2.8 pF with linear capacitors). With them the ten steps took 100.9 us to 216.2 us at tt and 76.2 us to 263.9 us at ss_cold.
     - high
     - The vc pole is the winning follower's gm plus gmbs over the gates on vc (1.79 pF at tt), so the WTA's tail goes from 100 nA to 400 nA, which moves it from about 290 kHz to 1.04 MHz at tt (ngspice operating point, middle of segment 4), and the cell bias from 20 nA to 40 nA, which puts the follower-gate pole at 2.59 MHz. Each bank is sized from both poles for a 45 degree crossing in the sizing's model and counted at the low capacitor corner (H6), and ngspice reads 58.0 degrees or more at the seven corners (H7, H8). The banks shrink from 22 pF to 3.25 pF. The worst step is now 53.1 us at tt and 33.8 us to 120.8 us over the seven corners, and the supply at the top of the span rises from 5.41 uA to 6.62 uA at ff_hot in the branch table. With linear banks at exactly the loop's need and eight times the first tail, tt and ss_cold still gave 37.2 us and 46.2 us (variant tail8_ideal).
     - ``tests/test_stability.py`` at tt, ss_cold and ff_hot and at sf and fs at -20 C and 85 C. The step testbench in ``signoff run``, on the extracted vga_wta, and ``tests/test_predict.py``, which holds ``hyadb.settling``'s prediction of the row's worst value at tt. The row stands on the pending list as ``hyadb:case:wta_settling``.
   * - H2
     - A pfet bank with its gate on the input node and the rest on vdd, in 4/2 units sized by the same model for 50 degrees, left 36.5 degrees at ss_cold at the top of the span (variant tail4_pfet). The unit holds 60 fF at a loser's node near vss and 31 fF at a winner's node of 0.49 V (ss_cold operating point), so it has the most capacitance where a new winner must charge it and the least where the loop needs it.
     - high
     - The banks are MIM capacitors (cap_mim_m3_1, 6/6 units of 75.6 fF), whose value does not move with the node and only by 11% either way at the capacitor corners. The top plate is on the input node and the bottom plate, with its parasitic to the substrate, on vdd.
     - ``tests/test_stability.py``. vga_comp has no layout yet (``hyadb:cell:vga_comp``).
   * - H3
     - The testbench steps between the segment middles of the law at tt. At the other corners the knees move, and some steps end 3% to 5% above a tie of two segments (the up steps at ss_cold, by the sizing's corner curves) or short of the hand-over (some down steps at tt_hot and ff_hot). The time to resolve a near tie goes as C dV / (margin I): 93.2 us at ss_cold and 120.8 us at ss_hot on the schematic, where tt's steps lead by 13% or more. The sizing's corner curves place such ties only to a few percent, so ``hyadb.settling`` reads 215.0 us against 93.2 us at ss_cold and 221.0 us against 70.6 us at ff_hot.
     - medium
     - Not mended. A WTA whose input nodes travel between the loser's and the winner's levels needs a time that grows without bound as the step ends nearer a tie, and every point between the middles is a possible end. Holding the losers near the winner's level would need a clamp whose leakage into the winner stays under 1% of it while it holds a loser short of the winner by the whole current, and in weak inversion that leaves the loser some 0.17 V below at a 1:100 ratio, about where it sits now.
     - ``hyadb:case:wta_settling`` and ``hyadb:predict:wta_settling`` in ``signoff/pending``, with the misses listed in ``tests/test_predict.py``.
   * - H4
     - The top segment's slope mirror (16 output fingers on 2 diode fingers of 8/8) settles alone in 22.3 us at tt after the step from the middle of segment 5 to that of segment 6, and segment 4's and 5's in 13.3 us and 10.7 us (segment outputs held at 0.35 V, ``python3 doc/studies/wta_handover.py --segments``). The mirror's gate holds (p + q) fingers of about 0.14 pF each and its diode carries a p-th of the output, so a high ratio is slow.
     - medium
     - Not mended. The fingers are sized for the slope sigma (2.66% predicted for segment 6 against its 1.02% share), and fewer or smaller fingers would trade the mismatch budget for speed. The step into segment 6 cannot meet 20 us at tt with these mirrors whatever the WTA does.
     - ``hyadb.settling`` carries each mirror's gate capacitance and gm into its prediction.
   * - H5
     - The new WTA bias raised the sampled gain sigma at mid span at tt. The first design gave 0.370 dB and 0.351 dB (seeds 1 to 40 and 41 to 80), the built one 0.468 dB and 0.449 dB. With the first design's bias and the MIM banks it was 0.393 dB, and with the new bias and the first design's pfet banks 0.438 dB, so the bias moves it and the banks do not (``python3 doc/studies/wta_handover.py --seeds 1,40``, variants first, first_bias, tail4_first_banks and built). The kit draws mismatch per instance in netlist order, so each variant is a fresh draw of the same seeds. The prediction stays at 0.335 dB. Mid span lies on the hand-over from segment 3 to segment 4. The mechanism is not found yet.
     - medium
     - Not mended. The stretch row gain_sigma still holds at 0.5 dB, with little to spare. A lower tail brings the banks and the hand-over back up (H1), so the trade must be measured at a few tails with the same seeds before the bias is chosen again.
     - The gain_sigma row in ``signoff run``, and ``tests/test_predict.py``. With the WTA's 8/1 pfet followers and the sinks on its inputs (Y4, Q1) the sigma over seeds 1 to 40 fell to 0.322 dB (``signoff run``), within 20% of the 0.286 dB that the sizing now predicts, and the test holds it. What moved it either way is still not found.
   * - H6
     - Under mismatch at ss with fast passives at -20 C, a crossing that no run of ours covered, cell 4 just before its hand-over read 41.2, 42.5 and 43.6 degrees (seeds 2, 6 and 1 of the kit's mismatch section, 0.375 V, 83 nA, crossing near 507 kHz), and fs at -20 C 44.6 degrees. The banks had been counted with the nominal 75.6 fF unit, and the low capacitor corner gives 65.3 fF, so cell 4 had 326 fF against the 363 fF that the sizing asked for.
     - medium
     - The units are counted at the low capacitor corner (``hyadb.sizing.comp_unit``), which gives 6, 11 and 20 units on cells 4, 5 and 6. With the loop broken as in H8, seeds 1, 2 and 6 then leave 49.2, 49.6 and 52.8 degrees near the end of cell 4's stretch at that crossing.
     - ``tests/test_stability.py`` at ss with fast passives at -20 C (nominal). The mismatch runs were made with the reviewer's script on the built netlist and are not in CI.
   * - H7
     - The check points missed the least margin. It lies 90% to 97% along each cell's winning stretch, just before the hand-over, and the middle and three-quarter points left it out: fs at -20 C, cell 4 read 48.9 degrees at 0.360 V against 56.5 degrees at its three-quarter point.
     - medium
     - The points are the middle and nine tenths along each stretch and the top of the span, and at each the loop is that of the cell whose input node sits highest in ngspice, so a point near a hand-over checks the cell that really wins. ss with fast passives at -20 C and ff with slow passives at 85 C join the crossings of the test.
     - ``tests/test_stability.py``, which lists as a miss the points where ngspice's winner is not the sizing's (ff_hot, near the span bottom and before the hand-overs of cells 2 and 3).
   * - H8
     - The loop break at the follower's gate takes that gate's capacitance off the input node, and so read the bottom cell 6 to 7 degrees low: cell 1 at ss with fast passives at -20 C and 0.164 V, 44.95 degrees with the plain break and 52.1 degrees with a copy of the follower, its bias, the nfet followers and the tail hung on the input node.
     - low
     - ``hyadb.stability.loop_deck`` hangs that copy on the input node.
     - ``tests/test_stability.py``.
   * - H9
     - The two-pole model is not conservative by design. From ngspice's stage transfers the vc pole is 0.75 MHz to 0.97 MHz against the model's 1.0 MHz to 1.16 MHz, the follower-gate pole 4.8 MHz to 5.0 MHz against 2.0 MHz to 2.2 MHz, and at cell 1's 6 nA to 8 nA the input device's gm over its gate capacitance (236 kHz to 313 kHz) lies at the crossing, where that stage lags 103 to 109 degrees against 90. The errors partly cancel, so the model read cell 6 at 44.9 degrees against ngspice's 54.9 (ff_cold) and cell 1 at 59.5 against 51.2.
     - low
     - Not mended. A third pole at the input device's gm over its gate capacitance sized cell 1 to three units against the one that ngspice finds enough, so it was not kept. The banks are held by the ngspice loop runs above, not by the model.
     - ``tests/test_stability.py``.

The reviewer ran the change's netlists under the kit's start-up and found the rest sound. Every WTA and bias device kept 50 mV past V_DSAT at the seven corners (least MB_6 at 104 mV, ss_cold, top of the span) and at the crossings (least MB_6 at 78 mV, ss with fast passives at -20 C). The supply at the top of the span at ff_hot is 6.92 uA in ngspice against 6.62 uA in the branch table, where the first design drew 5.66 uA, and the crossings stay at or below 5.81 uA. Supply ramps of 1 us, 100 us and 1 ms at tt, ss_cold, ff_hot and ss with fast passives at -20 C, at both ends of the span, reached the operating point with vc within 0.2 mV by 200 us after the ramp. The step testbench's worst steps reproduced, and imon at 300 us lay within 0.04% of its dc value. Not checked by the reviewer: extracted netlists, mismatch at the hot corners and at sf, ringing at a hand-over at the crossings, and supplies below 1.2 V.


Findings at the crossings
-------------------------

The review found the block failing at the mixed process corners at 85 C (Y4) and the idle segments' outputs above the smallest winner at 85 C (Q1). We ran the crossing study (``python3 doc/studies/crossing.py``) on the built line form at the commit "Read the specification's corners and the crossings through one function in hyadb.corners", took the failing points apart with operating points of the block, and ran ``python3 doc/studies/idle_outputs.py`` for the slope fingers. In this kit sf has fast nfets, natives included, and slow pfets, and fs the reverse (the kit's fs section raises the lvt nfet's threshold by 27 mV and takes 155 mV off the lvt pfet's). Each crossing's figures before and after are in the testbench notes, section Crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - Y4
     - At sf and 85 C the block gave 26.61 dB of range and 2.70 dB of lin_err. At the span bottom the 5.1 nA winner's input node sat at 0.02 V, so its input device was in triode while the output copy was not, and imon read 11.1 nA. The WTA testbench read the copy of the 3.83 nA winner 131% high at sf and 85 C and 12.5% high at sf and -20 C. The winner's node sits at the V_GS of its input device and of its nfet follower less the V_SG of its pfet follower, so it is lowest where nfets are fast and pfets slow.
     - high
     - The pfet follower is 8/1 instead of 4/2, with the same gate area on the input node. Its V_SG falls by about n U_T ln 8, which lifts the winner's node by about 0.1 V (0.54 V at tt for 100 nA, 0.09 V at sf and 85 C for the 5.1 nA winner at the span bottom). The block gives 31.42 dB and 1.11 dB at sf and 85 C, and the copy of the smallest winner reads 9.78% high there. The copy spread that the sizing carries into the chord target falls from 6.0% to 4.6% at tt, and its goal follows it with the same width (3.1% to 6.1%). The spread is 4.64% to 5.71% at the seven corners on the schematic. A 16/1 follower read 5.47% at sf and 85 C but -6.75% at fs and -20 C, beyond the -5% goal. The review's own case (extracted vga_wta, output held at 0.6 V, rivals of 5, 3, 2, 1 and 1 nA), run on the extracted cell of this change with its 400 nA tail and 40 nA cell bias, reads a 10 nA winner's copy +9.2% high with its node at 0.167 V at sf and 85 C, where the review read +66.2% at 0.028 V with a 100 nA tail, 20 nA cell bias and 4/2 followers. At sf and -20 C it reads +11.3% at 10 nA and +1.0% at 1 uA, and at fs -0.3% to -3.3%. The extracted cell and the schematic give the WTA testbench's figures alike to the digits printed.
     - ``tests/test_crossings.py`` holds range, lin_err, supply and bandwidth at the six crossings and the WTA testbench at sf and fs at both temperatures. ``tests/test_bench_figures.py`` holds the spread goal on what the sizing carries.
   * - Y4
     - With the 8/1 follower the WTA testbench (ideal bias, schematic) reads the copy spread at 9.08% and 12.02% at sf, -20 C and 85 C, and at 2.49% and 2.85% at fs, against the 3.1% to 6.1% goal, and the copy of the smallest winner at -6.02% at fs and -20 C against -5%. At the block's level these corners meet every binding row.
     - medium
     - Not mended. The copy's error is the difference in V_DS between the winner's input device and the copy, and the winner's node moves by about 0.5 V between sf and fs with two nfet V_GS and one pfet V_SG in it. Moving the node up or down trades one mixed corner for the other (16/1 above). A copy whose drain follows the winner's node would need a replica of that node beside the core's tail.
     - ``hyadb:case:crossing_wta_copy`` in ``signoff/pending``, listed in ``tests/test_crossings.py``.
   * - Q1
     - At fs and 85 C, at the span bottom, the idle top segment's sixteen 8/8 output fingers put 23.8 nA into its WTA input and segments 4 and 5 12.7 nA and 10.9 nA, against 5.3 nA from segment 1, so cell 6 won and the gain was flat over the bottom third (20.03 dB of range, 4.38 dB of lin_err). At ff with slow passives at 85 C segment 6 gave 7.2 nA against 5.0 nA (29.27 dB, 2.04 dB). An idle slope diode carries no current, so its output fingers sit at V_SG = 0. A 1/8 lvt pfet there passes 463 pA at fs and 85 C and 136 pA at ff and 85 C (``python3 doc/studies/idle_outputs.py``).
     - high
     - On its WTA input, each segment above the first has a sink of two bias units in series (nfet 1/4 on the bias cell's nref) for each of its output fingers, 2.5 nA each at tt, in vga_comp. An idle segment's off current goes into its sinks. Each such segment's tap is lowered by m q times the sink over S (15 mV to 38 mV), so that its chord stays in place at tt. The sinks follow the bias cell's reference, from 0.58 (ss_cold) to 1.62 (ff_hot) times their tt value. A replica of the off current (the generator notes, section The built block) would take out 1.5 nA a finger at fs and 85 C and almost nothing at -20 C, from active segments as well, so no one tap could hold the chords at both, where a bias sink is moved into the law once. The block gives 32.34 dB and 0.74 dB at fs and 85 C and 31.92 dB and 1.09 dB at ff with slow passives at 85 C, and every corner and crossing meets the binding rows. Over seeds 1 to 40 of the kit's mismatch sections every sample meets both dc rows at fs and 85 C (31.42 dB to 33.44 dB, lin_err up to 1.37 dB) and at sf and 85 C (30.37 dB to 32.47 dB, up to 1.68 dB), ``python3 doc/studies/crossing.py --samples 40``. Three attempts without sinks, with the slope fingers reshaped at the same counts (the same study): 8/8 as built, 4/16 (28.88 dB at fs and 85 C, 29.18 dB at sf and -20 C) and 2/20 (33.02 dB at fs and 85 C, but 26.07 dB and 3.31 dB at sf and -20 C, where the top segment's FA leaves saturation). At one current density the finger's V_SG is about 0.5 V lower at fs and 85 C than at sf and -20 C (0.062 V against 0.575 V at 10 nA per square), so a finger dense enough to cut its off current at the first corner takes FA's headroom at the second, and no lvt finger shape meets both.
     - ``tests/test_crossings.py`` holds the first segment as the winner at the span bottom at the seven corners and the six crossings, and the fault ``idle_sinks_removed`` of ``signoff run`` must fail it. ``tests/test_sizing.py`` holds the sink, the tap shifts and the net outputs against hand calculations and the sink's current against ngspice. vga_comp has no layout yet (``hyadb:cell:vga_comp``), and the segment testbench reads a segment without its sinks (``hyadb:case:idle_segments``).
   * - Y4
     - ngspice applies no temperature coefficient to the xhigh_po body: 87.755 um of it passes 0.7727 uA at 0.5 V at -20 C, 27 C and 85 C alike. The kit's model gives the body tc1 = -1.47e-3 - 5e-7 times the sheet resistance per K and tc2 = 2.7e-6 per K squared from 25 C, so on silicon the body is 0.862 of its 25 C value at 85 C and 1.117 at -20 C, at the typical sheet.
     - medium
     - ``hyadb.passives`` reads the coefficients, the sheet resistance of the corner and the body's length offset from the kit's files, and scales every body's length to its value at a temperature. The dc and ac testbenches at the six hot and cold corners with the drift meet every binding row: range 32.03 dB to 33.29 dB, lin_err up to 1.13 dB, supply up to 7.87 uA (ff_hot, 6.97 uA without the drift) and bandwidth down to 33.9 kHz (ss_cold).
     - ``tests/test_passives.py`` holds one 87.755 um body at 85 C to a hand calculation of its current (0.8969 uA at 0.5 V) within 0.2%, and ``tests/test_crossings.py`` holds the binding rows at the six corners with the drift.

