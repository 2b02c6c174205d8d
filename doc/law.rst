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
between a low and a high level with the source and drain on 0.9 V +- Vdiff/2,
and the gate charge is integrated over the falling ramp. The table below is
from the run of ``make varactor-cv`` on the schematic of revision 523482a (no
ring). The excursion is scaled to 64 MHz with the varactors at 85% of the
node.

.. list-table:: Expected excursion at 64 MHz, varactors at 85% of the node, Vdiff 0 to 0.4 V
   :header-rows: 1

   * - L (um)
     - low level (V)
     - high level (V)
     - pair charge at 0 V, tt (fC)
     - tt (MHz)
     - ss_cold (MHz)
   * - 0.15
     - 0.12
     - 0.95
     - 9.8
     - 3.41
     - 3.11
   * - 0.15
     - 0.12
     - 1.6
     - 17.5
     - 1.98
     - 1.74
   * - 0.18
     - 0.10
     - 0.85
     - 8.9
     - 4.46
     - 3.88
   * - 0.18
     - 0.10
     - 0.95
     - 10.1
     - 3.99
     - 3.44
   * - 0.18
     - 0.10
     - 1.1
     - 11.9
     - 3.43
     - 2.93
   * - 0.18
     - 0.10
     - 1.6
     - 18.2
     - 2.29
     - 1.91
   * - 0.18
     - 0.12
     - 0.85
     - 8.6
     - 4.37
     - 3.63
   * - 0.18
     - 0.12
     - 0.95
     - 9.8
     - 3.89
     - 3.20
   * - 0.18
     - 0.12
     - 1.1
     - 11.5
     - 3.33
     - 2.71
   * - 0.18
     - 0.12
     - 1.6
     - 17.9
     - 2.20
     - 1.76
   * - 0.18
     - 0.16
     - 0.85
     - 8.0
     - 4.08
     - 3.10
   * - 0.18
     - 0.16
     - 0.95
     - 9.2
     - 3.60
     - 2.71
   * - 0.18
     - 0.16
     - 1.1
     - 11.0
     - 3.05
     - 2.27
   * - 0.18
     - 0.16
     - 1.6
     - 17.3
     - 1.98
     - 1.45
   * - 0.25
     - 0.12
     - 0.95
     - 10.9
     - 3.71
     - 2.61
   * - 0.25
     - 0.12
     - 1.6
     - 20.6
     - 2.04
     - 1.40

The inversion charge appears only where the gate falls about 0.75 V below
the source and drain, at the bottom of the swing, and carries the whole law.
The overlap and depletion charge grows with the whole swing and does not
depend on the input. The law therefore grows as the low level falls and,
more strongly, as the high level falls. L = 0.18 um gives the largest change
at both corners, and is kept. A ring whose nodes swing from 0.12 to about
0.9 V roughly doubles the law of the first build's 1.3 V ring.

2. Operating point
==================

The ring (``circuits/vco_ring.spice``) has low-threshold inverters with
their PMOS wells on top (nfet_01v8_lvt W 2 um L 0.15 um, pfet_01v8_lvt W 6 um
L 0.35 um) and pfet_01v8 varactors of W = 120 um and L = 0.18 um, two a node.
``make ring-law`` runs it with an ideal current at top and V(bot) held by a
source, with 8 fF more on each node for the sense branches and the restorer.
The table below is from that run on the schematic of revision 523482a.

