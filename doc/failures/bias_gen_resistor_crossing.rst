Bias generator: the resistor corner against the MOS corner
==========================================================

The locked corners pair slow transistors with high res_high_po (+13.8%)
and fast transistors with low (-14.8%). Every branch of bias_gen forces a
voltage across a res_high_po, so its current goes as 1/R, and its process
tracking was fitted on those pairs (bias_gen_process_tracking.rst): at ss
the replica branch raises the current by about as much as the high
resistor lowers it, and at ff the other way round.

make crossings runs the start-up, common-mode step and trim benches with
the resistor corner crossed (benches/crossings/crossings.toml, schematic,
revision ddbe097). The bias current at the end of the start-up bench read
3.67 uA at ss, 0 C, 1.62 V with low res and cap, and 1.63 uA at ff, 70 C,
1.98 V with high res and cap, against about 2.5 uA at tt: the two effects
add instead of cancelling. The ring at code 16/16 ran at 80.6 and
51.9 MHz. The trim then landed on coarse 0 fine 12 at the first crossing,
with no code to spare, and ran out at coarse 31 fine 32 at the second,
58.59 MHz, 5.4 MHz below the target. Start-up, the common-mode step and
the trim at ff, 70 C and 1.62 V with low res and cap all held.

The fix is in bias_gen, not in the trim range: with a 5-bit coarse code
and a fine unit that keeps the trim residual under 20 kHz, 31 coarse codes
cannot also span the resistor's 1.34 to 1 ratio. The tracking must be
refitted at typical resistors, so that the MOS corner alone is cancelled,
and the resistor's share taken out of the current, for example by a
branch whose current rises with R against the Vgs/R branches. It is open
in signoff/pending as crossing_resistor_corner.
