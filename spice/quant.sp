* 3-bit flash: seven StrongARM comparators on the reference ladder
* Q0 has the lowest threshold (-225 mV differential), Q6 the highest
.subckt quant VDD VSS VREFP VREFN INP INN CLK Q0 Q1 Q2 Q3 Q4 Q5 Q6

XLAD VREFP VREFN VSS TM3 TM2 TM1 T0 TP1 TP2 TP3 ladder

* threshold REFP - REFN
XC0 VDD VSS CLK INP INN TM3 TP3 Q0 QB0 cmp
XC1 VDD VSS CLK INP INN TM2 TP2 Q1 QB1 cmp
XC2 VDD VSS CLK INP INN TM1 TP1 Q2 QB2 cmp
XC3 VDD VSS CLK INP INN T0 T0 Q3 QB3 cmp
XC4 VDD VSS CLK INP INN TP1 TM1 Q4 QB4 cmp
XC5 VDD VSS CLK INP INN TP2 TM2 Q5 QB5 cmp
XC6 VDD VSS CLK INP INN TP3 TM3 Q6 QB6 cmp

* wire loads: taps and clock run along the bank
XCW1 CLK VSS cparasitic c=40f
XCW2 TM3 VSS cparasitic c=10f
XCW3 TM2 VSS cparasitic c=10f
XCW4 TM1 VSS cparasitic c=10f
XCW5 T0 VSS cparasitic c=10f
XCW6 TP1 VSS cparasitic c=10f
XCW7 TP2 VSS cparasitic c=10f
XCW8 TP3 VSS cparasitic c=10f
.ends quant
