====================================
dayspike_adc at the range crossings
====================================

The locked corners pair the slow MOS corner with 0 C, 1.62 V and high
resistors and capacitors, and the fast one with 70 C, 1.98 V and low. The
ranges also allow the crossings below, which ``make crossings`` runs from
benches/crossings/crossings.toml, a configuration with no rows. Each of
the three shortest benches that exercise the whole core (start-up, the
common-mode step and the trim) ran once at each crossing. The comparator
and the conversion were not run there.

All figures are from the schematic, in the run of ``make crossings`` at
revision ddbe097 (circuits as in 8d0efb8), with the limits of the
specification beside them for reference only; the configuration judges
nothing.

.. list-table:: Crossings
   :header-rows: 1

   * - Figure
     - ss, 0 C, 1.62 V, low res and cap
     - ff, 70 C, 1.62 V, low res and cap
     - ff, 70 C, 1.98 V, high res and cap
     - Limit
   * - Bias start-up (us)
     - 9.37
     - 8.58
     - 7.28
     - at most 50
   * - Clock start-up (us)
     - 15.27
     - 15.57
     - 15.35
     - at most 50
   * - Clock duty (%)
     - 52.9
     - 54.3
     - 52.5
     -
   * - Bias current at the end of start-up (uA)
     - 3.67
     - 2.31
     - 1.63
     -
   * - Ring at code 16/16 in the start-up bench (MHz)
     - 80.60
     - 68.24
     - 51.89
     -
   * - Common-mode step overshoot (%)
     - 0.73
     - 0.56
     - 0.53
     - at most 20
   * - Trim code (coarse/fine)
     - 0/12
     - 9/18
     - 31/32
     -
   * - Trimmed error (kHz)
     - -8.5
     - -3.9
     - -5410
     - within 32
   * - Common-mode error after the last trim step (mV)
     - 0.0
     - 1.1
     - 7.5
     -

Every block started and the common-mode loop held at all three crossings.
The trim failed at ff, 70 C, 1.98 V with high resistors: the ring reached
only 58.59 MHz at the top code. At ss, 0 C, 1.62 V with low resistors it
landed on coarse 0 with no code to spare, so with the sigma of about 1.5
coarse codes that make trim-reach reads, about a third of such parts would
find no code. The bias current moves 2.25 to 1 between these two
crossings, because every bias_gen branch goes as 1/R and its process
tracking was fitted on the locked pairs, where the resistor runs against
the MOS corner (doc/failures/bias_gen_resistor_crossing.rst). The case
stays open in signoff/pending as crossing_resistor_corner, with these
figures.

The run before the trim source's coarse step was widened (revision
a9ff95c, the same benches) already showed the pattern: the trim ended at
coarse 0 fine 0, 5.79 MHz fast, at ss with low resistors, and landed on
coarse 4 at ff, 70 C, 1.62 V. Its ff run with high resistors was stopped
before the trim ended, when the circuit changed.
