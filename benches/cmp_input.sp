cmp_input: capacitance of the bank on each int2 output, in reset and after a decision
.include $ROOT/spice/quant.sp

vvdd vdd 0 {vdd}
vvrefp vrefp 0 0.9
vvrefn vrefn 0 0.3

* clock held low (reset) or at the supply (decided)
.param held=0
eclk clk 0 vdd 0 {held}


* int2 outputs 100 mV apart, a small signal on the positive side only
vxp xp 0 dc 0.65 ac 1
vxn xn 0 0.55

xq vdd 0 vrefp vrefn xp xn clk q0 q1 q2 q3 q4 q5 q6 quant

.control
set num_threads=1
ac lin 1 100meg 100meg
let reset_ff = -imag(i(vxp)) / (2 * pi * 100e6) * 1e15
alterparam held = 1
reset
ac lin 1 100meg 100meg
let evaluate_ff = -imag(i(vxp)) / (2 * pi * 100e6) * 1e15
let reset_ff = ac1.reset_ff
print reset_ff evaluate_ff
.endc
.end
