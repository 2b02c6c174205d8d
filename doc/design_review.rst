====================================
dayspike_adc design review findings
====================================

The plan was reviewed before design work, by reviewers who had only the
specification and the plan, and a second set of cases was found by reading
the plan later. Each finding below keeps its failing case, its severity, the
fix that is now in the design, and the bench or run that covers it. Where
the covering part is not built yet, the finding is listed in
signoff/pending under its key.

1. Findings
===========

The table lists each finding with the bench that covers it. A bench name
refers to signoff/dayspike_adc.toml unless a make target is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The varactors barely invert at Vdiff = 0.4 V, so the law gives about 1.5 MHz at 32 MHz against the 2.1 MHz row.
     - blocker
     - Target raised to 51.2 MHz (count 3200), varactor length chosen by measurement (0.18 um), varactors near 90% of the node, and the ring's common mode lowered to 0.86 of the inputs' (finding R16). The row is still short and stays pending with its attempts in the law note.
     - make varactor-cv, make ring-law, vco_curve (excursion_mhz, low_v, top_v, bot_v)
   * - R2
     - The common-mode loop crosses over near 70 MHz on 1 pF, and a coarse MSB step rails it.
     - blocker
     - MIM capacitors on top and bot, a fixed sink that copies the coarse array, an OTA that steers only a 0 to 20% leg, no series RC.
     - cm_step at every corner (overshoot_pct, settling), trim (cm error after each step). The planted swap of the OTA inputs is caught only at ff_hot, because the loop then settles at a self-limited point and cm_step judges overshoot, not the regulation error.
   * - R3
     - Keeping a bit while the frequency is below target lands one fine step low, and fine held at mid-range leaves gaps at the MSB carry.
     - major
     - Coarse decided with fine at 0, fine range 2.56% against a 1.5% coarse step, and the found code compared with the one above it.
     - trim at three corners and 10 mismatch samples
   * - R4
     - code_errors only compared two counts, so a ring with no law or no trim scored zero.
     - major
     - Known answers at 0 V, +0.3 V and -0.45 V after a trim found by the bench, valid low until the second capture, the comparator deciding mid-window.
     - convert at every corner. The runs with the Vin varactors wired to vip and with trim forced to coarse 0 are not built yet (pending).
   * - R5
     - Fifty-five flops at the ring rate cost about 95 uW.
     - major
     - Only the counter and the synchronizers run at the ring rate. The capture, code and sign registers are clock-gated.
     - power at tt with the synthesized logic on transistors
   * - R6
     - A regular-threshold ring at ss and 0 C needs about 1.4 V, leaving 0.11 V for each current source at 1.62 V.
     - major
     - The ring's inverters are sized for about 1.3 V at 31 uA, with the common mode lowered to 0.775 V, so the top source keeps about 0.35 V at tt.
     - convert and startup at ss_cold, vco_curve (top_v, bot_v)
   * - R7
     - The six-window spike record takes over 30 minutes of CPU.
     - major
     - The function rows read the three-window convert bench, and the spike record becomes a make target.
     - The spike record target is not built yet (pending). CI prints its wall time.
   * - R8
     - The zero-input count moved about one count per millivolt of input common-mode offset.
     - major
     - vcm_ref comes from a res_high_po divider between vip and vin, scaled to 0.86, so the ring follows the inputs' common mode.
     - vco_curve (cm_counts_per_mv). It read 1.08 counts per mV at tt, about what the plan expected without the divider, so the fix does not work as intended yet. The cause is open and listed in signoff/pending (r8_cm_sensitivity).
   * - R9
     - A beta-multiplier bias moves the trimmed count by hundreds of counts over 0 to 70 C.
     - major
     - PTAT and CTAT currents mixed in bias_gen against the ring's own coefficient.
     - trim_drift at tt, 0 and 70 C, with the code trimmed at 27 C. It read -36.7 counts at 0 C and +28.3 counts at 70 C, inside the design budget of 60 and outside the stretch row of 20.
   * - R10
     - A raised target pin asks for more than the trim range.
     - major
     - The target is set by the main leg and the tracking sink, so the nominal codes stay mid-range. The final codes are printed.
     - trim (trim_coarse, trim_fine)
   * - R11
     - One 62.5 us window is good only to one count, which spends the whole trim limit.
     - major
     - On transistors the trim times whole periods between interpolated crossings. On silicon the window with the code change is discarded and four windows are summed.
     - tests/test_measure.py (known frequencies). The on-chip search is not built yet (pending).
   * - R12
     - With first-order shaping the zero code as the logic sees it is narrower than the curve's.
     - major
     - The comparator is designed for 12 mV at 3 sigma, and the model prints both widths.
     - comparator with 20 samples. The model is not built yet (pending).
   * - R13
     - A model table every 62.5 mV puts the zero code in one linear segment.
     - minor
     - Table points at 8, 16, 24, 32 and 48 mV, interpolated in Vdiff squared.
     - vco_curve prints those points. The model is not built yet (pending).
   * - R14
     - A comparator fired on the rising edge of sample can pair a window's count with the old sign.
     - major
     - The comparator is clocked by sample inverted and decides mid-window.
     - convert alternates the sign between windows. The logic bench is not built yet (pending).
   * - R15
     - The first plan's runs need about 247 CPU minutes, over the CI aim.
     - minor
     - Long records move to make targets, and vco_curve and convert run a short trim search.
     - .ci/run prints its wall time. doc/cpu_time.rst keeps each bench's CPU time.
   * - R16
     - With the ring's common mode at VDD/2 the low level cannot fall below about 0.25 V without the top source's headroom, and the law is 2.5% at 0.4 V, so -0.45 V reads about 103 codes instead of 127.
     - major
     - The ring's common mode is held at 0.86 of the inputs' common mode (0.775 V), which raises the law to 3.8% at 0.4 V and 4.7% at 0.45 V. The ring still follows the inputs' common mode, with a gain of 0.86.
     - make ring-law, vco_curve (excursion_mhz, cm_counts_per_mv), convert
   * - R19
     - Every trim step restarted the core and timed the ring 2 us later, while the ring still ran about 30 kHz above its running frequency.
     - major
     - One transient per search, with the code pins stepped in place by stop, alter and resume. The start tail is waited out once (8 us), each step waits 1.5 us and the first fine step 4 us. The slow node is vbl in trim_source (core_start_tail.rst), whose circuit fix is not applied yet.
     - trim, vco_curve, trim_drift and convert, whose run logs hold the code and frequency of every step
   * - R22
     - convert cost about 13 s of CPU per simulated microsecond against 6.5 s without the logic, and CI ran over 60 minutes.
     - major
     - The cost was ngspice cutting trtol to 1 for the whole circuit when an XSPICE device is present, not the events (convert_xspice_trtol.rst). The conversion deck sets xtrtol to 7, and the function rows start first.
     - .ci/run prints its wall time, doc/cpu_time.rst
   * - R31
     - convert took its code from a separate trim deck, whose frequency differed from the conversion deck's by more than the zero answer allows.
     - major
     - The search runs inside the conversion deck with the logic held in reset, and the windows follow it in the same transient.
     - convert (the zero window and the search's steps in its log)
   * - C1
     - Reset released while sample is high makes the synchronizer's first 0 to 1 look like a rising edge, so a partial window becomes valid and reads a false full-scale code.
     - major
     - The sample synchronizer and the edge detector reset to 1, so only a real low-to-high transition captures.
     - tests/logic (reset released with sample high)
   * - C2
     - The trim failed every part whose correct fine code is 0, about 2.7% of good parts.
     - major
     - Fine 0 is no longer a rail. A trim fails only when its final measured error exceeds the trim limit.
     - trim (f0_error_khz), tests/test_corebench.py
