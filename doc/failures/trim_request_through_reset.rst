Trim search: a request held high through reset
==============================================

dayspike_trim first reset its start and load synchronizers to 0. A tester
that holds start or load high while the macro comes out of reset then
gave a rising edge on the first clocks after release: a held start began
a search, and a held load wrote coarse_in and fine_in over the reset code.
The logic's sample synchronizer had been mended the same way for the
design review's finding C1, but the trim's request inputs had not.

Fix: both request synchronizers reset to 1, so only a low-to-high
transition after release is taken. tests/logic/trim_request_reset_tb.sv
holds start and load high through the release and checks that busy stays
low and the code keeps its reset value, then that a real rising edge of
load is taken. tests/test_logicbench.py runs it on rtl/dayspike_trim.sv
and on a copy whose synchronizers reset to 0, where busy rises.
