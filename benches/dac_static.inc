* both DACs held at code +1 (units 0 to 3 high), and the input DC that
* balances it, so that the resonator loop sets the operating point
vhi gate_hi 0 {vdd}
rhi gate_hi hi 100
rlo lo 0 100
rinp_s vinp_s vinp 50
rinn_s vinn_s vinn 50
vinp vinp_s 0 0.6571
vinn vinn_s 0 0.5429
