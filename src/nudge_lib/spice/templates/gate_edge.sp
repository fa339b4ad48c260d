* nudge-lib: ${cell} ${related_pin} -> ${pin} (${timing_type}), ${related_pin} slew ${slew_ps} ps, load ${load_ff} fF, ${states}
.include "${model_file}"
.include "${netlist}"
.temp ${temp}
* the solver settings of flop_edge.sp
.option klu rshunt=1e11 method=gear chgtol=1e-16 trtol=0.15 abstol=1.17e-09
VVDD VDD 0 ${vdd}
VVSS VSS 0 0
* a warm-up cycle, then the cycles whose clock edges are measured
${sources}
X1 ${ports} ${cell}
CLOAD ${pin} 0 ${load_ff}f
.tran ${tstep}p ${tstop}p
${measures}
.end
