# DEVICE SIZES (um)

# vga_wta
set wta(cells) 6
set wta(in_w) 4.0          ;# M1, input device of each cell
set wta(in_l) 8.0
set wta(out_w) 4.0         ;# MO, output copy
set wta(out_l) 8.0
set wta(fp_w) 4.0          ;# M2, pfet follower
set wta(fp_l) 2.0
set wta(fn_w) 4.0          ;# M3, nfet follower, two fingers per cell
set wta(fn_l) 2.0
set wta(fn_count) 2
set wta(cb_w) 2.0          ;# MB, cell bias source
set wta(cb_l) 4.0
set wta(tail_w) 2.0        ;# MT and its diode MBN
set wta(tail_l) 4.0
set wta(bp_w) 2.0          ;# MBP, cell bias diode
set wta(bp_l) 4.0

# vga_seg
set seg(in_w) 2.0          ;# NIN, input copy
set seg(in_l) 4.0
set seg(cas_w) 4.0         ;# NCAS, cascode of the input copy, sets no ratio
set seg(cas_l) 2.0
set seg(p_w) 1.0           ;# every pfet finger of the offset and slope mirrors
set seg(p_l) 8.0
set seg(off_count) 2       ;# POM and POFF
set seg(diode_count) 2     ;# PD
set seg(out_count) 3       ;# PO, slope = out_count / diode_count
