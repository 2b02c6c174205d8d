=====================================
dayspike_adc quantization law
=====================================

1. Measurement
==============

The law is set by the charge that each ring node's varactor pair takes over
one swing. In a current-starved ring the top source's current is spent
charging the nodes, so the frequency goes as the inverse of that charge, and
the fractional change of the pair's charge between Vdiff = 0 and 0.4 V is the
fractional change of frequency when the varactors hold all of the node.

``make varactor-cv`` runs ``benches/varactor_cv/varactor_cv.sp`` at tt (27 C)
and ss (0 C), both at 1.8 V. The gate of one pair (W = 10 um each) is ramped
between a low level and 1.6 V with the source and drain on 0.9 V ± Vdiff/2,
and the gate charge is integrated over the falling ramp. The table below
gives the expected excursion at 48 MHz for three varactor shares of the node
capacitance, from the run of ``make varactor-cv`` made for this issue
(schematic, no ring).

.. list-table:: Expected excursion at 48 MHz, Vdiff 0 to 0.4 V, in MHz
   :header-rows: 1

   * - L (um)
     - low level (V)
     - tt, 85%
     - tt, 100%
     - ss_cold, 85%
     - ss_cold, 100%
   * - 0.15
     - 0.2
     - 1.34
     - 1.57
     - 0.94
     - 1.11
   * - 0.18
     - 0.2
     - 1.30
     - 1.52
     - 0.87
     - 1.02
   * - 0.25
     - 0.2
     - 1.06
     - 1.24
     - 0.63
     - 0.73
   * - 0.5
     - 0.2
     - 0.95
     - 1.11
     - 0.52
     - 0.61
   * - 0.15
     - 0.1
     - 1.49
     - 1.74
     - 1.39
     - 1.63
   * - 0.18
     - 0.1
     - 1.72
     - 2.01
     - 1.44
     - 1.68
   * - 0.25
     - 0.1
     - 1.65
     - 1.93
     - 1.17
     - 1.37
   * - 0.5
     - 0.1
     - 1.71
     - 1.99
     - 1.09
     - 1.28

The charge changes only where the gate falls about 1 V below the Vip side,
at the bottom of the swing, so the law is governed by how low the node goes
against the inputs' common mode. Shorter devices have a lower threshold but
more fixed overlap capacitance. L = 0.18 um gives the largest change at both
corners once the low level is near 0.1 V, and is the chosen length.

2. Operating point
==================

The ring was then run with an ideal current at top and a voltage source at
bot (``make ring-law``, ``benches/blocks/ring_law.sp``, schematic at tt), to
find how low the nodes go when the ring's voltage is set by its own
inverters. The table below is from that run, with W = 120 um varactors and
the inverters of ``circuits/vco_ring.spice``.

.. list-table:: Ring at tt with ideal supplies
   :header-rows: 1

   * - I (uA)
     - V(bot) (V)
     - node average (V)
     - f0 (MHz)
     - f0 - f(0.4 V) (MHz)
     - f0 - f(0.45 V) (MHz)
   * - 32
     - 0.25
     - 0.870
     - 52.25
     - 1.29
     - 1.66
   * - 32
     - 0.16
     - 0.777
     - 52.03
     - 1.96
     - 2.44
   * - 30
     - 0.16
     - 0.770
     - 49.30
     - 1.88
     - 2.34

With the nodes averaging VDD/2 the low level cannot fall below about 0.25 V
without taking the top source's headroom, and the law is 2.5% at 0.4 V.
Holding the ring's common mode at 0.86 of the inputs' common mode (0.775 V)
lets the low level reach V(bot) at 0.16 V with 0.35 V left for the top
source, and raises the law to 3.8% at 0.4 V and 4.7% at 0.45 V. The ring
still follows the inputs' common mode, with a gain of 0.86 in place of 1.

The chosen operating point is listed below.

.. list-table:: Operating point
   :header-rows: 1

   * - Quantity
     - Value
   * - Varactor
     - pfet_01v8, W = 120 um (4 fingers), L = 0.18 um, two a node
   * - Ring inverters
     - nfet 0.8/0.3 um, pfet 4/0.3 um
   * - Zero-input target
     - 51.2 MHz, count 3200
   * - Ring current
     - about 31 uA
   * - Ring common mode
     - 0.86 of the inputs' common mode, 0.775 V at 0.9 V
   * - V(top), V(bot)
     - about 1.45 V and 0.16 V at tt

3. Attempts on the excursion row
================================

The excursion row asks for 2.1 MHz from 0 to 0.4 V at every corner. The
architecture's design value is 2.6 MHz at the weakest corner. Each attempt
below was simulated and none reaches the row at tt, so the row stays in
signoff/pending with its best figure from vco_curve.

.. list-table:: Attempts
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Planned swing (low level 0.2 V, 1.6 V high), varactor share 85%, L from 0.15 to 0.8 um, 48 MHz
     - Best 1.34 MHz at tt and 0.94 MHz at ss_cold (L = 0.15 um), varactor_cv
   * - 2
     - Swing raised (low level 0.1 V and 0.05 V) and share raised to 100%
     - Best 2.53 MHz at tt (L = 0.5 um, 0.05 V) and 1.99 MHz at ss_cold (L = 0.18 um, 0.05 V), varactor_cv. A 0.05 V low level leaves no sink headroom, so it can't be built.
   * - 3
     - Target raised to 51.2 MHz, ring common mode lowered to 0.86 of the input common mode, L = 0.18 um
     - 1.96 MHz at tt with ideal supplies (ring_law), short of 2.1 MHz

Note that the full-scale code at Vdiff = -0.45 V needs 127 codes of 16 kHz,
2.03 MHz, which attempt 3 clears at tt with about 20% margin.

On the whole core, with the top source and the common-mode loop in place of
the ideal supplies, vco_curve (schematic, the .ci/run of revision 9bc5adc)
gave 2.023 MHz at tt, 1.611 MHz at ss_cold and 2.259 MHz at ff_hot, all at
1.8 V. The row's worst figure is 1.611 MHz at ss_cold. An earlier run at
revision 4973e88, before the steered sink was widened, gave 1.887 MHz at tt
with a full-scale code at 0.45 V of 147.8 codes.
