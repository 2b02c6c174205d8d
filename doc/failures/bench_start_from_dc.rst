Benches: settling from the DC point
===================================

The figures below come from standalone schematic probe decks at tt and
from signoff sim vco_curve at tt. Every trim step and curve began from the
DC operating point, where the
ring's nodes sit at their metastable level. After the ring started, cm_sense
took several microseconds to reach its running value, and the frequency
rose by about 150 kHz between 1 and 4 us. The first curve point read 60 kHz
low, and trim steps measured 2 us after the start were biased the same way.

The testbench now sets initial conditions on top, bot and cm_sense near
their running values. The frequency is then steady within about 12 kHz from
1 us on.
