gm/ID sweep of {{ device }} at {{ corner }}, {{ temp }} C, W = {{ w_um }} um, L = {{ l_um }} um
.lib cornerMOS{{ family }}.lib {{ corner }}
.temp {{ temp }}
.option reltol=1e-6

vd d 0 0
vg g 0 0
xm d g 0 0 {{ device }} w={{ w_um }}u l={{ l_um }}u ng=1

.control
save vd#branch @n.xm.n{{ device }}[gm] @n.xm.n{{ device }}[gds] @n.xm.n{{ device }}[cgg] @n.xm.n{{ device }}[cgsol] @n.xm.n{{ device }}[cgdol]
dc vg 0 {{ vgs_stop }} {{ vgs_step }} vd {{ vds_start }} {{ vds_stop }} {{ vds_step }}
* drain current into the drain, and the gate capacitance with both overlaps
let id = {{ -polarity }} * i(vd)
let cgg = @n.xm.n{{ device }}[cgg] + @n.xm.n{{ device }}[cgsol] + @n.xm.n{{ device }}[cgdol]
wrdata {{ data }} id @n.xm.n{{ device }}[gm] @n.xm.n{{ device }}[gds] cgg
.endc
.end
