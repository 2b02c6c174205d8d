* ===========================================================================
* logic_load.inc  Logic input load on ring_clk and sign
* ===========================================================================
* first inverters of sky130_fd_sc_hd__clkbuf_2 and __dfxtp_1
xclkloadp clk_load ring_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1  ps=3.1
xclkloadn clk_load ring_clk 0   0   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsgnloadp sgn_load sign     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsgnloadn sgn_load sign     0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wiring to the logic
cwire_clk  ring_clk 0 10f
cwire_sign sign     0 5f
cclk_load  clk_load 0 2f
csgn_load  sgn_load 0 2f
