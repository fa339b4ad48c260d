* nudge-lib: DC sweep of the pull-down network of ${cell} output ${output} (${ndev} NMOS, gates at ${vdd} V), ${temp} C
* The devices as connected in the cell, the extraction's resistors and capacitors left out.
.include "${model_file}"
.temp ${temp}
VD out 0 0
VG g 0 ${vdd}
${fixed}
${devices}
.dc VD 0 ${vdd} ${vstep}
.control
run
wrdata sweep.txt -i(VD)
.endc
.end
