bias_gen: start-up pull-up rejected by the slow model
=====================================================

The start-up pull-up stack first used pfet_01v8 with W = 0.42 um and
L = 20 um. In the ss corner the model of that bin has a negative Pclm, and
ngspice stops with a fatal parameter check. W = 0.55 um passes in tt, ss
and ff and keeps the stack current near 0.15 uA.
