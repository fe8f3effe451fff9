gm/ID sweep of {{ device }} at {{ corner }}, {{ temp }} C, W = {{ w_um }} um, L = {{ l_um }} um
.lib cornerMOS{{ family }}.lib {{ corner }}
.temp {{ temp }}
.option reltol=1e-6

vd d 0 0
vg g 0 0
xm d g 0 0 {{ device }} w={{ w_um }}u l={{ l_um }}u ng=1

.control
{%- set op = "@n.xm.n" ~ device %}
save vd#branch {{ op }}[gm] {{ op }}[gds] {{ op }}[cgg] {{ op }}[cgsol] {{ op }}[cgdol]
save {{ op }}[cdd] {{ op }}[cjd] {{ op }}[vdss] {{ op }}[vth]
dc vg 0 {{ vgs_stop }} {{ vgs_step }} vd {{ vds_start }} {{ vds_stop }} {{ vds_step }}

* current into the drain, gate capacitance with both overlaps, drain capacitance with the gate-drain overlap
* and the junction
let id = {{ -polarity }} * i(vd)
let gm = {{ op }}[gm]
let gds = {{ op }}[gds]
let cgg = {{ op }}[cgg] + {{ op }}[cgsol] + {{ op }}[cgdol]
let cdd = {{ op }}[cdd] + {{ op }}[cgdol] + {{ op }}[cjd]
let cjd = {{ op }}[cjd]
let vdsat = {{ op }}[vdss]
let vth = {{ op }}[vth]
wrdata {{ data }} id gm gds cgg cdd cjd vdsat vth
.endc
.end
