retime_delay: falling clock edge to the DAC switch nodes, comparator clock, power and function with random data

* retime on its own supply for the power figure
vvddr vddr 0 {vdd}
vvdd vdd 0 {vdd}
vvrefp vrefp_s 0 0.9
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 0.3
rvrefn vrefn_s vrefn 10

* 128 MHz clock from the pin through 50 ohm, falling edges at 4.9125 ns + k T
vclk clk_s 0 pulse(0 {vdd} 0.98125n 50p 50p 3.85625n 7.8125n)
rclk clk_s clk 50

* decisions: 0 1 0 1 on every bit, then random from a fixed seed; each changes
* 0.15 ns after the rising edge, earlier than any comparator, to stress the hold
* side; 1 kohm stands for the comparator latch output
vq0 q0_s 0 pwl(0 0
+ 8.9688n 0 9.0488n {vdd} 16.7812n {vdd} 16.8612n 0 24.5938n 0 24.6737n {vdd} 32.4062n {vdd} 32.4862n 0
+ 40.2188n 0 40.2987n {vdd} 48.0312n {vdd} 48.1112n 0 55.8438n 0 55.9237n {vdd} 63.6562n {vdd} 63.7362n 0
+ 71.4688n 0 71.5487n {vdd} 79.2812n {vdd} 79.3612n 0 94.9062n 0 94.9862n {vdd} 102.7188n {vdd} 102.7987n 0
+ 110.5312n 0 110.6112n {vdd} 126.1562n {vdd} 126.2362n 0 141.7812n 0 141.8613n {vdd}
+ )
rq0 q0_s q0 1k
vq1 q1_s 0 pwl(0 0
+ 8.9688n 0 9.0488n {vdd} 16.7812n {vdd} 16.8612n 0 24.5938n 0 24.6737n {vdd} 32.4062n {vdd} 32.4862n 0
+ 40.2188n 0 40.2987n {vdd} 48.0312n {vdd} 48.1112n 0 71.4688n 0 71.5487n {vdd} 79.2812n {vdd} 79.3612n 0
+ 94.9062n 0 94.9862n {vdd} 118.3438n {vdd} 118.4237n 0 141.7812n 0 141.8613n {vdd}
+ )
rq1 q1_s q1 1k
vq2 q2_s 0 pwl(0 0
+ 8.9688n 0 9.0488n {vdd} 16.7812n {vdd} 16.8612n 0 24.5938n 0 24.6737n {vdd} 32.4062n {vdd} 32.4862n 0
+ 40.2188n 0 40.2987n {vdd} 48.0312n {vdd} 48.1112n 0 55.8438n 0 55.9237n {vdd} 63.6562n {vdd} 63.7362n 0
+ 79.2812n 0 79.3612n {vdd} 87.0938n {vdd} 87.1737n 0 102.7188n 0 102.7987n {vdd} 110.5312n {vdd} 110.6112n 0
+ 118.3438n 0 118.4237n {vdd} 141.7812n {vdd} 141.8613n 0 149.5938n 0 149.6738n {vdd}
+ )
rq2 q2_s q2 1k
vq3 q3_s 0 pwl(0 0
+ 8.9688n 0 9.0488n {vdd} 16.7812n {vdd} 16.8612n 0 24.5938n 0 24.6737n {vdd} 40.2188n {vdd} 40.2987n 0
+ 48.0312n 0 48.1112n {vdd} 71.4688n {vdd} 71.5487n 0 94.9062n 0 94.9862n {vdd} 133.9688n {vdd} 134.0488n 0
+ 141.7812n 0 141.8613n {vdd} 149.5938n {vdd} 149.6738n 0
+ )
rq3 q3_s q3 1k
vq4 q4_s 0 pwl(0 0
+ 8.9688n 0 9.0488n {vdd} 16.7812n {vdd} 16.8612n 0 24.5938n 0 24.6737n {vdd} 40.2188n {vdd} 40.2987n 0
+ 48.0312n 0 48.1112n {vdd} 79.2812n {vdd} 79.3612n 0 94.9062n 0 94.9862n {vdd} 110.5312n {vdd} 110.6112n 0
+ 126.1562n 0 126.2362n {vdd} 133.9688n {vdd} 134.0488n 0 141.7812n 0 141.8613n {vdd} 149.5938n {vdd} 149.6738n 0
+ )
rq4 q4_s q4 1k
vq5 q5_s 0 pwl(0 0
+ 8.9688n 0 9.0488n {vdd} 16.7812n {vdd} 16.8612n 0 24.5938n 0 24.6737n {vdd} 40.2188n {vdd} 40.2987n 0
+ 48.0312n 0 48.1112n {vdd} 71.4688n {vdd} 71.5487n 0 87.0938n 0 87.1737n {vdd} 102.7188n {vdd} 102.7987n 0
+ 110.5312n 0 110.6112n {vdd} 118.3438n {vdd} 118.4237n 0 149.5938n 0 149.6738n {vdd}
+ )
rq5 q5_s q5 1k
vq6 q6_s 0 pwl(0 0
+ 8.9688n 0 9.0488n {vdd} 16.7812n {vdd} 16.8612n 0 24.5938n 0 24.6737n {vdd} 48.0312n {vdd} 48.1112n 0
+ 55.8438n 0 55.9237n {vdd} 71.4688n {vdd} 71.5487n 0 87.0938n 0 87.1737n {vdd} 133.9688n {vdd} 134.0488n 0
+ 149.5938n 0 149.6738n {vdd}
+ )
rq6 q6_s q6 1k

