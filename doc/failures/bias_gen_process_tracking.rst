Bias generator: process spread against the ring's need
=======================================================

With the mirrors enlarged (trim_source_weak_mirrors.rst), the top current
at code 16/16 read 26.06 uA at tt, 23.28 uA at ss_cold (-11%) and 29.71 uA at
ff_hot (+14%), while the 64 MHz ring needs about 26, 28 and 23.5 uA. The
corners alone asked for coarse codes near 33 and -1, outside the 0 to 31
range. The beta multiplier's current goes as 1/(mu R^2), and the locked
corners pair ss with high res_high_po (+13.8%) and ff with low (-14.8%), so
the resistor spread enters squared and runs against the ring.

A zero-TC mix of a threshold-referenced current and the PTAT current, both
over res_high_po, came out nearly flat over process (ff +5 to +8%), which
is still short of the ring's need. The fix has three branches summed into
vbn. A replica stack of short low-threshold PMOS segments forces its
source-gate voltage across a res_high_po (about 3.1 uA). Its voltage moves
about 16% from tt to ss and ff, more than an L = 2 um device's 11%, which
follows the ring's own low-threshold inverters. The PTAT core adds about
2.0 uA through xmp7, whose width sets the temperature slope. The regular
nfet Vgs/R branch is subtracted (about 2.6 uA), because it falls with
temperature and hardly moves with the MOS corner, so it adds positive slope
without the resistor spread that a larger PTAT share would bring.

With the trim source unchanged, the coarse code that each corner needs now
lies between 9.7 (ff_hot) and 17.6 (ss_cold), and between 10.7 and 18.4 over
tt, ss and ff at 1.62, 1.8 and 1.98 V and 27 C. At tt the current holds
within 0.2% from 0 to 70 C, and the mismatch of the top current is 1.86%
(20 seeds, bias_gen and trim_source together). Figures are from
benches/blocks/bias_gen_corners.sp (schematic, top held at 0.88 V).

Three faults were met on the way. The body effect of xmf with its well on
vdd left its drain at 0.11 V at ss, 0 C and 1.62 V, which put the bias sink
in triode, so xmf has its own well. pfet_01v8_lvt has no model bin beyond
L = 20 um. The longer core NMOS lowered ng, and the start-up leg stayed on at
ss, 0 C and 1.98 V, adding 2.3%, so xmsd was widened to W = 4 um.
