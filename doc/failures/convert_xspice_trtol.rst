convert: XSPICE tightened the time step of the whole core
=========================================================

The conversion deck cost about 13 s of CPU per simulated microsecond
against about 6.5 s for the same core without the logic, and the first
build read this as the cost of the bridge's events at every ring edge.
The events are not the cost. ngspice lowers the truncation tolerance trtol
from 7 to 1 for the whole circuit as soon as any XSPICE A device is present,
and says so in its log ("Reducing trtol to 1 for xspice 'A' devices"). The
ring's edges are then resolved with steps down to about 10 ps, where the
other decks take 0.4 ns steps.

The runs below were made on standalone copies of the first build's core
deck at tt (schematic, 3 us from the initial conditions, 0.4 ns maximum
step, several runs sharing the machine). These probe decks were run
outside the project and are not committed, so their figures cannot be
rerun from this repository.

.. list-table:: Time points against the XSPICE devices present
   :header-rows: 1

   * - Deck
     - Time points
     - CPU
   * - core alone
     - 8425
     - 26.8 s
   * - core and one adc_bridge on a DC node, no events at all
     - 15638
     - 50.3 s
   * - core and one adc_bridge on ring_clk
     - 15994
     - 52.2 s

Over 5 us with the whole co-simulation, bridge delays of 10 ps, 300 ps and
1 ns gave identical time points (26493), and so did trtol = 20 as an option,
because ngspice overrides it. The step control also set the conversion
deck's ring frequency apart from that of the trim deck that chose its code.

The conversion deck now sets the control variable xtrtol to 7, so it keeps
the time step control of every other deck. A 20 us copy of the new deck
then ran at 8 s per simulated microsecond on a shared machine, and the
whole conversion at tt took 1762 s of CPU in the CI run of revision a30c719,
against 3172 s for the first build's bench in a signoff sim run. The trim
search also moved into the conversion deck, so the code and the windows
share one time step control.
