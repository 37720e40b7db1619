* opal-drift I-V sweep of {{ device }} at {{ corner.name }}
{% for line in provenance -%}
* {{ line }}
{% endfor -%}
.lib {{ corner_lib }} {{ corner.section }}
.temp {{ corner.temp }}
.option {{ options }}

* drain at the supply's distance from the source, gate swept from the source's rail
vsource source 0 {{ source_level }}
vdrain drain 0 {{ drain_level }}
vgate gate 0 {{ source_level }}
xdevice drain gate source source {{ device }} w=1u l=0.13u ng=1

.control
set num_threads=1
dc vgate {{ gate_start }} {{ gate_end }} {{ gate_step }}
let count = length(v(gate))
let index = 0
let vgs = 0
let id = 0
while index lt count
  let vgs = {{ sign }}(v(gate)[index] - {{ source_level }})
  let id = {{ sign }}(0 - i(vdrain)[index])
  echo "opal vector $&index $&vgs $&id"
  let index = index + 1
end
rusage accept traniter
echo "opal deck end"
quit
.endc
.end
