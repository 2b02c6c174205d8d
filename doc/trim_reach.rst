======================================================
dayspike_adc coarse trim reach at the tester condition
======================================================

The ring's top current comes from trim_source, a main leg of 47 cells
with a 5-bit binary coarse array of the same cell and 32 thermometer fine
units. A fine unit is 1/25 of a coarse cell, so 32 units span 1.28 coarse
steps, and a setting of coarse C and fine F sits at C + F/25 coarse steps.
The trim search reaches from coarse 0 fine 0 (0) to coarse 31 fine 32
(32.28).

Every part is trimmed once on the tester at 1.8 V and 27 C and then runs
over 0 to 70 C and 1.62 to 1.98 V at that code. The coarse reach is
therefore judged at the tester condition. At three sigma of the mismatch
samples, the setting that the zero-input target (64 MHz, 4000 counts in a
62.5 us window) needs must keep two codes to spare at either end of the
range.

1. Method
=========

The reach bench (``scripts/corebench.py reach``) holds the core at zero
input and times the ring over 2 us at coarse 2 fine 0, coarse 16 fine 16
and coarse 29 fine 32, in one transient. The untrimmed error is the ring's
frequency at 16/16 against 64 MHz. The coarse estimate is the setting that
the target needs, interpolated on a straight line between the readings at
coarse 2 and at coarse 29 with every fine unit, taken as 2 and 30.28 coarse
steps.

``make trim-reach`` runs the bench from benches/crossings/crossings.toml,
a configuration with no rows, with ten mismatch samples (seeds 1 to 10)
at each of the two corners below. They pair the resistor and capacitor
corner with the MOS corner, as the locked corners do.

.. list-table:: Corners of the reach record
   :header-rows: 1

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_tester
     - ss
     - 1.8
     - 27
     - high
   * - ff_tester
     - ff
     - 1.8
     - 27
     - low

scripts/reach_record.py reads each sample's command.log, and fails when a
log is missing or holds no readable coarse estimate, or when fewer samples
than asked are found. Two codes are spared when the limits below hold,
with the sample standard deviation as sigma.

.. list-table:: Limits on the coarse estimate
   :header-rows: 1

   * - Corner
     - Figure
     - Limit
   * - ss_tester
     - mean + 3 sigma
     - at most 30.28
   * - ff_tester
     - mean - 3 sigma
     - at least 2

Each limit lies two codes inside its end of the range, which runs from
coarse 0 fine 0 to coarse 31 fine 32 (32.28 coarse steps).

2. Results
==========

The figures below come from the run of ``make trim-reach`` at revision
df6de61, whose circuits and layout are those of 98a3a95. The ring, the
restorer stage and the common-mode loop were simulated from their
extracted netlists, and bias_gen, trim_source, the restorer's dummy and
buffer and the sign comparator from their schematics.

The ten samples at ss_tester read as follows.

.. list-table:: ss_tester, 1.8 V, 27 C, extracted core
   :header-rows: 1

   * - Sample
     - Ring at 2/0 (MHz)
     - Ring at 16/16 (MHz)
     - Ring at 29/32 (MHz)
     - Untrimmed error at 16/16 (%)
     - Coarse estimate
   * - 1
     - 48.11
     - 59.06
     - 68.93
     - -7.71
     - 23.58
   * - 2
     - 48.73
     - 59.88
     - 69.99
     - -6.43
     - 22.31
   * - 3
     - 47.45
     - 58.34
     - 68.16
     - -8.85
     - 24.60
   * - 4
     - 48.16
     - 59.18
     - 69.03
     - -7.54
     - 23.46
   * - 5
     - 48.19
     - 59.29
     - 69.26
     - -7.35
     - 23.22
   * - 6
     - 48.71
     - 59.94
     - 70.09
     - -6.35
     - 22.22
   * - 7
     - 48.82
     - 60.02
     - 70.05
     - -6.23
     - 22.22
   * - 8
     - 46.98
     - 57.63
     - 67.33
     - -9.96
     - 25.65
   * - 9
     - 48.02
     - 58.90
     - 68.79
     - -7.97
     - 23.76
   * - 10
     - 48.32
     - 59.28
     - 69.12
     - -7.37
     - 23.32

The ten samples at ff_tester read as follows.

.. list-table:: ff_tester, 1.8 V, 27 C, extracted core
   :header-rows: 1

   * - Sample
     - Ring at 2/0 (MHz)
     - Ring at 16/16 (MHz)
     - Ring at 29/32 (MHz)
     - Untrimmed error at 16/16 (%)
     - Coarse estimate
   * - 1
     - 56.39
     - 65.76
     - 74.50
     - +2.75
     - 13.88
   * - 2
     - 56.38
     - 65.92
     - 75.06
     - +3.00
     - 13.54
   * - 3
     - 55.51
     - 64.56
     - 73.14
     - +0.88
     - 15.62
   * - 4
     - 55.61
     - 65.07
     - 73.90
     - +1.67
     - 14.97
   * - 5
     - 55.77
     - 65.17
     - 74.10
     - +1.83
     - 14.70
   * - 6
     - 56.91
     - 66.45
     - 75.55
     - +3.83
     - 12.76
   * - 7
     - 56.98
     - 66.49
     - 75.47
     - +3.89
     - 12.73
   * - 8
     - 54.55
     - 63.37
     - 71.86
     - -0.99
     - 17.44
   * - 9
     - 55.91
     - 65.09
     - 73.88
     - +1.71
     - 14.73
   * - 10
     - 56.07
     - 65.42
     - 74.26
     - +2.21
     - 14.33

The statistics of the coarse estimate are summarized below.

.. list-table:: Coarse estimate over ten samples
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Limit
     - Two codes spared
   * - ss_tester
     - 23.43
     - 1.09
     - 20.17
     - 26.70
     - at most 30.28
     - yes, by 3.58
   * - ff_tester
     - 14.47
     - 1.40
     - 10.26
     - 18.68
     - at least 2
     - yes, by 8.26

Both corners keep two codes to spare at three sigma, and every sample
printed reach_with_spares = 1. The mean untrimmed error at 16/16 was
-7.58% (sigma 1.16%) at ss_tester and +2.08% (sigma 1.45%) at ff_tester.
The range is not centred on the two corners. The slow side keeps 3.58
codes beyond its limit and the fast side 8.26. The midpoint of the two
means (18.95) lies 2.8 codes above the midpoint of the limits (16.14),
close to the three codes by which the extracted core trims above the
schematic (trim at 1.8 V and 27 C, CI run of 3e6c6dc).

The same ten seeds are drawn at both corners, so the two sets of samples are
not independent. Their coarse estimates correlate at 0.96, and sample 8 is
the slowest at both.

3. Run
======

The run was made with the following command from a clean work tree at
revision df6de61::

   make trim-reach

The two corners ran at once with two cores each. The 20 ngspice runs took
112 to 138 s of CPU each at ss_tester and 132 to 143 s at ff_tester (the
bench's cpu_s), 2591 s in total, in 12 min 55 s of wall time.
