ring_osc mirror alone, M0 and the trim DAC at code {{ code }} into y held at {{ v_y }} V, {{ corner }}
.lib cornerMOSlv.lib mos_{{ process }}
.temp {{ temp }}
{%- macro mos(name, d, g, s, dev, units=1) -%}
x{{ name }} {{ d }} {{ g }} {{ s }} vdd {{ dev.model }} w={{ (dev.w_um * units)|um }} l={{ dev.l_um|um }} ng={{ dev.ng * units }}
{%- endmacro %}

vvdd vdd 0 {{ vdd }}
vy y 0 {{ v_y }}
ibias ibias 0 {{ ibias }}
{{ mos("mdiode", "ibias", "ibias", "vdd", device.mdiode) }}
{{ mos("m0", "y", "ibias", "vdd", device.m0) }}
{%- for name in trim.device %}
{%- set bit = loop.index0 %}
{%- if code // 2 ** bit % 2 %}
{%- for step in range(trim.series[bit]) %}
{%- set low = "vdd" if step == 0 else "t%ds%d" % (bit, step) %}
{%- set high = "t%d" % bit if step == trim.series[bit] - 1 else "t%ds%d" % (bit, step + 1) %}
{{ mos("mt%d_%d" % (bit, step), high, "ibias", low, device[name], trim.parallel[bit]) }}
{%- endfor %}
x{{ "mts%d" % bit }} y 0 t{{ bit }} vdd {{ device.mtrimsw.model }} w={{ (device.mtrimsw.w_um * trim.parallel[bit])|um }} l={{ device.mtrimsw.l_um|um }} ng={{ device.mtrimsw.ng }}
{%- endif %}
{%- endfor %}

.control
op
let i_y = i(vy)
print i_y
.endc
.end
