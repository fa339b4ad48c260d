* nudge-lib: I-V family of the pull-down network of ${cell} output ${output} (${ndev} NMOS), ${swept} swept, ${temp} C
.include "${model_file}"
.temp ${temp}
VD out 0 0
VS gs 0 0
VG g 0 ${vdd}
${fixed}
* devices without the extraction's resistors and capacitors
${devices}
.dc VD 0 ${vdd} ${vstep} VS 0 ${vdd} ${gstep}
.control
run
wrdata family.txt -i(VD) v(gs)
.endc
.end
