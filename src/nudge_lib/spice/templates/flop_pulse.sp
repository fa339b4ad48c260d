* nudge-lib: ${cell} ${pin} min_pulse_width, ${pin} slew ${slew_clk} ps, ${state}, load ${load_ff} fF
.include "${model_file}"
.include "${netlist}"
.temp ${temp}
* the solver settings of flop_constraint.sp
.option klu rshunt=1e11 method=gear chgtol=1e-16 trtol=0.15 abstol=1.17e-09
VVDD VDD 0 ${vdd}
VVSS VSS 0 0
* per test an earlier cycle sets the output, then the data moves and the pulse follows
${sources}
X1 ${ports} ${cell}
CLOAD ${out} 0 ${load_ff}f
.tran ${tstep}p ${tstop}p 0 ${tmax}p
${measures}
.end
