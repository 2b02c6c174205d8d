===========================================
dayspike_adc trim settling after code steps
===========================================

The trim search runs as one transient on the core. It waits 3 us after the
start, then 0.5 us after each code step (1 us before the first fine step),
and times each step over 1 us. The specification's trim task names 5 us per
step. This note records the ring frequency against time after code steps,
which is the evidence that the shorter wait and window rest on.

All figures in sections 3 and 4 are from ``make trim-settling`` at revision
510b51e, which runs ``signoff sim benches/crossings/crossings.toml settling
--corner C --samples 0 -j 1`` at tt, ss_cold and ff_hot. They are from the
extracted core: the ring, the restorer stage and the common-mode loop are
simulated from their extracted netlists, and the other blocks from their
schematics. The figures of section 5 are from the same decks with a shorter
time step, run outside the project.

1. Testbench
============

The settling bench (``python3 scripts/corebench.py settling``) builds the
trim search's testbench with both inputs at VDD/2 and the search's first
trial code, coarse 16 and fine 0. After the 3 us start tail the code pins
are stepped in place three times, as the table below lists. Each code is
held for 3 us, and the run lasts 12 us.

.. list-table:: Code steps
   :header-rows: 1

   * - Step
     - Time
     - Code (coarse/fine)
     - Meaning in the search
   * - coarse_msb
     - 3 us
     - 16/0 to 8/0
     - first coarse move, MSB off
   * - coarse_16
     - 6 us
     - 8/0 to 24/0
     - 16 coarse codes, twice the largest coarse step
   * - fine_16
     - 9 us
     - 24/0 to 24/16
     - 16 fine units, the first fine move

The bench writes ring_clk, n1, cm_sense, vbl, vbf, top and bot with wrdata
and computes every frequency in Python from the crossings in that file.
ring_clk switches within one 0.4 ns time step, so its interpolated edges
scatter by about 80 ps, and a 16-period average of ring_clk scatters by
290 to 390 ppm rms (the clk_average_scatter_ppm figure). The ring is
therefore timed on n1, whose edges take about 4 ns, where it falls through
cm_sense. ring_clk rises after each of these edges, 2.0 ns later at ff_hot
and 3.3 ns later at ss_cold. The bench fails if the two signals count
different numbers of periods in any hold. In the 0.05 ns runs of section 5,
where ring_clk is resolved, the settling times from ring_clk and from n1
agree to within 3 ns.

2. Figures
==========

Each step is judged against its final frequency, the mean over the whole
periods in the last 1 us of its hold. The running average is taken over
16 periods (about 0.25 us) and is placed at the first edge of its periods,
so its value at a time is what a count started at that time reads. The
figures below are printed for each step.

.. list-table:: Figures of each step
   :header-rows: 1

   * - Figure
     - Definition
   * - final_mhz
     - frequency over the last 1 us of the hold
   * - size_pct
     - final frequency against the one before the step
   * - settle_100ppm_us, settle_500ppm_us
     - time after the step from which the running average stays within
       0.01% or 0.05% of the final frequency
   * - dev_500ns_pct, dev_1000ns_pct
     - running average 0.5 us and 1 us after the step, against the final
       frequency
   * - window_pct
     - frequency over the search's window, 0.5 us to 1.5 us after the step,
       against the final frequency

3. Results
==========

The table below gives the figures of each step at the three corners. The
start frequency at coarse 16 and fine 0 was 60.262 MHz at tt, 56.604 MHz at
ss_cold and 67.212 MHz at ff_hot.

.. list-table:: Settling after code steps, extracted core, 0.4 ns maximum step (510b51e)
   :header-rows: 1

   * - Step
     - Corner
     - Final (MHz)
     - Size (%)
     - 0.01% (us)
     - 0.05% (us)
     - At 0.5 us (%)
     - At 1 us (%)
     - Window (%)
   * - coarse_msb
     - tt
     - 54.544
     - -9.49
     - 0.552
     - 0.369
     - -0.0120
     - -0.0021
     - -0.0055
   * - coarse_msb
     - ss_cold
     - 50.751
     - -10.34
     - 0.520
     - 0.363
     - -0.0108
     - -0.0003
     - -0.0038
   * - coarse_msb
     - ff_hot
     - 62.437
     - -7.10
     - 0.640
     - 0.303
     - +0.0054
     - +0.0068
     - +0.0050
   * - coarse_16
     - tt
     - 65.954
     - +20.92
     - 0.530
     - 0.409
     - +0.0114
     - -0.0017
     - +0.0000
   * - coarse_16
     - ss_cold
     - 62.334
     - +22.83
     - 0.557
     - 0.412
     - +0.0163
     - +0.0001
     - +0.0048
   * - coarse_16
     - ff_hot
     - 72.031
     - +15.37
     - 0.515
     - 0.376
     - +0.0105
     - +0.0010
     - +0.0030
   * - fine_16
     - tt
     - 66.434
     - +0.729
     - 0.151
     - 0.046
     - -0.0010
     - -0.0003
     - -0.0009
   * - fine_16
     - ss_cold
     - 62.771
     - +0.701
     - 0.074
     - 0.043
     - -0.0011
     - -0.0001
     - -0.0004
   * - fine_16
     - ff_hot
     - 72.513
     - +0.669
     - 1.033
     - 0.054
     - +0.0111
     - +0.0107
     - +0.0101

