======================
Bench CPU time
======================

The core of about 400 devices costs about 7 s of CPU per simulated
microsecond at the 0.4 ns maximum step (make ring-step shows that halving
the step from 0.4 ns moves the frequency by 0.018%, and from 0.2 ns by
0.005%). With the logic in the loop through d_cosim the cost is about
17.5 s per microsecond, because every ring_clk edge is an XSPICE event that
cuts the analog step. The table below gives each bench's CPU time per run
beside the architecture's budget, estimated from the wall time of one run
on a free core in today's signoff sim runs.

.. list-table:: CPU time per run
   :header-rows: 1

   * - Bench
     - Simulated time
     - Budget
     - Measured
   * - vco_curve
     - 39 us trim, 45 us curve
     - 6 min
     - about 10 min
   * - trim
     - 91 us
     - 8 min
     - about 11 min
   * - trim_drift
     - 39 us trim, 7 us at temperature
     - 9 min
     - about 6 min
   * - comparator (one sample)
     - short
     - 10 s
     - about 2 s
   * - power
     - 3 us core, 0.2 us logic on cells
     - 3 min
     - about 4 min
   * - convert
     - 39 us trim, 193 us with the logic
     - 22 min
     - about 50 min
   * - cm_step
     - 7.5 us
     - 1 min
     - about 2.5 min
   * - startup
     - 40 us
     - 5 min
     - about 5 min

convert is the longest run and sets the CI time. The CI run of this
revision took longer than the 60 minutes that the issue allows, because the
three convert runs alone need about 50 minutes each. Cutting it is open:
the trim inside convert can drop to a settled 0.5 us window, and the
event cost of the bridge is the larger item.
