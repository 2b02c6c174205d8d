Start-up bench: single periods
==============================

The first start-up post-processing judged each ring_clk period against the
1% band. In steady state the periods scattered by about 3% peak to peak,
because the clock's 0.1 ns edges are placed by linear interpolation between
time points up to 0.4 ns apart. The clock never looked settled.

Each reading is now the mean of ten periods, where the edge error is about
0.1% of the reading. At tt the clock then settles 19.2 us after the start
(schematic, signoff sim startup at tt, reprocessed)
of the supply ramp.
