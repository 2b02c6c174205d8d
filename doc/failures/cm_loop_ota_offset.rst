Common-mode loop: transconductor offset
=======================================

The first transconductor left the drain of the reference-side input device
on vdd, while the sense-side drain sat one PMOS diode below it. The drain
voltage difference, together with the imbalance needed to carry the steered
current, put the ring's common mode 35 mV above vcm_ref at tt.

A diode-connected PMOS was added as the reference side's drain load, so both
input devices see the same drain voltage, and the steered leg was enlarged
to 2.8 times its diode so that the nominal steered current sits near the
middle of its range. The remaining error follows the steered current that
each trim code needs, at about 20 mV per microampere.
