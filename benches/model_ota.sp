model_ota: open-loop gain of OTA1 and OTA2, each loaded as in its integrator
.include $ROOT/spice/quant.sp
.param trim_code=6 vin_balance=0.1112 v1_balance=0.0709

vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vvrefp vrefp_s 0 0.9
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 0.3
rvrefn vrefn_s vrefn 10
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 10
vvbias vbias 0 {vdd}
ibias vbias ibias 20u
vtrim0 trim0 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vtrim1 trim1 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 trim3 0 {vdd*floor(trim_code/8)}
vhi gate_hi 0 {vdd}
rhi gate_hi hi 100
rlo lo 0 100

* far ends of the loads, held at their loop voltages: int1 and int2 virtual
* grounds and outputs
vhold hold 0 0.6

xbias vdd 0 ibias ib1 ibc1 ib2 ibc2 bias

* OTA1: Rin and DAC1 at code +1 with the balancing input, Rg, a C1 bank and
* the wire on each input; a C1 bank, R21 and the wire on each output
vinp vinp_s 0 dc {0.6 + vin_balance/2} ac 0.5
vinn vinn_s 0 dc {0.6 - vin_balance/2} ac 0.5 180
rinp vinp_s vinp 50
rinn vinn_s vinn 50
xd1 vdd 0 vrefp vrefn vinp vinn g1p g1n hi hi hi hi lo lo lo lo lo lo lo hi hi hi dac1
xrg1p hold g1p 0 rhigh w=0.5e-6 l=62.9e-6 m=1 b=0
xrg1n hold g1n 0 rhigh w=0.5e-6 l=62.9e-6 m=1 b=0
xcg1p vdd 0 hold g1p trim0 trim1 trim2 trim3 capbank1
xcg1n vdd 0 hold g1n trim0 trim1 trim2 trim3 capbank1
xwg1p g1p 0 cparasitic c=10f
xwg1n g1n 0 cparasitic c=10f
xo1 vdd 0 g1p g1n o1p o1n vcm cm1 cm1 ib1 ibc1 ota1
xco1p vdd 0 o1p hold trim0 trim1 trim2 trim3 capbank1
xco1n vdd 0 o1n hold trim0 trim1 trim2 trim3 capbank1
xr21p o1p hold 0 rppd w=2e-6 l=42.29e-6 m=1 b=0
xr21n o1n hold 0 rppd w=2e-6 l=42.29e-6 m=1 b=0
xwo1p o1p 0 cparasitic c=10f
xwo1n o1n 0 cparasitic c=10f

* OTA2: R21 from int1's output, DAC2 at code +1, Rz and a C2 bank and the wire
* on each input; Rz and a C2 bank, Rg, the comparator bank and the wire on
* each output
v1p v1p 0 dc {0.6 + v1_balance/2} ac 0.5
v1n v1n 0 dc {0.6 - v1_balance/2} ac 0.5 180
xr21gp v1p g2p 0 rppd w=2e-6 l=42.29e-6 m=1 b=0
xr21gn v1n g2n 0 rppd w=2e-6 l=42.29e-6 m=1 b=0
xd2 vdd 0 vrefp vrefn g2p g2n hi hi hi hi lo lo lo lo lo lo lo hi hi hi dac2
xrzgp hold zgp 0 rppd w=2e-6 l=19.08e-6 m=1 b=0
xrzgn hold zgn 0 rppd w=2e-6 l=19.08e-6 m=1 b=0
xcg2p vdd 0 zgp g2p trim0 trim1 trim2 trim3 capbank2
xcg2n vdd 0 zgn g2n trim0 trim1 trim2 trim3 capbank2
xwg2p g2p 0 cparasitic c=15f
xwg2n g2n 0 cparasitic c=15f
xo2 vdd 0 g2p g2n o2p o2n vcm cm2 cm2 ib2 ibc2 ota2
xrzop o2p zop 0 rppd w=2e-6 l=19.08e-6 m=1 b=0
xrzon o2n zon 0 rppd w=2e-6 l=19.08e-6 m=1 b=0
xco2p vdd 0 zop hold trim0 trim1 trim2 trim3 capbank2
xco2n vdd 0 zon hold trim0 trim1 trim2 trim3 capbank2
xrgop o2p hold 0 rhigh w=0.5e-6 l=62.9e-6 m=1 b=0
xrgon o2n hold 0 rhigh w=0.5e-6 l=62.9e-6 m=1 b=0
xwo2p o2p 0 cparasitic c=40f
xwo2n o2n 0 cparasitic c=40f

* comparator bank in reset, clock held low, each SR latch held at the
* decision of code +1 because no DC solution can choose a latch's state
xq vdd 0 vrefp vrefn o2p o2n lo q0 q1 q2 q3 q4 q5 q6 quant
rq0 q0 hi 500
rq1 q1 hi 500
rq2 q2 hi 500
rq3 q3 hi 500
rq4 q4 lo 500
rq5 q5 lo 500
rq6 q6 lo 500

* The operating point is held in its differential mode only, by a
* transconductance of 0.1 mS from each OTA's differential output back into
* its inputs, with the sign of the integrator's feedback. It held each
* output difference within 1.6 mV over twelve mismatch samples of the four
* corners while the inputs took the OTA's own offset; the common mode is left to the OTA's
* CMFB as in the loop. The hold senses without loading the outputs and only
* moves the input voltages, so the gain read below, output over input at the
* OTA's own pins, is the OTA's under its load. Earlier holds failed their DC
* search with mismatch: 1 MH from each output to the opposite input, which
* also tied the input common mode to the output's (ss_cold), and an
* integrating hold, whose node ran away (tt sample 3).
gh1p g1p 0 o1p o1n 0.1m
gh1n g1n 0 o1p o1n -0.1m
gh2p g2p 0 o2p o2n 0.1m
gh2n g2n 0 o2p o2n -0.1m

* No .nodeset: with the integrating hold, a start at 0.6 V on every OTA pin
* sent the DC search of two of three mismatch samples at ss_cold to the
* transient op; with this hold and no .nodeset all twelve samples of the
* four corners converged.

.option rshunt=1e12

.control
set num_threads=1
* Sparse, not KLU: with KLU and the integrating hold the DC search at
* ss_cold and ss_hot with mismatch fell back on the transient op; KLU was not
* tried again with this hold.
op
let out1_cm = (v(o1p) + v(o1n))/2
let out1_dm = v(o1p) - v(o1n)
let offset1 = (v(g1p) - v(g1n))*1e3
let out2_cm = (v(o2p) + v(o2n))/2
let out2_dm = v(o2p) - v(o2n)
let offset2 = (v(g2p) - v(g2n))*1e3
echo "ota1_out_cm_v = $&out1_cm"
echo "ota1_out_dm_v = $&out1_dm"
echo "ota1_offset_mv = $&offset1"
echo "ota2_out_cm_v = $&out2_cm"
echo "ota2_out_dm_v = $&out2_dm"
echo "ota2_offset_mv = $&offset2"
ac dec 10 1e3 1e10
let gain1 = (v(o1p) - v(o1n))/(v(g1p) - v(g1n))
let gain2 = (v(o2p) - v(o2n))/(v(g2p) - v(g2n))
set wr_singlescale
set wr_vecnames
wrdata model_ota.dat gain1 gain2
let points = length(frequency)
echo "ota_ac_points = $&points"
.endc
.end
