Common-mode loop: steered range at ff_hot
=========================================

cm_step at ff_hot overshot by 23.6% against the 20% limit. Before the step
the common mode sat 51 mV above vcm_ref, so the steered leg was at the top
of its 0 to 7 uA range. The loop then barely regulated, and the coarse
carry left a transient of about 24 mV on a final change of 1.4 mV.

The steered leg was widened from 2.8 to 4.2 times its diode, to a range of
0 to 10.5 uA. This also raises the loop's transconductance by half. At
ff_hot the error before the step fell to 11 mV and the overshoot to 19.3%,
and at tt the overshoot went from 14.3% to 12.4% (cm_step, schematic). The
ff_hot figure is close to the limit. Both loop references are mirrored
separately from bias_gen, so process skew between the NMOS and PMOS chains
lands in the steered leg, and the next step is an integrating loop or a
fixed sink derived from the top source's own reference.
