Common-mode loop: narrow fingers outside the model bins
=======================================================

The coarse copy legs were first drawn with nf set so that every finger was
0.52 um wide. With nf above one the kit's nfet_01v8 model picks its bin from
the total width but evaluates the finger width, and several of these legs
stopped the simulator with a fatal BSIM4 parameter error (negative Dsub).
Others ran but gave currents up to 20% off the width ratio.

Every copy leg is now a single finger of the scaled width at L = 1 um, and
the main leg uses 4 um fingers, the width of the vbn unit.
