* nudge-lib: path playback ${label} at ${level}
.include "${model_file}"
.include "${netlist}"
.temp ${temp}
* the solver settings of the sequential decks (see the pin capacitance deck)
.option klu rshunt=1e11 method=gear chgtol=1e-16 trtol=0.15 abstol=1.17e-09
VVDD VDD 0 ${vdd}
VVSS VSS 0 0
* path nets ${nets}
* ideal clock and the launching flip-flop's data
${sources}
* launch, stages and capture
${stages}
* other gates on the path nets
${loads}
.tran ${tstep}p ${tstop}p 0 ${tmax}p
${measures}
.end
