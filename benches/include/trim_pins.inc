* ===========================================================================
* trim_pins.inc  Trim pins driven from ncoarse and nfine
* ===========================================================================
* coarse is binary, fine is a thermometer count from 0 to 32
vcoarse0 coarse0 0 {vdd*(floor(ncoarse/1) - 2*floor(ncoarse/2))}
vcoarse1 coarse1 0 {vdd*(floor(ncoarse/2) - 2*floor(ncoarse/4))}
vcoarse2 coarse2 0 {vdd*(floor(ncoarse/4) - 2*floor(ncoarse/8))}
vcoarse3 coarse3 0 {vdd*(floor(ncoarse/8) - 2*floor(ncoarse/16))}
vcoarse4 coarse4 0 {vdd*(floor(ncoarse/16) - 2*floor(ncoarse/32))}
vfine0  fine0  0 {nfine > 0 ? vdd : 0}
vfine1  fine1  0 {nfine > 1 ? vdd : 0}
vfine2  fine2  0 {nfine > 2 ? vdd : 0}
vfine3  fine3  0 {nfine > 3 ? vdd : 0}
vfine4  fine4  0 {nfine > 4 ? vdd : 0}
vfine5  fine5  0 {nfine > 5 ? vdd : 0}
vfine6  fine6  0 {nfine > 6 ? vdd : 0}
vfine7  fine7  0 {nfine > 7 ? vdd : 0}
vfine8  fine8  0 {nfine > 8 ? vdd : 0}
vfine9  fine9  0 {nfine > 9 ? vdd : 0}
vfine10 fine10 0 {nfine > 10 ? vdd : 0}
vfine11 fine11 0 {nfine > 11 ? vdd : 0}
vfine12 fine12 0 {nfine > 12 ? vdd : 0}
vfine13 fine13 0 {nfine > 13 ? vdd : 0}
vfine14 fine14 0 {nfine > 14 ? vdd : 0}
vfine15 fine15 0 {nfine > 15 ? vdd : 0}
vfine16 fine16 0 {nfine > 16 ? vdd : 0}
vfine17 fine17 0 {nfine > 17 ? vdd : 0}
vfine18 fine18 0 {nfine > 18 ? vdd : 0}
vfine19 fine19 0 {nfine > 19 ? vdd : 0}
vfine20 fine20 0 {nfine > 20 ? vdd : 0}
vfine21 fine21 0 {nfine > 21 ? vdd : 0}
vfine22 fine22 0 {nfine > 22 ? vdd : 0}
vfine23 fine23 0 {nfine > 23 ? vdd : 0}
vfine24 fine24 0 {nfine > 24 ? vdd : 0}
vfine25 fine25 0 {nfine > 25 ? vdd : 0}
vfine26 fine26 0 {nfine > 26 ? vdd : 0}
vfine27 fine27 0 {nfine > 27 ? vdd : 0}
vfine28 fine28 0 {nfine > 28 ? vdd : 0}
vfine29 fine29 0 {nfine > 29 ? vdd : 0}
vfine30 fine30 0 {nfine > 30 ? vdd : 0}
vfine31 fine31 0 {nfine > 31 ? vdd : 0}
