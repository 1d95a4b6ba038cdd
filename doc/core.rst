V-I core
========

The core ``vga_core`` is a subthreshold nfet pair with a tail of k unit devices on the WTA common node vc, so the tail carries ``I_T = k * I_EXP``. PMOS sources deliver ``I_T / 2`` to each output, mirrored from a reference branch in which one more vc-gated unit sinks ``I_EXP`` from a pfet diode. Two xhigh_po strings run from the outputs to a common midpoint, so they carry signal current only. A CMFB amplifier compares the midpoint with vref and trims the output current with push-pull copies of its own branch currents.

Ports
-----

============ ========= ==========================================================
port         direction note
============ ========= ==========================================================
vdd, vss     supply    1.2 V, 0 V
inp, inn     input     common mode 0.70 V
outp, outn   output    held at vref by the CMFB, 2 pF to ground in every bench
vc           input     gate of the WTA input devices (gates only)
vref         input     0.70 V (gates only)
icm          input     current into the CMFB bias diode, 50 nA
============ ========= ==========================================================

Design
------

We keep the tail unit's copy exact by a replica. The reference unit ``MR`` would otherwise sit at the pfet diode's gate voltage (0.4 V to 1.05 V) while the tail sits at 0.16 V to 0.41 V, and at L = 8 um the lvt nfet's g_ds/I_D of about 0.2 per volt turns that into a 10% difference between load and tail current. The replica ``MX`` is a set of pair units gated by vref at the pair's own current density, so ``MR`` sees the tail node voltage. In simulation the reference unit and a tail unit agree within 0.2% at both ends of the span at ss_cold and ff_hot.

The CMFB amplifier is an nfet pair on a tail copied 1:1 from the icm diode. The branch that the midpoint drives feeds an nfet diode whose copies sink from the outputs, and the other branch's pfet diode has copies that source into them. At balance both copies carry the same current, so the trim is zero, and its range is ``trim_count * icm`` per output either way. We put the trim on the outputs rather than on the load diode because the diode runs at 4 nA at the bottom of the span. Its pole there would sit near the loop's crossover. On the outputs the loop is a single pole set by the 2 pF load, with a crossover near ``trim_count`` times the CMFB pair's gm over ``2 pi C_L`` (about 100 kHz) at every tail current.

