headroom: smallest Vds - Vdsat of every OTA device, outputs at 0.6 V and at 0.6 +- 0.25 V per side
.include $ROOT/benches/sources.inc
xbias vdd 0 ibias ib1 ibc1 ib2 ibc2 bias

* each OTA as an inverting stage of gain 1, loaded like R21 and the int2 network
.param vout=0
vdp dp vcm {-vout}
vdn dn vcm {vout}
ri1p dp g1p 5.5k
ri1n dn g1n 5.5k
rf1p o1n g1p 5.5k
rf1n o1p g1n 5.5k
xo1 vdd 0 g1p g1n o1p o1n vcm cm1 cm1 ib1 ibc1 ota1
ri2p dp g2p 5.5k
ri2n dn g2n 5.5k
rf2p o2n g2p 5.5k
rf2n o2p g2n 5.5k
xo2 vdd 0 g2p g2n o2p o2n vcm cm2 cm2 ib2 ibc2 ota2

.control
set num_threads=1
let ota1_min_mv = 1e3
let ota2_min_mv = 1e3
foreach level 0 0.25 -0.25
  alterparam vout = $level
  reset
  op
  foreach ota xo1 xo2
    let worst = 1e3
    foreach dev xmb xm0 xm1p xm1n xm6p xm6n xmbc xmct xmc1 xmc2
      let margin = 1e3*(abs(@n.{$ota}.{$dev}.nsg13_lv_nmos[vds]) - abs(@n.{$ota}.{$dev}.nsg13_lv_nmos[vdss]))
      echo $ota $dev out $level margin $&margin mV
      if margin < worst
        let worst = margin
      end
    end
    foreach dev xm3p xm3n xm5p xm5n xmc3 xmc4
      let margin = 1e3*(abs(@n.{$ota}.{$dev}.nsg13_lv_pmos[vds]) - abs(@n.{$ota}.{$dev}.nsg13_lv_pmos[vdss]))
      echo $ota $dev out $level margin $&margin mV
      if margin < worst
        let worst = margin
      end
    end
    set worst_{$ota} = "$&worst"
  end
  destroy all
  if $worst_xo1 < ota1_min_mv
    let ota1_min_mv = $worst_xo1
  end
  if $worst_xo2 < ota2_min_mv
    let ota2_min_mv = $worst_xo2
  end
end
print ota1_min_mv ota2_min_mv
.endc
.end
