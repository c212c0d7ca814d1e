ota1_loop: OTA1 loop gain broken at its output pair, loaded by the integrator network and int2
.include $ROOT/spice/int1.sp
.include $ROOT/spice/int2.sp
.include $ROOT/benches/sources.inc
.include $ROOT/benches/dac_static.inc

xbias vdd 0 ibias ib1 ibc1 ib2 ibc2 bias

xi1 vdd 0 vinp vinn vrefp vrefn vcm x2p x2n oap oan x1p x1n cm1 cm1
+ trim0 trim1 trim2 trim3 ib1 ibc1
+ hi hi hi hi lo lo lo lo lo lo lo hi hi hi int1
xi2 vdd 0 x1p x1n vrefp vrefn vcm x2p x2n x2p x2n cm2 cm2
+ trim0 trim1 trim2 trim3 ib2 ibc2
+ hi hi hi hi lo lo lo lo lo lo lo hi hi hi int2

* differential injection: series voltage from OTA output to network, current into the network node
vzp x1p oap dc 0 ac 0.5
vzn x1n oan dc 0 ac 0.5 180
izp 0 x1p dc 0 ac 0
izn 0 x1n dc 0 ac 0 180

.include $ROOT/benches/trim.inc

* 1 TOhm from every node to ground keeps the DC search regular on the
* extracted DAC segment nodes, which only rppd joins
.option rshunt=1e12

.control
set num_threads=1
ac dec 40 1e4 2e10
let tv = -(v(oap) - v(oan)) / (v(x1p) - v(x1n))
let gain = (v(oap) - v(oan)) / (v(xi1.vgp) - v(xi1.vgn))
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 0.5
alter @izn[acmag] = 0.5
ac dec 40 1e4 2e10
let iw = i(vzn) - i(vzp)
let ti = -iw / (iw + 1)
let tv = ac1.tv
let gain = ac1.gain
set wr_singlescale
set wr_vecnames
wrdata ota1_loop.dat tv ti gain
.endc
.end
