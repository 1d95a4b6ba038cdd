# Hyadb

Hyadb sizes linear-in-dB variable-gain amplifiers for microwatt front ends on SKY130 at 1.2 V. The gain law is a piecewise-linear exponential built from current mirrors, with a winner-take-all (WTA) cell that passes the largest segment current. The first block it proves itself on is `vga`, a differential exponential VGA with its PWL generator of line-form segments, WTA, core and bias, drawn in Magic and signed off after extraction.

## Cells

Every cell is sized by Hyadb and netlisted from its templates. Sizes, the gain law, the error budget and the branch table of the default design are in `doc/sizing.txt`, which `hyadb size` writes.

| cell | contents | state |
|---|---|---|
| vga_wta | six-input NMOS WTA II (super-source follower), shared tail, output copy into imon, common node vc | netlist, layout, testbench |
| vga_comp | a bank of MIM capacitor units on each WTA input, sized to the winning cell's loop, and on the input of every segment above the first a sink of two bias units in series for each of its output fingers, which takes an idle segment's off current out | netlist |
| vga_seg1 to vga_seg6 | one segment each, in the line form: natives FA (gate on vctrl) and FB (gate on the segment's tap) at the ends of an xhigh_po line R, FB held by a flipped follower (MS, ML, JL, and JB as a stack of pfets), and the slope mirror, p pfet output fingers on q diode fingers into the segment's WTA input | netlist, layout; vga_seg4 has the testbench |
| vga_core | subthreshold nfet pair, tail of four vc-gated units, PMOS loads with a replica-held reference, xhigh_po loads, CMFB trimming the outputs | netlist, layout, testbench |
| vga_bias | xhigh_po string with the taps and vref, native reference, mirrors for the WTA and the CMFB, nref for the sinks in vga_comp, and the segments' follower bias: jbg (a diode stack like JB, fed by a sunk copy) and jlg (JL's diodes) | netlist, layout |
| vga | top cell | netlist and the five testbenches of the specification on the schematic; not drawn yet |

Everything that is not built or not met yet is listed in `signoff/pending`, which CI prints.

## Set-up

On a fresh machine, from a clone of this repository:

    python3 -m pip install -e . && make signoff              # sizes the default design, builds every netlist and layout, and signs it off
    python3 -m pip install -e ".[test]" && make test         # passes the tests

`make signoff` runs `hyadb size designs/vga.toml` into `build/views/`, draws every layout with Magic and runs `signoff run signoff/vga.toml`. `make views` writes the sized views over the committed ones (`netlist/schematic/*.spice`, `xschem/*.sch` and `*.sym`, `layout/params.tcl`, `doc/sizing.txt`, `cace/vga.yaml`, the testbenches in `benches/` and the core testbench's prediction table `benches/core.predicted.csv`) after a change to the design input or the sizing. `make tables` re-extracts the device tables under `tests/cases/tables/` with ngspice (outside CI, `JOBS=N` runs N at once). `make layout` runs the Magic scripts in `layout/`, which take their sizes from `layout/params.tcl`. `make test` runs the tests as two pytest shards at once, the four files with most of the ngspice time in one (its output follows the other's), and fails if either fails.

## The tool

`hyadb size DESIGN` reads a design input such as `designs/vga.toml` (gain range, segment count or `auto`, linear-in-dB error limit and its split, supply budget, load, output common mode, area and its split) and writes every view of the block. It runs ngspice to characterise a unit segment's line at every corner, so a run of the default design takes about a minute (53 s in our last run).

