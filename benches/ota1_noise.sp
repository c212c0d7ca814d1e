ota1_noise: OTA1 input-referred differential noise, DC loop closed through large inductors
vvdd vdd 0 {vdd}
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 10
vvbias vbias 0 {vdd}
ibias vbias ibias 20u
xbias vdd 0 ibias ib1 ibc1 ib2 ibc2 bias
xota vdd 0 inp inn outp outn vcm cm cm ib1 ibc1 ota1

* The inductors hold the inputs at the output common mode and open above 1 kHz.
* Only inp is driven: noise refers the output to the named source at unit
* gain, so a source on both inputs would halve the figure.
lfp outn inp 1k
lfn outp inn 1k
cinp vip inp 1
cinn 0 inn 1
vip vip 0 dc 0 ac 1

* output load of the integrator, estimated: capbank series VG, R21 and wires
cl1 outp 0 300f
cl2 outn 0 300f
rl1 outp vcm 5.5k
rl2 outn vcm 5.5k

* check of the method: an amplifier of gain 100 whose only noise is 10 kOhm
* in each input, sqrt(8 k T 10k) differential
vck ckd 0 dc 0 ac 1
rck1 ckd ckp 10k
rck2 0 ckn 10k
btk tk 0 v=temper+273.15
eck cko 0 ckp ckn 100
rckp ckp 0 1e15 noisy=0
rckn ckn 0 1e15 noisy=0

.control
set num_threads=1
op
let check_kelvin = v(tk)
noise v(cko) vck lin 1 1e6 1e6
setplot noise1
let check_ratio = inoise_spectrum / sqrt(8*1.380649e-23*op1.check_kelvin*1e4)
print check_ratio
destroy all

noise v(outp,outn) vip dec 10 1e5 1e9
setplot noise1
let vn_10mhz_nv = inoise_spectrum[20] * 1e9
let vn_100mhz_nv = inoise_spectrum[30] * 1e9
let vn_1mhz_nv = inoise_spectrum[10] * 1e9
print vn_1mhz_nv vn_10mhz_nv vn_100mhz_nv
destroy all
noise v(outp,outn) vip dec 20 1e5 4e6
setplot noise2
let vn_band_nv = inoise_total / sqrt(4e6 - 1e5) * 1e9
print vn_band_nv
.endc
.end
