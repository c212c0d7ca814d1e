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

* TRIM = 6
vtrim trim_hi 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim_hi trim1 1k
rtrim2 trim_hi trim2 1k
rtrim3 trim3 0 1k
