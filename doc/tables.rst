Device tables
=============

Hyadb sizes from tables that ngspice extracts from the kit's own models (``libs.tech/combined/sky130.lib.spice``) at the seven corners of the specification. ``hyadb/tables.py`` writes them and reads them back, and ``make tables`` rebuilds every one outside CI. Every run starts ngspice with the kit's own init file (``ngbehavior=hsa``), as sign-off does. The committed tables come from ``python3 -m hyadb.tables --jobs 3`` under that start-up: 105 files, 13.5 MB, 191 s on three workers (9.4 minutes of ngspice time). The tables made earlier in ngspice's default mode differed from these by under 1% at tt and by up to 25% at ss and ff where the currents are a few pA, and their mismatch pairs were another draw.

Sweeps
------

Each device is 1 um wide with one finger and carries the drain and source diffusions of the kit's xschem symbols, so the junction leakage is counted as in the cell netlists. V_GS is swept in 20 mV steps at each V_DS and each V_SB, with the body at its rail (vss for the nfets, vdd for the pfet).

================ ======================= ============== ============================== ====================
device           L (um)                  V_GS (V)       V_DS (V)                       V_SB (V)
================ ======================= ============== ============================== ====================
nfet_01v8_lvt    0.5, 1, 2, 4, 8          -0.5 to 1.2    0.05, 0.1, 0.2, 0.3, 0.45,     0, 0.3, 0.6
                                                         0.6, 0.9, 1.2
pfet_01v8_lvt    0.35, 0.5, 1, 2, 4, 8    -0.5 to 1.2    as the nfet                    0, 0.3, 0.6, 0.9
nfet_03v3_nvt    0.5, 0.7, 0.905          -0.9 to 0.9    0.1, 0.2, 0.3, 0.45, 0.6,      0, 0.2, 0.4, 0.6
                                                         0.9, 1.2
================ ======================= ============== ============================== ====================

The V_SB axes serve the devices whose source sits off its body's rail: the core's pair on the tail node, the WTA's followers on vc and one V_SG below vdd, and the native followers. The native's V_DS reaches down to 0.1 V because its drain sits on a pfet diode and comes within about 0.1 V of its source at the top of the span. Its top length is 0.905 um, on the 5 nm grid, the longest its model bins take.

Every point gives the drain current per um (the terminal current, junction leakage included), gm/I_D, g_ds/I_D, V_DSAT and V_TH. The pfet is stored as magnitudes (V_SG, V_SD, \|I_D\|, \|V_TH\|). The grid reaches below V_GS = 0 because the short pfet at ff_hot still conducts 0.17 uA per um there and reaches its gm/I_D peak near V_SG = -0.4 V. The sweep decks set abstol to 1 fA, because ngspice's default of 1 pA left gm/I_D a few percent jagged near 10 pA.

A table is read with trilinear interpolation on its own grid, the current in its logarithm. A query outside the grid, at a length that is not tabled or at a corner that the specification does not name raises an error, so nothing is extrapolated.

Width
-----

Every table is made at W = 1 um, and the current per um does not carry over to other widths, because the kit's narrow-width terms and width bins move the threshold. At W = 4 um and 0.6 V, an nfet with L = 4 um carries 1.35 times its table at V_GS = 0.4 V (tt), a pfet with L = 8 um 0.73 times at V_SG = 0.5 V (tt), and a pfet with L = 1 um leaks 0.32 times its table at ff_hot. The native agrees within 3%. These cases are listed misses in ``tests/test_tables.py``, and the width cases stay on the pending list until the tables cover the finger widths that the sizing chooses.

Off-state current
-----------------

Off-state current per um of width of the 1 um wide devices at V_GS = 0 and \|V_DS\| = 0.6 V at ff_hot (``tests/test_tables.py``, which holds each figure against a direct operating point):