The trim covers the worst corner copy error of the loads against their diode plus three sigma of mismatch at the top of the span (loads' mean against the diode, tail against the reference unit). The tables give 0.4% plus 3 x 2.7%, which is 52 nA per output, against a range of 100 nA.

Sizing rules
------------

``hyadb.core.size_core`` chooses every size from the tables:

- The pair, the loads, the replica and the CMFB devices are 1 um wide units with one finger each, repeated. These are the tables' own devices, so the gain law needs no width correction. In our runs at tt, ss_cold and ff_hot, a 4 um wide single device carried 0.55 to 1.53 times the current per um of its table (see Device tables, Width), and an 8 um device with eight 1 um fingers 0.27 to 1.46 times, so neither could be used without a correction.
- Loads are pfet L = 8 um. The diode gets the most units whose load copy at 0.5 V stays within 5% of the diode at ff_hot and minimum current, since more area lowers mismatch but a sparse diode sits at a low V_SG. Each load is k / 2 diodes.
- The pair is chosen from L = 2 um and 4 um with 4, 8 or 16 units per side. It must keep 120 mV of V_DS past V_DSAT at ff_hot and minimum current. Among those pairs the least worst-corner compression wins, and within 0.25 dB the smaller gate area wins.
- ``R_L`` places the minimum-gain bandwidth at 35 kHz at the high-resistor corner with 2 pF plus an assumed 0.15 pF per output. It uses the narrowest xhigh_po width (0.35 um) and is split into segments of at most 80 um.
- The CMFB uses one tail unit on the icm diode, and as many trim units per output as the trim need requires within 80% of the range.

=================== ============================ ========================= ======= ===============
device              instance                     type                      W/L     count
=================== ============================ ========================= ======= ===============
tail                XMT1..4                      nfet_01v8_lvt             4/8     k = 4
pair                XMIP*, XMIN*                 nfet_01v8_lvt             1/4     16 per side
reference unit      XMR                          nfet_01v8_lvt             4/8     1
replica             XMX*                         nfet_01v8_lvt             1/4     8
load diode          XMD*                         pfet_01v8_lvt             1/8     4
load sources        XMLP*, XMLN*                 pfet_01v8_lvt             1/8     8 per side
load resistors      XRLP*, XRLN*                 res_xhigh_po_0p35         L 62.365 4 per side
CMFB bias diode     XMCB                         nfet_01v8_lvt             1/8     1
CMFB tail           XMCT1                        nfet_01v8_lvt             1/8     1
CMFB pair           XMCM, XMCR                   nfet_01v8_lvt             1/4     1 each
CMFB pfet diodes    XMPS, XMPR, copy XMPF        pfet_01v8_lvt             1/8     1 each
CMFB nfet diode     XMNF                         nfet_01v8_lvt             1/8     1
trim copies         XMTP*, XMTN*, XMSP*, XMSN*   pfet, nfet                1/8     2 per output
=================== ============================ ========================= ======= ===============

``python3 -m hyadb.core`` prints the sizes and the predicted gain at both ends of every corner.

Gain law
--------

``gain_db(sizes, i_tail, corner)`` is ``20 log10(gm / (1/R_L + g_ds,n + g_ds,p + g_ds,trim))``. gm and g_ds of the pair come from the tables at the pair's real V_GS and V_DS, with the tail node at 0.70 V less V_GS and the outputs at vref. The loads' g_ds comes from the pfet table at 0.5 V V_SD and the diode's V_SG. The trim copies add their g_ds at the CMFB's balance (25 nA each). ``R_L`` comes from the kit's xhigh_po equations at the corner's resistor setting, and ``resistance()`` agrees with ngspice within 2%. ``compression_db`` is the range lost against ``20 log10(high / low)``.

The lvt tables hold only V_SB = 0, but the pair's body is at vss. The body effect raises the pair's V_GS by about 90 mV at the bottom of the span at ff_hot, so the real pair V_DS is larger than predicted. The prediction therefore reads up to 0.7 dB low at minimum gain on the hot corners, and the predicted V_DS margin is conservative (132 mV predicted against 219 mV simulated at ff_hot).

Figures
-------

The testbench drives vc from an nfet diode of the unit size fed by an ideal I_EXP of 4 nA and 300 nA (I_T of about 16 nA and 1.2 uA), with ideal vref, icm and 2 pF per output, and the resistor corner of each process corner. ``python3 -m pytest -q tests/test_core.py`` runs it at seven corners (37 passed, 1 listed miss, 24 s). The bandwidth and supply columns come from the same testbench with an AC analysis added, run once outside the tests.

======== ============= ============== ============= ============== ========== ========== ============ ========
corner   gain min sim  gain min pred  gain max sim  gain max pred  vocm min   vocm max   pair margin  bw min
======== ============= ============== ============= ============== ========== ========== ============ ========
tt       -7.32 dB      -7.70 dB       25.97 dB      26.09 dB       0.6968 V   0.6978 V   299 mV       44.0 kHz
tt_cold  -6.26 dB      -6.38 dB       26.49 dB      26.75 dB       0.6964 V   0.6980 V   348 mV       44.1 kHz
tt_hot   -8.51 dB      -9.14 dB       25.19 dB      25.19 dB       0.6973 V   0.6976 V   239 mV       43.9 kHz
ss_cold  -5.19 dB      -5.21 dB       27.36 dB      27.65 dB       0.6959 V   0.6982 V   368 mV       38.4 kHz
ss_hot   -7.41 dB      -7.96 dB       26.12 dB      26.16 dB       0.6966 V   0.6978 V   259 mV       38.2 kHz
ff_cold  -7.53 dB      -7.75 dB       25.44 dB      25.65 dB       0.6969 V   0.6978 V   329 mV       51.8 kHz
ff_hot   -9.81 dB      -10.52 dB      24.08 dB      24.04 dB       0.6976 V   0.6983 V   219 mV       51.7 kHz
======== ============= ============== ============= ============== ========== ========== ============ ========

The pair margin is V_DS less V_DSAT at minimum current. At maximum current the least margin is 437 mV (ff_hot), and 587 mV at ss_cold. The maximum-gain bandwidth is 47 kHz to 63 kHz. The core draws 191 nA at minimum current and 1.62 uA at maximum current at tt, without I_EXP and icm. Of this the CMFB takes about 175 nA by its branch currents, and with its 50 nA of icm it is 225 nA against the 0.2 uA planned.

The CM loop was stepped at tt, ss_cold and ff_hot at both ends of the span, with a 50 mV common-mode input step and with a 25 nA current step into both outputs, over 250 us. Every response was overdamped, with no overshoot and no ripple above 0.1 uV over the last 100 us. Settling to 0.5 mV (1% of the 50 mV step) took at most 2.3 us after the input step, which moves the output common mode by only 0.4 mV to 4.2 mV, and at most 5.2 us after the 20 mV to 24 mV current step. The tests run the tt case.

Layout
------

``layout/vga_core.tcl`` draws the cell on the shared layout library from the ``core(...)`` sizes in ``layout/params.tcl``, in four bands stacked from the bottom, each over its own tap rail:

- the tail units in a row with ``MR`` in the middle (dummy, MT, MT, MR, MT, MT, dummy), then the CMFB and trim nfets and the load resistor block;
- the input pair and the replica units in one common-centroid row with a dummy at each end;
- the load row, with ``MD``, ``MLP`` and ``MLN`` interleaved between two dummies, in an n-well tapped to vdd;
- the CMFB and trim pfets, in the same n-well, over the output spines.

Each 62.365 um load section is one strip of a single block of eight strips and two dummies. The two strings alternate in pairs (P N N P P N N P), so they share one centroid, and the dummies are tied to vss. The pair's common source meets the tail units' drains through one metal3 bridge, which the fault ``core_tail_open`` removes. The cell is 206.16 um by 25.67 um, 5291 um2 against its 12000 um2 share of the area split (``signoff run``, figure ``vga_core.area_um2``). The width is set by the pair row (42 slots) and the load row (22), and the top band leaves most of its width empty. LVS matches 89 devices and 9 ports, and extraction adds 758 fF of wiring capacitance.

Sign-off testbench
------------------

``benches/core.sp``, which ``hyadb size`` writes, runs the extracted cell at the seven corners. vc comes from a WTA input device (4/8) carrying the winner current of the span's ends, 3.83 nA and 300 nA, so the tail carries 15.3 nA and 1.2 uA. vref, icm (50 nA) and the input common mode are ideal, and each output has 2 pF. At each end the testbench prints the output common mode, the differential offset, the gain at 1 Hz and the -3 dB bandwidth. A second core at the top of the span has both outputs held at vref, so its CMFB sits at balance and each holding source carries what the trim must take from that output. ``trim_pct`` is their mean against the trim range of one output (``trim_count * icm``, 100 nA). The post script ``python3 -m hyadb.corebench`` reads the run's figures and prints the gain error in dB and the bandwidth error in percent against Hyadb's prediction at the run's corner, which ``hyadb size`` writes to ``benches/core.predicted.csv``.

The own rows, each with its reason in ``signoff/vga.toml``, are ``core_gain_low`` and ``core_gain_high`` (within 1 dB of the prediction), ``core_vocm`` (0.65 V to 0.75 V at both ends), ``core_bw_low`` and ``core_bw_high`` (within 20%), and ``core_trim``, which must stay within 80% of the range on each of 40 mismatch samples at tt. The figures below are from ``signoff run`` on the extracted vga_core, with the prediction beside each.

======== =============== =============== ================ ================ ===============
corner   gain min dB     gain max dB     bw min kHz       bw max kHz       vocm V
         (sim / pred)    (sim / pred)    (sim / pred)     (sim / pred)
======== =============== =============== ================ ================ ===============
tt       -7.61 / -7.79   26.00 / 26.14   41.3 / 41.2      50.4 / 50.7      0.697 to 0.698
tt_cold  -6.53 / -6.50   26.53 / 26.75   41.4 / 41.3      51.5 / 52.0      0.697 to 0.698
tt_hot   -8.82 / -9.19   25.23 / 25.32   41.2 / 41.1      49.3 / 49.6      0.698
ss_cold  -5.48 / -5.35   27.38 / 27.64   36.1 / 36.0      46.0 / 46.6      0.696 to 0.698
ss_hot   -7.75 / -8.05   26.13 / 26.24   35.9 / 35.8      43.8 / 44.1      0.697 to 0.698
ff_cold  -7.78 / -7.85   25.48 / 25.68   48.6 / 48.4      58.9 / 59.2      0.697 to 0.698
ff_hot   -10.10 / -10.54 24.13 / 24.20   48.5 / 48.2      56.6 / 56.9      0.698 to 0.699
======== =============== =============== ================ ================ ===============

The worst gain error is +0.44 dB (ff_hot, bottom of the span), and the worst bandwidth error -1.1% (ss_cold, top). On the schematic the bandwidth read 5% to 7% above the prediction, and the wiring of the extracted cell brings it to within 1.1%, so the sizing's 0.15 pF of node capacitance now stands. Over 40 samples the trim ranges from -36.8% to +33.5% of its range, with a sigma of 15.6%, against the 16.2% (2.7% of the half tail) that ``hyadb.core.trim_need`` carries. The same samples on the schematic gave -50.4% to +33.5% and a sigma of 20.3%. The kit draws mismatch per instance in netlist order, and extraction renumbers the devices, so the two runs are different draws. The differential offset at the top of the span has a sigma of 24.3 mV on the schematic, which no row judges.

``tests/test_corebench.py`` holds the post script's figures against a written log at two corners, refuses a missing or garbled figure, table or corner, and holds the predicted bottom bandwidth at tt against a hand calculation of R_L and 2.15 pF (40.24 kHz, predicted 41.17 kHz, the rest being the devices' r_o).

Open items
----------

- The tail reads 5.3% below k I_EXP at ss_cold and the top of the span (284 nA per unit against 300 nA), because the tail node falls to 0.16 V. The test keeps this case as a listed miss. The generator must carry it, or the WTA's unit sees the same V_DS in the top cell.
- The tables hold no V_SB for the lvt devices, so the body effect on the pair is not modelled (see Gain law).
- The minimum-gain bandwidth lands at 38 kHz at the high-resistor corners on the schematic, not 35 kHz, because the schematic has less than the assumed 0.15 pF of node capacitance. On the extracted cell it is 35.9 kHz at ss_hot.
- The mid gain is 7.1 dB at ff_hot if the gain in dB is linear between the ends, so the +7 dB floor for THD has little margin at that corner.
- The trim's sampled sigma (15.6% of the range on the extracted cell, 20.3% on the schematic) is close to what the sizing carries, and 40 samples are too few to hold its three-sigma figure.