.. image:: trim_settling.png

The coarse steps do not settle to 0.01% within 0.5 us at any corner. They
take 0.52 to 0.64 us, and 0.5 us after the step the running average is
still off by up to 0.0163% (coarse_16 at ss_cold). Every step is within
0.05% by 0.42 us. The fine step settles to 0.01% within 0.16 us at tt and
ss_cold. At ff_hot it stays about 0.01% high until 1 us and reaches the
0.01% band only at 1.03 us, but section 5 shows that this is an artefact of
the time step and not settling of the circuit.

The frequency follows vbl in trim_source. A coarse step displaces vbl by
9 to 22 mV, and vbl comes back to within 0.1 mV of its final value in 0.4
to 0.5 us, with top, bot and cm_sense following it. After the fine step vbl
stays within 0.1 mV, and vbf comes back within 0.25 us.

A step of 16 fine units moves the frequency by 0.67% to 0.73% at coarse 24,
so a fine unit is 0.042% to 0.046% of the frequency there.

4. Bench CPU time
=================

The table below gives the cpu_s figure of each run. The three runs shared
the machine, one core each, and ``make trim-settling`` took 2 min 42 s.

.. list-table:: CPU time per run (510b51e)
   :header-rows: 1

   * - Corner
     - CPU time
   * - tt
     - 126 s
   * - ss_cold
     - 112 s
   * - ff_hot
     - 146 s

5. Time step
============

At the 0.4 ns maximum step of the benches the n1 average wanders by up to
about 0.015% over several microseconds with no code step. An 18 us run of
the ff_hot deck showed the wander going on after the fine step, between
+0.005% and -0.017% of the frequency at 17 to 18 us, while the 0.5 us means
of vbl, vbf, top, bot and cm_sense stayed within 0.04 mV. The wander follows the number of time points that ngspice takes in
each interval, so it is integration error. It sets the 0.64 us of
coarse_msb and the 1.03 us of fine_16 at ff_hot.

The bench's own decks at tt and ff_hot (the run folders' settling.sp with
their .spiceinit) were therefore run again with the maximum step cut to
0.1 ns and 0.05 ns, outside the project, so those decks are not committed.
The table below gives their settling times to 0.01% against those of
section 3. The 0.1 ns and 0.05 ns runs at ff_hot agree to within 1 ns, and
their traces are smooth from 0.5 us on.

.. list-table:: Settling to 0.01% against the maximum step, extracted core
   :header-rows: 1

   * - Step
     - tt, 0.4 ns
     - tt, 0.05 ns
     - ff_hot, 0.4 ns
     - ff_hot, 0.1 ns
     - ff_hot, 0.05 ns
   * - coarse_msb
     - 0.552 us
     - 0.532 us
     - 0.640 us
     - 0.397 us
     - 0.397 us
   * - coarse_16
     - 0.530 us
     - 0.588 us
     - 0.515 us
     - 0.469 us
     - 0.469 us
   * - fine_16
     - 0.151 us
     - 0.147 us
     - 1.033 us
     - 0.158 us
     - 0.157 us

With the shorter step the coarse steps at tt still need 0.53 to 0.59 us, and
0.5 us after coarse_16 the average is 0.0195% high. The search's window read
-0.0041%, +0.0059% and -0.0005% for the three steps at tt, and within
0.0024% at ff_hot.

The time step also shifts the frequency itself. Against the 0.05 ns runs,
the 0.4 ns runs read 0.03% to 0.07% low at tt and 0.07% to 0.11% low at
ff_hot, depending on the code. At fine_16 at ff_hot the 0.1 ns run reads
0.10% above the 0.4 ns run, where make ring-step gives about 0.023% for the
ring alone over the same change of step (cpu_time.rst). The offset is
common to every bench that runs at 0.4 ns, including the trim search.

6. Consequences for the search
==============================

The search's reading after a 0.5 us wait is the window figure. On the
extracted core it is within 0.0055% after a coarse step and within 0.0101%
after the fine step at all three corners, against a trim row of 32 kHz
(0.05% of 64 MHz) and a fine unit of 0.042% to 0.046%. The 0.5 us wait
and 1 us window therefore move a trial by at most a quarter of a fine unit,
and the first fine step, which waits 1 us, has settled to 0.011% or better
by then. The coarse steps do not meet 0.01% within the 0.5 us wait, which
matters only where a trial falls within 0.01% of 64 MHz. The waits of the
search have not been changed.

The 1.1% low reading of mismatch sample 3 at fine 16 in the CI run of
3e6c6dc is about a hundred times the largest window error in this record.
Its cause was the timing, not settling (failures/trim_step_phantom_edge.rst).
