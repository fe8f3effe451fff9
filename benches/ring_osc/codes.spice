* code sources of the benches: the 3 bits of cap<2:0> and the 7 bits of trim<6:0>, bit 0 first
.subckt cap_code b0 b1 b2 params: code=0 high=1.2
v0 b0 0 {high*(code-2*floor(code/2))}
v1 b1 0 {high*(floor(code/2)-2*floor(code/4))}
v2 b2 0 {high*(floor(code/4)-2*floor(code/8))}
.ends

.subckt trim_code b0 b1 b2 b3 b4 b5 b6 params: code=64 high=1.2
v0 b0 0 {high*(code-2*floor(code/2))}
v1 b1 0 {high*(floor(code/2)-2*floor(code/4))}
v2 b2 0 {high*(floor(code/4)-2*floor(code/8))}
v3 b3 0 {high*(floor(code/8)-2*floor(code/16))}
v4 b4 0 {high*(floor(code/16)-2*floor(code/32))}
v5 b5 0 {high*(floor(code/32)-2*floor(code/64))}
v6 b6 0 {high*(floor(code/64)-2*floor(code/128))}
.ends

* one bit of a code that a node carries as a voltage, with 20 ps edges
.subckt trim_bit bit code params: weight=1 high=1.2
bbit drive 0 v = high*(floor((v(code)+0.5)/weight)-2*floor((v(code)+0.5)/(2*weight)))
rbit drive bit 1k
cbit bit 0 20f
.ends

* the 7 bits of trim<6:0> from a code node
.subckt trim_bits b0 b1 b2 b3 b4 b5 b6 code params: high=1.2
x0 b0 code trim_bit weight=1 high={high}
x1 b1 code trim_bit weight=2 high={high}
x2 b2 code trim_bit weight=4 high={high}
x3 b3 code trim_bit weight=8 high={high}
x4 b4 code trim_bit weight=16 high={high}
x5 b5 code trim_bit weight=32 high={high}
x6 b6 code trim_bit weight=64 high={high}
.ends
