PWL generator, line form
========================

This note gives the generator that replaced the offset form of ``doc/control.rst`` (design review X2, X3 and Y3), first as a plan with its cell study and block prototypes, then as it is built into Hyadb's sizing, the netlists and the segment layout (section The built block). The prototype scripts of the plan (``line_block.py``, ``line_block_bias.py``, ``line_leak.py`` and ``line_headroom.py`` under ``doc/studies``) were retired when the line form was built, and each can still be run at the commit named beside its figures. Every figure below comes from the script or run named beside it, under the kit's ngspice start-up. The corner and sampled tables of the cell and the first prototype are from commit 75da013, the crossings and ML's sizes from commit 0a71b32, and the prototype with transistor bias sources from commit 7461b27.

The design
----------

Each segment forms its own line from the voltage difference between vctrl and its tap, converts it once, and copies it once through its slope mirror into its WTA input. No large current is subtracted anywhere.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - study size (um)
     - role
   * - FA
     - nfet_03v3_nvt, body at vss
     - 32/0.905, nf=8
     - vctrl follower of the segment, drain on the slope diode
   * - R
     - res_xhigh_po_0p35
     - 220 (about 1.5 MOhm)
     - line resistor from FA's source to FB's source
   * - FB
     - nfet_03v3_nvt, body at vss
     - 32/0.905, nf=8
     - tap follower, gate on the tap t_i of the bias string
   * - MS
     - nfet_01v8_lvt
     - 2/4
     - shunt on FB's source that sinks the line current
   * - ML
     - nfet_01v8_lvt
     - 1/8
     - level shift from FB's drain to the gate of MS
   * - JB, JL
     - bias currents
     - 20 nA, 10 nA
     - into FB's drain, out of ML's source
   * - PD, PO
     - pfet_01v8_lvt
     - study diode 16/8
     - slope mirror, p output fingers on q diode fingers, output into the WTA input

FB, MS and ML form a level-shifted flipped voltage follower. The loop holds FB's current at JB whatever the line current is, so FB's source sits at t_i less the V_GS of a native at JB and takes the line current at a low impedance. The line current is

    I_i = (vctrl - t_i - (V_GS,A(I_i) - V_GS,B(JB))) / R

so the line crosses zero where vctrl equals t_i, to within the two natives' V_GS difference. FA and FB are the same device at the same body, so that difference is n U_T ln(I_i / JB) plus a small body-effect term, at every corner. The level shift is needed because FB's drain must stay about 0.1 V above FB's source, and the upper taps put that source at 0.45 V to 0.58 V. Without ML, in an exploratory run that is not kept, the loop collapsed for taps at and above 0.33 V at tt and ff_hot.

The taps stay on the resistor string across the supply, so the breakpoints remain ratiometric to vdd, and R cancels out of them. A change of R or of the follower gain scales every slope alike, which moves the gain but not the shape of the law. The control converter vga_ctrl and its pedestal are no longer needed.

Figures of the cell study
-------------------------

The knee is where the straight line through the line's currents at 80 mV and 160 mV above its tap crosses zero. The table gives it less the tap, the mean slope of the six lines, their spread, the least V_DS of FB over the sweep, FA's V_DS in the top line at the span top (0.51 V) and the top line's current at the span bottom (0.10 V).

.. list-table::
   :header-rows: 1

   * - corner
     - knee less tap, taps 0.05 V to 0.40 V (mV)
     - slope (uA/V)
     - slope spread
     - FB V_DS, least
     - FA V_DS, top line at 0.51 V
     - top line at 0.10 V
   * - tt
     - -7.2 to -8.4
     - 0.367
     - 1.9%
     - 0.299 V
     - 0.199 V
     - 2.1 pA
   * - tt_cold
     - -0.9 to -1.3
     - 0.380
     - 3.0%
     - 0.437 V
     - 0.161 V
     - 1.1 pA
   * - tt_hot
     - -15.8 to -19.4
     - 0.353
     - 1.0%
     - 0.135 V
     - 0.239 V
     - 7.4 pA
   * - ss_cold
     - -0.4 to -1.4
     - 0.327
     - 5.0%
     - 0.508 V
     - 0.111 V
     - 1.0 pA
   * - ss_hot
     - -15.8 to -18.0
     - 0.306
     - 1.7%
     - 0.206 V
     - 0.189 V
     - 6.7 pA
   * - ff_cold
     - -0.8 to -1.4
     - 0.449
     - 2.2%
     - 0.367 V
     - 0.211 V
     - 1.2 pA
   * - ff_hot
     - -15.4 to -20.8
     - 0.416
     - 0.7%
     - 0.067 V
     - 0.288 V
     - 8.8 pA

