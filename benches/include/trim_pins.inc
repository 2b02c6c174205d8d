* ===========================================================================
* trim_pins.inc  Trim pins through kit inverters, from ncoarse and nfine
* ===========================================================================
* Each pin is the output of a kit inverter, as the trim register's flops
* would drive it, so a source carries the inverted level. coarse is binary
* and fine a thermometer count from 0 to 32.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* coarse
vcoarse0 coarse0_n 0 {vdd*(1 - floor(ncoarse/1) + 2*floor(ncoarse/2))}
xcoarse0 coarse0_n 0 0 vdd vdd coarse0 sky130_fd_sc_hd__inv_1
vcoarse1 coarse1_n 0 {vdd*(1 - floor(ncoarse/2) + 2*floor(ncoarse/4))}
xcoarse1 coarse1_n 0 0 vdd vdd coarse1 sky130_fd_sc_hd__inv_1
vcoarse2 coarse2_n 0 {vdd*(1 - floor(ncoarse/4) + 2*floor(ncoarse/8))}
xcoarse2 coarse2_n 0 0 vdd vdd coarse2 sky130_fd_sc_hd__inv_1
vcoarse3 coarse3_n 0 {vdd*(1 - floor(ncoarse/8) + 2*floor(ncoarse/16))}
xcoarse3 coarse3_n 0 0 vdd vdd coarse3 sky130_fd_sc_hd__inv_1
vcoarse4 coarse4_n 0 {vdd*(1 - floor(ncoarse/16) + 2*floor(ncoarse/32))}
xcoarse4 coarse4_n 0 0 vdd vdd coarse4 sky130_fd_sc_hd__inv_1

* fine
vfine0  fine0_n  0 {nfine > 0 ? 0 : vdd}
xfine0  fine0_n  0 0 vdd vdd fine0 sky130_fd_sc_hd__inv_1
vfine1  fine1_n  0 {nfine > 1 ? 0 : vdd}
xfine1  fine1_n  0 0 vdd vdd fine1 sky130_fd_sc_hd__inv_1
vfine2  fine2_n  0 {nfine > 2 ? 0 : vdd}
xfine2  fine2_n  0 0 vdd vdd fine2 sky130_fd_sc_hd__inv_1
vfine3  fine3_n  0 {nfine > 3 ? 0 : vdd}
xfine3  fine3_n  0 0 vdd vdd fine3 sky130_fd_sc_hd__inv_1
vfine4  fine4_n  0 {nfine > 4 ? 0 : vdd}
xfine4  fine4_n  0 0 vdd vdd fine4 sky130_fd_sc_hd__inv_1
vfine5  fine5_n  0 {nfine > 5 ? 0 : vdd}
xfine5  fine5_n  0 0 vdd vdd fine5 sky130_fd_sc_hd__inv_1
vfine6  fine6_n  0 {nfine > 6 ? 0 : vdd}
xfine6  fine6_n  0 0 vdd vdd fine6 sky130_fd_sc_hd__inv_1
vfine7  fine7_n  0 {nfine > 7 ? 0 : vdd}
xfine7  fine7_n  0 0 vdd vdd fine7 sky130_fd_sc_hd__inv_1
vfine8  fine8_n  0 {nfine > 8 ? 0 : vdd}
xfine8  fine8_n  0 0 vdd vdd fine8 sky130_fd_sc_hd__inv_1
vfine9  fine9_n  0 {nfine > 9 ? 0 : vdd}
xfine9  fine9_n  0 0 vdd vdd fine9 sky130_fd_sc_hd__inv_1
vfine10 fine10_n 0 {nfine > 10 ? 0 : vdd}
xfine10 fine10_n 0 0 vdd vdd fine10 sky130_fd_sc_hd__inv_1
vfine11 fine11_n 0 {nfine > 11 ? 0 : vdd}
xfine11 fine11_n 0 0 vdd vdd fine11 sky130_fd_sc_hd__inv_1
vfine12 fine12_n 0 {nfine > 12 ? 0 : vdd}
xfine12 fine12_n 0 0 vdd vdd fine12 sky130_fd_sc_hd__inv_1
vfine13 fine13_n 0 {nfine > 13 ? 0 : vdd}
xfine13 fine13_n 0 0 vdd vdd fine13 sky130_fd_sc_hd__inv_1
vfine14 fine14_n 0 {nfine > 14 ? 0 : vdd}
xfine14 fine14_n 0 0 vdd vdd fine14 sky130_fd_sc_hd__inv_1
vfine15 fine15_n 0 {nfine > 15 ? 0 : vdd}
xfine15 fine15_n 0 0 vdd vdd fine15 sky130_fd_sc_hd__inv_1
vfine16 fine16_n 0 {nfine > 16 ? 0 : vdd}
xfine16 fine16_n 0 0 vdd vdd fine16 sky130_fd_sc_hd__inv_1
vfine17 fine17_n 0 {nfine > 17 ? 0 : vdd}
xfine17 fine17_n 0 0 vdd vdd fine17 sky130_fd_sc_hd__inv_1
vfine18 fine18_n 0 {nfine > 18 ? 0 : vdd}
xfine18 fine18_n 0 0 vdd vdd fine18 sky130_fd_sc_hd__inv_1
vfine19 fine19_n 0 {nfine > 19 ? 0 : vdd}
xfine19 fine19_n 0 0 vdd vdd fine19 sky130_fd_sc_hd__inv_1
vfine20 fine20_n 0 {nfine > 20 ? 0 : vdd}
xfine20 fine20_n 0 0 vdd vdd fine20 sky130_fd_sc_hd__inv_1
vfine21 fine21_n 0 {nfine > 21 ? 0 : vdd}
xfine21 fine21_n 0 0 vdd vdd fine21 sky130_fd_sc_hd__inv_1
vfine22 fine22_n 0 {nfine > 22 ? 0 : vdd}
xfine22 fine22_n 0 0 vdd vdd fine22 sky130_fd_sc_hd__inv_1
vfine23 fine23_n 0 {nfine > 23 ? 0 : vdd}
xfine23 fine23_n 0 0 vdd vdd fine23 sky130_fd_sc_hd__inv_1
vfine24 fine24_n 0 {nfine > 24 ? 0 : vdd}
xfine24 fine24_n 0 0 vdd vdd fine24 sky130_fd_sc_hd__inv_1
vfine25 fine25_n 0 {nfine > 25 ? 0 : vdd}
xfine25 fine25_n 0 0 vdd vdd fine25 sky130_fd_sc_hd__inv_1
vfine26 fine26_n 0 {nfine > 26 ? 0 : vdd}
xfine26 fine26_n 0 0 vdd vdd fine26 sky130_fd_sc_hd__inv_1
vfine27 fine27_n 0 {nfine > 27 ? 0 : vdd}
xfine27 fine27_n 0 0 vdd vdd fine27 sky130_fd_sc_hd__inv_1
vfine28 fine28_n 0 {nfine > 28 ? 0 : vdd}
xfine28 fine28_n 0 0 vdd vdd fine28 sky130_fd_sc_hd__inv_1
vfine29 fine29_n 0 {nfine > 29 ? 0 : vdd}
xfine29 fine29_n 0 0 vdd vdd fine29 sky130_fd_sc_hd__inv_1
vfine30 fine30_n 0 {nfine > 30 ? 0 : vdd}
xfine30 fine30_n 0 0 vdd vdd fine30 sky130_fd_sc_hd__inv_1
vfine31 fine31_n 0 {nfine > 31 ? 0 : vdd}
xfine31 fine31_n 0 0 vdd vdd fine31 sky130_fd_sc_hd__inv_1
