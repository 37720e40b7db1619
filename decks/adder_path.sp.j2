* opal-drift carry path of the mapped {{ top }} at {{ corner.name }}
{% for line in provenance -%}
* {{ line }}
{% endfor -%}
.lib {{ corner_lib }} {{ corner.section }}
{% for netlist in netlists -%}
.include {{ netlist }}
{% endfor -%}
.temp {{ corner.temp }}
.option {{ options }}
.param vdd={{ vdd }}

vvdd vdd 0 {vdd}
vvss vss 0 0
vsrc {{ source }} 0 pwl(0 0 1 0)
{% for node, level in held.items() -%}
v{{ node }} {{ node }} 0 {{ level * vdd }}
{% endfor -%}
cend {{ end }} 0 {{ load }}
{{ netlist_text }}
.control
set num_threads=1

let step = 0
let run_end = 0
let tries = 0
let done = 0
{%- for edge in edges %}
{% set p = 'p' ~ loop.index0 -%}
* {{ edge.name }} edge of {{ source }}
alter @vsrc[pwl] = [ {{ edge.ramp }} ]
delete all
stop when v({{ source }}) {{ edge.source_done }} {{ edge.v_end }} when v({{ end }}) {{ edge.beyond }} {{ edge.v_last }}
let step = {{ edge.step }}
let run_end = {{ edge.run_end }}
let tries = 0
let done = 0
while done = 0
  tran $&step $&run_end 0 $&step
  let {{ p }}_tsrc = -1
  let {{ p }}_tend = -1
  let {{ p }}_tlast = -1
  meas tran {{ p }}_tsrc when v({{ source }})={{ v_mid }} {{ edge.name }}=1
  meas tran {{ p }}_tend when v({{ end }})={{ v_mid }} {{ edge.end_edge }}=last
  meas tran {{ p }}_tlast when v({{ end }})={{ edge.v_last }} {{ edge.end_edge }}=last
  if ({{ p }}_tsrc gt 0) * ({{ p }}_tend gt 0) * ({{ p }}_tlast gt 0)
    let done = 1
  else
    let run_end = run_end * 2
    let tries = tries + 1
    if tries gt {{ retries }}
      let done = 2
    end
  end
  destroy all
end
echo "opal point {{ loop.index0 }} done $&done tries $&tries step $&step"
{% endfor %}
rusage accept traniter
echo "opal deck end"
quit
.endc
.end
