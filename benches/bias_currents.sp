bias_currents: bias cell branches into the OTA bias diodes, and the tails they set
.include $ROOT/benches/sources.inc

* bias cell on its own supply branch, each output through a sense source
vsupply vdd vdd_bias dc 0
xbias vdd_bias 0 ibias ib1 ibc1 ib2 ibc2 bias
vib1 ib1 ib1_ota dc 0
vibc1 ibc1 ibc1_ota dc 0
vib2 ib2 ib2_ota dc 0
vibc2 ibc2 ibc2_ota dc 0

* both OTAs at their operating point: inputs at vcm, cm loop closed
xota1 vdd 0 vcm vcm oap1 oan1 vcm cm1 cm1 ib1_ota ibc1_ota ota1
xota2 vdd 0 vcm vcm oap2 oan2 vcm cm2 cm2 ib2_ota ibc2_ota ota2

.control
set num_threads=1
op
let ibias_ua = 1e6 * @n.xbias.xmn0.nsg13_lv_nmos[ids]
let ref_ua = 1e6 * @n.xbias.xmn1.nsg13_lv_nmos[ids]
let ib1_ua = 1e6 * i(vib1)
let ibc1_ua = 1e6 * i(vibc1)
let ib2_ua = 1e6 * i(vib2)
let ibc2_ua = 1e6 * i(vibc2)
let supply_ua = 1e6 * i(vsupply)
let power_uw = supply_ua * v(vdd) + 20 * v(vbias)
let tail1_ua = 1e6 * @n.xota1.xm0.nsg13_lv_nmos[ids]
let tail2_ua = 1e6 * @n.xota2.xm0.nsg13_lv_nmos[ids]
let ctail1_ua = 1e6 * @n.xota1.xmct.nsg13_lv_nmos[ids]
let ctail2_ua = 1e6 * @n.xota2.xmct.nsg13_lv_nmos[ids]
print ibias_ua ref_ua ib1_ua ibc1_ua ib2_ua ibc2_ua supply_ua power_uw
print tail1_ua tail2_ua ctail1_ua ctail2_ua
.endc
.end
