Restorer buffer: crossing current at ff_hot
===========================================

The first inverter of restorer_buffer, at L = 0.15 um, drew 7.8 uA at
ff_hot and 1.98 V behind the self-biased stage, mostly crossing current
during the stage's 2 ns edges. It was lengthened to L = 0.3 um, which cut
the buffer to about 4.9 uA there, and its PMOS was widened to 1.5 um to
bring ring_clk's duty cycle back from 53% toward 50%
(benches/blocks/restorer_duty.sp, schematic).
