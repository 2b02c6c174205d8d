convert: input ramped instead of stepped
========================================

The convert bench writes its inputs as piecewise-linear sources with two
points at each capture, both at the new window's level. The source then
ramps linearly from one capture to the next, so every window sees a ramp
towards the following window's level instead of a constant input. At tt
the zero window read magnitude 27 (it averaged a ramp from 0 to +0.3 V),
and the +0.3 V window read sign 1, because at mid-window the input had
already crossed zero on its way to -0.45 V (schematic, signoff sim convert
at tt, revision 7c219be, and the .ci/run of 9bc5adc). The comparator alone, clocked
and driven as in the bench but with the levels held, decides 0 at +0.3 V
and 1 at -0.45 V.

The fix is to put the previous level at each capture and the new level
1 ns later. It is not in this revision, because one convert run takes about
50 CPU minutes and the fix could not be run before the sign-off. Note also
that the ring at zero input ran about 40 kHz (2.5 counts) below its trimmed
frequency 5 to 9 us after the start, so the zero window may still read
about 2 to 3 once the stimulus is fixed.
