* opal-drift truth table of the mapped {{ top }} at {{ corner.name }}
{% for line in provenance -%}
* {{ line }}
{% endfor -%}
.lib {{ corner_lib }} {{ corner.section }}
{% for netlist in netlists -%}
.include {{ netlist }}
{% endfor -%}
.temp {{ corner.temp }}
.option {{ options }}
.param vdd={{ vdd }}{% for node in inputs %} level_{{ node }}=0{% endfor %}

vvdd vdd 0 {vdd}
vvss vss 0 0
{% for node in inputs -%}
v{{ node }} {{ node }} 0 {level_{{ node }}}
{% endfor -%}
{{ netlist_text }}
.control
set num_threads=1
{% for vector in vectors %}
{% for node, level in vector.items() -%}
alterparam level_{{ node }}={{ level * vdd }}
{% endfor -%}
reset
op
{% for node in outputs -%}
let out_{{ node }} = v({{ node }})
{% endfor -%}
echo "opal vector {{ loop.index0 }}{% for node in outputs %} $&out_{{ node }}{% endfor %}"
destroy all
{% endfor %}
rusage accept traniter
echo "opal deck end"
quit
.endc
.end
