model_cmp: thresholds of the seven comparators on their ladder, driven through int2's output impedance, by bisection
.include $ROOT/spice/quant.sp
.param cm=0.6 rout=350 cout=0.45p
* the common mode, for the search window below
.csparam cm_v={cm}
.param c0=-0.225 c1=-0.15 c2=-0.075 c3=0 c4=0.075 c5=0.15 c6=0.225

vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vvrefp vrefp_s 0 0.9
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 0.3
rvrefn vrefn_s vrefn 10
xwrp vrefp 0 cparasitic c=60f
xwrn vrefn 0 cparasitic c=60f

* Clock from the pin through a copy of the retime cell's comparator clock
* buffer (cells/retime.sch, CC1 and CLKC), rising edges at 0.5 ns + m T. The
* whole retime cell would cost 5 s of CPU a clock, and its flip-flops do not
* load this path.
vclk clk_s 0 pulse(0 {vdd} 0.5n 60p 60p 3.846n 7.8125n)
rclk clk_s clk 50
xwck clk 0 cparasitic c=30f
xmpcc1 cc1 clk vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1
xmncc1 cc1 clk 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1 m=1
xmpcc2 clkc cc1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 m=1
xmncc2 clkc cc1 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1

* Clock m = k + 1 tests comparator k at its candidate ck, the input changing
* 1 ns after the falling edge before it. One node drives the whole bank, so
* the comparators that decide firmly kick the input of the one under test as
* they do in the loop.
.func slot(t) {floor((t + 2.40625n)/7.8125n)}
bstep vd 0 v = slot(time) == 1 ? {c0} : slot(time) == 2 ? {c1} : slot(time) == 3 ? {c2} : slot(time) == 4 ? {c3}
+ : slot(time) == 5 ? {c4} : slot(time) == 6 ? {c5} : slot(time) == 7 ? {c6} : -0.3
bsp sp 0 v = {cm} + v(vd)/2
bsn sn 0 v = {cm} - v(vd)/2

* int2's outputs as the bank sees them
rop sp xp {rout}
ron sn xn {rout}
cop xp 0 {cout}
con xn 0 {cout}
xcwxp xp 0 cparasitic c=40f
xcwxn xn 0 cparasitic c=40f

xq vdd 0 vrefp vrefn xp xn clkc q0 q1 q2 q3 q4 q5 q6 quant

* decision wires (8 fF) and the retime cell's inputs (about 10 fF, estimated)
xwq0 q0 0 cparasitic c=18f
xwq1 q1 0 cparasitic c=18f
xwq2 q2 0 cparasitic c=18f
xwq3 q3 0 cparasitic c=18f
xwq4 q4 0 cparasitic c=18f
xwq5 q5 0 cparasitic c=18f
xwq6 q6 0 cparasitic c=18f

* every SR latch starts with its decision low
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0
+ v(xq.qb0)={vdd} v(xq.qb1)={vdd} v(xq.qb2)={vdd} v(xq.qb3)={vdd} v(xq.qb4)={vdd} v(xq.qb5)={vdd} v(xq.qb6)={vdd}

.control
set num_threads=1
option klu
let nominal = -0.225 + 0.075*vector(7)

* Seven halvings of 96 mV about each threshold. The centre is 0.95 of the
* tap voltage, because the bank reads 5 % small on the loop's clock buffer at
* a common mode of 0.6 V (tt), less 0.38 % for each mV that int2's output
* common mode lies above 0.6 V. The window covers the 0.93 to 1.06 that the
* corners scale the thresholds by and some 5 sigma of each comparator's
* offset; a window of 48 mV left comparator 0 outside it at ss_cold.
let centre = 0.95*(1 - 3.8*(cm_v - 0.6))*nominal
let low = centre - 0.048
let high = centre + 0.048
repeat 7
  let middle = (low + high)/2
  let k = 0
  repeat 7
    let value = middle[k]
    alterparam c$&k = $&value
    let k = k + 1
  end
  reset
  option reltol=3e-4
  tran 20p 58n 0 100p
  let k = 0
  repeat 7
    let at = 0.5e-9 + (k + 1)*7.8125e-9 + 2.5e-9
    meas tran decision find v(q$&k) at=$&at > /dev/null
    if decision > 0.5*v(vdd)[0]
      let high[k] = middle[k]
    else
      let low[k] = middle[k]
    end
    let k = k + 1
  end
  setplot const
  destroy all
end

let threshold = (low + high)/2*1e3
let k = 0
repeat 7
  let value = threshold[k]
  if abs(threshold[k] - centre[k]*1e3) > 47.5
    echo "threshold $&k is at the edge of the search"
    let value = 1e9
  end
  echo "thresholds_mv_$&k = $&value"
  let k = k + 1
end
.endc
.end
