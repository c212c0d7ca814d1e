cmp_offset: threshold of each comparator in the bank by bisection, one comparator tested per clock
.include $ROOT/spice/quant.sp

vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vaux vdda_s 0 {vdd}
raux vdda_s vdda 0.5
vvrefp vrefp_s 0 0.9
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 0.3
rvrefn vrefn_s vrefn 10
xcwp vrefp 0 cparasitic c=60f
xcwn vrefn 0 cparasitic c=60f

* clock: kit inverter as the retime buffer, rising edges at 0.5 ns + m T
vclk clk_s 0 pulse({vdd} 0 0.5n 70p 70p 3.836n 7.8125n)
rclk clk_s clkb 50
xinv clk clkb vdda 0 sg13g2_inv_4

* differential input for clock m, applied 1 ns after the falling edge before it
* clock m = k + 1 tests comparator k at its candidate ck
.param c0=-0.225 c1=-0.15 c2=-0.075 c3=0 c4=0.075 c5=0.15 c6=0.225
.func slot(t) {floor((t + 2.40625n) / 7.8125n)}
bstep vd 0 v = slot(time) == 1 ? {c0} : slot(time) == 2 ? {c1} : slot(time) == 3 ? {c2} : slot(time) == 4 ? {c3}
+ : slot(time) == 5 ? {c4} : slot(time) == 6 ? {c5} : slot(time) == 7 ? {c6} : -0.3
bsp sp 0 v = 0.6 + v(vd) / 2
bsn sn 0 v = 0.6 - v(vd) / 2

* int2 output as the bank sees it, from benches/int2_zout.sp at tt with the
* present OTA2 and C2 bank, the bank left out: 247 ohm at -44 deg at 1 GHz
* (345 ohm parallel 449 fF), 51 ohm at -81 deg at 5 GHz
.param rout=350 cout=0.45p
rop sp xp {rout}
ron sn xn {rout}
cop xp 0 {cout}
con xn 0 {cout}
xcwxp xp 0 cparasitic c=40f
xcwxn xn 0 cparasitic c=40f

xq vdd 0 vrefp vrefn xp xn clk q0 q1 q2 q3 q4 q5 q6 quant

* retime flop inputs (two 0.42 um gates, estimated) and their wires
xl0 q0 0 cparasitic c=10f
xl1 q1 0 cparasitic c=10f
xl2 q2 0 cparasitic c=10f
xl3 q3 0 cparasitic c=10f
xl4 q4 0 cparasitic c=10f
xl5 q5 0 cparasitic c=10f
xl6 q6 0 cparasitic c=10f

* start in reset with every decision low
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0
+ v(xq.qb0)=1 v(xq.qb1)=1 v(xq.qb2)=1 v(xq.qb3)=1 v(xq.qb4)=1 v(xq.qb5)=1 v(xq.qb6)=1

.control
set num_threads=1
save vdd q0 q1 q2 q3 q4 q5 q6
let nominal = -0.225 + 0.075 * vector(7)
let low = nominal - 0.05
let high = nominal + 0.05

* nine halvings of 100 mV
repeat 9
  let middle = (low + high) / 2
  let k = 0
  repeat 7
    let value = middle[k]
    alterparam c$&k = $&value
    let k = k + 1
  end
  reset
  tran 20p 64n
  let k = 0
  repeat 7
    let at = 0.5e-9 + (k + 1) * 7.8125e-9 + 2.5e-9
    meas tran decision find v(q$&k) at=$&at
    if decision > 0.5 * v(vdd)[0]
      let high[k] = middle[k]
    else
      let low[k] = middle[k]
    end
    let k = k + 1
  end
end

let offset_mv = ((low + high) / 2 - nominal) * 1e3
let offset0_mv = offset_mv[0]
let offset1_mv = offset_mv[1]
let offset2_mv = offset_mv[2]
let offset3_mv = offset_mv[3]
let offset4_mv = offset_mv[4]
let offset5_mv = offset_mv[5]
let offset6_mv = offset_mv[6]
print offset0_mv offset1_mv offset2_mv offset3_mv offset4_mv offset5_mv offset6_mv
let worst_offset_mv = vecmax(abs(offset_mv))
print worst_offset_mv
.endc
.end
