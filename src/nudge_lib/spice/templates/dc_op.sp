* nudge-lib: operating points of ${device} (${model}, l=${l}, nfin=${nfin}) at Vgs = ${vdd} V, ${temp} C
.include "${model_file}"
.temp ${temp}
VD d 0 ${vd1}
VG g 0 ${vdd}
ND d g 0 0 ${model} l=${l} nfin=${nfin}
.control
op
let id1 = -i(VD)
print id1
alter VD dc = ${vd2}
op
let id2 = -i(VD)
print id2
alter VD dc = ${vdd}
op
let id5 = -i(VD)
print id5
.endc
.end
