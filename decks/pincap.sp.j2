* opal-drift pin capacitance of {{ cell.name }} at {{ corner.name }}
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
.param vdd={{ vdd }} slew={{ slew }}{% for name in driven %} start_{{ name|lower }}=0 end_{{ name|lower }}=0{% endfor %}

vvdd vdd 0 {vdd}
vvss vss 0 0
{% for line in supplies -%}
{{ line }}
{% endfor -%}
{% for name in driven -%}
vin_{{ name|lower }} in_{{ name|lower }} 0 pwl(0 {start_{{ name|lower }}} {{ tedge }} {start_{{ name|lower }}} {{ '{' }}{{ tedge }}+slew/{{ ramp_share }}{{ '}' }} {end_{{ name|lower }}})
{% endfor -%}
xdut {{ ports }} {{ cell.name }}
{%- if load is not none %}
cload out 0 {{ load }}
{%- endif %}

.control
set num_threads=1
let charge = 0
{% for case in cases %}
* case {{ loop.index0 }}: pin {{ case.pin }} {{ case.edge }}
{% for name, levels in case.levels.items() -%}
alterparam start_{{ name|lower }}={{ levels[0] * swings[name] }}
alterparam end_{{ name|lower }}={{ levels[1] * swings[name] }}
{% endfor -%}
reset
tran {{ step }} {{ stop }}
meas tran c{{ loop.index0 }}_charge integ i(vin_{{ case.pin|lower }}) from=0 to={{ stop }}
echo "opal case {{ loop.index0 }} done"
* reset clears the simulator's counts, so each case prints its own and the parser adds them up
rusage accept traniter
destroy all
{% endfor %}
echo "opal deck end"
quit
.endc
.end
