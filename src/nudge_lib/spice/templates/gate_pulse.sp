* nudge-lib: ${cell} ${pin} min_pulse_width, ${pin} slew ${slew_clk} ps, ${state}, load ${load_ff} fF
.include "${model_file}"
.include "${netlist}"
.temp ${temp}
* the solver settings of flop_pulse.sp
.option klu rshunt=1e11 method=gear chgtol=1e-16 trtol=0.15 abstol=1.17e-09
VVDD VDD 0 ${vdd}
VVSS VSS 0 0
* a warm-up test first; per test a low phase with the enable asserted sets IQ = 1, then the data
* inputs move to the state and the pulse follows; a last enabled cycle closes the deck
${sources}
X1 ${ports} ${cell}
CLOAD ${out} 0 ${load_ff}f
.tran ${tstep}p ${tstop}p 0 ${tmax}p
${measures}
.end
