model_retime: delay of every DAC unit from the falling clock edge, through the retime cell, into held virtual grounds
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.5
vvrefp vrefp_s 0 0.9
rvrefp vrefp_s vrefp 10
vvrefn vrefn_s 0 0.3
rvrefn vrefn_s vrefn 10
xwrp vrefp 0 cparasitic c=60f
xwrn vrefn 0 cparasitic c=60f

* 128 MHz through 50 Ohm with 60 ps edges, falling edges at 1 ns + k T
vclk clk_s 0 pulse({vdd} 0 1n 60p 60p 3.846n 7.8125n)
rclk clk_s clk 50

* Decision j rises 0.7 ns before falling edge j + 1 and falls 0.7 ns before
* edge 14 - j, while the clock is high, so the units step up in order and
* down in reverse order. Edge 0 is left unused, because the first edge after
* the operating point runs 8 ps late. 1 kOhm stands for the SR latch.
vq0 q0_s 0 pulse(0 {vdd} {0.3n + 1*7.8125n} 80p 80p {13*7.8125n - 80p} 1)
rq0 q0_s q0 1k
xwq0 q0 0 cparasitic c=8f
vq1 q1_s 0 pulse(0 {vdd} {0.3n + 2*7.8125n} 80p 80p {11*7.8125n - 80p} 1)
rq1 q1_s q1 1k
xwq1 q1 0 cparasitic c=8f
vq2 q2_s 0 pulse(0 {vdd} {0.3n + 3*7.8125n} 80p 80p {9*7.8125n - 80p} 1)
rq2 q2_s q2 1k
xwq2 q2 0 cparasitic c=8f
vq3 q3_s 0 pulse(0 {vdd} {0.3n + 4*7.8125n} 80p 80p {7*7.8125n - 80p} 1)
rq3 q3_s q3 1k
xwq3 q3 0 cparasitic c=8f
vq4 q4_s 0 pulse(0 {vdd} {0.3n + 5*7.8125n} 80p 80p {5*7.8125n - 80p} 1)
rq4 q4_s q4 1k
xwq4 q4 0 cparasitic c=8f
vq5 q5_s 0 pulse(0 {vdd} {0.3n + 6*7.8125n} 80p 80p {3*7.8125n - 80p} 1)
rq5 q5_s q5 1k
xwq5 q5 0 cparasitic c=8f
vq6 q6_s 0 pulse(0 {vdd} {0.3n + 7*7.8125n} 80p 80p {1*7.8125n - 80p} 1)
rq6 q6_s q6 1k
xwq6 q6 0 cparasitic c=8f

xr vdd 0 clk clkc q0 q1 q2 q3 q4 q5 q6 d0 d1 d2 d3 d4 d5 d6
+ a0 a1 a2 a3 a4 a5 a6 ab0 ab1 ab2 ab3 ab4 ab5 ab6
+ b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 retime

* comparator clock wire, decision outputs, DAC drive lines across each array
xwclk clkc 0 cparasitic c=40f
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f
cd4 d4 0 5f
cd5 d5 0 5f
cd6 d6 0 5f
xwa0 a0 0 cparasitic c=8f
xwa1 a1 0 cparasitic c=8f
xwa2 a2 0 cparasitic c=8f
xwa3 a3 0 cparasitic c=8f
xwa4 a4 0 cparasitic c=8f
xwa5 a5 0 cparasitic c=8f
xwa6 a6 0 cparasitic c=8f
xwab0 ab0 0 cparasitic c=8f
xwab1 ab1 0 cparasitic c=8f
xwab2 ab2 0 cparasitic c=8f
xwab3 ab3 0 cparasitic c=8f
xwab4 ab4 0 cparasitic c=8f
xwab5 ab5 0 cparasitic c=8f
xwab6 ab6 0 cparasitic c=8f
xwb0 b0 0 cparasitic c=8f
xwb1 b1 0 cparasitic c=8f
xwb2 b2 0 cparasitic c=8f
xwb3 b3 0 cparasitic c=8f
xwb4 b4 0 cparasitic c=8f
xwb5 b5 0 cparasitic c=8f
xwb6 b6 0 cparasitic c=8f
xwbb0 bb0 0 cparasitic c=8f
xwbb1 bb1 0 cparasitic c=8f
xwbb2 bb2 0 cparasitic c=8f
xwbb3 bb3 0 cparasitic c=8f
xwbb4 bb4 0 cparasitic c=8f
xwbb5 bb5 0 cparasitic c=8f
xwbb6 bb6 0 cparasitic c=8f

* both DACs into virtual grounds held at 0.6 V, Rin inputs held there too
xd1 vdd 0 vrefp vrefn vg1p vg1n vg1p vg1n a0 a1 a2 a3 a4 a5 a6 ab0 ab1 ab2 ab3 ab4 ab5 ab6 dac1
xd2 vdd 0 vrefp vrefn vg2p vg2n b0 b1 b2 b3 b4 b5 b6 bb0 bb1 bb2 bb3 bb4 bb5 bb6 dac2
vg1p vg1p 0 0.6
vg1n vg1n 0 0.6
vg2p vg2p 0 0.6
vg2n vg2n 0 0.6

.control
set num_threads=1
option klu
* reltol 3e-4 and steps up to 100 ps move the delays by about 1 ps from a
* 2 ps step at reltol 1e-4; the check run sets fine
if $?fine
  option reltol=1e-4
  set maxstep = 2p
else
  option reltol=3e-4
  set maxstep = 100p
end
save v(clk) i(vg1p) i(vg1n) i(vg2p) i(vg2n)
tran 10p 114.4n 0 $maxstep
let half = v(clk)[0]/2
let period = 7.8125e-9
let idiff1 = (i(vg1p) - i(vg1n))/2
let idiff2 = (i(vg2p) - i(vg2n))/2

* falling edge to half of each unit's differential current step, up and down
foreach j 0 1 2 3 4 5 6
  foreach down 0 1
    let slot = 1 + $j + $down*(13 - 2*$j)
    set edge = rise
    if $down = 1
      set edge = fall
    end
    let tedge = 1e-9 + slot*period
    let tfrom = tedge - 0.3e-9
    let tafter = tedge + 3.6e-9
    meas tran tclock when v(clk)=$&half fall=1 td=$&tfrom
    foreach d 1 2
      meas tran before find idiff$d at=$&tedge
      meas tran after find idiff$d at=$&tafter
      let level = (before + after)/2
      meas tran tcurrent when idiff$d=$&level cross=1 td=$&tedge
      let delay = (tcurrent - tclock)*1e12
      echo "dac{$d}_{$edge}_ps_$j = $&delay"
    end
  end
end
.endc
.end
