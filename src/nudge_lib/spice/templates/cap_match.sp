* nudge-lib: delay-matched run of ${cell} pin ${pin}: an ${driver} driver into lumped loads of the written rise and fall capacitance
.include "${model_file}"
.include "${netlist}"
.temp ${temp}
.option klu rshunt=1e11 method=gear chgtol=1e-16 trtol=0.15 abstol=1.17e-09
VVDD VDD 0 ${vdd}
VVSS VSS 0 0
VDRIVER driver_in 0 PWL(${driver_pwl})
XRISE ${ports_rise} ${driver}
XFALL ${ports_fall} ${driver}
CRISE load_rise 0 ${c_rise}f
CFALL load_fall 0 ${c_fall}f
.tran ${tstep}p ${tstop}p
.meas tran delay_rise TRIG v(driver_in) VAL=${vin_fall} FALL=1 TD=${r0}p TARG v(load_rise) VAL=${vout_rise} RISE=1 TD=${r0}p
.meas tran delay_fall TRIG v(driver_in) VAL=${vin_rise} RISE=1 TD=${f0}p TARG v(load_fall) VAL=${vout_fall} FALL=1 TD=${f0}p
.end
