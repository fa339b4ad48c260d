* nudge-lib: ${cell} ${pin} setup and hold against ${related_pin}, ${pin} slew ${slew_d} ps, ${related_pin} slew ${slew_clk} ps
.include "${model_file}"
.include "${netlist}"
.temp ${temp}
.option klu
VVDD VDD 0 ${vdd}
VVSS VSS 0 0
* two clock cycles per test, the first sets the state
${sources}
X1 ${ports} ${cell}
CLOAD ${out} 0 ${load_ff}f
.tran ${tstep}p ${tstop}p 0 ${tmax}p
${measures}
.end
