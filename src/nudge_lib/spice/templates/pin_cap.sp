* nudge-lib: input capacitance of ${cell} pin ${pin}: charge into the pin over a full swing, rise and fall
.include "${model_file}"
.include "${netlist}"
.temp ${temp}
.option klu
VVDD VDD 0 ${vdd}
VVSS VSS 0 0
${sources}
X1 ${ports} ${cell}
.tran ${tstep}p ${tstop}p
.meas tran q_rise INTEG i(VPIN) FROM=${r0}p TO=${r1}p
.meas tran q_fall INTEG i(VPIN) FROM=${f0}p TO=${f1}p
.end
