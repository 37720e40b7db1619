* opal-drift truth table of {{ cell.name }} at {{ corner.name }}
{% for line in provenance -%}
* {{ line }}
{% endfor -%}
.lib {{ corner_lib }} {{ corner.section }}
{% for file, section in sections -%}
.lib {{ file }} {{ section }}
{% endfor -%}
.include {{ netlist }}
.temp {{ corner.temp }}
.option {{ options }}
.param vdd={{ vdd }}{% for name in cell.inputs %} level_{{ name|lower }}=0{% endfor %}

vvdd vdd 0 {vdd}
vvss vss 0 0
{% for line in supplies -%}
{{ line }}
{% endfor -%}
{% for name in cell.inputs -%}
vin_{{ name|lower }} in_{{ name|lower }} 0 {level_{{ name|lower }}}
{% endfor -%}
xdut {{ ports }} {{ cell.name }}
{%- if cell.three_state %}
* a weak path to mid-rail shows a released output, and moves a driven one by well under 10%
vmid mid 0 {{ v_mid }}
rmid out mid 1meg
{%- endif %}

.control
set num_threads=1
let out = 0
{% for vector in vectors %}
{% for name, level in vector.items() -%}
alterparam level_{{ name|lower }}={{ level * swings[name] }}
{% endfor -%}
reset
op
let out = v(out)
echo "opal vector {{ loop.index0 }} out $&out"
destroy all
{% endfor %}
rusage accept traniter
echo "opal deck end"
quit
.endc
.end
