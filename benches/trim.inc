* trim search: Rin's replica and one C1 bank, each between the AC drive and a
* node held at VCM, so that the bank's switch strays sit on a held node as they
* do on the virtual ground; int1's unity-gain frequency is f I_R / Im(I_C)
vtrs trs_s vcm dc 0 ac 1
xrtrs trs_s trs_r 0 rppd w=2e-6 l=61.64e-6 m=1 b=0
vtrr trs_r vcm 0
xctrs vdd 0 trs_s trs_c trim0 trim1 trim2 trim3 capbank1
vtrc trs_c vcm 0

* Successive approximation from the top bit keeps the largest code whose
* frequency lies above 1/(2 pi 8k 2.1p) = 9.474 MHz, then the nearer of it
* and the next code is taken, so the code is found in six AC runs.
.control
set num_threads=1
set trim_code = 0
foreach trim_bit 8 4 2 1 0 -1
  if $trim_bit > 0
    let trim_try = $trim_code + $trim_bit
  else
    let trim_try = $trim_code - $trim_bit
  end
  if trim_try <= 15
    let b0 = trim_try - 2*floor(trim_try/2)
    let b1 = floor(trim_try/2) - 2*floor(trim_try/4)
    let b2 = floor(trim_try/4) - 2*floor(trim_try/8)
    let b3 = floor(trim_try/8)
    alterparam trim_b0 = $&b0
    alterparam trim_b1 = $&b1
    alterparam trim_b2 = $&b2
    alterparam trim_b3 = $&b3
    reset
    ac lin 1 2e6 2e6
    let trs_fc = 2e6*abs(real(i(vtrr)))/abs(imag(i(vtrc)))
    let trs_miss = abs(ln(trs_fc/9.474e6))
    if $trim_bit > 0
      if trs_fc > 9.474e6
        set trim_code = "$&trim_try"
      end
    end
    if $trim_bit = 0
      set trim_miss = "$&trs_miss"
      set trim_fc = "$&trs_fc"
    end
    if $trim_bit = -1
      if trs_miss < $trim_miss
        set trim_code = "$&trim_try"
        set trim_fc = "$&trs_fc"
      end
    end
  end
  destroy all
end

* the code found, for the runs that follow
let trim_code = $trim_code
let trim_fc_mhz = $trim_fc/1e6
let b0 = trim_code - 2*floor(trim_code/2)
let b1 = floor(trim_code/2) - 2*floor(trim_code/4)
let b2 = floor(trim_code/4) - 2*floor(trim_code/8)
let b3 = floor(trim_code/8)
alterparam trim_b0 = $&b0
alterparam trim_b1 = $&b1
alterparam trim_b2 = $&b2
alterparam trim_b3 = $&b3
reset
print trim_code trim_fc_mhz
destroy all
.endc