xr vddr 0 clk clkc q0 q1 q2 q3 q4 q5 q6 d0 d1 d2 d3 d4 d5 d6
+ a0 a1 a2 a3 a4 a5 a6 ab0 ab1 ab2 ab3 ab4 ab5 ab6
+ b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 retime

* loads: both DACs into held virtual grounds, the comparator bank, 20 fF on each output
xd1 vdd 0 vrefp vrefn vg1p vg1n vg1p vg1n a0 a1 a2 a3 a4 a5 a6 ab0 ab1 ab2 ab3 ab4 ab5 ab6 dac1
xd2 vdd 0 vrefp vrefn vg2p vg2n b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 dac2
vg1p vg1p 0 0.6
vg1n vg1n 0 0.6
vg2p vg2p 0 0.6
vg2n vg2n 0 0.6
.include $ROOT/spice/quant.sp
vinp inp 0 0.62
vinn inn 0 0.58
xq vdd 0 vrefp vrefn inp inn clkc qx0 qx1 qx2 qx3 qx4 qx5 qx6 quant
cd0 d0 0 20f
cd1 d1 0 20f
cd2 d2 0 20f
cd3 d3 0 20f
cd4 d4 0 20f
cd5 d5 0 20f
cd6 d6 0 20f

.control
set num_threads=1
save v(clk) v(clkc) i(vvddr) i(vg1p) i(vg1n) i(vg2p) i(vg2n)
+ v(a0) v(ab0) v(b0) v(bb0) v(d0) v(a1) v(ab1) v(b1) v(bb1) v(d1) v(a2) v(ab2) v(b2) v(bb2) v(d2) v(a3) v(ab3) v(b3) v(bb3) v(d3) v(a4) v(ab4) v(b4) v(bb4) v(d4) v(a5) v(ab5) v(b5) v(bb5) v(d5) v(a6) v(ab6) v(b6) v(bb6) v(d6)
+ v(xd1.sp0) v(xd1.sn0) v(xd2.sp0) v(xd2.sn0) v(xd1.sp1) v(xd1.sn1) v(xd2.sp1) v(xd2.sn1) v(xd1.sp2) v(xd1.sn2) v(xd2.sp2) v(xd2.sn2) v(xd1.sp3) v(xd1.sn3) v(xd2.sp3) v(xd2.sn3) v(xd1.sp4) v(xd1.sn4) v(xd2.sp4) v(xd2.sn4) v(xd1.sp5) v(xd1.sn5) v(xd2.sp5) v(xd2.sn5) v(xd1.sp6) v(xd1.sn6) v(xd2.sp6) v(xd2.sn6)
tran 62.5p 158.2500n 0 10p
let half = vecmax(v(clk))/2
let period = 7.8125e-9

