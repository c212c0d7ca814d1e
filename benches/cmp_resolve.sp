cmp_resolve: decision time for +-1 mV, its sign flipping every clock
* comparator on its own supply, clock buffer and flop on another
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vaux vdda_s 0 {vdd}
raux vdda_s vdda 0.5

* clock: kit inverter through the bank's clock wire
vclk clk_s 0 pulse({vdd} 0 0.5n 70p 70p 3.836n 7.8125n)
rclk clk_s clkb 50
xinv clk clkb vdda 0 sg13g2_inv_4
xcw clk 0 cparasitic c=40f

* +-1 mV about a zero threshold
.param step=1m
vin0 in0_s 0 pwl(0 {0.6+step/2} 7.8n {0.6+step/2} 7.82n {0.6-step/2} 15.6n {0.6-step/2} 15.63n {0.6+step/2} 23.4n {0.6+step/2} 23.45n {0.6-step/2})
vip0 ip0_s 0 pwl(0 {0.6-step/2} 7.8n {0.6-step/2} 7.82n {0.6+step/2} 15.6n {0.6+step/2} 15.63n {0.6-step/2} 23.4n {0.6-step/2} 23.45n {0.6+step/2})
rip0 ip0_s ip0 50
xwip ip0 0 cparasitic c=40f
rin0 in0_s in0 50
xwin in0 0 cparasitic c=40f
vref0 ref0_s 0 0.6
rref0 ref0_s ref0 50

x0 vdd 0 clk ip0 in0 ref0 ref0 q0 qb0 cmp

* next stage: the retime flop on each output
xf0 f0 fb0 clkb q0 vdda vdda 0 sg13g2_dfrbp_1
xw0 q0 0 cparasitic c=8f

* start in reset with a known decision held
.ic v(q0)=0 v(qb0)=1

.control
set num_threads=1
save clk vdd q0 qb0 i(vvdd)
tran 2p 32n
let half = 0.5 * v(vdd)[0]
meas tran up trig v(clk) val=half rise=2 targ v(q0) val=half rise=1
meas tran down trig v(clk) val=half rise=3 targ v(q0) val=half fall=1
let worst = max(up, down)
let resolve_ps = worst * 1e12
print resolve_ps

* supply over three clocks, each decision flipping
meas tran charge integ i(vvdd) from=8.3125n to=31.75n
let energy_fj = -charge * v(vdd)[0] / 3 * 1e15
let power_uw = energy_fj * 1e-15 * 128e6 * 1e6
print energy_fj power_uw
.endc
.end
