{{ title }}
* ------------------------------------------------------------------
* device.sp.j2 : drain current of one FET against gate voltage
* ------------------------------------------------------------------

* device models of kit section {{ process }}
{% for line in models -%}
{{ line }}
{% endfor -%}
.temp {{ "%g" | format(temperature) }}

* drain and gate sources, source and body at ground
Vdrain drain 0 {{ "%.4f" | format(drain) }}
Vgate  gate  0 0

* W and L are in um, as models_global sets scale to 1u
XDUT drain gate 0 0 {{ kit_name }} w={{ "%g" | format(width) }} l={{ "%g" | format(length) }}

.control
* print gives six digits unless numdgt asks for more, too few to hold
* the gate voltage to its grid
set numdgt=12
dc Vgate 0 {{ "%g" | format(gate_stop) }} {{ "%g" | format(gate_step) }}

* one point per sweep row
let point = 0
while point < length(v(gate))
echo "@@point $&point"
let vgs = v(gate)[point]
let id = i(Vdrain)[point]
print vgs id
let point = point + 1
end
.endc
.end
