* nudge-lib: ${cell} ${related_pin} -> ${pin} (${timing_type}, ${sense}), ${related_pin} slew ${slew_ps} ps, loads ${loads} fF
.include "${model_file}"
.include "${netlist}"
.temp ${temp}
.option klu
VVDD VDD 0 ${vdd}
VVSS VSS 0 0
* side state ${state}, other inputs static
${sources}
.tran ${tstep}p ${tstop}p
${loads_block}
.end
