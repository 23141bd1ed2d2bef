* Drawn output core
.include outpair.spice
.include replica.spice

.subckt core GP GN OUT VTT TB TAILF TR NB KNOB CASG SDRN SENSE OUTF SRF VDD VSS
xout GP GN OUT VTT TB TAILF VSS outpair
xrep GP GN OUT TB TR NB KNOB CASG SDRN SENSE OUTF SRF VDD VSS replica
.ends core
