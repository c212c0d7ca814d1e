dac_units: static current step of every DAC unit side into held virtual grounds
.param u0=0 u1=0 u2=0 u3=0 u4=0 u5=0 u6=0

vvdd vdd 0 {vdd}
vvrefp vrefp_s 0 0.9
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 0.3
rvrefn vrefn_s vrefn 10

* virtual grounds held at 0.6 V
vop1 op1 0 0.6
von1 on1 0 0.6

* input resistors held at both ends, so they carry no current
vip1 ip1 0 0.6
vin1 in1 0 0.6
vop2 op2 0 0.6
von2 on2 0 0.6

* unit j high when uj = 1
vgp0 gp0 0 {vdd*u0}
vgn0 gn0 0 {vdd*(1-u0)}
vgp1 gp1 0 {vdd*u1}
vgn1 gn1 0 {vdd*(1-u1)}
vgp2 gp2 0 {vdd*u2}
vgn2 gn2 0 {vdd*(1-u2)}
vgp3 gp3 0 {vdd*u3}
vgn3 gn3 0 {vdd*(1-u3)}
vgp4 gp4 0 {vdd*u4}
vgn4 gn4 0 {vdd*(1-u4)}
vgp5 gp5 0 {vdd*u5}
vgn5 gn5 0 {vdd*(1-u5)}
vgp6 gp6 0 {vdd*u6}
vgn6 gn6 0 {vdd*(1-u6)}

xd1 vdd 0 vrefp vrefn ip1 in1 op1 on1 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 dac1
xd2 vdd 0 vrefp vrefn op2 on2 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 dac2

.control
set num_threads=1
op
let base = vector(4)
let base[0] = i(vop1)
let base[1] = i(von1)
let base[2] = i(vop2)
let base[3] = i(von2)
setplot const
let steps1 = vector(14)
let steps2 = vector(14)
let base = op1.base
destroy op1

* each unit alone, both sides
foreach j 0 1 2 3 4 5 6
  alterparam u$j = 1
  reset
  op
  let steps1[$j] = abs(i(vop1) - base[0])*1e6
  let steps1[$j + 7] = abs(i(von1) - base[1])*1e6
  let steps2[$j] = abs(i(vop2) - base[2])*1e6
  let steps2[$j + 7] = abs(i(von2) - base[3])*1e6
  setplot const
  destroy all
  alterparam u$j = 0
end

let dac1_unit_mean_ua = mean(steps1)
let dac2_unit_mean_ua = mean(steps2)
let dac1_unit_sigma_pct = 100*sqrt(mean((steps1 - dac1_unit_mean_ua)^2)*14/13)/dac1_unit_mean_ua
let dac2_unit_sigma_pct = 100*sqrt(mean((steps2 - dac2_unit_mean_ua)^2)*14/13)/dac2_unit_mean_ua
let dac1_unit_worst_pct = 100*vecmax(abs(steps1 - dac1_unit_mean_ua))/dac1_unit_mean_ua
let dac2_unit_worst_pct = 100*vecmax(abs(steps2 - dac2_unit_mean_ua))/dac2_unit_mean_ua
print steps1 steps2
print dac1_unit_mean_ua dac1_unit_sigma_pct dac1_unit_worst_pct
print dac2_unit_mean_ua dac2_unit_sigma_pct dac2_unit_worst_pct
.endc
.end
