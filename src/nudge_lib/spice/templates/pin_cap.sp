* nudge-lib: input capacitance of ${cell} pin ${pin}, side state ${state}: charge over a full swing from an ideal source, and charge while an ${driver} driver crosses its delay thresholds, each after a warm-up rise and fall
.include "${model_file}"
.include "${netlist}"
${driver_include}
.temp ${temp}
* solver settings chosen on SDFHx1, whose operating point or transient failed in 24 of 84 decks with
* the defaults: gear integration with the tolerances of signoff's own decks, and a 100 Gohm shunt
* on every node for the storage loops' operating point (DFFHQNx1 CLK->QN moves by 0.02 ps)
.option klu rshunt=1e11 method=gear chgtol=1e-16 trtol=0.15 abstol=1.17e-09
VVDD VDD 0 ${vdd}
VVSS VSS 0 0
${sources}
* full swing from the ideal source
X1 ${ports_full} ${cell}
* window charge through the probe between driver and pin
XDRIVER ${driver_ports} ${driver}
VPROBE driver_out pin_window 0
X2 ${ports_window} ${cell}
.tran ${tstep}p ${tstop}p
.control
run
meas tran q_rise INTEG i(VPIN) FROM=${r0}p TO=${r1}p
meas tran q_fall INTEG i(VPIN) FROM=${f0}p TO=${f1}p
meas tran t_rise_from WHEN v(driver_in)=${vin_fall} FALL=1 TD=${r0}p
meas tran t_rise_to WHEN v(pin_window)=${vout_rise} RISE=1 TD=${r0}p
meas tran v_rise_from FIND v(pin_window) AT=$$&t_rise_from
meas tran v_rise_to FIND v(pin_window) AT=$$&t_rise_to
meas tran q_window_rise INTEG i(VPROBE) FROM=$$&t_rise_from TO=$$&t_rise_to
meas tran t_fall_from WHEN v(driver_in)=${vin_rise} RISE=1 TD=${f0}p
meas tran t_fall_to WHEN v(pin_window)=${vout_fall} FALL=1 TD=${f0}p
meas tran v_fall_from FIND v(pin_window) AT=$$&t_fall_from
meas tran v_fall_to FIND v(pin_window) AT=$$&t_fall_to
meas tran q_window_fall INTEG i(VPROBE) FROM=$$&t_fall_from TO=$$&t_fall_to
.endc
.end
