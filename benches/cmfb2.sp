cmfb2: common-mode loop gain of int2, broken between the CMFB amplifier output and the OTA CM control
.include $ROOT/spice/int1.sp
.include $ROOT/spice/int2.sp
.include $ROOT/spice/quant.sp
.include $ROOT/benches/sources.inc
.include $ROOT/benches/dac_static.inc

xbias vdd 0 ibias ib1 ibc1 ib2 ibc2 bias

xi1 vdd 0 vinp vinn vrefp vrefn vcm x2p x2n x1p x1n x1p x1n cm1 cm1
+ trim0 trim1 trim2 trim3 ib1 ibc1
+ hi hi hi hi lo lo lo lo lo lo lo hi hi hi int1
xi2 vdd 0 x1p x1n vrefp vrefn vcm x2p x2n x2p x2n cmo cmc
+ trim0 trim1 trim2 trim3 ib2 ibc2
+ hi hi hi hi lo lo lo lo lo lo lo hi hi hi int2
xq vdd 0 vrefp vrefn x2p x2n lo q0 q1 q2 q3 q4 q5 q6 quant

.include $ROOT/benches/held_decisions.inc

vz cmc cmo dc 0 ac 1
iz 0 cmc dc 0 ac 0

.include $ROOT/benches/trim.inc

.control
set num_threads=1
ac dec 40 1e4 2e10
let tv = -v(cmo) / v(cmc)
alter @vz[acmag] = 0
alter @iz[acmag] = 1
ac dec 40 1e4 2e10
let iw = -i(vz)
let ti = -iw / (iw + 1)
let tv = ac1.tv
set wr_singlescale
set wr_vecnames
wrdata cmfb2.dat tv ti
.endc
.end
