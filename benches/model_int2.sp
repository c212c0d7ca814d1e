model_int2: operating point of both integrators in the resonator loop, int2 output common mode
.include $ROOT/spice/int1.sp
.include $ROOT/spice/int2.sp
.param trim_code=6 vin_balance=0.1142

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

* both DACs held at code +1 and the input that balances it, so that the
* resonator loop sets the operating point
vhi gate_hi 0 {vdd}
rhi gate_hi hi 100
rlo lo 0 100
vinp vinp_s 0 {0.6 + vin_balance/2}
vinn vinn_s 0 {0.6 - vin_balance/2}
rinp vinp_s vinp 50
rinn vinn_s vinn 50

xbias vdd 0 ibias ib1 ibc1 ib2 ibc2 bias
xi1 vdd 0 vinp vinn vrefp vrefn vcm x2p x2n x1p x1n x1p x1n cm1 cm1
+ trim0 trim1 trim2 trim3 ib1 ibc1
+ hi hi hi hi lo lo lo lo lo lo lo hi hi hi int1
xi2 vdd 0 x1p x1n vrefp vrefn vcm x2p x2n x2p x2n cm2 cm2
+ trim0 trim1 trim2 trim3 ib2 ibc2
+ hi hi hi hi lo lo lo lo lo lo lo hi hi hi int2

.option rshunt=1e12

.control
set num_threads=1
option klu
op
let int2_cm_v = (v(x2p) + v(x2n))/2
let int2_dm_v = v(x2p) - v(x2n)
let int1_cm_v = (v(x1p) + v(x1n))/2
let int1_dm_v = v(x1p) - v(x1n)
echo "int2_cm_v = $&int2_cm_v"
echo "int2_dm_v = $&int2_dm_v"
echo "int1_cm_v = $&int1_cm_v"
echo "int1_dm_v = $&int1_dm_v"
.endc
.end
