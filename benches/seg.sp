* vga_seg4 testbench: slope and breakpoint of a middle segment

* out is held at the input node voltage of a winning WTA cell at 100 nA.
VDD vdd 0 {vdd}
* I_IN master, low-voltage cascode as in every segment copy
IIN vdd vgin 0
XMASTER master vgin 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=8 nf=1
XMCAS vgin vcas master 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=8 nf=1
ICAS vdd vcas 100n
XCASBIAS vcas vcas 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=0.5 nf=1
IOFF ioff 0 0
VOUT out 0 0.45
XDUT vdd 0 vgin vcas ioff out vga_seg4

.control
* SEGMENT DESIGN
* spans 152.00 nA to 178.96 nA of I_A, slope 4/3 (four output fingers on three
* diode fingers), offset follower at 128.82 nA; from hyadb size designs/vga.toml
let start = 152.00n
let stop = 178.96n
let slope = 4 / 3
let offset = 128.82n
alter ioff dc = $&offset

dc iin 0 250n 0.5n
let current = i(vout)
meas dc low find current at=$&start
meas dc high find current at=$&stop
meas dc idle find current at=64.41n
let measured = (high - low) / (stop - start)
let knee = start - low / measured
let slope_error = 100 * (measured / slope - 1)
let knee_error = 100 * (knee / offset - 1)
let idle_current = idle * 1e9
echo "slope_err_pct = $&slope_error"
echo "bp_err_pct = $&knee_error"
echo "idle_na = $&idle_current"
.endc
.end
