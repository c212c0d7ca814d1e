* the modulator with its clock, its input source resistance and its output loads
.include $ROOT/spice/int1.sp
.include $ROOT/spice/int2.sp
.include $ROOT/spice/quant.sp
.include $ROOT/spice/ctdsm.sp
.include $ROOT/benches/sources.inc

rinp vinp_s vinp 50
rinn vinn_s vinn 50

* 128 MHz, 50 % duty, 60 ps edges, first rising edge at T/2
vclk clk_s 0 pulse(0 {vdd} 3.906n 60p 60p 3.846n 7.8125n)
rclk clk_s clk 50

xdut vdd 0 vinp vinn vrefp vrefn vcm ibias clk trim0 trim1 trim2 trim3
+ d0 d1 d2 d3 d4 d5 d6 ctdsm

* correction logic input and wire on each output
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f
cd4 d4 0 5f
cd5 d5 0 5f
cd6 d6 0 5f
