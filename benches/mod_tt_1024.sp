mod_tt_1024: modulator on transistors, 64 + 1024 clocks, -6 dBFS at 1 MHz (bin 8)
.include $ROOT/benches/modulator.inc

* -6 dBFS is 0.4 V peak differential, from zero phase
vinp vinp_s 0 sin(0.6 0.2 1e6 0 0 0)
vinn vinn_s 0 sin(0.6 -0.2 1e6 0 0 0)

.save i(vtrr) i(vtrc) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)

.include $ROOT/benches/trim.inc

.control
set num_threads=1
option klu reltol=3e-4 vntol=1e-5 abstol=1e-11 method=gear
* 1090 clocks: the last decision read needs the edge after it
tran 0.5n 8515.625n 0 0.5n
let clk = v(clk)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let d4 = v(d4)
let d5 = v(d5)
let d6 = v(d6)
set wr_singlescale
set wr_vecnames
wrdata mod_tt_1024.dat clk d0 d1 d2 d3 d4 d5 d6
.endc
.end
