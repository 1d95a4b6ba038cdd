Design review
=============

The plan of the first release was broken by reviewers who had no part in it (R1 to R9), then read a second time against the specification (C1 and C2). Later findings from our own runs, which changed the architecture, are listed as W1 and S1. Every row names the test or run that covers it. A test that is still planned names the part that will hold it, and that part stands in ``signoff/pending``.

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
     - Planned: the prediction test of Hyadb's top and bottom gain against ngspice within 1 dB (``hyadb:tool:predict``), and signoff gain_range at seven corners (``vga:spec:gain_range``).
   * - R2
     - An lvt mirror at 100 nA moves 4% per 100 mV of V_DS at L = 1 um. The offset form multiplies an unshared copy error by 3.6 to 4.8 in the upper segments, so 1% costs 0.32 dB.
     - high
     - Mirrors at L of 4 um or more. In vga_seg the input copy is cascoded against a cascoded master (S1), and the offset copy lands on the slope diode's own node at the finger size of its master. The segment pfets are 1/8, which took the worst knee error of the segment testbench on the schematic from -5.9% with 2/4 to -1.7%, both at ff_hot.
     - The segment testbench (``seg_slope``, ``seg_knee``) at seven corners on the extracted cell. Planned: the 0.3 dB invariant and the per-segment slope and offset extraction from the imon sweep (``hyadb:invariant:pwl_error``).
   * - R3
     - Halving a middle or top slope mirror costs only 1.4 to 2.2 dB, so the planted fault need not fail the 2 dB row. The design input has no slope key to patch.
     - high
     - Plant the fault as a deliberate-test-bug patch to the sizing code on the bottom segment, whose offset is ahead of its slope mirror (3.6 to 4.3 dB).
     - ``hyadb.pwl.halved_slope_deviation`` gives each segment's faulted figure, and ``python3 -m hyadb.pwl`` prints 4.06 dB for the bottom segment and 1.87 dB to 2.28 dB for the others (40 dB, six exact chords). Planned: the test asserting 1 dB of margin for the sized design, and the ``[[fault]]`` with fails = "spec:lin_err" (``hyadb:fault:slope_halved``).
   * - R4
     - A 4/1 pfet diode at 13.5 nA at ff_hot keeps 28 mV past V_DSAT and leaks 5.1 nA at V_SG = 0. L = 1 um load copies read 1.6 times their reference.
     - high
     - Size every nA device from the ff_hot tables with long L, keep the smallest current ten times above the leakage into its node, and trim the CMFB over the worst imbalance plus three sigma. Note that an idle segment of vga_seg still sources 0.97 nA into its WTA input at ff_hot on the extracted cell, which the sizing must keep under a tenth of the smallest winner.
     - The segment testbench's ``seg_idle`` row, and ``tests/test_tables.py`` (off-state current per um of every device and length at ff_hot, held against a direct operating point). Planned: the headroom invariant at ff_hot with vctrl at the bottom of the span (``hyadb:invariant:headroom``).
   * - R5
     - In a three-cell WTA II at 100, 60 and 20 nA the losing cells sit in triode with their followers off, so "every WTA device 50 mV past V_DSAT" fails at every control point.
     - medium
     - The margin is judged on the winning cell, its followers and bias source, the tail and the output copy. Losing cells and idle segments are exempt by role and listed.
     - ``tests/test_headroom.py`` on the vga_wta schematic at ss_cold and ff_hot for winners of 10, 100 and 300 nA, with a starved copy that must fail. Planned: the same on the emitted top netlist (``hyadb:invariant:headroom``).
   * - R6
     - A 2/0.9 native follower with 2.5 MOhm has a gain of 0.61 to 0.77 V/V, sticks near 0.55 V at ss_cold and draws a pedestal of 20 to 72 nA.
     - medium
     - Model the followers with body effect, place taps in current, cap the span at the ss_cold headroom less a margin, and budget 1.2 uA for the control path.
     - Planned: the follower sweep at ss_cold and ff_hot (``hyadb:cell:vga_ctrl``, ``hyadb:study:crossing``) and signoff supply_current.
   * - R7
     - With 0.70 V in and 0.60 V out the pair keeps 0.12 V of V_DS at ff_hot and 27 nA, and 27 mV at 0.50 V out, where the minimum gain drops by 1.9 dB.
     - medium
     - Output common mode at 0.70 V, held within 50 mV.
     - The own rows ``vocm_min`` and ``vocm_max`` (pending with the dc bench), and the pair's margin in the headroom invariant (``hyadb:invariant:headroom``).
   * - R8
     - The supply table left out the load reference branch, follower pedestals and V_lo copies, and the 1.18 rise of resistor currents at the low-resistor corner, so ff_hot came to 9.1 to 9.6 uA.
     - medium
     - Full branch list at every corner at the top of the span, designed to 8.5 uA at the worst simulated corner, with the resistor caveat in the datasheet.
     - Planned: the budget invariant at ff_cold and ff_hot (``hyadb:invariant:budget``) and signoff supply_current.
   * - R9
     - A half circuit at 0.9 uA gives 8.3 uVrms with flicker noise against 4 uVrms without, and the top bandwidth is 80 kHz, not the 40 kHz of R_L and 2 pF.
     - medium
     - Noise, leakage and mismatch in the tables, and bandwidth predicted with both r_o and the node capacitance.
     - The noise and mismatch tables (``tests/cases/tables``), each held once against a second simulation or the kit's coefficient in ``tests/test_tables.py``. Planned: the prediction test for bw_khz and vn_in_uvrms (``hyadb:tool:predict``).
   * - C1
     - A CMFB loop that oscillates at the top of the span passes every row of the specification. dc and ac linearise, thd runs at mid span where the loop is ten times slower, step watches imon outside the loop, and no row limits vocm.
     - high
     - Own binding rows at every corner: vocm_min at least 0.65 V, vocm_max at most 0.75 V, and the settling (100 us to 1%) and residual ripple (2 mVpp) of the output common mode after a 50 mV common-mode input step at both span ends. The CMFB must be stable at I_T = 1.2 uA.
     - The rows ``vocm_min``, ``vocm_max``, ``cm_settling`` and ``cm_ripple`` in ``signoff/vga.toml``, failing and pending until the dc and ac benches and vga_core exist.
   * - C2
     - Core compression alone leaves 1.72 dB against a least-squares line, six-segment ripple 0.43 dB, and both together 2.00 dB with ideal mirrors, before any copy error.
     - high
     - The chords are fitted to the tail current that gives a straight gain in dB through the core's tabulated compression, which brings the same model to 0.56 dB.
     - ``python3 doc/studies/compression_budget.py`` (numeric model, no ngspice), which uses ``hyadb.pwl.straight_gain``, and its test in ``tests/test_pwl.py``. Planned: the target through the core's tabulated gain law, from the sizing (``hyadb:case:compression_budget``).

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
   * - S1
     - With a plain input copy in vga_seg, the copy's drain sits at 0.63 V to 1.0 V against its master's 0.37 V to 0.48 V, and the segment testbench on the schematic read a knee error of -6.5% at ss_cold to -16.4% at ff_hot.
     - high
     - Low-voltage cascode on the input copy and on its master, biased from a long nfet diode, which brought the same testbench to -1.4% to -5.9%. The input node stays at the master's V_GS, so the control converter keeps its headroom.
     - The segment testbench (``seg_knee``).
   * - X1
     - The WTA output copy, held at 0.6 V, reads +6.65% at a 10 nA winner and -0.24% at 1 uA (tt), and +8.14% to +0.07% at ss_cold. The winner's input node moves from 0.31 V to 0.63 V over that sweep, so the law bends by about 0.6 dB over 40 dB. The testbench sampled only 300 nA and 30 nA winners.
     - medium
     - Not fixed in the cell yet. The WTA testbench now reads the copy error at the smallest and largest winner of the design (4 nA and 300 nA, on one ``set winners`` line) with the output at the core's tail voltage (0.35 V), and prints their difference. On the extracted vga_wta at tt the testbench reads +2.13% and -2.13%, a spread of 4.26% (0.37 dB), against a goal of 2%.
     - The stretch row ``wta_copy_spread`` (``signoff sim signoff/vga.toml wta --corner tt``), the hand check of the copy figures on a stand-in in ``tests/test_bench_figures.py``, and the check of the bench's two winners against the sizing there. Planned: the 0.3 dB invariant (``hyadb:invariant:pwl_error``).
   * - X2
     - With 40 mismatch samples at tt, the WTA copy sigma is 3.6%, the segment slope sigma 5.8% and the knee sigma 7.5%, against corner errors within 1.7%. Amplified 3.6 to 4.8 times by the offset form, one sigma of knee error is about 2 dB in an upper segment.
     - high
     - ``hyadb.matching`` predicts a ratio pair's current sigma as gm/I_D times A_VT sqrt(1/p + 1/q) over sqrt(W L), from the tables, so that the sizing can set every ratio pair for a sigma target and trade it against the area row. Mismatch holds 0.9 dB of the 2 dB, and the cell rows take their sigma goals from it (copy 2%, hand-over 0.45%, slope 2%, knee 1%). The cells are not resized for it yet. On the extracted vga_wta at tt the copy sigma of a 300 nA winner in cell 1 is 2.54% and the hand-over sigma 1.01%. The segment rows were not run on the extracted cell, because the testbench still instantiates vga_seg. Forty seeds of the same testbench on the vga_seg schematic gave 6.40% slope sigma and 8.43% knee sigma.
     - ``tests/test_matching.py`` holds the prediction for a 1/8 pfet pair at 100 nA (4.58%) against 40 sampled pairs (4.58%). The sampled stretch rows ``wta_copy_sigma``, ``wta_handover_sigma``, ``seg_slope_sigma`` and ``seg_knee_sigma``. Planned: the specification's gain_sigma and lin_err_mismatch rows (``hyadb:bench:mismatch``).

Note that the segment's input copy and its offset cannot both be nfet sinks on one node, because two sinks on one node add. The offset copy is therefore a pfet on the slope diode's node, drawn at the finger size of its own master, and the input copy is cascoded so that its error is that of its master.
