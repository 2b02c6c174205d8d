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

Each capture now holds the previous level and the new level follows 1 ns
later, and tests/test_corebench.py checks that every window holds its
input from one capture to the next. With that fix and the search moved
into the conversion deck, convert at tt read counts 3200, 3127 and 3043
(magnitudes 0, 73 and 127, signs 0, 0 and 1) and no code error (schematic,
signoff sim at tt). With the fix alone and the old restarted search, the
zero window read magnitude 2, the edge of its answer, because that search
chose its code in the start-up tail (trim_search_start_tail.rst).
