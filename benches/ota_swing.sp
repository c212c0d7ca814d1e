ota_swing: open-loop gain of both OTAs over the output swing, inverting unity gain, differential DC sweep
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 10
vvbias vbias 0 {vdd}
ibias vbias ibias 20u
xbias vdd 0 ibias ib1 ibc1 ib2 ibc2 bias
xota1 vdd 0 gp1 gn1 op1 on1 vcm cm1 cm1 ib1 ibc1 ota1
xota2 vdd 0 gp2 gn2 op2 on2 vcm cm2 cm2 ib2 ibc2 ota2

* differential input around 0.6 V
vd dp 0 0
ep ip vcm dp 0 0.5
en in vcm dp 0 -0.5

* 20 kOhm in and feedback; OTA1 also drives R21 to a virtual ground
ri1p ip gp1 20k
ri1n in gn1 20k
rf1p on1 gp1 20k
rf1n op1 gn1 20k
rl1p op1 vcm 5.5k
rl1n on1 vcm 5.5k
ri2p ip gp2 20k
ri2n in gn2 20k
rf2p on2 gp2 20k
rf2n op2 gn2 20k

.control
set num_threads=1
dc vd -0.6 0.6 0.005
let out1 = v(op1) - v(on1)
let out2 = v(op2) - v(on2)
let gain1 = abs(deriv(out1) / deriv(v(gp1) - v(gn1)))
let gain2 = abs(deriv(out2) / deriv(v(gp2) - v(gn2)))
meas dc ota1_gain0 find gain1 at=0
meas dc ota1_gain_min min gain1 from=-0.52 to=0.52
meas dc ota2_gain0 find gain2 at=0
meas dc ota2_gain_min min gain2 from=-0.52 to=0.52
meas dc ota1_out_max max out1 from=-0.52 to=0.52
meas dc ota1_out_min min out1 from=-0.52 to=0.52
let ota1_gain0_db = db(ota1_gain0)
let ota1_swing_gain_db = db(ota1_gain_min)
let ota2_gain0_db = db(ota2_gain0)
let ota2_swing_gain_db = db(ota2_gain_min)
print ota1_gain0_db ota1_swing_gain_db ota2_gain0_db ota2_swing_gain_db
.endc
.end
