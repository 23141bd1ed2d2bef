* PRBS7 data source, written by bench/prbs7_source.tcl; do not edit
* 20 settling bits, then one period of 127 bits from tdata, edges of tedge
vdin dinsrc 0 pwl(
+ 0 0
+ {tdata+0*tbit} 0
+ {tdata+0*tbit+tedge} {vdd}
+ {tdata+1*tbit} {vdd}
+ {tdata+1*tbit+tedge} 0
+ {tdata+3*tbit} 0
+ {tdata+3*tbit+tedge} {vdd}
+ {tdata+5*tbit} {vdd}
+ {tdata+5*tbit+tedge} 0
+ {tdata+7*tbit} 0
+ {tdata+7*tbit+tedge} {vdd}
+ {tdata+8*tbit} {vdd}
+ {tdata+8*tbit+tedge} 0
+ {tdata+9*tbit} 0
+ {tdata+9*tbit+tedge} {vdd}
+ {tdata+10*tbit} {vdd}
+ {tdata+10*tbit+tedge} 0
+ {tdata+11*tbit} 0
+ {tdata+11*tbit+tedge} {vdd}
+ {tdata+12*tbit} {vdd}
+ {tdata+12*tbit+tedge} 0
+ {tdata+13*tbit} 0
+ {tdata+13*tbit+tedge} {vdd}
+ {tdata+20*tbit} {vdd}
+ {tdata+20*tbit+tedge} 0
+ {tdata+26*tbit} 0
+ {tdata+26*tbit+tedge} {vdd}
+ {tdata+27*tbit} {vdd}
+ {tdata+27*tbit+tedge} 0
+ {tdata+32*tbit} 0
+ {tdata+32*tbit+tedge} {vdd}
+ {tdata+34*tbit} {vdd}
+ {tdata+34*tbit+tedge} 0
+ {tdata+38*tbit} 0
+ {tdata+38*tbit+tedge} {vdd}
+ {tdata+39*tbit} {vdd}
+ {tdata+39*tbit+tedge} 0
+ {tdata+40*tbit} 0
+ {tdata+40*tbit+tedge} {vdd}
+ {tdata+41*tbit} {vdd}
+ {tdata+41*tbit+tedge} 0
+ {tdata+44*tbit} 0
+ {tdata+44*tbit+tedge} {vdd}
+ {tdata+48*tbit} {vdd}
+ {tdata+48*tbit+tedge} 0
+ {tdata+50*tbit} 0
+ {tdata+50*tbit+tedge} {vdd}
+ {tdata+51*tbit} {vdd}
+ {tdata+51*tbit+tedge} 0
+ {tdata+54*tbit} 0
+ {tdata+54*tbit+tedge} {vdd}
+ {tdata+55*tbit} {vdd}
+ {tdata+55*tbit+tedge} 0
+ {tdata+56*tbit} 0
+ {tdata+56*tbit+tedge} {vdd}
+ {tdata+58*tbit} {vdd}
+ {tdata+58*tbit+tedge} 0
+ {tdata+60*tbit} 0
+ {tdata+60*tbit+tedge} {vdd}
+ {tdata+63*tbit} {vdd}
+ {tdata+63*tbit+tedge} 0
+ {tdata+64*tbit} 0
+ {tdata+64*tbit+tedge} {vdd}
+ {tdata+65*tbit} {vdd}
+ {tdata+65*tbit+tedge} 0
+ {tdata+66*tbit} 0
+ {tdata+66*tbit+tedge} {vdd}
+ {tdata+67*tbit} {vdd}
+ {tdata+67*tbit+tedge} 0
+ {tdata+69*tbit} 0
+ {tdata+69*tbit+tedge} {vdd}
+ {tdata+74*tbit} {vdd}
+ {tdata+74*tbit+tedge} 0
+ {tdata+75*tbit} 0
+ {tdata+75*tbit+tedge} {vdd}
+ {tdata+76*tbit} {vdd}
+ {tdata+76*tbit+tedge} 0
+ {tdata+80*tbit} 0
+ {tdata+80*tbit+tedge} {vdd}
+ {tdata+83*tbit} {vdd}
+ {tdata+83*tbit+tedge} 0
+ {tdata+86*tbit} 0
+ {tdata+86*tbit+tedge} {vdd}
+ {tdata+87*tbit} {vdd}
+ {tdata+87*tbit+tedge} 0
+ {tdata+89*tbit} 0
+ {tdata+89*tbit+tedge} {vdd}
+ {tdata+90*tbit} {vdd}
+ {tdata+90*tbit+tedge} 0
+ {tdata+92*tbit} 0
+ {tdata+92*tbit+tedge} {vdd}
+ {tdata+94*tbit} {vdd}
+ {tdata+94*tbit+tedge} 0
+ {tdata+95*tbit} 0
+ {tdata+95*tbit+tedge} {vdd}
+ {tdata+97*tbit} {vdd}
+ {tdata+97*tbit+tedge} 0
+ {tdata+98*tbit} 0
+ {tdata+98*tbit+tedge} {vdd}
+ {tdata+99*tbit} {vdd}
+ {tdata+99*tbit+tedge} 0
+ {tdata+100*tbit} 0
+ {tdata+100*tbit+tedge} {vdd}
+ {tdata+102*tbit} {vdd}
+ {tdata+102*tbit+tedge} 0
+ {tdata+103*tbit} 0
+ {tdata+103*tbit+tedge} {vdd}
+ {tdata+107*tbit} {vdd}
+ {tdata+107*tbit+tedge} 0
+ {tdata+108*tbit} 0
+ {tdata+108*tbit+tedge} {vdd}
+ {tdata+110*tbit} {vdd}
+ {tdata+110*tbit+tedge} 0
+ {tdata+113*tbit} 0
+ {tdata+113*tbit+tedge} {vdd}
+ {tdata+115*tbit} {vdd}
+ {tdata+115*tbit+tedge} 0
+ {tdata+116*tbit} 0
+ {tdata+116*tbit+tedge} {vdd}
+ {tdata+117*tbit} {vdd}
+ {tdata+117*tbit+tedge} 0
+ {tdata+119*tbit} 0
+ {tdata+119*tbit+tedge} {vdd}
+ {tdata+120*tbit} {vdd}
+ {tdata+120*tbit+tedge} 0
+ {tdata+121*tbit} 0
+ {tdata+121*tbit+tedge} {vdd}
+ {tdata+124*tbit} {vdd}
+ {tdata+124*tbit+tedge} 0
+ {tdata+125*tbit} 0
+ {tdata+125*tbit+tedge} {vdd}
+ {tdata+128*tbit} {vdd}
+ {tdata+128*tbit+tedge} 0
+ {tdata+130*tbit} 0
+ {tdata+130*tbit+tedge} {vdd}
+ {tdata+132*tbit} {vdd}
+ {tdata+132*tbit+tedge} 0
+ {tdata+134*tbit} 0
+ {tdata+134*tbit+tedge} {vdd}
+ {tdata+135*tbit} {vdd}
+ {tdata+135*tbit+tedge} 0
+ {tdata+136*tbit} 0
+ {tdata+136*tbit+tedge} {vdd}
+ {tdata+137*tbit} {vdd}
+ {tdata+137*tbit+tedge} 0
+ {tdata+138*tbit} 0
+ {tdata+138*tbit+tedge} {vdd}
+ {tdata+139*tbit} {vdd}
+ {tdata+139*tbit+tedge} 0
+ {tdata+140*tbit} 0
+ {tdata+140*tbit+tedge} {vdd}
+ )
