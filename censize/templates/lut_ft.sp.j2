fT of {{ device }} from its current gain at {{ corner }}, {{ temp }} C, L = {{ l_um }} um
.lib cornerMOS{{ family }}.lib {{ corner }}
.temp {{ temp }}

vd d 0 {{ vds }}
vg g 0 dc {{ vgs }} ac 1
xm d g 0 0 {{ device }} w={{ w_um }}u l={{ l_um }}u ng=1

.control
ac dec 100 1e6 1e13
let beta = abs(i(vd)) / abs(i(vg))
meas ac ft when beta=1
.endc
.end
