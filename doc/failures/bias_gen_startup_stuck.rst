bias_gen: start-up stuck at the start-up current
================================================

The first core placed the CTAT resistor across the diode of the beta
multiplier. The start-up leg then settled where its own current, about
0.14 uA, flowed into that resistor and kept the gate below threshold, so
the core never took over and the start-up stayed on. The CTAT current is now
made in a separate branch (xmna, xmnb, xr2) fed from the PTAT core, which
has no resistor in parallel with its diode and starts cleanly, and the
start-up turn-off senses the core's own diode voltage on ng.
