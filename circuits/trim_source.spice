* ===========================================================================
* trim_source.spice  Trimmed PMOS source for the ring top
* ===========================================================================
.subckt trim_source vdd vss vbp top sink_ref coarse4 coarse3 coarse2 coarse1 coarse0
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16
+ fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0

* ---------------------------------------------------------------------------
* Local reference
* ---------------------------------------------------------------------------
* Every leg is built from one W = 0.8 um, L = 4.8 um cell at about 395 nA,
* a short cell so that the vbl diode settles in about 0.1 us. A cell
* matches to about 2.3%, so the MSB step keeps a 3-sigma error near a
* third of an LSB, inside the fine range.
* xmru copies the long vbp diode of bias_gen. The NMOS pair runs near
* weak inversion because vbl falls to about 0.4 V at ss and 0 C, so it
* is matched by area. xmrm has five devices 1.5% wider than xmrn's four,
* so vbl carries 1.27 times the reference and tt trims near coarse 18.
* With four (1.015 times) and a 66-cell main leg, ten mismatch samples at
* ff_hot reached down to coarse 0.6 (make trim-reach).
xmru       rn      vbp     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2.3 l=8 ad=0.667 as=0.667 pd=5.18 ps=5.18 m=4 mult=4
xmrn       rn      rn      vss     vss  sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xmrm       vbl     rn      vss     vss  sky130_fd_pr__nfet_01v8 w=4.06 l=8 ad=1.18 as=1.18 pd=8.7 ps=8.7 m=5 mult=5
xmrd       vbl     vbl     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.8 l=4.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=8 mult=8

* ---------------------------------------------------------------------------
* Fine sub-reference
* ---------------------------------------------------------------------------
* One cell into a diode of 25 cells, so a fine cell carries 1/25 of a
* coarse cell, about 0.06% of the top current, and 32 of them span 1.3
* coarse steps. The fine diode and legs only match each other, so they
* use a small cell. Long fine cells took about 3 us to pull vbf down
* from vdd at start-up with 315 nA.
xmfu       fn      vbl     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.8 l=4.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmfn       fn      fn      vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfm       vbf     fn      vss     vss  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfd       vbf     vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=25 mult=25

* ---------------------------------------------------------------------------
* Main leg and sink reference
* ---------------------------------------------------------------------------
* One coarse LSB cell is 2.1% of the main leg and about 1.5% of the top
* current at tt, so that 27 codes between the two spares at either end
* hold ss_cold and ff_hot with three-sigma mismatch.
xmmain     top     vbl     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.8 l=4.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=47 mult=47
* About 3.3 cells, I_main/14, for the common-mode loop: 3 devices of
* 0.95/0.8 of a cell each in the same W bin.
xmsink     sink_ref vbl     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.95 l=4.8 ad=0.275 as=0.275 pd=2.48 ps=2.48 m=3 mult=3

