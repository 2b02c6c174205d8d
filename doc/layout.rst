=======================
dayspike_adc drawn core
=======================

The core of dayspike_adc (the ring with its varactors, the restorer's first
stage and the common-mode loop) is drawn by one klayout.db script,
layout/draw_core.py, which writes build/gds/{cell}.gds. Every device is drawn
from rectangles by one function a device type (transistor, tap, poly
resistor, MIM capacitor), and the cells are placed and wired by hand with
explicit coordinates. `make layout` runs it, and the GDS is not committed.
scripts/plot_layout.py made the plots below from the GDS of revision
3e6c6dc.

1. Cells
========

The table lists each drawn cell with its size and the matching it carries.
Areas are signoff's figures for the same revision.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Cell
     - Size (um)
     - Arrangement
   * - vco_ring
     - 88.4 x 43.6 (3,851 um2)
     - One row of three identical stages. Each node's Vip and Vin varactors are split into halves of W = 60 um (two 30 um fingers) placed A B B A, with the node's gate bar across them and the inverter above the middle of the stage. vip, vin and vdd run as straps under the row, n2 and n3 reach the next stage on metal 2, and n1 returns on metal 3 over the PMOS row. The 30 x 30 um MIMs on top and bot sit on either side.
   * - restorer_stage
     - 15.4 x 154.2 (2,373 um2)
     - The four 150 um feedback units stand side by side with their heads joined alternately, the inverter below them and the 10 x 10 um coupling MIM beside the lower heads.
   * - cm_loop
     - 87.3 x 169.3 (14,780 um2)
     - The 64 resistor units stand in one array at 0.8 um pitch with a dummy at each end, sense and reference strings alternating and the three sense branches side by side in the middle. The input pair is four islands A B B A in one well on tail with a dummy at each end, and the loads stand side by side. The sink units (xsrd, xmain, xc4 to xc0) form a 9 x 19 array with xsrd down the middle column, every other device in pairs mirrored about the centre, and a ring of dummies. The ring nodes' pins are short stubs on the top edge, straight above their branches.

.. image:: layout/vco_ring.png
   :width: 600

.. image:: layout/cm_loop.png
   :width: 300

.. image:: layout/restorer_stage.png
   :width: 100

2. Checks
=========

Each cell has a configuration of kind analog of its own in signoff/, with
the three corners, DRC (the kit's KLayout deck and Magic's full rules), LVS
(Magic's extraction matched by netgen), capacitance-only extraction and one
row on the block alone. `signoff run` ended SIGNOFF PASS on each of the
three configurations at revision 945bc7e, and on cm_loop's again at
revision 3e6c6dc with the same figures, which are below (extracted).

.. list-table::
   :header-rows: 1
   :widths: 18 42 13 13 14

   * - Configuration
     - Row
     - tt
     - ss_cold
     - ff_hot
   * - vco_ring
     - Excursion, 0 to 0.4 V, ideal top current, bot at 0.12 V, at least 2.1 MHz
     - 3.51
     - 2.58
     - 4.20
   * - restorer_stage
     - Duty of the output on a 64 MHz ring swing, 40 to 60%
     - 50.1
     - 45.6
     - 52.6
   * - cm_loop
     - Loop transconductance at balance, at least 20 uS
     - 59.2
     - 56.7
     - 57.1

The planted fault of cm_loop's configuration leaves out the via stack
between the steered sink's drain and bot (tests/faults/steer_via_missing.patch),
and LVS fails on the faulted copy.

3. Wiring
=========

The table compares the extracted wiring on the nets that set the law and
the loop with the loads that the schematics carried before the cells were
drawn. Each figure is the sum of every extracted capacitor on the net,
coupling included, from `signoff extract` at revision 945bc7e, and for
cm_loop's ring nodes at revision 3e6c6dc.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Net
     - Estimate (fF)
     - Extracted (fF)
     - Cell
   * - n1, n2, n3
     - 12
     - 14.1, 12.2, 12.4
     - vco_ring
   * - n1, n2, n3
     - none beyond the branches' own
     - 0.86 each
     - cm_loop
   * - n1
     - none
     - 11.9, of which 8.8 to the gate
     - restorer_stage
   * - top, bot
     - 8
     - 93.7, 86.4, mostly the MIMs' plate edges to vss
     - vco_ring
   * - vip, vin
     - 15
     - 36.8, 31.1
     - vco_ring
   * - cm_sense, sum_sense, sum_ref
     - 5
     - 5.6, 13.2, 13.1
     - cm_loop
   * - sink_ref
     - 10
     - 216.5
     - cm_loop
   * - bot
     - none
     - 141.5
     - cm_loop

sink_ref and bot are static bias nodes, so their wiring only slows the
start-up. Each femtofarad on a ring node costs the ring about 1% of its
frequency, so the ring nodes stop at the loop's edge, and the two drawings
before this one, which ran them across the array, cost the ring 2.7% of its
frequency at a fixed code (doc/failures/cm_loop_node_coupling.rst).

4. Simulated netlists
=====================

The core configuration, signoff/dayspike_adc.toml, simulates the three cells
from their layouts. restorer_stage uses Magic's netlist as signoff extracts
it. For vco_ring and cm_loop, `make extracted` takes Magic's netlist from
`signoff extract` and merges the fingers that share model, size and nets
into one instance with m equal to their count (scripts/merge_parallel.py),
drops the dummies whose every terminal is on one net, and keeps every
capacitor. signoff matches that netlist against the schematic before each
run. Magic writes every finger as its own transistor, and the sink array
alone held about 250 instances, which made the core benches run 60% longer
(doc/failures/extracted_finger_count.rst). Merged groups share one mismatch
draw scaled by the kit's mult, as the schematics' m= devices do.
