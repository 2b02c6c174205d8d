Trim search: fixed period count
===============================

The first trim search timed a fixed number of ring periods, 97% of what the
target frequency gives in the window. A mismatch sample whose ring ran below
49.8 MHz at a trial code made fewer edges than that inside the 5 us window,
the measure failed, and the bench stopped with an ngspice error.

Each step now times ten periods first and then as many whole periods as the
window holds, so a step works at any ring frequency that makes at least
eleven edges in the window.
