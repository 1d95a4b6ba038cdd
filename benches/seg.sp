* vga_seg testbench: slope and breakpoint of one middle segment

* out is held at the input node voltage of a winning WTA cell at 100 nA.
VDD vdd 0 {vdd}
* I_IN master, low-voltage cascode as in every segment copy
IIN vdd vgin 0
XMASTER master vgin 0 0 sky130_fd_pr__nfet_01v8_lvt L=4 W=2 nf=1
XMCAS vgin vcas master 0 sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1
ICAS vdd vcas 50n
XCASBIAS vcas vcas 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=0.5 nf=1
IOFF ioff 0 0
VOUT out 0 0.45
XDUT vdd 0 vgin vcas ioff out vga_seg

.control
* SEGMENT DESIGN
* spans 80 nA to 103.3 nA of I_IN, slope 3/2 (three output fingers on two diode fingers)
let start = 80n
let stop = 103.3n
let slope = 1.5
let offset = 60n
alter ioff dc = $&offset

dc iin 0 150n 0.5n
let current = i(vout)
meas dc low find current at=$&start
meas dc high find current at=$&stop
meas dc idle find current at=30n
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
