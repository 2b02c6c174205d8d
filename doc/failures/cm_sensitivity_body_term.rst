Common-mode sensitivity: the varactors' body term
=================================================

vco_curve read about -1.05 counts per mV of input common mode at tt on the
revised core, the same as the first build, although the common-mode loop
now moves the ring one for one with the inputs. ``make ring-cm`` (ring with
an ideal 26 uA at top and V(bot) held by a source, tt, schematic) separates
the terms. Raising both inputs by 10 mV with the ring held lowers the
frequency by 0.43% (-1.73 counts per mV). Raising V(bot) by 10 mV with the
inputs held raises it by 0.15%. Raising both by 10 mV lowers it by 0.26%
(-1.03 counts per mV), which is what the whole core reads.

One-for-one following therefore removes the inversion term between gate
and channel, and what is left is the term between the varactors' channel
and their wells, which stay on VDD. Nulling it by following would need the
ring to move about 2.9 mV for every mV of the inputs, which the sink's
headroom does not allow. The figure is a property of wells on VDD, so it is
kept and stated: at about one count per mV, the front end's output common
mode must match the trim condition to within a few millivolts to keep the
zero-input count within the trim limit. The first build's open finding
(r8_cm_sensitivity) is closed by this measurement.