* ---------------------------------------------------------------------------
* Coarse legs
* ---------------------------------------------------------------------------
* Gates stay on vbl, and a transmission gate in the drain connects a
* leg to top. Switching the gates of long legs once collapsed vbl for
* about 1 us. At a carry the drains that open and close nearly cancel
* their gate-drain charge on vbl.
* coarse4, 16 cells
xic4p      cb4     coarse4 vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xic4n      cb4     coarse4 vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc4       dc4     vbl     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.8 l=4.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=16 mult=16
xsc4p      top     cb4     dc4     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc4n      top     coarse4 dc4     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* coarse3, 8 cells
xic3p      cb3     coarse3 vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xic3n      cb3     coarse3 vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc3       dc3     vbl     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.8 l=4.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=8 mult=8
xsc3p      top     cb3     dc3     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc3n      top     coarse3 dc3     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* coarse2, 4 cells
xic2p      cb2     coarse2 vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xic2n      cb2     coarse2 vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc2       dc2     vbl     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.8 l=4.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=4 mult=4
xsc2p      top     cb2     dc2     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsc2n      top     coarse2 dc2     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* coarse1, 2 cells
xic1p      cb1     coarse1 vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xic1n      cb1     coarse1 vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc1       dc1     vbl     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.8 l=4.8 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=2 mult=2
xsc1p      top     cb1     dc1     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsc1n      top     coarse1 dc1     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* coarse0, 1 cell
xic0p      cb0     coarse0 vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xic0n      cb0     coarse0 vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc0       dc0     vbl     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.8 l=4.8 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsc0p      top     cb0     dc0     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsc0n      top     coarse0 dc0     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Fine legs
* ---------------------------------------------------------------------------
* Switched in the drain as the coarse legs.
* fine31
xif31p     fb31    fine31  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif31n     fb31    fine31  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf31      df31    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf31p     top     fb31    df31    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf31n     top     fine31  df31    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine30
xif30p     fb30    fine30  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif30n     fb30    fine30  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf30      df30    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf30p     top     fb30    df30    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf30n     top     fine30  df30    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine29
xif29p     fb29    fine29  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif29n     fb29    fine29  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf29      df29    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf29p     top     fb29    df29    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf29n     top     fine29  df29    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine28
xif28p     fb28    fine28  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif28n     fb28    fine28  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf28      df28    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf28p     top     fb28    df28    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf28n     top     fine28  df28    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine27
xif27p     fb27    fine27  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif27n     fb27    fine27  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf27      df27    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf27p     top     fb27    df27    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf27n     top     fine27  df27    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine26
xif26p     fb26    fine26  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif26n     fb26    fine26  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf26      df26    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf26p     top     fb26    df26    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf26n     top     fine26  df26    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine25
xif25p     fb25    fine25  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif25n     fb25    fine25  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf25      df25    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf25p     top     fb25    df25    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf25n     top     fine25  df25    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine24
xif24p     fb24    fine24  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif24n     fb24    fine24  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf24      df24    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf24p     top     fb24    df24    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf24n     top     fine24  df24    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine23
xif23p     fb23    fine23  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif23n     fb23    fine23  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf23      df23    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf23p     top     fb23    df23    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf23n     top     fine23  df23    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine22
xif22p     fb22    fine22  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif22n     fb22    fine22  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf22      df22    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf22p     top     fb22    df22    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf22n     top     fine22  df22    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine21
xif21p     fb21    fine21  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif21n     fb21    fine21  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf21      df21    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf21p     top     fb21    df21    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf21n     top     fine21  df21    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine20
xif20p     fb20    fine20  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif20n     fb20    fine20  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf20      df20    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf20p     top     fb20    df20    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf20n     top     fine20  df20    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine19
xif19p     fb19    fine19  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif19n     fb19    fine19  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf19      df19    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf19p     top     fb19    df19    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf19n     top     fine19  df19    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine18
xif18p     fb18    fine18  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif18n     fb18    fine18  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf18      df18    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf18p     top     fb18    df18    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf18n     top     fine18  df18    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine17
xif17p     fb17    fine17  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif17n     fb17    fine17  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf17      df17    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf17p     top     fb17    df17    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf17n     top     fine17  df17    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine16
xif16p     fb16    fine16  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif16n     fb16    fine16  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf16      df16    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf16p     top     fb16    df16    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf16n     top     fine16  df16    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine15
xif15p     fb15    fine15  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif15n     fb15    fine15  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf15      df15    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf15p     top     fb15    df15    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf15n     top     fine15  df15    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine14
xif14p     fb14    fine14  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif14n     fb14    fine14  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf14      df14    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf14p     top     fb14    df14    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf14n     top     fine14  df14    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine13
xif13p     fb13    fine13  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif13n     fb13    fine13  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf13      df13    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf13p     top     fb13    df13    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf13n     top     fine13  df13    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine12
xif12p     fb12    fine12  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif12n     fb12    fine12  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf12      df12    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf12p     top     fb12    df12    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf12n     top     fine12  df12    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine11
xif11p     fb11    fine11  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif11n     fb11    fine11  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf11      df11    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf11p     top     fb11    df11    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf11n     top     fine11  df11    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine10
xif10p     fb10    fine10  vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif10n     fb10    fine10  vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf10      df10    vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf10p     top     fb10    df10    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf10n     top     fine10  df10    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine9
xif9p      fb9     fine9   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif9n      fb9     fine9   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf9       df9     vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf9p      top     fb9     df9     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf9n      top     fine9   df9     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine8
xif8p      fb8     fine8   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif8n      fb8     fine8   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf8       df8     vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf8p      top     fb8     df8     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf8n      top     fine8   df8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine7
xif7p      fb7     fine7   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif7n      fb7     fine7   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf7       df7     vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf7p      top     fb7     df7     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf7n      top     fine7   df7     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine6
xif6p      fb6     fine6   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif6n      fb6     fine6   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf6       df6     vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf6p      top     fb6     df6     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf6n      top     fine6   df6     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine5
xif5p      fb5     fine5   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif5n      fb5     fine5   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf5       df5     vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf5p      top     fb5     df5     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf5n      top     fine5   df5     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine4
xif4p      fb4     fine4   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif4n      fb4     fine4   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf4       df4     vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf4p      top     fb4     df4     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf4n      top     fine4   df4     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine3
xif3p      fb3     fine3   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif3n      fb3     fine3   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf3       df3     vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf3p      top     fb3     df3     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf3n      top     fine3   df3     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine2
xif2p      fb2     fine2   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif2n      fb2     fine2   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf2       df2     vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf2p      top     fb2     df2     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf2n      top     fine2   df2     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine1
xif1p      fb1     fine1   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif1n      fb1     fine1   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf1       df1     vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf1p      top     fb1     df1     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf1n      top     fine1   df1     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fine0
xif0p      fb0     fine0   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xif0n      fb0     fine0   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmf0       df0     vbf     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf0p      top     fb0     df0     vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsf0n      top     fine0   df0     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
cw_rn     rn      vss 2f
cw_vbl    vbl     vss 30f
cw_fn     fn      vss 2f
cw_vbf    vbf     vss 30f
cw_top    top     vss 20f
cw_sink_ref sink_ref vss 5f
cw_dc4    dc4     vss 2f
cw_cb4    cb4     vss 1f
cw_dc3    dc3     vss 2f
cw_cb3    cb3     vss 1f
cw_dc2    dc2     vss 2f
cw_cb2    cb2     vss 1f
cw_dc1    dc1     vss 2f
cw_cb1    cb1     vss 1f
cw_dc0    dc0     vss 2f
cw_cb0    cb0     vss 1f
cw_df31   df31    vss 1f
cw_fb31   fb31    vss 1f
cw_df30   df30    vss 1f
cw_fb30   fb30    vss 1f
cw_df29   df29    vss 1f
cw_fb29   fb29    vss 1f
cw_df28   df28    vss 1f
cw_fb28   fb28    vss 1f
cw_df27   df27    vss 1f
cw_fb27   fb27    vss 1f
cw_df26   df26    vss 1f
cw_fb26   fb26    vss 1f
cw_df25   df25    vss 1f
cw_fb25   fb25    vss 1f
cw_df24   df24    vss 1f
cw_fb24   fb24    vss 1f
cw_df23   df23    vss 1f
cw_fb23   fb23    vss 1f
cw_df22   df22    vss 1f
cw_fb22   fb22    vss 1f
cw_df21   df21    vss 1f
cw_fb21   fb21    vss 1f
cw_df20   df20    vss 1f
cw_fb20   fb20    vss 1f
cw_df19   df19    vss 1f
cw_fb19   fb19    vss 1f
cw_df18   df18    vss 1f
cw_fb18   fb18    vss 1f
cw_df17   df17    vss 1f
cw_fb17   fb17    vss 1f
cw_df16   df16    vss 1f
cw_fb16   fb16    vss 1f
cw_df15   df15    vss 1f
cw_fb15   fb15    vss 1f
cw_df14   df14    vss 1f
cw_fb14   fb14    vss 1f
cw_df13   df13    vss 1f
cw_fb13   fb13    vss 1f
cw_df12   df12    vss 1f
cw_fb12   fb12    vss 1f
cw_df11   df11    vss 1f
cw_fb11   fb11    vss 1f
cw_df10   df10    vss 1f
cw_fb10   fb10    vss 1f
cw_df9    df9     vss 1f
cw_fb9    fb9     vss 1f
cw_df8    df8     vss 1f
cw_fb8    fb8     vss 1f
cw_df7    df7     vss 1f
cw_fb7    fb7     vss 1f
cw_df6    df6     vss 1f
cw_fb6    fb6     vss 1f
cw_df5    df5     vss 1f
cw_fb5    fb5     vss 1f
cw_df4    df4     vss 1f
cw_fb4    fb4     vss 1f
cw_df3    df3     vss 1f
cw_fb3    fb3     vss 1f
cw_df2    df2     vss 1f
cw_fb2    fb2     vss 1f
cw_df1    df1     vss 1f
cw_fb1    fb1     vss 1f
cw_df0    df0     vss 1f
cw_fb0    fb0     vss 1f

.ends trim_source
