Flow bench: the stock flow under a caller's job server
======================================================

The clean-clone CI run of revision 51ac7ac gave no flow figures: the
stock flow's make stopped at once with "No rule to make target
2_1_floorplan.sdc, needed by 2_floorplan.sdc". The same bench had routed
clean under ``signoff sim`` from a shell (revision 8eaff6a).

Cause: ``make check`` runs the four sign-off configurations under
``make -j 4``, and the flow bench's make inherited that job server through
MAKEFLAGS. The stock Makefile names 2_1_floorplan.sdc only as a side
product of the floorplan step, with no rule of its own, so a parallel make
looks for it before floorplan has run. ``MAKEFLAGS=-j4 python3
scripts/flow.py`` showed the same stop outside CI.

Fix: scripts/flow.py runs the stock flow without the caller's MAKEFLAGS,
MFLAGS, MAKELEVEL and MAKEOVERRIDES, so its make runs one job at a time
and takes no variable of the caller's, and tests/test_flow.py checks that.
The flow's own steps still use the one core that NUM_CORES gives them.
