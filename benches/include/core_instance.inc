* ===========================================================================
* core_instance.inc  Core instance with its trim pins
* ===========================================================================
xcore vdd 0 vip vin sample ring_clk sign
+ coarse4 coarse3 coarse2 coarse1 coarse0
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22
+ fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1
+ fine0
+ dayspike_core