| module | role | state |
|---|---|---|
| hyadb/spec.py | reads and checks the design input | built |
| hyadb/tables.py | device tables from ngspice sweeps at the seven corners (I_D per um, gm/I_D, g_ds/I_D, V_DSAT, V_TH over V_GS, V_DS and, for the native, V_SB), drain-current noise, mismatch from 40 fixed-seed pairs, the legal-size scan, and lookup that never extrapolates | built |
| hyadb/pwl.py | exponential target or a target through the core's compression, chords, the analytic error from the breakpoints, equation 2.14, the least-squares deviation, finger-ratio slopes and the worst-segment breakpoint search | built |
| hyadb/core.py | gain law of the core from gm/I_D and both g_ds, its compression, and the core's sizing | built |
| hyadb/follower.py, hyadb/control.py | native follower with body effect, which places the bias cell's reference, and the sizing of the bias cell (string, taps, reference, mirrors, jbg and jlg) | built |
| hyadb/matching.py | current sigma of a ratio pair from the tabled A_VT and gm/I_D | built |
| hyadb/lineform.py | the line of a unit segment characterised in ngspice at every corner (a vctrl ramp), and its matching terms: each line's knee, slope mirror and tail copy, their targets, the gain sigma and the worst of 40 | built |
| hyadb/sizing.py | the whole block: generator range, law in line units, span, taps, natives, segments, bias, WTA compensation from the loop's poles, branch table, error budget, matching terms | built |
| hyadb/rules.py, hyadb/corners.py | the grid and resistor widths that the sizing and the views share, and the one reader of the specification's corner list | built |
| hyadb/passives.py | the xhigh_po body's temperature coefficients from the kit's model, which ngspice leaves out, and a netlist with every body scaled to its value at a temperature | built |
| hyadb/emit.py, hyadb/xschem.py | jinja2 templates in `hyadb/templates/` for the netlists, the testbenches, `layout/params.tcl` and the datasheet, and the xschem schematic and symbol of every cell drawn from those netlists | built |
| hyadb/report.py, hyadb/views.py | the sizing report `doc/sizing.txt`, and the writer of every view of a sized design | built |
| hyadb/ngspice.py | the one runner of ngspice, which starts every run with the kit's own init file, as sign-off does | built |
| hyadb/imports.py | the import graph of hyadb, which the tests hold free of cycles | built |
| hyadb/datasheet.py | the CACE datasheet `cace/vga.yaml`: every row of the specification and the project's own rows with its limit, unit, testbench and conditions, taken from the sized design and the corner list | built; no CACE runner yet |
| hyadb/invariants.py, hyadb/headroom.py | sizes on the grid and in the legal-size scan, V_DS past V_DSAT from ngspice operating points of the emitted netlist | built |
| hyadb/benches.py | the five testbenches of the block (dc, ac, thd, noise, step), the segment testbench and the core testbench, written from templates with the sized span, control points and currents | built |
| hyadb/corebench.py | the core testbench's prediction table at every corner, and its post script, which prints the gain and bandwidth errors of a run against it | built |
| hyadb/predict.py | a predicted figure for every row that the testbenches print, held against ngspice to 1 dB or 20% | built |
| hyadb/transfer.py | the analytic PWL error from the breakpoints against the simulated imon transfer, and each segment's slope and knee fitted from it | built |
| hyadb/stability.py | phase margin of the WTA's winning loop, broken at its follower's gate, at the specification's corners and at sf and fs | built |
| hyadb/settling.py | the WTA's hand-over after a control step, from the segments' slope mirrors and the WTA's input nodes, as the step testbench reads it | built |

The xschem views are drawn from Hyadb's own netlists, with the kit's symbols and a lab_pin label on every pin in place of wires, and the generator note stands on the first line, inside the `v {}` header. xschem keeps the note when a view is saved, though it moves it to the header's second line. `tests/test_xschem.py` netlists every schematic with xschem in batch and holds it to Hyadb's netlist of the cell, with the ports in the same order and every instance with the same model, nodes and parameters, and netgen must match the two with no property error. The bias template writes no pin directions, so every port of vga_bias is drawn as an iopin.

The datasheet is written in CACE's format 5.2. It names each row with its testbench and figure, the seven corners of the specification, the control voltages (the span for the dc rows, five even points for the bandwidth, both span ends for the common-mode step, mid span for thd and the mid-span gain, the top for noise and the segment middles for the control step), the load and the input common mode. Stretch rows are written with `fail: false`. Cell-bench rows are left out, because they are judged on the cells. We note two points for the runner that is still to come:

- CACE scales a limit to SI by its unit before it compares, so the units are written in its notation (`µA`, `µm²`) and each figure must be handed to CACE in SI, not as the testbench prints it.
- CACE has no sigma among its calculations, so the `gain_sigma` row names a `gain_mid_db_sigma` result that the runner must compute from the samples.

`python3 -m hyadb.pwl` prints Table 2.6 and Table 2.8 of the thesis "A CMOS Automatic Gain Control design based on Piece-wise Linear circuits" beside Hyadb's own figures, as a comparison only. `doc/tables.rst` describes the tables, `doc/pwl.rst` the PWL law, `doc/core.rst` the core, `doc/control.rst` the offset form's control converter, kept as its record, `doc/generator.rst` the line form of the generator with its studies, `doc/sizing.rst` the whole sizing with its predictions, and `doc/benches.rst` the testbenches with their figures on the schematic and at the crossings. The studies in `doc/studies/` run outside CI.

