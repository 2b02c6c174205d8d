Common-mode loop: a first floorplan with one long channel
=========================================================

The first drawing of cm_loop placed every transistor in one row about
160 um long under the resistor array, with one metal-2 channel of 29 tracks
between them and the sink array below the row's left end. The cell came to
165 x 262 um (43,105 um2), mostly empty, and the ref_gate connection ran
180 um on metal 4 because the three-unit rg string ends at the top of the
array. The extracted wiring was 224 fF on sink_ref, 32 and 38 fF on
sum_sense and sum_ref against the 5 fF estimates, and 25 to 110 fF on the
coarse source nets (signoff/cm_loop.toml, revision f265ee9).

The row is now split between a short row under the array and a second row
beside the sink array, the channel has 14 tracks, the reference diode and
the replica stand at the ends of their strings, and each coarse source net
runs once into the sink array. The cell is 87.3 x 171.6 um (14,984 um2), and
sum_sense and sum_ref carry 13.2 and 13.1 fF (revision 945bc7e). sink_ref
still carries 216 fF, nearly all of it the gate lines along the array's
rows, which is harmless on a static bias node.
