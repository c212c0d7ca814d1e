int2_zout: impedance of each int2 output as the comparator bank sees it, for the cmp_offset and ladder_kick sources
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
+ hi hi hi hi lo lo lo lo lo lo lo hi hi hi int2

* the bank is left out: the figure is the source that drives it
* differential test current, 1 A each side in opposite phase
izp 0 x2p dc 0 ac 1
izn 0 x2n dc 0 ac 1 180

.include $ROOT/benches/trim.inc

.control
set num_threads=1
* impedance of one side against the differential drive, at 1 and 5 GHz
ac lin 1 5e9 5e9
let z5 = (v(x2p) - v(x2n)) / 2
let zm5 = abs(z5)
let zd5 = 180 / pi * cph(z5)
* kept as variables, so the next analysis's plot does not hide them
set zm5 = "$&zm5"
set zd5 = "$&zd5"
ac lin 1 1e9 1e9
let z = (v(x2p) - v(x2n)) / 2
let zmag_1g = abs(z)
let zdeg_1g = 180 / pi * cph(z)
let zmag_5g = $zm5
let zdeg_5g = $zd5
* the parallel R and C with the same admittance at 1 GHz
let y = 1 / z
let rout_ohm = 1 / real(y)
let cout_ff = imag(y) / (2 * pi * 1e9) * 1e15
print zmag_1g zdeg_1g zmag_5g zdeg_5g rout_ohm cout_ff
.endc
.end
