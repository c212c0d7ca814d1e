model_dac: current step of every DAC unit, Rin and R21 conductance, into held virtual grounds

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

* Rin inputs, at 0.6 V except for the Rin step
vip1 ip1 0 0.6
vin1 in1 0 0.6

* R21 replica into a held virtual ground
vr21 r21_s 0 0.7
xr21 r21_s r21_g 0 rppd w=2e-6 l=42.29e-6 m=1 b=0
vr21g r21_g 0 0.6

* unit gates, every unit low
vgp0 gp0 0 0
vgn0 gn0 0 {vdd}
vgp1 gp1 0 0
vgn1 gn1 0 {vdd}
vgp2 gp2 0 0
vgn2 gn2 0 {vdd}
vgp3 gp3 0 0
vgn3 gn3 0 {vdd}
vgp4 gp4 0 0
vgn4 gn4 0 {vdd}
vgp5 gp5 0 0
vgn5 gn5 0 {vdd}
vgp6 gp6 0 0
vgn6 gn6 0 {vdd}

xd1 vdd 0 vrefp vrefn ip1 in1 op1 on1 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 dac1
xd2 vdd 0 vrefp vrefn op2 on2 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 dac2

.control
set num_threads=1
option klu

* differential current out of the DAC into the virtual grounds, (I(OUTP) - I(OUTN))/2
op
let supply = v(vdd)
set supply = "$&supply"
let base1 = (i(vop1) - i(von1))/2
let base2 = (i(vop2) - i(von2))/2
set base1 = "$&base1"
set base2 = "$&base2"
destroy all

* each unit alone high: the current it draws out of the virtual grounds
foreach j 0 1 2 3 4 5 6
  alter vgp$j dc = $supply
  alter vgn$j dc = 0
  op
  let step1 = ($base1 - (i(vop1) - i(von1))/2)*1e6
  let step2 = ($base2 - (i(vop2) - i(von2))/2)*1e6
  echo "dac1_unit_ua_$j = $&step1"
  echo "dac2_unit_ua_$j = $&step2"
  destroy all
  alter vgp$j dc = 0
  alter vgn$j dc = $supply
end

* code +1 (units 0 to 3 high), the static code of the loop benches
foreach j 0 1 2 3
  alter vgp$j dc = $supply
  alter vgn$j dc = 0
end
op
let code1 = (i(vop1) - i(von1))/2*1e6
let code2 = (i(vop2) - i(von2))/2*1e6
echo "dac1_code1_ua = $&code1"
echo "dac2_code1_ua = $&code2"
set code1 = "$&code1"
destroy all

* Rin: 0.1 V differential on the inputs
alter vip1 dc = 0.65
alter vin1 dc = 0.55
op
let rin = ((i(vop1) - i(von1))/2*1e6 - $code1)/0.1
echo "rin_ua_per_v = $&rin"
let r21 = 0.1/abs(i(vr21g))
echo "r21_ohm = $&r21"
destroy all
.endc
.end
