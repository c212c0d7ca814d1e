ota2_settle: int2 virtual ground after a DAC2 edge that flips units 0 to 3, in the resonator loop
.include $ROOT/spice/int1.sp
.include $ROOT/spice/int2.sp
.include $ROOT/spice/quant.sp
.include $ROOT/benches/sources.inc
.include $ROOT/benches/dac_static.inc

xbias vdd 0 ibias ib1 ibc1 ib2 ibc2 bias
xi1 vdd 0 vinp vinn vrefp vrefn vcm x2p x2n x1p x1n x1p x1n cm1 cm1
+ trim0 trim1 trim2 trim3 ib1 ibc1
+ hi hi hi hi lo lo lo lo lo lo lo hi hi hi int1
xi2 vdd 0 x1p x1n vrefp vrefn vcm x2p x2n x2p x2n cm2 cm2
+ trim0 trim1 trim2 trim3 ib2 ibc2
+ b0 b0 b0 b0 lo lo lo bb0 bb0 bb0 bb0 hi hi hi int2
xq vdd 0 vrefp vrefn x2p x2n lo q0 q1 q2 q3 q4 q5 q6 quant

* units 0 to 3 of DAC2 switch at 2 ns, 52 uA per side
vb0 b0_s 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rb0 b0_s b0 100
vbb0 bb0_s 0 pwl(0 0 2n 0 2.05n {vdd})
rbb0 bb0_s bb0 100

.control
set num_threads=1
tran 5p 10n 0 5p
let vg = v(xi2.vgp) - v(xi2.vgn)
let out = v(x2p) - v(x2n)
let cm = (v(x2p) + v(x2n)) / 2
meas tran vg_peak max vg from=2n to=6n
meas tran vg_half find vg at=5.906n
meas tran vg_late find vg at=9.8n
meas tran out_step find out at=5.906n
meas tran cm_peak max cm from=2n to=10n
let vg_peak_mv = vg_peak * 1e3
let vg_half_mv = vg_half * 1e3
let vg_late_mv = vg_late * 1e3
print vg_peak_mv vg_half_mv vg_late_mv
.endc
.end
