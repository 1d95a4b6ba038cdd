* one nf=8 device of each kind at tt, to tell the kit's ngspice start-up from ngspice's default mode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
VGP gp 0 0.8
VDP dp 0 0
VSP sp 0 1.2
XP dp gp sp sp sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=8
VGN gn 0 0.35
VDN dn 0 0.5
XN dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=8 nf=8
.control
op
echo "pfet_id = $&@m.xp.msky130_fd_pr__pfet_01v8_lvt[id]"
echo "nfet_id = $&@m.xn.msky130_fd_pr__nfet_01v8_lvt[id]"
.endc
.end