So at any one corner the six knees lie within 6.3 mV of each other (ff_hot), and the common shift (about -1 mV cold, -16 mV to -21 mV hot) moves the whole law along vctrl, which costs no linearity. The offset form's converter gave its pedestal and its knees through four copies instead. The idle top line carries under 10 pA at the span bottom, against a 3.8 nA winner. The least margins are FB's V_DS at ff_hot (67 mV, where a native in weak inversion needs about 3 U_T) and FA's at ss_cold in the top line (111 mV).

Forty samples at tt (seed 1) gave:

.. list-table::
   :header-rows: 1

   * - natives
     - knee sigma
     - slope sigma
     - current sigma at 80 mV above the tap
   * - 8/0.905
     - 2.6 mV to 3.6 mV
     - 0.9% to 1.2%
     - 3.8% to 5.2%
   * - 32/0.905
     - 1.3 mV to 1.8 mV
     - 0.6% to 0.7%
     - 1.9% to 2.6%

The knee spreads as 8.2 mV um over the root of one native's gate area (the root mean square of the six lines at both widths), that is 5.8 mV um per device if both natives count alike. The threshold column of our nvt mismatch table gives 10.7 mV um, so predictions of native pairs from it run about 1.8 times high. This also accounts for part of the present sizing's overprediction of the offset form (7.85 dB predicted against 4.56 dB sampled on the worst of 40). ``hyadb.lineform`` therefore takes the knee from these sampled lines, not from the table's threshold column.

Block prototype
---------------

