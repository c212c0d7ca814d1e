model_noise: first integrator's input-referred differential noise, Rin, DAC1, Rg and OTA1 together
.param trim_code=6 vin_balance=0.1112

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
vhold hold 0 0.6

xbias vdd 0 ibias ib1 ibc1 ib2 ibc2 bias

* Only the positive input is driven: noise refers the output to the named
* source at unit amplitude, which is then the differential input.
vinp vinp_s 0 dc {0.6 + vin_balance/2} ac 1
vinn vinn_s 0 dc {0.6 - vin_balance/2}
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* int1 as in the loop, DAC1 at code +1, Rg to int2's outputs held, R21 to
* int2's virtual grounds held
xd1 vdd 0 vrefp vrefn vinp vinn gp gn hi hi hi hi lo lo lo lo lo lo lo hi hi hi dac1
xcbp vdd 0 outn gp trim0 trim1 trim2 trim3 capbank1
xcbn vdd 0 outp gn trim0 trim1 trim2 trim3 capbank1
xrgp hold gp 0 rhigh w=0.5e-6 l=62.9e-6 m=1 b=0
xrgn hold gn 0 rhigh w=0.5e-6 l=62.9e-6 m=1 b=0
xota vdd 0 gp gn outp outn vcm cm cm ib1 ibc1 ota1
xwgp gp 0 cparasitic c=10f
xwgn gn 0 cparasitic c=10f
xwop outp 0 cparasitic c=10f
xwon outn 0 cparasitic c=10f
xr21p outp hold 0 rppd w=2e-6 l=42.29e-6 m=1 b=0
xr21n outn hold 0 rppd w=2e-6 l=42.29e-6 m=1 b=0

* The operating point is held by 1 MH beside each C1 bank, which at 1 kHz
* carries under 1 % of the bank's current.
lfp outn gp 1e6
lfn outp gn 1e6

* check of the method: an amplifier of gain 100 whose only noise is 10 kOhm
* in each input, sqrt(8 k T 10k) differential
vck ckd 0 dc 0 ac 1
rck1 ckd ckp 10k
rck2 0 ckn 10k
btk tk 0 v=temper+273.15
eck cko 0 ckp ckn 100
rckp ckp 0 1e15 noisy=0
rckn ckn 0 1e15 noisy=0

.option rshunt=1e12

.control
set num_threads=1
op
let kelvin = v(tk)
set kelvin = "$&kelvin"
noise v(cko) vck lin 1 1e6 1e6
setplot noise1
let noise_check_ratio = inoise_spectrum/sqrt(8*1.380649e-23*$kelvin*1e4)
echo "noise_check_ratio = $&noise_check_ratio"
destroy all

noise v(outp,outn) vinp dec 5 1e3 4e6
setplot noise1
let noise_nv_per_rthz = inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata model_noise.dat noise_nv_per_rthz
let points = length(frequency)
echo "noise_points = $&points"
.endc
.end
