{%- macro mos(name, d, g, s, b, dev) -%}
x{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model }} w={{ dev.w_um|um }} l={{ dev.l_um|um }} ng={{ dev.ng }}
{%- endmacro -%}
* {{ header }}
.subckt ring_osc vdd vss vsub ibias en cap0 cap1 cap2 {% if trim is defined %}{% for bit in range(trim.device|length) %}trim{{ bit }} {% endfor %}{% endif %}out
* starving mirror
{{ mos("mdiode", "ibias", "ibias", "vdd", "vdd", device.mdiode) }}
{{ mos("m0", "y", "ibias", "vdd", "vdd", device.m0) }}
{%- if trim is defined %}
* trim dac, bit k feeds y from t<k> through its switch while trim<k> is high, and its pull-up holds t<k> at vdd
* while the bit is off
{%- for name in trim.device %}
{%- set bit = loop.index0 %}
{%- set series = trim.series[bit] %}
{%- for step in range(series) %}
{%- set low = "vdd" if step == 0 else "t%ds%d" % (bit, step) %}
{%- set high = "t%d" % bit if step == series - 1 else "t%ds%d" % (bit, step + 1) %}
{{ mos("mt%d" % bit if series == 1 else "mt%d_%d" % (bit, step), high, "ibias", low, "vdd", unit(device[name], trim.parallel[bit])) }}
{%- endfor %}
{{ mos("mts%d" % bit, "y", "tb%d" % bit, "t%d" % bit, "vdd", wide(device.mtrimsw, trim.parallel[bit])) }}
{{ mos("mtu%d" % bit, "t%d" % bit, "trim%d" % bit, "vdd", "vdd", device.mtrimup) }}
{{ mos("mtp%d" % bit, "tb%d" % bit, "trim%d" % bit, "vdd", "vdd", device.mtrimp) }}
{{ mos("mtn%d" % bit, "tb%d" % bit, "trim%d" % bit, "vss", "vss", device.mtrimn) }}
{%- endfor %}
{%- endif %}
* nand stage
{{ mos("mpa", "d0", "d2", "y", "vdd", device.mpa) }}
{{ mos("mpb", "d0", "en", "y", "vdd", device.mpb) }}
{{ mos("mna", "d0", "d2", "s0", "vss", device.mna) }}
{{ mos("mnb", "s0", "en", "vss", "vss", device.mnb) }}
* inverters
{{ mos("mp1", "d1", "d0", "y", "vdd", device.mp1) }}
{{ mos("mn1", "d1", "d0", "vss", "vss", device.mn1) }}
{{ mos("mp2", "d2", "d1", "y", "vdd", device.mp2) }}
{{ mos("mn2", "d2", "d1", "vss", "vss", device.mn2) }}
* output buffer
{{ mos("mpo", "ob", "d2", "vdd", "vdd", device.mpo) }}
{{ mos("mno", "ob", "d2", "vss", "vss", device.mno) }}
{{ mos("mpq", "out", "ob", "vdd", "vdd", device.mpq) }}
{{ mos("mnq", "out", "ob", "vss", "vss", device.mnq) }}
{%- if device.mkeep is defined %}
* keeper: holds y near its running voltage while en is low
{{ mos("mpinv", "enb", "en", "vdd", "vdd", device.mpinv) }}
{{ mos("mninv", "enb", "en", "vss", "vss", device.mninv) }}
{{ mos("mkeep", "ks", "ks", "y", "vdd", device.mkeep) }}
{{ mos("mkeepn", "y", "y", "ks", "vss", device.mkeepn) }}
{{ mos("mswitch", "ks", "enb", "vss", "vss", device.mswitch) }}
{%- endif %}
{%- if bank is defined %}
* capacitor bank, bit k of each phase node with bank.units[k] units and one pull-up that holds their channel at vdd while off
{%- for phase in range(3) %}
{%- for units in bank.units %}
{%- set node = "c%d%d" % (phase, loop.index0) %}
{{ mos("mc%d%d" % (phase, loop.index0), node, "d%d" % phase, node, "vss", unit(device.mcap, units)) }}
{{ mos("ms%d%d" % (phase, loop.index0), node, "cap%d" % loop.index0, "vss", "vss", unit(device.mcapsw, units)) }}
{%- if device.mcapup is defined %}
{{ mos("mu%d%d" % (phase, loop.index0), node, "cap%d" % loop.index0, "vdd", "vdd", device.mcapup) }}
{%- endif %}
{%- endfor %}
{%- endfor %}
{%- endif %}
* dummy loads equal to the buffer input
{{ mos("mpx0", "vdd", "d0", "vdd", "vdd", device.mpo) }}
{{ mos("mnx0", "vss", "d0", "vss", "vss", device.mno) }}
{{ mos("mpx1", "vdd", "d1", "vdd", "vdd", device.mpo) }}
{{ mos("mnx1", "vss", "d1", "vss", "vss", device.mno) }}
.ends
