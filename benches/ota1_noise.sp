ota1_noise: OTA1 input-referred differential noise, DC loop closed through large inductors
vvdd vdd 0 {vdd}
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 10
vvbias vbias 0 {vdd}
ibias vbias ibias 20u
xbias vdd 0 ibias ib1 ibc1 ib2 ibc2 bias
xota vdd 0 inp inn outp outn vcm cm cm ib1 ibc1 ota1

* the inductors hold the inputs at the output common mode and open above 1 kHz
lfp outn inp 1k
lfn outp inn 1k
cinp vip inp 1
cinn vin inn 1
vip vip 0 dc 0 ac 0.5
ein vin 0 vip 0 -1

* output load of the integrator, estimated: capbank series VG, R21 and wires
cl1 outp 0 300f
cl2 outn 0 300f
rl1 outp vcm 5.5k
rl2 outn vcm 5.5k

.control
set num_threads=1
noise v(outp,outn) vip dec 10 1e5 1e9
setplot noise1
let vn_10mhz_nv = inoise_spectrum[20] * 1e9
let vn_100mhz_nv = inoise_spectrum[30] * 1e9
print vn_10mhz_nv vn_100mhz_nv
noise v(outp,outn) vip dec 20 1e5 4e6
let vn_band_nv = inoise_total / sqrt(4e6 - 1e5) * 1e9
print vn_band_nv
.endc
.end
