* second integrator: R21, DAC2, Rz in series with the C2 banks, and OTA2
* OAP/OAN are the OTA outputs and OUTP/OUTN the network; CMO/CMC the CMFB
* amplifier output and the OTA's CM control. The level above joins each pair.
.subckt int2 VDD VSS V1P V1N VREFP VREFN VCM OAP OAN OUTP OUTN CMO CMC
+ T0 T1 T2 T3 IB IBC B0 B1 B2 B3 B4 B5 B6 BB0 BB1 BB2 BB3 BB4 BB5 BB6

* input resistors, 5.5 kOhm: 42.3 um of rppd at 2 um
XR21P V1P VGP VSS rppd w=2e-6 l=42.29e-6 m=1 b=0
XR21N V1N VGN VSS rppd w=2e-6 l=42.29e-6 m=1 b=0

* inner dac; through Rz it also steps the output at once (the direct path)
XDAC VDD VSS VREFP VREFN VGP VGN B0 B1 B2 B3 B4 B5 B6 BB0 BB1 BB2 BB3 BB4 BB5 BB6 dac2

* Rz, 2.5 kOhm: Rz C2 is 0.646 T, the outer proportional term
XRZP OUTN ZP VSS rppd w=2e-6 l=19.08e-6 m=1 b=0
XRZN OUTP ZN VSS rppd w=2e-6 l=19.08e-6 m=1 b=0
XCBP VDD VSS ZP VGP T0 T1 T2 T3 capbank2
XCBN VDD VSS ZN VGN T0 T1 T2 T3 capbank2

XOTA VDD VSS VGP VGN OAP OAN VCM CMO CMC IB IBC ota2

* wire loads: virtual grounds across DAC2, outputs to the comparator bank
XCW1 VGP VSS cparasitic c=15f
XCW2 VGN VSS cparasitic c=15f
XCW3 OUTP VSS cparasitic c=40f
XCW4 OUTN VSS cparasitic c=40f
.ends int2
