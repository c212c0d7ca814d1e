capbank_ac: trim bank capacitance from TOP to VG at 2 MHz, and the series zero of the largest unit
.param b0=0 b1=1 b2=1 b3=0

vvdd vdd 0 {vdd}
vt0 t0_s 0 {vdd*b0}
vt1 t1_s 0 {vdd*b1}
vt2 t2_s 0 {vdd*b2}
vt3 t3_s 0 {vdd*b3}
rt0 t0_s t0 1k
rt1 t1_s t1 1k
rt2 t2_s t2 1k
rt3 t3_s t3 1k

* output side driven, virtual ground held at 0.6 V
vtop1 top1 0 dc 0.6 ac 1
vvg1 vg1 0 dc 0.6
xb1 vdd 0 top1 vg1 t0 t1 t2 t3 capbank1
vtop2 top2 0 dc 0.6 ac 1
vvg2 vg2 0 dc 0.6
xb2 vdd 0 top2 vg2 t0 t1 t2 t3 capbank2

.control
set num_threads=1

* trim 0, 6 and 15 at 2 MHz
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
reset
ac lin 1 2e6 2e6
let cap1_trim0_pf = imag(i(vvg1))/(2*pi*2e6)*1e12
let cap2_trim0_pf = imag(i(vvg2))/(2*pi*2e6)*1e12
alterparam b1=1
alterparam b2=1
reset
ac lin 1 2e6 2e6
let cap1_trim6_pf = imag(i(vvg1))/(2*pi*2e6)*1e12
let cap2_trim6_pf = imag(i(vvg2))/(2*pi*2e6)*1e12
alterparam b0=1
alterparam b3=1
reset
ac lin 1 2e6 2e6
let cap1_trim15_pf = imag(i(vvg1))/(2*pi*2e6)*1e12
let cap2_trim15_pf = imag(i(vvg2))/(2*pi*2e6)*1e12
let cap1_step_pct = 100*(cap1_trim15_pf - ac1.cap1_trim0_pf)/15/2.1
let cap2_step_pct = 100*(cap2_trim15_pf - ac1.cap2_trim0_pf)/15/2.0
let cap1_trim0_pf = ac1.cap1_trim0_pf
let cap2_trim0_pf = ac1.cap2_trim0_pf
let cap1_trim6_pf = ac2.cap1_trim6_pf
let cap2_trim6_pf = ac2.cap2_trim6_pf
print cap1_trim0_pf cap1_trim6_pf cap1_trim15_pf cap1_step_pct
print cap2_trim0_pf cap2_trim6_pf cap2_trim15_pf cap2_step_pct

* each unit alone at 100 MHz: its branch is the trim 2^k less the trim 0 admittance
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
reset
ac lin 1 100e6 100e6
let y1_off = i(vvg1)
let y2_off = i(vvg2)
foreach bit 0 1 2 3
  alterparam b$bit=1
  reset
  ac lin 1 100e6 100e6
  let z1 = 1/(i(vvg1) - ac4.y1_off)
  let z2 = 1/(i(vvg2) - ac4.y2_off)
  let f1 = -imag(z1)/real(z1)*100e6*1e-9
  let f2 = -imag(z2)/real(z2)*100e6*1e-9
  let r1 = real(z1)
  let r2 = real(z2)
  set zero1_$bit = "$&f1"
  set zero2_$bit = "$&f2"
  alterparam b$bit=0
end
let zeros1 = vector(4)
let zeros2 = vector(4)
let zeros1[0] = $zero1_0
let zeros1[1] = $zero1_1
let zeros1[2] = $zero1_2
let zeros1[3] = $zero1_3
let zeros2[0] = $zero2_0
let zeros2[1] = $zero2_1
let zeros2[2] = $zero2_2
let zeros2[3] = $zero2_3
let cap1_zero_ghz = zeros1[3]
let cap2_zero_ghz = zeros2[3]
let cap1_zero_min_ghz = vecmin(zeros1)
let cap2_zero_min_ghz = vecmin(zeros2)
let cap1_switch_ohm = r1
let cap2_switch_ohm = r2
print cap1_zero_ghz cap2_zero_ghz cap1_zero_min_ghz cap2_zero_min_ghz cap1_switch_ohm cap2_switch_ohm

* strays to ground at trim 6: each side driven alone, the other held
alterparam b1=1
alterparam b2=1
reset
alter vtop1 ac=0
alter vtop2 ac=0
alter vvg1 ac=1
alter vvg2 ac=1
ac lin 1 2e6 2e6
let cap1_vg_stray_ff = (imag(-i(vvg1))/(2*pi*2e6) - 1e-12*ac2.cap1_trim6_pf)*1e15
let cap2_vg_stray_ff = (imag(-i(vvg2))/(2*pi*2e6) - 1e-12*ac2.cap2_trim6_pf)*1e15
print cap1_vg_stray_ff cap2_vg_stray_ff
.endc
.end