.. list-table:: Ring with an ideal top current and V(bot) held by a source
   :header-rows: 1

   * - Corner
     - I (uA)
     - V(bot) (V)
     - V(top) (V)
     - node average (V)
     - f0 (MHz)
     - law at 0.4 V (%)
     - law at 0.45 V (%)
     - 0.4 V at 64 MHz (MHz)
   * - tt, 27 C, 1.8 V
     - 26
     - 0.10
     - 0.854
     - 0.511
     - 64.17
     - 5.93
     - 7.31
     - 3.80
   * - tt, 27 C, 1.8 V
     - 26
     - 0.12
     - 0.876
     - 0.533
     - 64.41
     - 5.57
     - 6.90
     - 3.56
   * - tt, 27 C, 1.8 V
     - 26
     - 0.14
     - 0.898
     - 0.554
     - 64.59
     - 5.19
     - 6.46
     - 3.32
   * - ss, 0 C, 1.8 V
     - 28
     - 0.10
     - 0.943
     - 0.545
     - 65.89
     - 4.73
     - 5.94
     - 3.03
   * - ss, 0 C, 1.8 V
     - 28
     - 0.12
     - 0.964
     - 0.567
     - 65.87
     - 4.27
     - 5.41
     - 2.73
   * - ss, 0 C, 1.8 V
     - 28
     - 0.14
     - 0.986
     - 0.589
     - 65.81
     - 3.82
     - 4.88
     - 2.45
   * - ss, 0 C, 1.62 V
     - 28
     - 0.10
     - 0.943
     - 0.547
     - 65.16
     - 3.06
     - 3.95
     - 1.96
   * - ss, 0 C, 1.62 V
     - 28
     - 0.12
     - 0.965
     - 0.566
     - 64.99
     - 2.68
     - 3.49
     - 1.72
   * - ss, 0 C, 1.62 V
     - 28
     - 0.14
     - 0.986
     - 0.590
     - 64.80
     - 2.33
     - 3.06
     - 1.49
   * - ff, 70 C, 1.8 V
     - 24
     - 0.10
     - 0.754
     - 0.485
     - 63.92
     - 6.62
     - 8.12
     - 4.24
   * - ff, 70 C, 1.8 V
     - 24
     - 0.12
     - 0.776
     - 0.505
     - 64.50
     - 6.39
     - 7.86
     - 4.09
   * - ff, 70 C, 1.8 V
     - 24
     - 0.14
     - 0.797
     - 0.527
     - 65.02
     - 6.13
     - 7.56
     - 3.92

A 30 mV rise of V(bot) costs about a sixth of the law at ss, and the weakest
case is ss at 1.62 V, where the inputs sit 0.09 V closer to the ring. The
ring's common mode is held by the common-mode loop at the inputs' midpoint
less VDD/2, plus an offset, so the ring follows the inputs one for one and
sits at the same place at every supply. The chosen operating point is listed
below.

.. list-table:: Operating point
   :header-rows: 1

   * - Quantity
     - Value
   * - Zero-input target
     - 64 MHz, count 4000
   * - Ring current at 64 MHz
     - about 26 uA at tt, 28 uA at ss_cold, 24 uA at ff_hot
   * - V(bot)
     - about 0.11 V at tt and 0.10 V at ss_cold and ff_hot (probe below)
   * - V(top)
     - about 0.88 V at tt and 0.95 V at ss_cold
   * - Ring common mode
     - about 0.54 V at the trim condition, following the inputs' common mode

3. Attempts on the excursion row
================================

The excursion row asks for 2.1 MHz from 0 to 0.4 V at every corner at 1.8 V.
The design value is 2.6 MHz at ss_cold on the schematic, so that the drawn
core keeps 2.1 MHz. The first build missed the row at tt and ss_cold after
three attempts. The fourth attempt is the present ring, and the fifth moves
its low level at the slow corner.

.. list-table:: Attempts
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Planned swing (low level 0.2 V, 1.6 V high), varactor share 85%, L from 0.15 to 0.8 um, 48 MHz
     - Best 1.34 MHz at tt and 0.94 MHz at ss_cold (L = 0.15 um), varactor_cv
   * - 2
     - Low level at 0.1 V and 0.05 V, share raised to 100%
     - Best 2.53 MHz at tt and 1.99 MHz at ss_cold, varactor_cv. A 0.05 V low level leaves no sink headroom.
   * - 3
     - Target 51.2 MHz, ring common mode at 0.86 of the inputs', 1.3 V ring
     - 2.02 MHz at tt, 1.61 MHz at ss_cold and 2.26 MHz at ff_hot on the whole core (vco_curve, schematic, CI run of a30c719)
   * - 4
     - Low-threshold ring of about 0.75 V at tt, V(bot) held near 0.12 V, target 64 MHz
     - 3.03 MHz at tt (V(bot) 0.122 V), 2.36 MHz at ss_cold (0.117 V) and 3.92 MHz at ff_hot (0.100 V), vco_curve at revision f000825 (schematic, signoff sim at each corner). The row is met, the design value is not. convert at ss_cold (1.62 V) read magnitude 120 at -0.45 V, one code error.
   * - 5
     - The common-mode loop subtracts 3/8 of the replica stage's NMOS voltage instead of a quarter and its reference diode narrows from 3 to 1.3 um, so V(bot) falls at ss_cold and stays at ff_hot
     - 2.55 MHz at ss_cold, vco_curve at revision a9ff95c (schematic, signoff sim). The other corners are in the whole-core table below.