================ ======= ==================
device           L (um)  current per um
================ ======= ==================
nfet_01v8_lvt    0.5     26 pA
nfet_01v8_lvt    1       17 pA
nfet_01v8_lvt    2       9.6 pA
nfet_01v8_lvt    4       8.0 pA
nfet_01v8_lvt    8       5.1 pA
pfet_01v8_lvt    0.35    171 nA
pfet_01v8_lvt    0.5     33 nA
pfet_01v8_lvt    1       3.9 nA
pfet_01v8_lvt    2       0.80 nA
pfet_01v8_lvt    4       0.36 nA
pfet_01v8_lvt    8       0.14 nA
nfet_03v3_nvt    0.5     26 uA
nfet_03v3_nvt    0.7     2.9 uA
nfet_03v3_nvt    0.905   1.8 uA
================ ======= ==================

The pfet dominates by two to four decades, so every off or nA pfet must be long. The native is on at V_GS = 0 by design and has no off state in this sense.

Noise
-----

``noise.csv`` of each device holds the drain-current noise at 3, 30 and 300 nA per um and \|V_DS\| = 0.6 V, at every length and corner. The thermal part is the density of the model's channel noise (white), and the flicker part is its density at 1 Hz with the exponent taken between 1 Hz and 1 kHz. Both are per um of width at that current density. At tt the exponent is 1.2 for the lvt nfet and 0.88 for the lvt pfet.

Mismatch
--------

``mismatch.csv`` holds 40 pairs of 1 um wide devices at every length, from one ngspice run at the typical corner with mismatch on (``tt_mm``, seed 1, 27 C), at 30 nA and 1 uA per um. The kit draws only the threshold, so a pair's current error is gm/I_D times the threshold difference, which the table holds to 15% in weak inversion. The coefficient A_VT is the per-device threshold sigma times the root of the area:

================ ================== ======================
device           A_VT (mV um)       kit coefficient
================ ================== ======================
nfet_01v8_lvt    5.0 to 5.6         5.456
pfet_01v8_lvt    10.1 to 12.4       10.89
nfet_03v3_nvt    9.4 to 9.7         10.14 at W = 1 um
================ ================== ======================

With 40 samples a sigma carries about 11% of its own statistical error, which covers the spread between lengths.

Legal sizes
-----------

Hyadb may choose a finger width of 0.42, 0.5, 0.75, 1, 1.25, 1.5, 2, 2.5, 3, 4, 5, 6 or 8 um, with 1, 2, 4 or 8 fingers, at every tabled length. Each of these 728 sizes is simulated at every corner (at \|V_GS\| = \|V_DS\| = 0.6 V), because whether ngspice refuses a size depends on the corner. Under the kit's ngspice start-up, where W is the width of all fingers, no size is refused. In ngspice's default mode 36 nfet_01v8_lvt and 17 pfet_01v8_lvt sizes were refused (negative Pclm, Dsub, Vsat, Delta or u0 in the BSIM4 parameter check), among them W = 5 um, nf = 4, L = 1 um of the nfet at every corner, so the scan is kept for other sizes and kits. ngspice names only the first refused device of a deck, so the scan takes one run per refusal.

Checks
------

``tests/test_tables.py`` runs in CI:

- one point of each device at ss_cold is simulated again and held to the committed table to 0.5%;
- gm/I_D at its peak in weak inversion, at tt and ff_hot, against 1/(n U_T) with n from the table's own subthreshold slope, and for the lvt devices the peak falls from tt_cold to tt_hot;
- g_ds of an nfet and a pfet against a finite difference of two operating points;
- the off-state current of every device and length at ff_hot against a direct operating point;
- the noise of a 2 um wide device against a second noise run;
- A_VT against the kit's coefficient, and the current mismatch against gm/I_D times the threshold mismatch, with the 1/0.35 pfet listed as a miss, since at 52% the current is no longer linear in the threshold;
- that the scan takes every size under the kit's start-up, that a size marked refused is excluded, and lookups at, and just past, every grid edge, with garbled and missing files (the default mode's refused size stays as a listed miss);
- the current per um of 4 um wide devices against the tables, with four of the five cases listed as misses (see Width).
