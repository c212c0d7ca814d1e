model_rc: Rin C1 and R21 C2 of every trim code, from replicas at 2 MHz

vvdd vdd 0 {vdd}
vvcm vcm 0 0.6
vtrim0 trim0_s 0 0
vtrim1 trim1_s 0 0
vtrim2 trim2_s 0 0
vtrim3 trim3_s 0 0
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k
rtrim3 trim3_s trim3 1k

* Rin as drawn, four strings of three 10.5 kOhm segments, and one C1 bank,
* each from the drive to a node held at VCM as the virtual ground is
vs1 s1 vcm dc 0 ac 1
xr1a0 s1 r1a0 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xr1b0 r1a0 r1b0 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xr1c0 r1b0 r1 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xr1a1 s1 r1a1 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xr1b1 r1a1 r1b1 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xr1c1 r1b1 r1 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xr1a2 s1 r1a2 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xr1b2 r1a2 r1b2 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xr1c2 r1b2 r1 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xr1a3 s1 r1a3 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xr1b3 r1a3 r1b3 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
xr1c3 r1b3 r1 0 rppd w=1e-6 l=40.6e-6 m=1 b=0
vr1 r1 vcm 0
xc1 vdd 0 s1 c1 trim0 trim1 trim2 trim3 capbank1
vc1 c1 vcm 0

* R21 as drawn and one C2 bank
vs2 s2 vcm dc 0 ac 1
xr2 s2 r2 0 rppd w=2e-6 l=42.29e-6 m=1 b=0
vr2 r2 vcm 0
xc2 vdd 0 s2 c2 trim0 trim1 trim2 trim3 capbank2
vc2 c2 vcm 0

.control
set num_threads=1
option klu
op
let supply = v(vdd)
set supply = "$&supply"
destroy all

* RC = Im(I_C) / (omega Re(I_R)), against 7.876 kOhm 2.1 pF and 5.5 kOhm 2.0 pF
let code = 0
while code < 16
  let bits = code
  foreach bit 0 1 2 3
    let high = bits - 2*floor(bits/2)
    let level = high*$supply
    alter vtrim$bit dc = $&level
    let bits = floor(bits/2)
  end
  ac lin 1 2e6 2e6
  let rc1 = abs(imag(i(vc1))/real(i(vr1)))/(2*pi*2e6)/(7.876e3*2.1e-12)
  let rc2 = abs(imag(i(vc2))/real(i(vr2)))/(2*pi*2e6)/(5.5e3*2.0e-12)
  set index = "$&code"
  echo "rc1_$index = $&rc1"
  echo "rc2_$index = $&rc2"
  let code = code + 1
  setplot const
  destroy ac1
end
.endc
.end