The fifth attempt was chosen with a probe that is not committed: the whole
core at a fixed trim code (tt 16/5, ss_cold 18/10, ff_hot 3/0, the codes of
the fourth attempt's vco_curve runs) for 9 us, with the differential input
stepped from 0 to 0.4 V or 0.45 V at 5 us, reading the frequency over
80 periods and V(bot) over 1.4 us before the step. It was run on the
schematic of revision f000825 and of the change that became a9ff95c.

.. list-table:: Fixed-code probe of the whole core, before and after the fifth attempt
   :header-rows: 1

   * - Corner
     - V(bot) before (V)
     - V(bot) after (V)
     - drop from 0 to 0.4 V before (MHz)
     - after (MHz)
   * - tt, 27 C, 1.8 V
     - 0.123
     - 0.114
     - 3.05
     - 3.17
   * - ss, 0 C, 1.8 V
     - 0.118
     - 0.103
     - 2.51
     - 2.71
   * - ff, 70 C, 1.8 V
     - 0.103
     - 0.104
     - 3.78
     - 3.79
   * - ss, 0 C, 1.62 V, 0 to 0.45 V
     - 0.119
     - 0.103
     - 1.98
     - 2.21

A narrower reference diode alone (W = 1 um, a quarter of the replica)
raised V(bot) by 65 to 100 mV, most at ss_cold, which showed that the
diode's level moves more at the slow corner and that the replica share
sets the slope. The fifth attempt therefore takes 3/8 of the replica and
narrows the diode only enough to hold ff_hot in place. V(bot) now sits at
the floor of the plan's 0.10 to 0.14 V band at ss_cold and ff_hot, which
keeps the sinks their headroom, so
the design value's last 2% at ss_cold would have to come from the
varactor share, which this revision does not change. The 2.6 MHz design
value stays a recorded miss at 2.55 MHz, listed in signoff/pending.

4. Whole core
=============

The whole core's curve after trim, from vco_curve in the run of .ci/run
on a clean clone of revision 50936a3 (schematic, 1.8 V, each corner's
temperature).

.. list-table:: Whole core, vco_curve
   :header-rows: 1

   * - Corner
     - trim code
     - V(bot) (V)
     - V(top) (V)
     - excursion at 0.4 V (MHz)
     - full scale at 0.45 V (codes)
     - zero-code width (mV)
     - width ratio
     - counts per mV of input common mode
   * - tt, 27 C
     - 18/19
     - 0.116
     - 0.875
     - 3.098
     - 241.7
     - 28.3
     - 21.7
     - -1.06
   * - ss_cold, 0 C
     - 20/12
     - 0.104
     - 0.950
     - 2.531
     - 199.3
     - 32.2
     - 22.9
     - -1.14
   * - ff_hot, 70 C
     - 8/1
     - 0.103
     - 0.753
     - 3.887
     - 301.5
     - 24.8
     - 21.1
     - -0.89

The excursion row is met at every corner, with 20% to spare at ss_cold.
Against the ideal ring of section 2 at the same V(bot), interpolated in its
table (3.61, 2.97 and 4.22 MHz), the whole core keeps 86% of the law at tt
and ss_cold and 92% at ff_hot. The rest was not taken apart here; the
candidates are the sense branches and the restorer's load beyond the 8 fF
of the ideal bench, and the rise of V(bot) with the input (about 2 mV at
0.4 V at ss_cold in the fixed-code probe).
At ss_cold and 1.62 V the conversion read 130 counts below the target at
-0.45 V, three counts more than the full-scale code needs (convert, same
run).

5. Extracted core
=================

With vco_ring, restorer_stage and cm_loop drawn and simulated from their
extractions, vco_curve in the CI run of revision 3e6c6dc read the figures
below (extracted), beside the schematic's of revision 50936a3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Excursion, schematic (MHz)
     - Excursion, extracted (MHz)
     - Width ratio, extracted
     - Trim code, extracted
   * - tt, 27 C
     - 3.098
     - 3.058
     - 20.7
     - 21/6
   * - ss_cold, 0 C
     - 2.531
     - 2.438
     - 22.9
     - 22/23
   * - ff_hot, 70 C
     - 3.887
     - 3.758
     - 21.3
     - 10/12

The drawing costs 1 to 4% of the excursion, and the row is met with 16% to
spare at ss_cold. Two earlier drawings of the loop ran the ring nodes
across its resistor array and cost 2.7% of the ring's frequency at a fixed
code and 2.387 MHz at ss_cold (vco_curve of revision 945bc7e); the nodes now
stop at the loop's edge (doc/failures/cm_loop_node_coupling.rst). The ring's
own nodes carry 12 to 14 fF of wiring, most of it beside the varactor
fingers.
