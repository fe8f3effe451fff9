drain capacitance of {{ device }} from its AC drain current at {{ corner }}, {{ temp }} C, L = {{ l_um }} um
.lib cornerMOS{{ family }}.lib {{ corner }}
.temp {{ temp }}

vd d 0 dc {{ vds }} ac 1
vg g 0 dc {{ vgs }}
xm d g 0 0 {{ device }} w={{ w_um }}u l={{ l_um }}u ng=1

.control
ac lin 1 1e6 1e6
let cdd = abs(imag(i(vd))) / (2 * pi * 1e6)
print cdd
.endc
.end
