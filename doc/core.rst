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

Open items
----------

- The tail reads 5.3% below k I_EXP at ss_cold and the top of the span (284 nA per unit against 300 nA), because the tail node falls to 0.16 V. The test keeps this case as a listed miss. The generator must carry it, or the WTA's unit sees the same V_DS in the top cell.
- The tables hold no V_SB for the lvt devices, so the body effect on the pair is not modelled (see Gain law).
- The minimum-gain bandwidth lands at 38 kHz at the high-resistor corners, not 35 kHz, because the assumed 0.15 pF of node capacitance is more than the simulation shows.
- The mid gain is 7.1 dB at ff_hot if the gain in dB is linear between the ends, so the +7 dB floor for THD has little margin at that corner.
- The trim range is checked against three sigma from the tables' A_VT and gm/I_D. No mismatch samples of the core have been run.
