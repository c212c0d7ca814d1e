* first integrator: Rin, DAC1, C1 banks, resonator Rg and OTA1
* OAP/OAN are the OTA outputs and OUTP/OUTN the network; CMO/CMC the CMFB
* amplifier output and the OTA's CM control. The level above joins each pair.
.subckt int1 VDD VSS VINP VINN VREFP VREFN VCM V2P V2N OAP OAN OUTP OUTN CMO CMC
+ T0 T1 T2 T3 IB IBC A0 A1 A2 A3 A4 A5 A6 AB0 AB1 AB2 AB3 AB4 AB5 AB6

* outer dac and input resistors in one array
* a unit high pulls VGP toward VREFN
XDAC VDD VSS VREFP VREFN VINP VINN VGP VGN A0 A1 A2 A3 A4 A5 A6 AB0 AB1 AB2 AB3 AB4 AB5 AB6 dac1

* integrating capacitors, feedback from the opposite output
XCBP VDD VSS OUTN VGP T0 T1 T2 T3 capbank1
XCBN VDD VSS OUTP VGN T0 T1 T2 T3 capbank1

* resonator, 204 kOhm rhigh: 62.9 um of rhigh at 0.5 um; cross-coupled so that a
* positive int2 output draws current out of VGP
XRGP V2N VGP VSS rhigh w=0.5e-6 l=62.9e-6 m=1 b=0
XRGN V2P VGN VSS rhigh w=0.5e-6 l=62.9e-6 m=1 b=0

XOTA VDD VSS VGP VGN OAP OAN VCM CMO CMC IB IBC ota1

* routing between the three drawn cells and on to int2, which is not drawn:
* about 100 um of metal3 on each net, estimated; the wiring inside the cells
* is extracted (make pex)
XCW1 VGP VSS cparasitic c=10f
XCW2 VGN VSS cparasitic c=10f
XCW3 OUTP VSS cparasitic c=10f
XCW4 OUTN VSS cparasitic c=10f
.ends int1
