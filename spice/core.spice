* Drawn output core
.include outpair.spice
.include replica.spice

.subckt core GP GN S1P S1N VPR OUT VTT TB TAILF TR NF PWELL PWELLR KNOB CASG SDRN SENSE OUTF SRF VDD VSS
xout GP GN OUT VTT TB TAILF VSS outpair
xrep GP GN S1P S1N VPR OUT TB TR NF PWELL PWELLR KNOB CASG SDRN SENSE OUTF SRF VDD VSS replica
.ends core
