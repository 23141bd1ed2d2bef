rasdrv output stage model on PRBS7
* Run by bench/cal.tcl after bench/model.sp, with the model's parameters in
* settings.spice.
.include load.spice
.include settings.spice
.include prbs7.spice

.param vtt=0.93
.param tbit={1/bitrate} tedge=60p tdata=2n
.param tstop={tdata+147*tbit+2n}
.csparam tstop={tstop}

* Board rails
vvtt vtt 0 {vtt}
vterm vttboard 0 {vtt}

* PRBS7 data through 50 ohm and the pad
rdin dinsrc din 50
cpdin din 0 0.15p

* Output stage model
nstage din out vtt stage
.model stage rasdrv_out vdd={vdd} itail={itail} vrep={vrep} vzero={vzero} gain={gain} rout={rout} cout={cout} tau_switch={tau_switch} tau_replica={tau_replica}

* Pad, bond wire, line and far-end termination
cpout out 0 0.15p
xbw out pkg bondwire
xline pkg far line
rfar far vttboard 50

.control
tran 5p $&tstop 0 10p
wrdata far_model.txt v(far)
.endc
.end
