* bench supply, references and bias, each through its source resistance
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

* trim bits, TRIM = 6 unless a trim search sets them
.param trim_b0=0 trim_b1=1 trim_b2=1 trim_b3=0
vtrim0 trim0_s 0 {vdd*trim_b0}
vtrim1 trim1_s 0 {vdd*trim_b1}
vtrim2 trim2_s 0 {vdd*trim_b2}
vtrim3 trim3_s 0 {vdd*trim_b3}
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtrim3 trim3_s trim3 1k
