==============
Bench CPU time
==============

The core of about 400 devices costs about 7 s of CPU per simulated
microsecond at the 0.4 ns maximum step (make ring-step shows that halving
the step from 0.4 ns moves the frequency by 0.018%, and from 0.2 ns by
0.005%). The conversion deck costs about the same per microsecond since it
sets xtrtol to 7. Before that, ngspice cut trtol to 1 for the whole circuit
because of the XSPICE bridges, which doubled the time points
(convert_xspice_trtol.rst).

The table below gives each bench's CPU time per run beside the
architecture's budget. The measured column is the cpu_s figure that the
command benches print, from the CI run of revision a30c719, with eight runs
sharing the machine's eight cores. The deck benches print no CPU time and
were not timed again, so their figures are the first build's estimates.

.. list-table:: CPU time per run
   :header-rows: 1

   * - Bench
     - Simulated time
     - Budget
     - Measured
   * - vco_curve
     - 44.5 us search, 45 us curve, one transient
     - 10 min
     - 614 to 663 s
   * - trim
     - 87 us search with 5 us steps
     - 9 min
     - 560 to 621 s
   * - trim_drift (each temperature)
     - 44.5 us search, 13 us at temperature
     - 4 min
     - 400 s
   * - convert
     - 44.5 us search and 190 us of windows, one transient with the logic
     - 45 min
     - 1575 to 1815 s, against 3172 s for the first build's bench at tt in a signoff sim run
   * - power
     - 3 us core, 0.2 us logic on cells
     - 3 min
     - 220 s
   * - comparator (one sample)
     - short
     - 10 s
     - about 2 s (first build)
   * - cm_step
     - 7.5 us
     - 1 min
     - about 2.5 min (first build)
   * - startup
     - 40 us
     - 4 min
     - about 5 min (first build)

signoff starts the function rows first, so the three convert runs set the
floor of the wall time at about 30 minutes. The sum of all runs, with the
ten trim samples and the planted fault's three cm_step runs, is about
330 CPU minutes, about 41 minutes on eight cores. The CI run of a30c719
took 2,282 s of wall time, which .ci/run prints.
