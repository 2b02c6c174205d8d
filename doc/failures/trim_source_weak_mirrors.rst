Trim source and bias: small mirrors in weak inversion
======================================================

In the first build ten mismatch samples at tt trimmed to coarse codes 7 to
29. Sampled alone at tt (20 seeds, schematic, probe decks of the trim
source and the bias generator with an ideal load), the spread of the top
current at code 16/16 was 7.1% from bias_gen and 5.4% from trim_source, 7.7%
together, so three sigma used about 15 coarse codes. The mirrors were small
(the lvt mirrors of bias_gen at W 2 um and L 2 um, the vbn and vbp diodes at
W 4/L 1 and W 2/L 2, the trim source's NMOS pair at W 4/L 1) and ran near
weak inversion, where a few millivolts of threshold move the current by
several percent.

Every mirror was enlarged at the same W/L (bias_gen's lvt devices and beta
multiplier at L 6 um with three copies, the vbn and vbp diodes at L 8 um
with eight and four copies). The local diode of trim_source cannot reach
strong inversion, because vbl falls to about 0.4 V at ss and 0 C, so its
NMOS pair is matched by area instead. The spread fell to 1.75% from bias_gen
and 1.44% from trim_source, 1.77% together (4.4 codes at three sigma).
