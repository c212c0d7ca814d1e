model_cmp: thresholds of the seven comparators on their ladder, each on its own input, by parallel bisection
.param cm=0.6 rout=350 cout=0.45p

vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vvrefp vrefp_s 0 0.9
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 0.3
rvrefn vrefn_s vrefn 10
xwrp vrefp 0 cparasitic c=60f
xwrn vrefn 0 cparasitic c=60f
vcmref cmref 0 {cm}

xlad vrefp vrefn 0 tm3 tm2 tm1 t0 tp1 tp2 tp3 ladder
xwt0 tm3 0 cparasitic c=10f
xwt1 tm2 0 cparasitic c=10f
xwt2 tm1 0 cparasitic c=10f
xwt3 t0 0 cparasitic c=10f
xwt4 tp1 0 cparasitic c=10f
xwt5 tp2 0 cparasitic c=10f
xwt6 tp3 0 cparasitic c=10f

* clock from a 50 Ohm source with 60 ps edges into the bank's clock wire,
* first rising edge at 0.5 ns
vclk clk_s 0 pulse(0 {vdd} 0.5n 60p 60p 3.846n 7.8125n)
rclk clk_s clkc 50
xwclk clkc 0 cparasitic c=40f

* Each comparator has its own input source with seven times int2's output
* resistance and a seventh of its capacitance and wire, so that its node moves
* under its own kickback as the shared node moves when all seven kick alike.
vsp0 sp0 0 {cm + (-0.225)/2}
vsn0 sn0 0 {cm - (-0.225)/2}
rsp0 sp0 xp0 {7*rout}
rsn0 sn0 xn0 {7*rout}
csp0 xp0 0 {cout/7}
csn0 xn0 0 {cout/7}
xwp0 xp0 0 cparasitic c=5.7f
xwn0 xn0 0 cparasitic c=5.7f
xc0 vdd 0 clkc xp0 xn0 tm3 tp3 q0 qb0 cmp
xwq0 q0 0 cparasitic c=8f
vsp1 sp1 0 {cm + (-0.15)/2}
vsn1 sn1 0 {cm - (-0.15)/2}
rsp1 sp1 xp1 {7*rout}
rsn1 sn1 xn1 {7*rout}
csp1 xp1 0 {cout/7}
csn1 xn1 0 {cout/7}
xwp1 xp1 0 cparasitic c=5.7f
xwn1 xn1 0 cparasitic c=5.7f
xc1 vdd 0 clkc xp1 xn1 tm2 tp2 q1 qb1 cmp
xwq1 q1 0 cparasitic c=8f
vsp2 sp2 0 {cm + (-0.075)/2}
vsn2 sn2 0 {cm - (-0.075)/2}
rsp2 sp2 xp2 {7*rout}
rsn2 sn2 xn2 {7*rout}
csp2 xp2 0 {cout/7}
csn2 xn2 0 {cout/7}
xwp2 xp2 0 cparasitic c=5.7f
xwn2 xn2 0 cparasitic c=5.7f
xc2 vdd 0 clkc xp2 xn2 tm1 tp1 q2 qb2 cmp
xwq2 q2 0 cparasitic c=8f
vsp3 sp3 0 {cm + (-0)/2}
vsn3 sn3 0 {cm - (-0)/2}
rsp3 sp3 xp3 {7*rout}
rsn3 sn3 xn3 {7*rout}
csp3 xp3 0 {cout/7}
csn3 xn3 0 {cout/7}
xwp3 xp3 0 cparasitic c=5.7f
xwn3 xn3 0 cparasitic c=5.7f
xc3 vdd 0 clkc xp3 xn3 t0 t0 q3 qb3 cmp
xwq3 q3 0 cparasitic c=8f
vsp4 sp4 0 {cm + (0.075)/2}
vsn4 sn4 0 {cm - (0.075)/2}
rsp4 sp4 xp4 {7*rout}
rsn4 sn4 xn4 {7*rout}
csp4 xp4 0 {cout/7}
csn4 xn4 0 {cout/7}
xwp4 xp4 0 cparasitic c=5.7f
xwn4 xn4 0 cparasitic c=5.7f
xc4 vdd 0 clkc xp4 xn4 tp1 tm1 q4 qb4 cmp
xwq4 q4 0 cparasitic c=8f
vsp5 sp5 0 {cm + (0.15)/2}
vsn5 sn5 0 {cm - (0.15)/2}
rsp5 sp5 xp5 {7*rout}
rsn5 sn5 xn5 {7*rout}
csp5 xp5 0 {cout/7}
csn5 xn5 0 {cout/7}
xwp5 xp5 0 cparasitic c=5.7f
xwn5 xn5 0 cparasitic c=5.7f
xc5 vdd 0 clkc xp5 xn5 tp2 tm2 q5 qb5 cmp
xwq5 q5 0 cparasitic c=8f
vsp6 sp6 0 {cm + (0.225)/2}
vsn6 sn6 0 {cm - (0.225)/2}
rsp6 sp6 xp6 {7*rout}
rsn6 sn6 xn6 {7*rout}
csp6 xp6 0 {cout/7}
csn6 xn6 0 {cout/7}
xwp6 xp6 0 cparasitic c=5.7f
xwn6 xn6 0 cparasitic c=5.7f
xc6 vdd 0 clkc xp6 xn6 tp3 tm3 q6 qb6 cmp
xwq6 q6 0 cparasitic c=8f

* every SR latch starts with its decision low
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0
+ v(qb0)={vdd} v(qb1)={vdd} v(qb2)={vdd} v(qb3)={vdd} v(qb4)={vdd} v(qb5)={vdd} v(qb6)={vdd}

.control
set num_threads=1
option klu
op
let cm = v(cmref)
let supply = v(vdd)
set cm = "$&cm"
set supply = "$&supply"
destroy all

* eight halvings of 64 mV about each nominal threshold
let nominal = -0.225 + 0.075*vector(7)
let low = nominal - 0.032
let high = nominal + 0.032
repeat 8
  let middle = (low + high)/2
  let k = 0
  repeat 7
    let vp = $cm + middle[k]/2
    let vn = $cm - middle[k]/2
    alter vsp$&k dc = $&vp
    alter vsn$&k dc = $&vn
    let k = k + 1
  end
  tran 10p 3n
  let k = 0
  repeat 7
    let decision = v(q$&k)[length(time) - 1]
    if decision > $supply/2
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
  let edge = abs(threshold[k] - nominal[k]*1e3)
  if edge > 31.5
    echo "threshold $&k is at the edge of the search"
    let value = 1e9
  end
  echo "thresholds_mv_$&k = $&value"
  let k = k + 1
end
.endc
.end
