loop200: modulator on transistors, 200 clocks after 32 of start-up, -6 dBFS at 2 MHz
.include $ROOT/benches/modulator.inc

* -6 dBFS is 0.4 V peak differential, from zero phase at the operating point.
* Both integrators sit at a rail in the operating point, because no static
* state exists with an odd DAC code, so 32 clocks of recovery precede the
* 200 that are measured.
vinp vinp_s 0 sin(0.6 0.2 2e6 0 0 0)
vinn vinn_s 0 sin(0.6 -0.2 2e6 0 0 0)

.save i(vtrr) i(vtrc) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
+ v(vdd_s) v(vrefp_s) v(vrefn_s) v(vcm_s) v(vbias)
+ i(vvdd) i(vvrefp) i(vvrefn) i(vvcm) i(vvbias)

.include $ROOT/benches/trim.inc

.control
set num_threads=1
option klu reltol=3e-4 vntol=1e-5 abstol=1e-11 method=gear
tran 0.5n 1812.5n 0 0.5n
let clk = v(clk)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
let d6 = v(d6)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let vdd_v = v(vdd_s)
let vdd_i = i(vvdd)
let vrefp_v = v(vrefp_s)
let vrefp_i = i(vvrefp)
let vrefn_v = v(vrefn_s)
let vrefn_i = i(vvrefn)
let vcm_v = v(vcm_s)
let vcm_i = i(vvcm)
let vbias_v = v(vbias)
let vbias_i = i(vvbias)
set wr_singlescale
set wr_vecnames
wrdata loop200.dat clk d0 d1 d2 d3 d4 d5 d6 x1p x1n x2p x2n vdd_v vdd_i vrefp_v vrefp_i vrefn_v vrefn_i vcm_v vcm_i vbias_v vbias_i
.endc
.end
