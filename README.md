# Hyadb

Hyadb sizes linear-in-dB variable-gain amplifiers for microwatt front ends on SKY130 at 1.2 V. The gain law is a piecewise-linear exponential built from current mirrors, with a winner-take-all (WTA) cell that passes the largest segment current. The first block it proves itself on is `vga`, a differential exponential VGA with its PWL generator, WTA, control converter and bias, drawn in Magic and signed off after extraction.

## Cells

| cell | contents | state |
|---|---|---|
| vga_wta | six-input NMOS WTA II (super-source follower), shared tail, output copy | schematic, layout, testbench |
| vga_seg | one segment: cascoded input copy, offset copy, slope mirror | schematic, layout, testbench |
| vga_core, vga_ctrl, vga_bias | V-I core, control converter, bias | not built yet |
| vga | top cell | not drawn yet |

Everything that is not built or not met yet is listed in `signoff/pending`, which CI prints.

## Set-up

On a fresh machine, from a clone of this repository:

    python3 -m pip install -e . && make signoff              # builds every netlist and layout and signs off the default design
    python3 -m pip install -e ".[test]" && make test         # passes the tests

`make tables` re-extracts the device tables under `tests/cases/tables/` with ngspice (outside CI, `JOBS=N` runs N at once). `make netlist` writes the cell netlists from the xschem schematics into `build/netlist/`, and `make views` copies them over the committed ones in `netlist/schematic/`. `make layout` runs the Magic scripts in `layout/`, which take their sizes from `layout/params.tcl`.

## The tool

| module | role | state |
|---|---|---|
| hyadb/tables.py | device tables from ngspice sweeps at the seven corners (I_D per um, gm/I_D, g_ds/I_D, V_DSAT, V_TH over V_GS, V_DS and, for the native, V_SB), drain-current noise, mismatch from 40 fixed-seed pairs, the legal-size scan, and lookup that never extrapolates | built |
| hyadb/pwl.py | exponential target or a target through the core's compression, chords, the analytic error from the breakpoints, equation 2.14, the least-squares deviation, finger-ratio slopes and the worst-segment breakpoint search, the halved-slope figure of each segment | built |
| hyadb/headroom.py | V_DS past V_DSAT from ngspice operating points | WTA winner only |
| spec, sizing, emit, predict | design input, sizing, views, predictions | not built yet |

`python3 -m hyadb.pwl` prints Table 2.6 and Table 2.8 of the thesis "A CMOS Automatic Gain Control design based on Piece-wise Linear circuits" beside Hyadb's own figures, as a comparison only. `doc/tables.rst` describes the tables and `doc/pwl.rst` the PWL law.

## Tools

The project needs ngspice 45, xschem 3.4, Magic 8.3, netgen and OpenVAF, with the SKY130 PDK under `$PDK_ROOT` (sky130A), and the sign-off command `signoff`, which is installed on the design machines. Sign-off is `signoff run signoff/vga.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Python 3.11 with numpy, scipy, sympy, jinja2, spicelib and pytest. Every requested package and tool is served at the requested version, so none is replaced. CACE is not installed yet.

## Layout of the repository

| folder | contents |
|---|---|
| hyadb/ | the sizing tool |
| xschem/ | schematics, symbols and xschemrc |
| netlist/schematic/ | SPICE netlists of the cells, written by xschem |
| layout/ | Magic Tcl scripts and `params.tcl` (the .mag and GDS go to build/) |
| benches/ | ngspice testbenches that signoff runs |
| signoff/ | `vga.toml`, the locked `vga.limits.toml` and `pending` |
| doc/ | design notes and the design review |
| tests/ | pytest, with `cases/` for inputs we write (the device tables among them), `fixtures/` for files from elsewhere and `faults/` for planted bugs |
