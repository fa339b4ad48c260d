* nudge-lib: DC sweep of the pull-down network of ${cell} output ${output} (${ndev} NMOS, gates at ${vdd} V), ${temp} C
.include "${model_file}"
.temp ${temp}
VD out 0 0
VG g 0 ${vdd}
${fixed}
* devices without the extraction's resistors and capacitors
${devices}
.dc VD 0 ${vdd} ${vstep}
.control
run
wrdata sweep.txt -i(VD)
.endc
.end
