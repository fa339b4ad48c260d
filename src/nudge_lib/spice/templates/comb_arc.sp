* nudge-lib: ${cell} ${related_pin} -> ${pin} (${timing_type}, ${sense}), ${related_pin} slew ${slew_ps} ps, load ${load_ff} fF
.include "${model_file}"
.include "${netlist}"
.temp ${temp}
.option klu
VVDD VDD 0 ${vdd}
VVSS VSS 0 0
* side state ${state}, other inputs static
${sources}
* XFALL makes ${pin} fall and XRISE makes it rise
XFALL ${ports_fall} ${cell}
XRISE ${ports_rise} ${cell}
CLOADFALL out_fall 0 ${load_ff}f
CLOADRISE out_rise 0 ${load_ff}f
.tran ${tstep}p ${tstop}p
* output rails around each edge
.meas tran v_before_fall FIND v(out_fall) AT=${t_edge}p
.meas tran v_after_fall FIND v(out_fall) AT=${t_end}p
.meas tran v_before_rise FIND v(out_rise) AT=${t_edge}p
.meas tran v_after_rise FIND v(out_rise) AT=${t_end}p
.meas tran cell_fall TRIG v(in_fall) VAL=${vin_fall} ${in_fall}=1 TD=${t_edge}p TARG v(out_fall) VAL=${vout_fall} FALL=1 TD=${t_edge}p
.meas tran fall_transition TRIG v(out_fall) VAL=${vslew_hi_fall} FALL=1 TD=${t_edge}p TARG v(out_fall) VAL=${vslew_lo_fall} FALL=1 TD=${t_edge}p
.meas tran cell_rise TRIG v(in_rise) VAL=${vin_rise} ${in_rise}=1 TD=${t_edge}p TARG v(out_rise) VAL=${vout_rise} RISE=1 TD=${t_edge}p
.meas tran rise_transition TRIG v(out_rise) VAL=${vslew_lo_rise} RISE=1 TD=${t_edge}p TARG v(out_rise) VAL=${vslew_hi_rise} RISE=1 TD=${t_edge}p
.end
