* nudge-lib: input capacitance of ${cell} pin ${pin}: charge into the pin over a full swing, rise and fall after a warm-up rise and fall
.include "${model_file}"
.include "${netlist}"
.temp ${temp}
* solver settings chosen on SDFHx1, whose operating point or transient failed in 24 of 84 decks with
* the defaults: gear integration with the tolerances of signoff's own decks, and a 100 Gohm shunt
* on every node for the storage loops' operating point (DFFHQNx1 CLK->QN moves by 0.02 ps)
.option klu rshunt=1e11 method=gear chgtol=1e-16 trtol=0.15 abstol=1.17e-09
VVDD VDD 0 ${vdd}
VVSS VSS 0 0
${sources}
X1 ${ports} ${cell}
.tran ${tstep}p ${tstop}p
.meas tran q_rise INTEG i(VPIN) FROM=${r0}p TO=${r1}p
.meas tran q_fall INTEG i(VPIN) FROM=${f0}p TO=${f1}p
.end
