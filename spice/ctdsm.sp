* ctdsm: second-order continuous-time delta-sigma modulator, 3-bit, 128 MHz
.subckt ctdsm VDD VSS VINP VINN VREFP VREFN VCM IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3
+ D0 D1 D2 D3 D4 D5 D6

XBIAS VDD VSS IBIAS IB1 IBC1 IB2 IBC2 bias

XI1 VDD VSS VINP VINN VREFP VREFN VCM X2P X2N X1P X1N X1P X1N CM1 CM1
+ TRIM0 TRIM1 TRIM2 TRIM3 IB1 IBC1
+ A0 A1 A2 A3 A4 A5 A6 AB0 AB1 AB2 AB3 AB4 AB5 AB6 int1
XI2 VDD VSS X1P X1N VREFP VREFN VCM X2P X2N X2P X2N CM2 CM2
+ TRIM0 TRIM1 TRIM2 TRIM3 IB2 IBC2
+ B0 B1 B2 B3 B4 B5 B6 BB0 BB1 BB2 BB3 BB4 BB5 BB6 int2

XQ VDD VSS VREFP VREFN X2P X2N CLKC Q0 Q1 Q2 Q3 Q4 Q5 Q6 quant

XR VDD VSS CLK CLKC Q0 Q1 Q2 Q3 Q4 Q5 Q6 D0 D1 D2 D3 D4 D5 D6
+ A0 A1 A2 A3 A4 A5 A6 AB0 AB1 AB2 AB3 AB4 AB5 AB6
+ B0 B1 B2 B3 B4 B5 B6 BB0 BB1 BB2 BB3 BB4 BB5 BB6 retime

* wire loads: references and decision lines between the blocks
XCW1 VREFP VSS cparasitic c=60f
XCW2 VREFN VSS cparasitic c=60f
XCW3 VCM VSS cparasitic c=40f
XCW4 Q0 VSS cparasitic c=8f
XCW5 Q1 VSS cparasitic c=8f
XCW6 Q2 VSS cparasitic c=8f
XCW7 Q3 VSS cparasitic c=8f
XCW8 Q4 VSS cparasitic c=8f
XCW9 Q5 VSS cparasitic c=8f
XCW10 Q6 VSS cparasitic c=8f

* wire loads: bias lines to both integrators, DAC drive lines across each array
XCW11 IB1 VSS cparasitic c=20f
XCW12 IBC1 VSS cparasitic c=20f
XCW13 IB2 VSS cparasitic c=20f
XCW14 IBC2 VSS cparasitic c=20f
XCW15 A0 VSS cparasitic c=8f
XCW16 A1 VSS cparasitic c=8f
XCW17 A2 VSS cparasitic c=8f
XCW18 A3 VSS cparasitic c=8f
XCW19 A4 VSS cparasitic c=8f
XCW20 A5 VSS cparasitic c=8f
XCW21 A6 VSS cparasitic c=8f
XCW22 AB0 VSS cparasitic c=8f
XCW23 AB1 VSS cparasitic c=8f
XCW24 AB2 VSS cparasitic c=8f
XCW25 AB3 VSS cparasitic c=8f
XCW26 AB4 VSS cparasitic c=8f
XCW27 AB5 VSS cparasitic c=8f
XCW28 AB6 VSS cparasitic c=8f
XCW29 B0 VSS cparasitic c=8f
XCW30 B1 VSS cparasitic c=8f
XCW31 B2 VSS cparasitic c=8f
XCW32 B3 VSS cparasitic c=8f
XCW33 B4 VSS cparasitic c=8f
XCW34 B5 VSS cparasitic c=8f
XCW35 B6 VSS cparasitic c=8f
XCW36 BB0 VSS cparasitic c=8f
XCW37 BB1 VSS cparasitic c=8f
XCW38 BB2 VSS cparasitic c=8f
XCW39 BB3 VSS cparasitic c=8f
XCW40 BB4 VSS cparasitic c=8f
XCW41 BB5 VSS cparasitic c=8f
XCW42 BB6 VSS cparasitic c=8f
.ends ctdsm
