Control converter and bias
==========================

The line form of the generator ("PWL generator, line form") replaced the control converter vga_ctrl, its pedestal I_A, the offset followers and the segments' cascoded input copies, and ``size_ctrl`` is gone from Hyadb. This note is kept as the record of the offset form, and its figures are that form's. Of the bias cell, the string with its taps, vref and tref, the native reference follower, its pfet mirror units and the ibp mirror are still as described here, and the follower model still places the reference tap. The vcas output is gone, and the cell now also gives jbg and jlg, the bias of the segments' flipped followers ("Sizing of the block", section "Law and segments").

The control converter vga_ctrl turns vctrl into the control current I_A with a native follower (nfet_03v3_nvt, body at ground) whose source drives a res_xhigh_po resistor R_c. Its drain sits on a pfet diode PA of the same finger size as the segment's offset diode POM, and a copy PC of PA feeds the cascoded nfet master diode at vgin. Each of the N offset followers has its gate on a tap t_i of the bias string, its source on its own R_c and its drain on ioff_i, where it pulls its current out of POM of segment i. All N + 1 followers and resistors are identical, so the knee of segment i falls where vctrl equals t_i, whatever the follower's V_GS and R_c are.

The bias cell vga_bias holds the resistor string from vdd to vss with the taps t1 to tN, the common-mode reference vref at 0.70 V and one tap of its own (tref) for the reference follower. The reference follower is of the same kind as the control followers, with its own resistor, and its pfet diode is mirrored into every bias output. Nothing is self-biased, so no start-up circuit is needed.

Follower model
--------------

``hyadb.follower`` solves the source voltage at which the table current per um, at V_GS = v - V_S, V_DS = V_D - V_S and V_SB = V_S, times W equals V_S / R. The drain voltage is a number or a function of the current (``hyadb.control.diode_drain`` gives the pfet diode). Any point outside the nvt table raises ``OutOfTable``.

We define the span top as the highest gate at which the follower still tracks, less a margin (20 mV by default). It tracks while its source stays inside the table, with V_DS at or above the table's floor (0.1 V), and while its gain dV_S/dv stays at or above 0.8 times its gain at the middle of the span. The gain rises with the current (about 0.65 at the bottom to 0.75 at the top at tt), so in practice the V_DS floor sets the top. ``size_ctrl`` refuses a span whose top lies above the ss_cold figure.

The tables hold 1 um wide devices. In our runs a W = 0.42 um native carried 35% (tt) to 60% (ss_cold) less than the table per um at a 0.1 V gate, so every follower is drawn in 1 um fingers. The top tabled length of 0.908 um is drawn at 0.905 um, on the grid.

The model was held against ngspice (``python3 -m pytest -q tests/test_follower.py``) with W = 1 um, L = 0.905 um and an ideal 2 MOhm source resistor, gate swept from 0 V to 0.7 V:

.. list-table::
   :header-rows: 1

   * - corner
     - worst current error, drain at vdd
     - worst current error, drain on the 2 x 1/8 diode
     - span top, model
     - span top, same rule on the simulated sweep
   * - ss_cold
     - -0.5%
     - -0.8%
     - 0.461 V
     - 0.46 V
   * - ff_hot
     - -0.3%
     - -0.3%
     - 0.618 V
     - 0.61 V

The test limit is 3% of the current or 5 mV of source voltage at every gate inside the table, and 15 mV on the span top.

Sizing
------

``size_ctrl(span_low, span_high, i_a_low, i_a_high)`` tries the tabled lengths with 1, 2 and 4 fingers. For each size it sets R_c so that the rise of I_A over the span equals ``i_a_high - i_a_low`` at tt, and it keeps the size whose I_A at span_low lands nearest ``i_a_low``. R_c is drawn as equal series sections of 0.35 um xhigh_po of at most 100 um each. Offsets default to one tap halfway to span_low and N - 1 breakpoints equidistant in I_A across the span. ``tap_for(current)`` gives the tap voltage of any follower current.

Note that the weakest tabled native (1/0.908) still carries about 75 nA at vctrl = 0.10 V with the resistor that gives the asked rise, so I_A cannot start at 40 nA. The rise is met exactly and the pedestal is reported as ``i_a[0]``.

``size_bias(taps, currents)`` places every tap by the resistor model (heads included), sets the reference to 25 nA at 0.2 V across its resistor, and builds each output from whole pfet units (W = 1 um, L = 4 um). The sunk output ibp comes through an nfet mirror whose ratio is searched in whole units. Every device size is checked against the legal-size scan.

The design below was sized by ``size_ctrl(0.10, 0.40, 40e-9, 150e-9)`` and ``size_bias(taps)`` with the default diode (2 fingers of W = 1 um, L = 8 um).

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - type
     - size
     - role
   * - vga_ctrl
     - XFA, XF1 to XF6
     - nfet_03v3_nvt
     - 1/0.905
     - vctrl follower and offset followers
   * - vga_ctrl
     - XRA_*, XR1_* to XR6_*
     - res_xhigh_po_0p35
     - 3 x 85.86 um (1.90 MOhm)
     - R_c
   * - vga_ctrl
     - XPA, XPC
     - pfet_01v8_lvt
     - 2 x 1/8
     - I_A diode and its copy
   * - vga_ctrl
     - XMASTER, XMCAS
     - nfet_01v8_lvt
     - 2/4, 4/2
     - master diode and cascode
   * - vga_bias
     - XRS*
     - res_xhigh_po_0p35
     - 8.0 MOhm in 16 sections
     - string at 150 nA
   * - vga_bias
     - XFR, XRR_*
     - nfet_03v3_nvt, res_xhigh_po_0p35
     - 1/0.905, 11 x 98.63 um (8.0 MOhm)
     - reference follower at 25 nA
   * - vga_bias
     - XPR, XPN, XPM, XPK, XPP
     - pfet_01v8_lvt
     - 1, 4, 3, 2 and 1 units of 1/4
     - reference diode, ibn, icm, vcas and ibp feed
   * - vga_bias
     - XND, XNP
     - nfet_01v8_lvt
     - 5 and 4 units of 1/4
     - ibp mirror
   * - vga_bias
     - XNK
     - nfet_01v8_lvt
     - 0.5/8
     - vcas diode

