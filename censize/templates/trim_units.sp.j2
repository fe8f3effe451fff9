ring_osc trim unit candidates against one finger of M0, {{ length }} um long, {{ corner }}
.lib cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}

vvdd vdd 0 {{ vdd }}
vd drain 0 {{ vdd - vsd }}
ibias gate 0 {{ current }}
xdiode gate gate vdd vdd sg13_lv_pmos w={{ finger|um }} l={{ length|um }} ng=1
vref drain ref 0
xref ref gate vdd vdd sg13_lv_pmos w={{ finger|um }} l={{ length|um }} ng=1
{%- for kind, series, widths in candidates %}
{%- for width in widths %}
{%- set branch = "%s_%d" % (kind, loop.index0) %}
v{{ branch }} drain {{ branch }}_0 0
{%- for step in range(series) %}
{%- set high = "%s_%d" % (branch, step) %}
{%- set low = "vdd" if step == series - 1 else "%s_%d" % (branch, step + 1) %}
x{{ branch }}_{{ step }} {{ high }} gate {{ low }} vdd sg13_lv_pmos w={{ width|um }} l={{ length|um }} ng=1
{%- endfor %}
{%- endfor %}
{%- endfor %}

.control
op
let i_ref = i(vref)
print i_ref
{%- for kind, series, widths in candidates %}
{%- for width in widths %}
let i_{{ kind }}_{{ loop.index0 }} = i(v{{ kind }}_{{ loop.index0 }})
print i_{{ kind }}_{{ loop.index0 }}
{%- endfor %}
{%- endfor %}
.endc
.end
