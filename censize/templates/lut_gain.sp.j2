common-source gain of {{ device }} on an ideal current load at {{ corner }}, {{ temp }} C, L = {{ l_um }} um
.lib cornerMOS{{ family }}.lib {{ corner }}
.temp {{ temp }}

iload {{ load_from }} {{ load_to }} dc {{ id }}
vg g 0 dc {{ vgs }} ac 1
xm d g 0 0 {{ device }} w={{ w_um }}u l={{ l_um }}u ng=1

.control
op
let vds = {{ polarity }} * v(d)
print vds
ac dec 10 1 1e3
meas ac gain find vm(d) at=10
.endc
.end
