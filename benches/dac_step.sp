dac_step: unit delays and currents of both DACs into held virtual grounds

vvdd vdd 0 {vdd}
vvrefp vrefp_s 0 0.9
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 0.3
rvrefn vrefn_s vrefn 10

* virtual grounds held at 0.6 V
vop1 op1 0 0.6
von1 on1 0 0.6
vop2 op2 0 0.6
von2 on2 0 0.6

* dac1 inputs held at the same 0.6 V, so that rin carries no current
vip1 ip1 0 0.6
vin1 in1 0 0.6

* unit j steps high at 10 + 10 j ns and back low 80 ns later, 50 ps edges through 50 ohm
vgp0 gp0_s 0 pulse(0 {vdd} 10n 50p 50p 80n 1)
rgp0 gp0_s gp0 50
vgn0 gn0_s 0 pulse({vdd} 0 10n 50p 50p 80n 1)
rgn0 gn0_s gn0 50
vgp1 gp1_s 0 pulse(0 {vdd} 20n 50p 50p 80n 1)
rgp1 gp1_s gp1 50
vgn1 gn1_s 0 pulse({vdd} 0 20n 50p 50p 80n 1)
rgn1 gn1_s gn1 50
vgp2 gp2_s 0 pulse(0 {vdd} 30n 50p 50p 80n 1)
rgp2 gp2_s gp2 50
vgn2 gn2_s 0 pulse({vdd} 0 30n 50p 50p 80n 1)
rgn2 gn2_s gn2 50
vgp3 gp3_s 0 pulse(0 {vdd} 40n 50p 50p 80n 1)
rgp3 gp3_s gp3 50
vgn3 gn3_s 0 pulse({vdd} 0 40n 50p 50p 80n 1)
rgn3 gn3_s gn3 50
vgp4 gp4_s 0 pulse(0 {vdd} 50n 50p 50p 80n 1)
rgp4 gp4_s gp4 50
vgn4 gn4_s 0 pulse({vdd} 0 50n 50p 50p 80n 1)
rgn4 gn4_s gn4 50
vgp5 gp5_s 0 pulse(0 {vdd} 60n 50p 50p 80n 1)
rgp5 gp5_s gp5 50
vgn5 gn5_s 0 pulse({vdd} 0 60n 50p 50p 80n 1)
rgn5 gn5_s gn5 50
vgp6 gp6_s 0 pulse(0 {vdd} 70n 50p 50p 80n 1)
rgp6 gp6_s gp6 50
vgn6 gn6_s 0 pulse({vdd} 0 70n 50p 50p 80n 1)
rgn6 gn6_s gn6 50

xd1 vdd 0 vrefp vrefn ip1 in1 op1 on1 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 dac1
xd2 vdd 0 vrefp vrefn op2 on2 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 dac2

.control
set num_threads=1
save v(gp0) v(gp1) v(gp2) v(gp3) v(gp4) v(gp5) v(gp6) v(gn0) v(gn1) v(gn2) v(gn3) v(gn4) v(gn5) v(gn6) i(vop1) i(von1) i(vop2) i(von2) i(vvrefp) i(vvrefn)
tran 2p 165n 0 5p
let half = vecmax(v(gp0))/2

* unit currents, all units low at 9 ns and all high at 85 ns
foreach d 1 2
  meas tran plo$d find i(vop$d) at=9n > /dev/null
  meas tran nlo$d find i(von$d) at=9n > /dev/null
  meas tran phi$d find i(vop$d) at=85n > /dev/null
  meas tran nhi$d find i(von$d) at=85n > /dev/null
end
let dac1_p_low_ua = plo1/7*1e6
let dac1_p_high_ua = phi1/7*1e6
let dac1_n_low_ua = nlo1/7*1e6
let dac1_n_high_ua = nhi1/7*1e6
let dac2_p_low_ua = plo2/7*1e6
let dac2_p_high_ua = phi2/7*1e6
let dac2_n_low_ua = nlo2/7*1e6
let dac2_n_high_ua = nhi2/7*1e6
let dac1_full_scale_ua = (plo1 - phi1)/2*1e6
let dac2_full_scale_ua = (plo2 - phi2)/2*1e6
print dac1_p_low_ua dac1_p_high_ua dac1_n_low_ua dac1_n_high_ua dac1_full_scale_ua
print dac2_p_low_ua dac2_p_high_ua dac2_n_low_ua dac2_n_high_ua dac2_full_scale_ua

* power drawn from the references by both DACs, edges included
meas tran irefp avg i(vvrefp) from=5n to=165n > /dev/null
meas tran irefn avg i(vvrefn) from=5n to=165n > /dev/null
let dac_ref_power_uw = -(0.9*irefp + 0.3*irefn)*1e6
print dac_ref_power_uw

* delay of every unit side and edge, gate at half supply to half of the current
* step, and each side's step; a failed measure leaves 1 s and shows as the maximum
foreach d 1 2
  let delays = vector(28)
  let steps = vector(28)
  let k = 0
  foreach j 0 1 2 3 4 5 6
    foreach e 0 1
      let tedge = 10e-9*(1 + $j) + 80.05e-9*$e
      let tb = tedge - 0.5e-9
      let ta = tedge + 8e-9
      foreach s p n
        meas tran ib find i(vo$s$d) at=$&tb > /dev/null
        meas tran ia find i(vo$s$d) at=$&ta > /dev/null
        let level = (ib + ia)/2
        let dly = 1
        meas tran dly trig v(g$s$j) val=$&half cross=1 td=$&tb targ i(vo$s$d) val=$&level cross=1 td=$&tb > /dev/null
        let delays[k] = dly
        let steps[k] = abs(ia - ib)*1e6
        let k = k + 1
      end
    end
    let unit_delay = mean(delays[4*$j,4*$j + 3])*1e12
    let unit_p = steps[4*$j]
    let unit_n = steps[4*$j + 1]
    echo dac{$d} unit {$j} delay_ps $&unit_delay p_ua $&unit_p n_ua $&unit_n
  end
  let delays$d = delays
  let steps$d = steps
end
let dac1_delay_max_ps = vecmax(delays1)*1e12
let dac1_delay_min_ps = vecmin(delays1)*1e12
let dac1_delay_mean_ps = mean(delays1)*1e12
let dac2_delay_max_ps = vecmax(delays2)*1e12
let dac2_delay_min_ps = vecmin(delays2)*1e12
let dac2_delay_mean_ps = mean(delays2)*1e12
let dac1_step_spread_pct = 100*(vecmax(steps1) - vecmin(steps1))/mean(steps1)
let dac2_step_spread_pct = 100*(vecmax(steps2) - vecmin(steps2))/mean(steps2)
print dac1_delay_max_ps dac1_delay_min_ps dac1_delay_mean_ps dac1_step_spread_pct
print dac2_delay_max_ps dac2_delay_min_ps dac2_delay_mean_ps dac2_step_spread_pct
.endc
.end
