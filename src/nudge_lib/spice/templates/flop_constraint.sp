* nudge-lib: ${cell} ${pin} setup and hold against ${related_pin}, ${pin} slew ${slew_d} ps, ${related_pin} slew ${slew_clk} ps
.include "${model_file}"
.include "${netlist}"
.temp ${temp}
* solver settings chosen on SDFHx1, whose operating point or transient failed in 24 of 84 decks with
* the defaults: gear integration with the tolerances of signoff's own decks, and a 100 Gohm shunt
* on every node for the storage loops' operating point (DFFHQNx1 CLK->QN moves by 0.02 ps)
.option klu rshunt=1e11 method=gear chgtol=1e-16 trtol=0.15 abstol=1.17e-09
VVDD VDD 0 ${vdd}
VVSS VSS 0 0
* two clock cycles per test, the first sets the state
${sources}
X1 ${ports} ${cell}
CLOAD ${out} 0 ${load_ff}f
.tran ${tstep}p ${tstop}p 0 ${tmax}p
${measures}
.end