``python3 doc/studies/line_block.py`` swaps vga_ctrl and the six vga_seg cells of the sized default design for six line-form segments, and runs the block's own dc testbench. The law was fitted by Hyadb's breakpoint search in line units (the line's slope at tt times vctrl above the span bottom), with the knee offset of -7.5 mV at tt. The taps and the two bias currents of each line are ideal sources, and the slope mirror is drawn in pfet fingers of 4/8. Everything else (bias, WTA, compensation banks, core) is the present netlist.

.. list-table::
   :header-rows: 1

   * - segment
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - slope p/q
     - 1/7
     - 2/7
     - 2/3
     - 3/2
     - 7/2
     - 7/1
   * - tap (V)
     - 0.0363
     - 0.1043
     - 0.1872
     - 0.2650
     - 0.3433
     - 0.4047

.. list-table::
   :header-rows: 1

   * - run
     - range
     - lin_err
     - supply
     - mid-span gain
   * - tt
     - 32.47 dB
     - 0.418 dB
     - 3.93 uA
     - 9.31 dB
   * - ss_cold
     - 31.81 dB
     - 0.412 dB
     - 3.08 uA
     - 10.08 dB
   * - ff_hot
     - 32.81 dB
     - 0.748 dB
     - 5.15 uA
     - 9.01 dB
   * - 40 samples at tt, seeds 1 to 40
     - 31.48 dB to 33.76 dB
     - worst 1.223 dB (sample 26), median 0.593 dB, none above 2 dB
     -
     - sigma 0.283 dB

The block with the offset form gave 4.56 dB on the worst of 40 and 1.65 dB of gain sigma (design review Y3). The supply falls by 1.8 uA at tt, because the converter, the pedestal and the segment input copies are gone. The range is about 1 dB lower than with the offset form (33.48 dB at tt), because the lines bend slightly and the law was fitted to straight lines. ``hyadb.lineform`` predicts 0.337 dB of gain sigma (+19% against the samples) and a mismatch term of 1.39 dB on the worst of 40 at 3 sigma (design review Z2), which with the 0.418 dB at tt gives 1.80 dB against 1.223 dB sampled. ``tests/test_lineform.py`` holds both, to 20% and 1 dB, against the saved output of this run.

Why the line form
-----------------

In the offset form a segment's line at its first point carries only I_IN - X0, the difference of two copies of 100 nA to 200 nA, so each copy error is lifted 2.5 to 9.8 times (``doc/sizing.txt``). The line form expresses every error as an offset in vctrl. A segment's line at its first point is about 60 mV above its knee, and at the middle of a segment about 100 mV, so an offset costs about 0.15 dB per mV at the first point and 0.09 dB per mV in mid segment. An error of the slope mirror is not lifted at all.

Two other line forms were dropped, the first after an exploratory ngspice run of six lines at tt, ss_cold and ff_hot that is not kept in the project, the second on paper:

- A native on vctrl in series with a pfet follower on the tap, with no loop. The pfet's V_SG (0.3 V to 0.45 V) and the native's V_GS do not track, so the law moved by about 0.2 V along vctrl between ss_cold and ff_hot, and the native on vctrl left saturation at ss_cold above vctrl = 0.25 V.
- A common vctrl buffer that drives every R, with a pfet follower on each tap that sinks the line current. The buffer must follow vctrl up to about 1 V, which a flipped voltage follower at 1.2 V cannot do at the bottom of the span, and the line current must be folded back through a second mirror to reach a WTA input of the PMOS WTA.

Mismatch budget
---------------

The design input gives mismatch 0.9 dB of the 2 dB, held on the worst of 40 samples. The worst of 40 samples over six segments and both signs lies near 3 sigma (design review Z2), so a segment's current at its first point may spread by 3.5% at one sigma. The plan first used the present sizing's 2.2 sigma and 4.8%, and the table keeps that split with the 3 sigma totals beside it. The last column is ``hyadb.lineform``'s figure for the block prototype at the first points of its six segments.

.. list-table::
   :header-rows: 1

   * - term
     - target at one sigma
     - what meets it
     - prototype, predicted
   * - knee, FA against FB
     - 1.5 mV, 2.5% at the first point
     - natives of about 32/0.905 each (1.3 mV to 1.8 mV sampled)
     - 1.52 mV, 2.2% to 2.6%
   * - knee, JB
     - 0.5 mV
     - n U_T times JB's relative error: JB within 1.5%, from a long pfet in moderate inversion, or a larger JB
     - none, JB is ideal
   * - slope mirror PD, PO
     - 2%
     - p and q pfet fingers long enough for 2%, interleaved between dummies, within the slope diode's headroom
     - 2.8% to 4.0% with fingers of 4/8
   * - tail copy, the four core tail units against the winning WTA input
     - 2.5%
     - the WTA input devices and tail units (4/8 today) resized with the WTA
     - 2.7%
   * - total at the first point
     - 4.8% at 2.2 sigma, 3.5% at 3 sigma
     -
     - 5.0% to 5.7%, 1.27 dB to 1.44 dB on the worst of 40 at 3 sigma

So the prototype misses the mismatch term by about 0.5 dB on paper, and the slope mirror takes the most. ``hyadb.lineform.targets`` leaves the tail copy as the WTA and the core have it and shares the rest of the 3.5% equally in quadrature between the natives' knee, JB's knee and the slope mirror. ``python3 doc/studies/line_block.py`` prints them for the prototype. Its nearest first point lies 58.8 mV above its knee, and the tail copy at the smallest winner is 3.04%, which leaves 1.02% to each term: a knee of 0.60 mV (natives of 187 um2 each, about 206/0.905), JB within 1.72% (seven pfet of 1/8 in series, 1.62%) and a slope mirror of 1.02%. With the tail copy at 1.5%, each term may take 1.84%, and the natives need about 58 um2 each. So the WTA's input devices and the core's tail units must be sized with the generator, and the area of the natives rests on them. ``hyadb.matching`` gives the tail copy at the 3.83 nA winner as 3.04% for today's 4/8 devices, 2.20% at 8/8 and 1.52% at 8/16, so about 128 um2 per WTA input device and per tail unit, against 32 um2 today. The samples are kinder than the budget: the prototype's 32 um natives gave 1.05 dB to 1.22 dB on the worst of 40, ripple included. The samples gave 1.22 dB of lin_err on the worst of 40, inside the 2 dB row with the ripple included. The mid-span gain takes the same three terms at its own point (knee 1.2%, slope 3.1%, tail 2.7%), which ``hyadb.lineform`` gives as 0.337 dB of gain sigma with the core's compression.

Current and area
----------------

With one R of 220 um in every line, the six lines carry about 0.68 uA at the span top at tt, JB and JL take 0.18 uA, and the outputs the same 0.8 uA as today. That is about 1.7 uA for the generator, against 3.3 uA for the offset form's segment copies, offset followers, converter and outputs (``doc/sizing.txt``, branch table at tt). The line resistors can be lengthened in the lower segments, whose lines carry the most at the span top.

Each segment holds two natives of 32 um (about 29 um2 of gate each), one R of 220 um folded, four small devices and the slope mirror between dummies. We estimated 1200 um2 to 1500 um2 per drawn segment, against 2218 um2 today (design review Y7), and vga_ctrl is no longer drawn.

``layout/vga_seg.tcl`` draws segment k of the line form on the shared layout library from the sizes of seg k in ``layout/params.tcl``. From the bottom up the cell holds the vss rail, one row of FA and FB with MS, ML and JL, the folded resistor, the JB chain with the vdd rail, and the slope mirror in the n-well. FA and FB are drawn in units of two fingers around a shared drain and stand in a common centroid between two native dummies (FA FB FA FB FB FA FB FA for eight fingers each). FA takes its gate contacts above the row and FB below, so that each gate strap runs along the whole row. The PD and PO fingers of the slope mirror are interleaved in one row between two dummies. The script refuses an odd native_nf and an odd res_sections, because the units take two fingers and both ends of the line leave the resistor on one side.

We drew eight sample segments with FA and FB of 32 um in eight fingers, a line of four 55 um sections, eight pfet of 1/8 in JB and p/q of 1/7, 2/7, 2/3, 3/2, 7/2, 7/1, 8/1 and 1/8. Every one passes the kit's full DRC deck, LVS with pins and device sizes, and extraction under ``signoff run``. Six more sets of sizes passed the same checks, among them 2 to 12 native fingers, 6 to 10 pfet in JB, a line of 0.69 um poly and p = q = 8. The sample cells are 20.025 um high. The JB chain sets the width (67.665 um, 1355 um2) up to p + q = 5, and the mirror row beyond that at 8.86 um a finger, which gives 1776 um2 at p + q = 8 and 1953 um2 at p + q = 9. By that pitch the cell stays within 2250 um2 up to p + q = 10, and p = q = 8 takes 3195 um2. The natives have no guard ring of their own, and no testbench runs the line-form cell yet. The kit draws a native of L = 0.905 um at 0.91 um, because it centres each gate and half of 0.905 um is off the 5 nm grid, so the library trims one grid step off every gate whose length is an odd number of 5 nm steps.

Bias sources, corners and crossings
-----------------------------------

``python3 doc/studies/line_block_bias.py`` (commit 7461b27) draws JB as eight pfet_01v8_lvt of 1/8 in series and JL as one nfet_01v8_lvt of 1/8, off two shared diodes on one ideal 20 nA reference, and keeps the taps ideal. Forty copies of the JB mirror spread by 1.2% to 1.3% against the reference at tt. The block's dc testbench gave:

.. list-table::
   :header-rows: 1

   * - run
     - range
     - lin_err
     - supply
     - FB drain at 0.51 V
   * - tt
     - 32.48 dB
     - 0.417 dB
     - 3.97 uA
     - 0.954 V
   * - tt_cold
     - 32.03 dB
     - 0.376 dB
     - 3.71 uA
     - 1.025 V
   * - tt_hot
     - 32.74 dB
     - 0.677 dB
     - 4.30 uA
     - 0.871 V
   * - ss_cold
     - 31.83 dB
     - 0.409 dB
     - 3.09 uA
     - 1.067 V
   * - ss_hot
     - 32.60 dB
     - 0.614 dB
     - 3.63 uA
     - 0.913 V
   * - ff_cold
     - 32.17 dB
     - 0.356 dB
     - 4.49 uA
     - 0.985 V
   * - ff_hot
     - 32.81 dB
     - 0.748 dB
     - 5.19 uA
     - 0.831 V
   * - sf, -20 C
     - 26.01 dB
     - 2.354 dB
     - 2.87 uA
     - 0.957 V
   * - sf, 85 C
     - 20.81 dB
     - 3.543 dB
     - 4.06 uA
     - 0.805 V
   * - fs, -20 C
     - 32.57 dB
     - 0.303 dB
     - 3.58 uA
     - 1.089 V
   * - fs, 85 C
     - 29.36 dB
     - 2.484 dB
     - 4.21 uA
     - 0.937 V
   * - 39 samples at tt
     - 31.78 dB to 33.70 dB
     - worst 1.050 dB, median 0.603 dB, none above 2 dB
     - gain sigma 0.270 dB
     -

Seed 33 was voided by ``1.8798e+230, 2 out of range for ^`` in the xhigh_po body expression, the failure of design review Y2, so the line form's resistors need the same care at the first point of a run. The seven corners meet every dc row. The crossings sf at both temperatures and fs at 85 C miss the range and lin_err rows, and the same netlist with ideal bias sources gives the same figures there, so the bias is not the cause. At sf the top lines' FA leaves saturation at the span top, because the slope diode is slow in that crossing (design review Z8). At fs and 85 C the lines themselves are sound, and the offset form misses there too (2.19 dB), so that miss lies outside the generator's lines, and its cause was not looked for yet.

FB's drain sits a V_GS of ML above MS's gate, at up to 1.07 V at ss_cold and 1.09 V at fs and -20 C, where the JB copy has fallen by 1% at 0.90 V to 0.97 V of drain. So JB leaves saturation at the span top at the cold and slow corners (design review Z6).

Open before the build
---------------------

These points were open when the plan was written. The section The built block says which of them the build settles.

- The idle segments' output leak at ff_hot (design review Z1) is a property of the lvt pfet mirror at 1.2 V, not of the line. An idle slope diode settles near V_SG = 0, so its p output fingers leak about 137 pA per um of width at L = 8 um (tables, ff_hot, V_SD 0.75 V). The same fingers may carry about 10 nA per um at ss_cold before their V_SG (0.62 V) takes FA's headroom. The top segment must pass 300 nA, so its outputs hold about 30 um and leak about 4 nA at ff_hot against a 5 nA winner, whatever their finger count or length. A tenth of the winner needs a leak subtracted at each WTA input by a replica, or a larger bottom winner current. ``python3 doc/studies/line_leak.py`` (commit 9536174) ran the replica: one output finger with its gate on vdd feeds an nfet diode (1/8), and each WTA input sinks p copies of it. At ff_hot and the span bottom the idle inputs of segments 4 to 6 fell from 1.25 nA, 2.19 nA and 2.14 nA to 0.47 nA, 0.37 nA and 0.32 nA against the 5.0 nA winner, and the dc testbench moved by +0.45 dB of range and +0.05 dB of lin_err there, and by 0.01 dB or less at tt and ss_cold. Segment 2 still passes 4.0 nA at the span bottom at ff_hot, because its tap lies within a few mV of vctrl there and its line's soft knee carries current, a near tie that the sizing must keep apart by fitting the law to the lines' soft knees.
- JB's headroom (Z6) and match (Z3), FA's headroom at ss_cold and sf (Z4, Z8) and the loop's phase margin (Z5) must be sized together when the sizing takes the line form. ML's size alone cannot hold FB's drain (Z6), and the span can move down by about 60 mV to give FA room, which with twice the slope fingers still leaves the top segment 25 mV of V_DS at sf and -20 C (design review Z8).
- The knee less tap depends on the line current through n U_T ln(I_i / JB), so the lines bend slightly upward. The sizing must fit the law to these curves at every corner, not to straight lines, which costs about 1 dB of range in the prototype.
- The sizing needs a model of the line at every corner. A first model from the nvt tables (FB's source where a native at the tap carries JB with 0.3 V of V_DS, FA's source where its table current meets the resistor's) was tried in this session and not kept: at tt it put the knees 11.5 mV to 17.8 mV below the taps against 7.2 mV to 8.4 mV in ngspice, with a trend across the taps five times that of ngspice, and at ss_cold FA's source left the table, whose V_SB axis ends at 0.6 V in 0.2 V steps. The nvt tables need a finer and wider V_SB axis, or the sizing takes the line's curve from an ngspice run of one line per corner, as the studies do.
- The taps are ideal in both prototypes. They come from the present bias string, whose taps fed only gates before and do so again.

The built block
---------------

``hyadb size designs/vga.toml`` now sizes the line form, and vga_ctrl is gone. The figures of the sizing below are from ``doc/sizing.txt``, and the simulated ones from ``signoff sim`` on the emitted schematic netlists, under the kit's start-up.

How the sizing works:

- One unit segment (1/1, the template's own devices) is run in ngspice at every corner with vctrl ramped, JB on an ideal reference scaled by the bias cell's reference at the corner, and its output held at the winner's node (``hyadb.lineform.characterise``). The curve gives the line's current, FA's V_DS and its diode node against vctrl less the tap.
- S and the knee are read 50 mV and 100 mV above the tap at tt, where the segments work, and not at 80 mV and 160 mV as in the plan. At the plan's points the sizing took the lines 10% to 30% too steep where they win, and the hand-overs moved by up to 30 mV.
- The law is searched in line units, x = S (vctrl - 0.10 V), with up to eight fingers a side. The span top walks down from 0.55 V in 10 mV steps until FA keeps 100 mV of V_DS at its segment's right end at every corner (its V_DSAT is near 42 mV at ss_cold, design review Z4). A slope's p and q may be repeated twice to lower its diode's current density, which the top segment takes (16/2 for 8/1).
- Each tap is then set from curves taken at the taps themselves, twice, because a line's knee moves by a few mV with its tap through the natives' body effect.
- The natives are sized for their equal share of the mismatch term at the nearest first point, and no further than the tail copy's own level there (3.04% at 69 mV above the bottom knee), because more area then buys nothing that shows. That gives 32/0.905 in eight fingers.
- JB is eight pfet of 2/8 in series. With 1/8 the drain-side device kept 46 mV to 49 mV past V_DSAT at several corners against the 50 mV margin (design review Z6). The bias cell makes jbg from a stack like JB, fed by a sunk copy of its reference, and jlg from two JL-sized diodes on one more JB copy.
- The slope mirror is drawn in 8/8 pfet fingers. With 4/8 the top segment's diode took FA's headroom, the span top fell to 0.43 V and the gain sigma over 40 samples came to 0.520 dB. With 8/8 the span top is 0.47 V.

The sized block (``doc/sizing.txt``): span 0.100 V to 0.470 V, S 0.327 uA/V, knee -19.6 mV at tt, slopes 1/6, 1/3, 3/4, 8/5, 7/2 and 16/2 (8/1 repeated), taps 0.050 V to 0.381 V, first points 53 mV to 69 mV above the knees. The sizing predicts lin_err of 0.43 dB (ff_cold) to 1.24 dB (ff_hot) at the corners and a mismatch term of 1.30 dB on the worst of 40 at 3 sigma, against its 0.9 dB budget.

Simulated on the schematic (``signoff sim signoff/vga.toml dc --schematic --corner tt --samples 40``):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - 40 samples at tt
   * - range_db
     - 32.65
     - 31.67 to 33.89
   * - lin_err_db
     - 0.497
     - 0.367 to 1.284, none above 2 dB
   * - gain_mid_db sigma
     -
     - 0.369 dB, against the 0.5 dB stretch row
   * - idd_max_ua
     - 3.91
     - 3.66 to 4.39

The gain at mid span is read at vctrl = 0.285 V, which is the hand-over from segment 3 to segment 4 for any even segment count, because the breakpoints lie evenly in x and x is linear in vctrl. So the row is read where a segment's knee is lifted most.

Still open in the built block:

- The idle outputs (design review Z1 and Q1) now go into sinks on the WTA inputs, two bias units in series for each output finger of every segment above the first, and each such segment's tap is lowered so that its chord stays in place (the sizing notes, section Control path and span). The segment testbench reads a segment without its sinks, so its seg_idle figure is unchanged.
- The loop of FB, ML and MS (Z5) is not checked by a test. The crossings sf and fs (Z8) are run on the built block (design review, section Findings at the crossings).
- The quantized law's ripple is 0.535 dB against its 0.5 dB term, because the top chord asks for a slope above 8/1.

