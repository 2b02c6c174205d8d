=====================================
trim_source collapses at a code change
=====================================

Symptom
  cm_step at tt overshot by 175% after the coarse 15 to 16 step. With
  bias_gen and trim_source alone and top held at 1.44 V, the top current
  fell from 30.9 uA to about 7 uA at the carry and took about 1 us to
  recover.

Cause
  Each leg's gate was switched between the local bias vbl and vdd by a
  transmission gate. The legs are L = 14 um devices, so the MSB leg alone
  holds about 3.6 pF of gate. Connecting it pulled vbl towards vdd, which
  turned off the main leg as well, and the diode's 2.5 uA needed about 1 us
  to pull vbl back. The fine array has the same hazard on vbf, with only
  0.36 uA to recover 16 gates.

Fix
  The gates of every leg stay on vbl or vbf, and the transmission gate sits
  in the leg's drain between the leg and top. A switched-off leg's drain
  floats up to vdd and the leg carries no current. cm_step at tt then gave
  14.3% overshoot and 1.1 us settling (schematic, signoff sim cm_step at
tt).
