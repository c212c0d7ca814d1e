model_vg: virtual-ground error of each integrator against its output swing, DC sweep with resistive feedback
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
vhi gate_hi 0 {vdd}
rhi gate_hi hi 100
rlo lo 0 100
vhold hold 0 0.6

xbias vdd 0 ibias ib1 ibc1 ib2 ibc2 bias

* swept differential input, added to the input that balances code +1
vsweep vd 0 0
bin1p in1p_s 0 v = 0.6 + ({vin_balance} - v(vd))/2
bin1n in1n_s 0 v = 0.6 - ({vin_balance} - v(vd))/2
rin1p in1p_s in1p 50
rin1n in1n_s in1n 50
bin2p in2p 0 v = 0.6 + ({v1_balance} - v(vd))/2
bin2n in2n 0 v = 0.6 - ({v1_balance} - v(vd))/2

* OTA1 as an inverting stage of gain 1: Rin and DAC1 at code +1 in, a Rin
* replica back, Rg on the inputs, R21 on the outputs
xd1 vdd 0 vrefp vrefn in1p in1n g1p g1n hi hi hi hi lo lo lo lo lo lo lo hi hi hi dac1
xrg1p hold g1p 0 rhigh w=0.5e-6 l=62.9e-6 m=1 b=0
xrg1n hold g1n 0 rhigh w=0.5e-6 l=62.9e-6 m=1 b=0
xo1 vdd 0 g1p g1n o1p o1n vcm cm1 cm1 ib1 ibc1 ota1
xr21p o1p hold 0 rppd w=2e-6 l=42.29e-6 m=1 b=0
xr21n o1n hold 0 rppd w=2e-6 l=42.29e-6 m=1 b=0
xfpa0 o1n fpa0 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfpb0 fpa0 fpb0 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfpc0 fpb0 g1p 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfpa1 o1n fpa1 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfpb1 fpa1 fpb1 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfpc1 fpb1 g1p 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfpa2 o1n fpa2 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfpb2 fpa2 fpb2 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfpc2 fpb2 g1p 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfpa3 o1n fpa3 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfpb3 fpa3 fpb3 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfpc3 fpb3 g1p 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfna0 o1p fna0 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfnb0 fna0 fnb0 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfnc0 fnb0 g1n 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfna1 o1p fna1 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfnb1 fna1 fnb1 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfnc1 fnb1 g1n 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfna2 o1p fna2 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfnb2 fna2 fnb2 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfnc2 fnb2 g1n 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfna3 o1p fna3 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfnb3 fna3 fnb3 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xfnc3 fnb3 g1n 0 rppd w=1e-6 l=40.6e-6 m=1 b=0

* OTA2 as an inverting stage of gain 1: R21 and DAC2 at code +1 in, an R21
* replica back, Rg on the outputs
xr21gp in2p g2p 0 rppd w=2e-6 l=42.29e-6 m=1 b=0
xr21gn in2n g2n 0 rppd w=2e-6 l=42.29e-6 m=1 b=0
xd2 vdd 0 vrefp vrefn g2p g2n hi hi hi hi lo lo lo lo lo lo lo hi hi hi dac2
xo2 vdd 0 g2p g2n o2p o2n vcm cm2 cm2 ib2 ibc2 ota2
xf2p o2n g2p 0 rppd w=2e-6 l=42.29e-6 m=1 b=0
xf2n o2p g2n 0 rppd w=2e-6 l=42.29e-6 m=1 b=0
xrgop o2p hold 0 rhigh w=0.5e-6 l=62.9e-6 m=1 b=0
xrgon o2n hold 0 rhigh w=0.5e-6 l=62.9e-6 m=1 b=0

.option rshunt=1e12

.control
set num_threads=1
option klu
* Each half of the sweep starts from the balanced point, whose operating
* point is found most easily; the sweep from -0.6 V to +0.6 V failed its DC
* search at ss_hot with the redrawn DAC1.
dc vsweep 0 0.6 0.02
let vout1 = v(o1p) - v(o1n)
let verr1 = v(g1p) - v(g1n)
let vout2 = v(o2p) - v(o2n)
let verr2 = v(g2p) - v(g2n)
set wr_singlescale
set wr_vecnames
wrdata model_vg.dat vout1 verr1 vout2 verr2
let points = length(vout1)
set upper = "$&points"
dc vsweep -0.02 -0.6 -0.02
let vout1 = v(o1p) - v(o1n)
let verr1 = v(g1p) - v(g1n)
let vout2 = v(o2p) - v(o2n)
let verr2 = v(g2p) - v(g2n)
unset wr_vecnames
set appendwrite
wrdata model_vg.dat vout1 verr1 vout2 verr2
let points = $upper + length(vout1)
echo "vg_points = $&points"
.endc
.end
