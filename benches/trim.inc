* trim search: a replica of Rin (four strings of three 10.5 kOhm segments, as
* drawn) and one C1 bank, each between the AC drive and a node held at VCM, so
* the bank's switch strays sit on a held node as they do on the virtual ground;
* int1's unity-gain frequency is f I_R / Im(I_C)
vtrs trs_s vcm dc 0 ac 1
xrtrs0a trs_s trs_0a 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xrtrs0b trs_0a trs_0b 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xrtrs0c trs_0b trs_r 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xrtrs1a trs_s trs_1a 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xrtrs1b trs_1a trs_1b 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xrtrs1c trs_1b trs_r 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xrtrs2a trs_s trs_2a 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xrtrs2b trs_2a trs_2b 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xrtrs2c trs_2b trs_r 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xrtrs3a trs_s trs_3a 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xrtrs3b trs_3a trs_3b 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xrtrs3c trs_3b trs_r 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
vtrr trs_r vcm 0
xctrs vdd 0 trs_s trs_c trim0 trim1 trim2 trim3 capbank1
vtrc trs_c vcm 0

* Successive approximation from the top bit keeps the largest code whose
* frequency lies above 1/(2 pi 7.876k 2.1p) = 9.623 MHz, then the nearer of it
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
    let trs_miss = abs(ln(trs_fc/9.623e6))
    if $trim_bit > 0
      if trs_fc > 9.623e6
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
