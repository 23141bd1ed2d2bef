* rasdrv top level
.include predriver.spice
.include core.spice
.include opamp.spice
.include dac.spice
.include strongarm.spice

.subckt rasdrv DIN OUT VTT VREF RREF CLK CMP CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 CALEN VDD VSS

* Data path
xpre DIN CALEN PG GP GN S1P S1N VPR NB VDD VSS predriver
xcore GP GN S1P S1N VPR OUT VTT TB TAILF TR NF PWELL PWELLR KNOB CASG SDRN SENSE OUTF SRF VDD VSS core

* Servo, reference, sense cascode and rail amplifiers
xservo SRF OUTF KNOB NB VDD VSS opamp ccw=90
xrefamp REFP REFN REFG NBOOT VDD VSS opamp
xcasamp VRAIL SDRN CASG NB VDD VSS opamp ccw=56
xrailamp TAILF VRAIL PG NB VDD VSS opamp ccw=150

* Bias, tail DAC and calibration comparator
xdac CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CALEN VREF REFP REFN REFG SENSE RREF TB TR NB NBOOT NF VRAIL PWELL PWELLR VPR VDD VSS dac
xcmp CLK RREF VREF CMP VDD VSS strongarm
.ends rasdrv
