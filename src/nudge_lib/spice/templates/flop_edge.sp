* nudge-lib: ${cell} ${related_pin} -> ${pin} (${timing_type}), ${related_pin} slew ${slew_ps} ps, load ${load_ff} fF
.include "${model_file}"
.include "${netlist}"
.temp ${temp}
* solver settings chosen on SDFHx1, whose operating point or transient failed in 24 of 84 decks with
* the defaults: gear integration with the tolerances of signoff's own decks, and a 100 Gohm shunt
* on every node for the storage loops' operating point (DFFHQNx1 CLK->QN moves by 0.02 ps)
.option klu rshunt=1e11 method=gear chgtol=1e-16 trtol=0.15 abstol=1.17e-09
* largest step as in the constraint decks: with ngspice's own (a fiftieth of the run, 73 ps)
* DFFHQNx1 at a 320 ps clock slew and 0.45 fF stopped on "timestep too small"
VVDD VDD 0 ${vdd}
VVSS VSS 0 0
* three clock edges, the first sets the state
${sources}
X1 ${ports} ${cell}
CLOAD ${pin} 0 ${load_ff}f
.tran ${tstep}p ${tstop}p 0 ${tmax}p
* output values around each edge
.meas tran v_before_fall FIND v(${pin}) AT=${t_fall}p
.meas tran v_after_fall FIND v(${pin}) AT=${t_fall_end}p
.meas tran v_before_rise FIND v(${pin}) AT=${t_rise}p
.meas tran v_after_rise FIND v(${pin}) AT=${t_rise_end}p
.meas tran cell_fall TRIG v(${related_pin}) VAL=${vin_edge} ${clk_edge}=1 TD=${t_fall}p TARG v(${pin}) VAL=${vout_fall} FALL=1 TD=${t_fall}p
.meas tran fall_transition TRIG v(${pin}) VAL=${vslew_hi_fall} FALL=1 TD=${t_fall}p TARG v(${pin}) VAL=${vslew_lo_fall} FALL=1 TD=${t_fall}p
.meas tran cell_rise TRIG v(${related_pin}) VAL=${vin_edge} ${clk_edge}=1 TD=${t_rise}p TARG v(${pin}) VAL=${vout_rise} RISE=1 TD=${t_rise}p
.meas tran rise_transition TRIG v(${pin}) VAL=${vslew_lo_rise} RISE=1 TD=${t_rise}p TARG v(${pin}) VAL=${vslew_hi_rise} RISE=1 TD=${t_rise}p
.end
