Common-mode loop: ring node tracks that slowed the ring
=======================================================

The first two drawings of cm_loop brought n1, n2 and n3 in as metal-2
tracks about 25 um long from the cell's left edge to their sense branches.
With all three cells drawn, the trim needed three to four more coarse codes
at every corner than with the loop's schematic, and the excursion at
ss_cold fell from 2.478 to 2.358 MHz (vco_curve, extracted ring and
restorer with the loop's schematic against all three drawn, revisions
80c790a and 2a29ef3).

The first cause looked like coupling between neighbouring tracks, 2.2 fF
from n1 to n2 and 2.4 fF from n2 to n3, each a stage's input and output.
Grounded tracks between them removed that coupling but left about 4 to
5 fF from each node to vss, and the trim still sat three codes high. A
timing probe on the power bench at tt and a fixed code then located it:
the ring ran at 61.12 MHz with the loop's schematic and 59.50 MHz with its
extraction, and 61.07 MHz with only the loop's capacitors on the ring
nodes, cm_sense, vip and vin left out (probes on copies of the bench, not
committed, revision 945bc7e). Each femtofarad on a ring node costs the ring
about 1% of its frequency, because the effective switched capacitance of a
node over the 0.75 V swing is only about 100 fF.

The ring nodes now stop at short stubs on the loop's top edge, straight
above their branches, and carry 0.86 fF each in the loop (revision
3e6c6dc). The ring's own nodes carry 12 to 14 fF, most of it inside the
varactors.

At ss_cold and 1.62 V the conversion of revision 945bc7e, with the tracks,
read 3875 counts in the -0.45 V window, magnitude 125 against the 127 that
full scale needs (convert, extracted, one code error).