## Design space

Hyadb sizes a design input whose keys lie in the ranges below, and refuses any other with the key, its range and the reason (`hyadb.spec.SPACE`). A sized block can still be refused after the sizing, with the key to change and by how much, where its supply at the worst corner passes `supply.worst_corner_ua`.

| key | sized | what bounds it |
|---|---|---|
| gain.range_db | 25 dB to 33 dB | below, the bottom line's tap falls under the bias string's lowest tap of 0.02 V; above, the knee's share of the mismatch term asks for natives towards and past eight 8 um fingers |
| gain.segments | 5 to 7, or "auto" | below, the ripple of a 35 dB or wider generator passes 0.5 dB; above, the finger ratios put two neighbouring taps out of order |
| gain.lin_err_db | 1.5 dB to 3 dB, its split adding up to it | below, the law before mismatch leaves too little (1.15 dB at ss_cold for the default); above, the natives stop shrinking at the tail copy's level |
| supply.vdd_v | 1.2 V | the device tables |
| supply.worst_corner_ua | up to supply.budget_ua (at most 100 uA), and at least the sized block's draw at its worst corner | the core's top tail and the WTA's tail are fixed by the law and the hand-over |
| output.load_pf | 1 pF to 2 pF | below, the node's own capacitance is a larger share of the pole; above, the load resistors and the mid-span gain shrink, and the default leaves the thd row no margin |
| output.common_mode_v | 0.70 V | the tables, the pair's V_DS margin and the CMFB are sized there |
| output.bandwidth_min_khz | 10 kHz to 20 kHz | below, the load resistors pass twice the default's length, and at 10 kHz into 1 pF ngspice voids the line characterisation; above, as for the load |
| area.limit_um2 and area.split | the split adds up to the limit | Hyadb predicts the gate and body area only (`doc/sizing.txt`), not the drawn area |

The load resistors are sized for 1.75 times the asked bandwidth into the asked load at the high-resistor corner, so a wider bandwidth or a larger load buys speed with gain, and `doc/sizing.txt` says so. With `segments = "auto"` Hyadb takes the fewest segments of the space whose ripple meets the ripple share, and prints the choice. `python3 doc/studies/design_space.py` sizes a grid of points over this space and holds every sized point to its own input (`doc/sizing.rst`, section Design space).

## Tools

The project needs ngspice 45, xschem 3.4, Magic 8.3, netgen and OpenVAF, with the SKY130 PDK under `$PDK_ROOT` (sky130A), and the sign-off command `signoff`, which is installed on the design machines. Sign-off is `signoff run signoff/vga.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. Every ngspice run of the project (the tables, the tests, the predictions and the studies) starts with the commands of the kit's `libs.tech/ngspice/spinit`, `ngbehavior=hsa` among them, as sign-off does, because a multi-finger device is another device in ngspice's default mode. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Python 3.11 with numpy, scipy, sympy, jinja2, spicelib and pytest, and CACE 2.13 from PyPI (the `cace` extra, also pulled in by `test`), whose own reader loads `cace/vga.yaml` in the tests. Every requested package and tool is served at the requested version, so none is replaced. CACE does not drive the testbenches yet.

## Layout of the repository

| folder | contents |
|---|---|
| hyadb/ | the sizing tool |
| designs/ | design inputs (`vga.toml`) |
| xschem/ | the hand-written xschemrc, and the schematic and symbol of every cell and the top, written by Hyadb |
| netlist/schematic/ | SPICE netlists of the cells and the top, written by Hyadb |
| layout/ | Magic Tcl scripts, the helper library `lib.tcl` that every cell script sources, and `params.tcl` (the .mag and GDS go to build/) |
| benches/ | ngspice testbenches that signoff runs |
| cace/ | the CACE datasheet `vga.yaml`, written by Hyadb |
| signoff/ | `vga.toml`, the locked `vga.limits.toml` and `pending` |
| doc/ | design notes, the design review and the sizing report |
| tests/ | pytest, with `cases/` for inputs we write (the device tables among them), `fixtures/` for files from elsewhere and `faults/` for planted bugs |
