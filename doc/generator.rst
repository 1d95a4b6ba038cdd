PWL generator, line form
========================

This is the plan of the generator that replaces the offset form of ``doc/control.rst`` (design review X2, X3 and Y3). It has been run as a cell study only, not built into Hyadb or the block yet. Its figures are from ``python3 doc/studies/generator_form.py`` at the commit that added this note, under the kit's ngspice start-up, with ideal sources for the two bias currents of each line.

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

so the line crosses zero where vctrl equals t_i, to within the two natives' V_GS difference. FA and FB are the same device at the same body, so that difference is n U_T ln(I_i / JB) plus a small body-effect term, at every corner. The level shift is needed because FB's drain must stay about 0.1 V above FB's source, and the upper taps put that source at 0.45 V to 0.58 V. Without ML the loop collapsed for taps at and above 0.33 V at tt and ff_hot.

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

The knee spreads as about 9.5 mV um over the root of one native's gate area, that is 6.7 mV um per device if both natives count alike. The threshold column of our nvt mismatch table gives 10.7 mV um, so predictions of native pairs from it run about 1.6 times high. This also accounts for part of the present sizing's overprediction of the offset form (7.85 dB predicted against 4.56 dB sampled on the worst of 40). The sizing must take the native term from sampled follower pairs (``hyadb.matching.sampled_follower_shift``), not from the table's threshold column.

Why the line form
-----------------

In the offset form a segment's line at its first point carries only I_IN - X0, the difference of two copies of 100 nA to 200 nA, so each copy error is lifted 2.5 to 9.8 times (``doc/sizing.txt``). The line form expresses every error as an offset in vctrl. A segment's line at its first point is about 60 mV above its knee, and at the middle of a segment about 100 mV, so an offset costs about 0.15 dB per mV at the first point and 0.09 dB per mV in mid segment. An error of the slope mirror is not lifted at all.

Two other line forms were run and dropped:

- A native on vctrl in series with a pfet follower on the tap, with no loop. The pfet's V_SG (0.3 V to 0.45 V) and the native's V_GS do not track, so the law moved by about 0.2 V along vctrl between ss_cold and ff_hot, and the native on vctrl left saturation at ss_cold above vctrl = 0.25 V.
- A common vctrl buffer that drives every R, with a pfet follower on each tap that sinks the line current. The buffer must follow vctrl up to about 1 V, which a flipped voltage follower at 1.2 V cannot do at the bottom of the span, and the line current must be folded back through a second mirror to reach a WTA input of the PMOS WTA.

Mismatch budget
---------------

The design input gives mismatch 0.9 dB of the 2 dB, held on the worst of 40 samples. With the sizing's rule of 2.2 sigma for the worst of 40, a segment's current at its first point may spread by 4.8% at one sigma. We split that as follows.

.. list-table::
   :header-rows: 1

   * - term
     - target at one sigma
     - what meets it
   * - knee, FA against FB
     - 1.5 mV, 2.5% at the first point
     - natives of about 32/0.905 each (1.3 mV to 1.8 mV sampled)
   * - knee, JB
     - 0.5 mV
     - n U_T times JB's relative error: JB within 1.5%, from a long pfet in moderate inversion, or a larger JB
   * - slope mirror PD, PO
     - 2%
     - p and q fingers of 2/16, interleaved between dummies, about 1.6% for p = q = 4 (model)
   * - WTA output copy
     - 2.5%
     - 2.54% sampled on the extracted vga_wta, 3.43% predicted; its input devices are resized with the WTA
   * - total at the first point
     - 4.8%
     - root sum of squares 4.1%

The mid-span gain adds the core's tail copy and load match to the winning segment's terms there (knee 1.5%, slope 2%, WTA 2.5%). With 2% for the core it is about 4.2%, or 0.36 dB of gain sigma against the 0.5 dB row.

Current and area
----------------

With one R of 220 um in every line, the six lines carry about 0.68 uA at the span top at tt, JB and JL take 0.18 uA, and the outputs the same 0.8 uA as today. That is about 1.7 uA for the generator, against 3.3 uA for the offset form's segment copies, offset followers, converter and outputs (``doc/sizing.txt``, branch table at tt). The line resistors can be lengthened in the lower segments, whose lines carry the most at the span top.

Each segment holds two natives of 32 um (about 29 um2 of gate each), one R of 220 um folded, four small devices and the slope mirror between dummies. We estimate 1200 um2 to 1500 um2 per drawn segment, against 2218 um2 today (design review Y7), and vga_ctrl is no longer drawn.

Not yet known
-------------

- The bias sources JB and JL are ideal in the study. They come from vga_bias as one pfet and one nfet output per segment.
- The FVF loop's settling after a control step, and its stability with a WTA input on the slope diode's mirror, were not run. The step testbench covers the hand-over, and the WTA is reworked for its settling.
- Start-up was not run. The loop has one operating point by inspection (with FB off, JB raises ML's gate and MS pulls FB's source down until FB carries JB), and a supply ramp must show it.
- The knee less tap depends on the line current through n U_T ln(I_i / JB), so the lines bend slightly upward. The sizing must fit the law to these curves at every corner, not to straight lines.
