Trim search: a fine step unsettled on the extracted core
========================================================

In the CI run of revision 3e6c6dc, the first on the extracted core, mismatch
sample 3 of the trim at tt ended 417.5 kHz high at coarse 23 fine 16. Its
search read 63.97 MHz at coarse 23 fine 0 and then 63.68 MHz at fine 16 over
the 1 us that each step is timed, where the same code held for the final
5 us read 64.42 MHz. The low reading sent the fine search upwards, and no
later step came back below fine 16. The other nine samples and the three
corners landed within 16 kHz.

The settling waits of the search were measured on the schematic, before the
loop carried its extracted wiring (216 fF on sink_ref and 141 fF on bot).
The cause is not yet confirmed and no fix is in: the next step is to
measure the code-step settling of the extracted core for a jump of 16 fine
units and to lengthen the wait to match. The row stands in signoff/pending
as the first of three attempts.
