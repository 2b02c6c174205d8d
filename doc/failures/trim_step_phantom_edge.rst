Trim search: a step timed from an edge that was not there
=========================================================

In the CI run of revision 3e6c6dc, the first on the extracted core, mismatch
sample 3 of the trim at tt ended 417.5 kHz high at coarse 23 fine 16. Its
search read 63.68 MHz at coarse 23 fine 16 over the 1 us step timed from
11 us, where the same code held for the final 5 us read 64.42 MHz. The low
reading sent the fine search upwards, and no later step came back below
fine 16.

That run's note put this down to a fine step that had not settled. That was
wrong. The step printed tfirst = 10.990 us, before the window's start. A
rerun of that deck with sign-off's .spiceinit beside it, recorded in the
review of the drawn core (finding R34), showed no rising edge of ring_clk
between 10.9855 and 10.9925 us and the first rise after 11 us at 11.0004 us,
within two 0.4 ns time steps of td. Timed from the true edges the window
reads 64.42 MHz.

Cause
-----

``meas tran T when v(ring_clk)=0.9 rise=1 td=TD`` skips every point before
TD. It counts a rise that falls between the first two points after TD while
it is still initialising, and then reports that rise at the next pair of
points, by extrapolating the clock's nearly flat top back to half supply. The
instant it returns can lie before TD, where the clock is high, and the
window then holds one period fewer than it is timed over. Rises from the
second on are counted and interpolated on the pair of points that
straddles them. Any window whose first edge falls in the first time step
after its start can misread, so the searches of trim, vco_curve, convert,
trim_drift and the reach record were all exposed, as were the power bench
and two block benches (restorer_duty, bias_gen_ring_tc).

Fix
---

Every window is timed from its second rise after td (scripts/corebench.py,
timed_frequency, and the power bench now times the ring from the saved
clock in Python). The control script echoes the spread between the
ten-period estimate and the whole window's, and a step whose spread exceeds
0.5% fails the run. On the drawn core the spread stays within 0.13% at
the three corners with ten samples each (revision 878d0ae), which is edge
interpolation at the 0.4 ns step, while a first edge
misplaced by a twentieth of a period gives 0.5%. The two block benches
count from their second rise too. They were not rerun.

tests/test_search_timing.py runs the search's timing on a small deck whose
clock has a known period of 15.6 ns and whose window starts on the last
time point before a rising edge. The timing of revision 2f208bf, run once
against that deck at revision 878d0ae, read the window 0.61% low and
fails the test, and the new timing reads it within 0.02%.

With the fix, sample 3 at tt read 64.430 MHz at coarse 23 fine 16 and
landed on coarse 23 fine 1 at -4.5 kHz (trim, extracted core, signoff sim
with ten samples at revision 878d0ae).

The trim bench was then run with ten mismatch samples at each locked
corner, at 1.8 V and 27 C as the trim rows set (signoff sim trim,
extracted core, revision 878d0ae). The table gives the nominal part and
the spread of the samples.

.. list-table:: Trim with the new timing, extracted core
   :header-rows: 1

   * - Corner
     - Nominal code and error
     - Ten samples, codes
     - Ten samples, error (kHz)
     - Largest spread of a step
   * - tt
     - 21/6, +10.2 kHz
     - 20/6 to 24/9
     - -6.3 to +16.3
     - 0.114%
   * - ss_cold
     - 22/20, -6.9 kHz
     - 21/26 to 25/14
     - -14.5 to +10.9
     - 0.087%
   * - ff_hot
     - 14/4, +9.2 kHz
     - 12/19 to 17/17
     - -11.8 to +8.8
     - 0.129%
