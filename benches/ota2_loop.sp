ota2_loop: OTA2 loop gain broken at its output pair, loaded by Rz, C2, Rg and the comparator bank
.include $ROOT/spice/int1.sp
.include $ROOT/spice/int2.sp
.include $ROOT/spice/quant.sp
.include $ROOT/benches/sources.inc
.include $ROOT/benches/dac_static.inc

xbias vdd 0 ibias ib1 ibc1 ib2 ibc2 bias

xi1 vdd 0 vinp vinn vrefp vrefn vcm x2p x2n x1p x1n x1p x1n cm1 cm1
+ trim0 trim1 trim2 trim3 ib1 ibc1
+ hi hi hi hi lo lo lo lo lo lo lo hi hi hi int1
xi2 vdd 0 x1p x1n vrefp vrefn vcm oap oan x2p x2n cm2 cm2
+ trim0 trim1 trim2 trim3 ib2 ibc2
+ hi hi hi hi lo lo lo lo lo lo lo hi hi hi int2

* comparators in reset, clock held low
xq vdd 0 vrefp vrefn x2p x2n lo q0 q1 q2 q3 q4 q5 q6 quant

.include $ROOT/benches/held_decisions.inc

vzp x2p oap dc 0 ac 0.5
vzn x2n oan dc 0 ac 0.5 180
izp 0 x2p dc 0 ac 0
izn 0 x2n dc 0 ac 0 180

.include $ROOT/benches/trim.inc

.control
set num_threads=1
ac dec 40 1e4 2e10
let tv = -(v(oap) - v(oan)) / (v(x2p) - v(x2n))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
ac dec 40 1e4 2e10
let iw = i(vzn) - i(vzp)
let ti = -iw / (iw + 1)
let tv = ac1.tv
set wr_singlescale
set wr_vecnames
wrdata ota2_loop.dat tv ti
.endc
.end
