ladder_kick: tap disturbance from the bank with the input stepping across full scale every clock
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

* clock held low for 20 ns, then rising edges at 20.5 ns + m T
vclk clk_s 0 pulse({vdd} 0 20.5n 70p 70p 3.836n 7.8125n)
rclk clk_s clkb 50
xinv clk clkb vdda 0 sg13g2_inv_4

* +-0.3 V differential, alternating, moved 1 ns after each falling edge
.func clocks(t) {floor((t - 25.40625n) / 7.8125n)}
bstep vd 0 v = time < 25.4n ? -0.3 : (clocks(time) - 2 * floor(clocks(time) / 2) < 0.5 ? 0.3 : -0.3)
bsp sp 0 v = 0.6 + v(vd) / 2
bsn sn 0 v = 0.6 - v(vd) / 2

* int2 output as the bank sees it, from benches/int2_zout.sp at tt with the
* present OTA2 and C2 bank, the bank left out: 247 ohm at -44 deg at 1 GHz
* (345 ohm parallel 449 fF), 51 ohm at -81 deg at 5 GHz
rop sp xp 350
ron sn xn 350
cop xp 0 0.45p
con xn 0 0.45p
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

.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0
+ v(xq.qb0)=1 v(xq.qb1)=1 v(xq.qb2)=1 v(xq.qb3)=1 v(xq.qb4)=1 v(xq.qb5)=1 v(xq.qb6)=1

.control
set num_threads=1
save vdd xq.tm3 xq.tm2 xq.tm1 xq.t0 xq.tp1 xq.tp2 xq.tp3 i(vvrefp) i(vvrefn)
tran 10p 75n

* ladder current with the clock stopped
meas tran ladder_ua find i(vvrefn) at=19n
let ladder_ua = ladder_ua * 1e6

* over one clock: peak excursion from the value held at the next rising edge,
* that value against the stopped clock, and the time after the falling edge
* (reset, the larger kick) at which the tap is back within 0.5 mV of it
let worst_peak = 0
let worst_shift = 0
let worst_settle = 0
foreach tap tm3 tm2 tm1 t0 tp1 tp2 tp3
  meas tran quiet find v(xq.$tap) at=19n
  meas tran held find v(xq.$tap) at=67.3n
  meas tran high max v(xq.$tap) from=59.5n to=67.3n
  meas tran low min v(xq.$tap) from=59.5n to=67.3n
  let peak = max(high - held, held - low) * 1e3
  let shift = abs(held - quiet) * 1e3
  let outside = (abs(v(xq.$tap) - held) gt 0.5m) * (time gt 63.4n) * (time lt 67.3n)
  let settle = (vecmax(outside * time) - 63.47e-9) * 1e12
  echo kick $tap peak $&peak mV, shift $&shift mV, within 0.5 mV $&settle ps after reset
  let worst_peak = max(worst_peak, peak)
  let worst_shift = max(worst_shift, shift)
  let worst_settle = max(worst_settle, settle)
end
let tap_peak_mv = worst_peak
let tap_shift_mv = worst_shift
let tap_settle_ps = worst_settle
print ladder_ua tap_peak_mv tap_shift_mv tap_settle_ps
.endc
.end