Results
-------

``python3 -m pytest -q -s tests/test_control.py`` runs the rendered cells side by side, with ideal sources on vctrl, the taps and vcas (0.50 V), pfet diodes of the size of PA in place of each POM, and a cascoded copy of the master held at 0.6 V as the delivered I_A. It takes three ngspice runs.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - sized
     - ngspice
     - limit
   * - knee of follower current on offset i, error
     -
     - 0.0 mV at every tap
     - 5 mV
   * - knee of delivered I_A on offset i, error
     -
     - -1.2 mV (t1) to -2.2 mV (t6)
     - 5 mV
   * - I_A at 0.10 V
     - 76.2 nA
     - 76.8 nA
     - 5%
   * - I_A at 0.40 V
     - 186.2 nA
     - 187.4 nA
     - 5%
   * - taps t1 to t6
     - 0.0500 V to 0.3515 V
     - within 0.1 mV
     - 5 mV
   * - vref
     - 0.700 V
     - 0.7001 V
     - 5 mV
   * - ibn, icm
     - 100 nA, 75 nA
     - 103.0 nA, 77.3 nA
     - 20%
   * - ibp
     - 20 nA
     - 23.1 nA
     - 20%
   * - vcas diode current and voltage
     - 50 nA
     - 51.1 nA at 0.512 V
     - 20%
   * - one string section (90.415 um)
     - 666.68 kOhm
     - 666.68 kOhm
     - 1%

The delivered knees sit 1 mV to 2 mV low because PC runs at a larger V_SD than PA. The ibp copy reads 15% high because the ibp node is held at 0.8 V against its diode's V_GS.

The same test prints every branch at the span top (vctrl = 0.40 V):

.. list-table::
   :header-rows: 1

   * - branch
     - tt
     - ff_cold
     - ff_hot
   * - I_A follower (PA)
     - 194.0 nA
     - 182.6 nA
     - 227.0 nA
   * - I_A copy (PC)
     - 194.3 nA
     - 182.9 nA
     - 228.1 nA
   * - offsets 1 to 6, sum
     - 716.5 nA
     - 688.7 nA
     - 951.8 nA
   * - string
     - 150.1 nA
     - 150.1 nA
     - 150.1 nA
   * - reference follower
     - 25.0 nA
     - 23.2 nA
     - 35.1 nA
   * - ibn, icm, vcas, ibp feed
     - 103.0, 77.3, 51.1, 25.9 nA
     - 96.1, 72.1, 47.6, 24.1 nA
     - 146.8, 110.1, 73.0, 36.9 nA
   * - ibp
     - 23.1 nA
     - 21.8 nA
     - 32.9 nA

Limitations
-----------

- With today's POM (2 fingers of W = 1 um, L = 8 um) the ss_cold span top is 0.44 V (0.46 V without the margin), so a span up to 0.55 V is refused. A wider and shorter diode in both PA and POM raises it (8 fingers of 1/4 give 0.62 V).
- The reference current follows the native across corners, because its follower keeps only 0.2 V on its resistor. At ff_hot every bias output reads about 1.4 times its tt value.
- Both cells see nominal resistors, since the kit's ss and ff sections carry no resistor corner and ngspice applies no temperature coefficient to the xhigh_po body.

Layout of the bias cell
-----------------------

This section describes the cell as it is built now. ``layout/vga_bias.tcl`` draws vga_bias on the shared layout library from the ``bias(...)`` sizes in ``layout/params.tcl``. From the bottom up the cell holds a vss tap rail, the nfet mirror row (ND, NP and NJ units), the metal2 tracks of nref, ibp, jbg, icm, ibn and pref, the pfet mirror row (PR, PN, PM and PP units) under a vdd tap rail, a second vss rail and the resistors. Both mirror rows are in common-centroid order between two dummies, so PR sits in the middle of the pfet row. PBD and PBC are each drawn as one device of eight fingers in series, one above the other in the mirror row's n-well, with their gate contacts on one jbg strap. NLD and the native FR stand left of the stacks, FR 1 um from every thin-oxide shape.

RR and the string form one xhigh_po chain from sref through vss up to vdd, at the kit's strip pitch of 0.83 um, with a dummy strip at each end of both columns. Each group of equal sections is cut into strips of at most 50 um, on the 5 nm grid, so a group's drawn length differs from its sum by at most 0.009% (t4 to t3, 52.82 um for 52.815 um). The chain climbs the left column (RR in 22 strips of 49.315 um, then the groups up to tref) and comes down the right one, so the fold between the columns is tref, which drops to FR's gate. The taps and vref are labelled on their metal1 links at the columns' edges.

The cell is 107.2 um by 38.07 um, 4081 um2 against its 4500 um2 share of the area split (``signoff run``, figure ``vga_bias.area_um2``), and the resistors take about 107 um by 22 um of it. LVS matches 83 devices and 15 ports. No testbench runs the bias cell alone. Its outputs are judged in the block, whose benches still run on the schematic.