* falling edges of cycles 1 and 2: data rises, then falls; a failed measure leaves 1 s
let delays = vector(28)
let k = 0
foreach c 1 2
  let tstart = 1e-9 + $c*period
  foreach n xd1.sp0 xd1.sn0 xd1.sp1 xd1.sn1 xd1.sp2 xd1.sn2 xd1.sp3 xd1.sn3 xd1.sp4 xd1.sn4 xd1.sp5 xd1.sn5 xd1.sp6 xd1.sn6
    let dly = 1
    meas tran dly trig v(clk) val=$&half fall=1 td=$&tstart targ v($n) val=0.6 cross=1 td=$&tstart > /dev/null
    let delays[k] = dly
    let k = k + 1
  end
end
let delays1 = delays
let k = 0
foreach c 1 2
  let tstart = 1e-9 + $c*period
  foreach n xd2.sp0 xd2.sn0 xd2.sp1 xd2.sn1 xd2.sp2 xd2.sn2 xd2.sp3 xd2.sn3 xd2.sp4 xd2.sn4 xd2.sp5 xd2.sn5 xd2.sp6 xd2.sn6
    let dly = 1
    meas tran dly trig v(clk) val=$&half fall=1 td=$&tstart targ v($n) val=0.6 cross=1 td=$&tstart > /dev/null
    let delays[k] = dly
    let k = k + 1
  end
end
let delays2 = delays
let retime_dac1_delay_max_ps = vecmax(delays1)*1e12
let retime_dac1_delay_min_ps = vecmin(delays1)*1e12
let retime_dac2_delay_max_ps = vecmax(delays2)*1e12
let retime_dac2_delay_min_ps = vecmin(delays2)*1e12
print retime_dac1_delay_max_ps retime_dac1_delay_min_ps retime_dac2_delay_max_ps retime_dac2_delay_min_ps

* to half of the current step into the virtual grounds, all seven units switching
foreach d 1 2
  let idelays = vector(4)
  let k = 0
  foreach c 1 2
    let tstart = 1e-9 + $c*period
    let tb = tstart + 3.8e-9
    let ta = tstart + 6e-9
    foreach s p n
      meas tran ib find i(vg$d$s) at=$&tb > /dev/null
      meas tran ia find i(vg$d$s) at=$&ta > /dev/null
      let level = (ib + ia)/2
      let dly = 1
      meas tran dly trig v(clk) val=$&half fall=1 td=$&tstart targ i(vg$d$s) val=$&level cross=1 td=$&tstart > /dev/null
      let idelays[k] = dly
      let k = k + 1
    end
  end
  let idelays$d = idelays
end
let retime_dac1_unit_delay_ps = vecmax(idelays1)*1e12
let retime_dac2_unit_delay_ps = vecmax(idelays2)*1e12
print retime_dac1_unit_delay_ps retime_dac2_unit_delay_ps

* true minus complement drive, at half supply
let skews = vector(28)
let k = 0
foreach c 1 2
  let tstart = 1e-9 + $c*period
  foreach j 0 1 2 3 4 5 6
    let ttrue = 1
    let tcomp = 0
    meas tran ttrue when v(a$j)=$&half cross=1 td=$&tstart > /dev/null
    meas tran tcomp when v(ab$j)=$&half cross=1 td=$&tstart > /dev/null
    let skews[k] = ttrue - tcomp
    let k = k + 1
    let ttrue = 1
    let tcomp = 0
    meas tran ttrue when v(b$j)=$&half cross=1 td=$&tstart > /dev/null
    meas tran tcomp when v(bb$j)=$&half cross=1 td=$&tstart > /dev/null
    let skews[k] = ttrue - tcomp
    let k = k + 1
  end
