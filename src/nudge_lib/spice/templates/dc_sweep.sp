* nudge-lib: DC sweep of ${device} (${model}, l=${l}, nfin=${nfin}) at Vgs = ${vdd} V, ${temp} C
.include "${model_file}"
.temp ${temp}
VD d 0 0
VG g 0 ${vdd}
ND d g 0 0 ${model} l=${l} nfin=${nfin}
.dc VD 0 ${vdd} ${vstep}
.control
run
wrdata sweep.txt -i(VD)
.endc
.end