end
let retime_drive_skew_max_ps = vecmax(skews)*1e12
let retime_drive_skew_min_ps = vecmin(skews)*1e12
print retime_drive_skew_max_ps retime_drive_skew_min_ps

* comparator clock at the rising edge of cycle 1
let tstart = period
let v10 = 0.2*half
let v90 = 1.8*half
let cd = 1
let cr = 1
meas tran cd trig v(clk) val=$&half rise=1 td=$&tstart targ v(clkc) val=$&half rise=1 td=$&tstart > /dev/null
meas tran cr trig v(clkc) val=$&v10 rise=1 td=$&tstart targ v(clkc) val=$&v90 rise=1 td=$&tstart > /dev/null
let retime_clkc_delay_ps = cd*1e12
let retime_clkc_rise_ps = cr*1e12
print retime_clkc_delay_ps retime_clkc_rise_ps

* power over the 16 random cycles
let tfrom = 1e-9 + 4*period
let tto = 1e-9 + 20*period
let iavg = 0
meas tran iavg avg i(vvddr) from=$&tfrom to=$&tto > /dev/null
let retime_power_uw = -iavg*2*half*1e6
print retime_power_uw

* every output against the data, 0.1 ns before and 1.4 ns after each falling edge
* (grid points 77 + 125 k and 101 + 125 k of the 62.5 ps grid)
linearize v(a0) v(ab0) v(b0) v(bb0) v(d0) v(a1) v(ab1) v(b1) v(bb1) v(d1) v(a2) v(ab2) v(b2) v(bb2) v(d2) v(a3) v(ab3) v(b3) v(bb3) v(d3) v(a4) v(ab4) v(b4) v(bb4) v(d4) v(a5) v(ab5) v(b5) v(bb5) v(d5) v(a6) v(ab6) v(b6) v(bb6) v(d6)
compose e0 values 0 1 0 1 0 1 0 1 0 1 0 0 1 0 1 1 0 0 1 1
compose e1 values 0 1 0 1 0 1 0 0 0 1 0 0 1 1 1 0 0 0 1 1
compose e2 values 0 1 0 1 0 1 0 1 0 0 1 0 0 1 0 1 1 1 0 1
compose e3 values 0 1 0 1 1 0 1 1 1 0 0 0 1 1 1 1 1 0 1 0
compose e4 values 0 1 0 1 1 0 1 1 1 1 0 0 1 1 0 0 1 0 1 0
compose e5 values 0 1 0 1 1 0 1 1 1 0 0 1 1 0 1 0 0 0 0 1
compose e6 values 0 1 0 1 1 1 0 1 1 0 0 1 1 1 1 1 1 0 0 1
let half = tran1.half
let errors = 0
foreach j 0 1 2 3 4 5 6
  let ej = e$j
  let k = 1
  while k < 20
    let now = ej[k]
    let was = ej[k - 1]
    let late = 101 + 125*k
    let early = 77 + 125*k
    let errors = errors + abs((v(a$j)[late] gt half) - now) + abs((v(b$j)[late] gt half) - now)
    let errors = errors + abs((v(ab$j)[late] gt half) - 1 + now) + abs((v(bb$j)[late] gt half) - 1 + now)
    let errors = errors + abs((v(d$j)[late] gt half) - now)
    let errors = errors + abs((v(a$j)[early] gt half) - was) + abs((v(b$j)[early] gt half) - was)
    let errors = errors + abs((v(d$j)[early] gt half) - was)
    let k = k + 1
  end
end
let retime_errors = errors
print retime_errors
.endc
.end
