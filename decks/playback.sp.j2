* opal-drift playback {{ name }} at {{ corner.name }}
{% for line in provenance -%}
* {{ line }}
{% endfor -%}
.lib {{ corner_lib }} {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temp }}
.option {{ options }}
.param vdd={{ vdd }}

vvdd vdd 0 {vdd}
vvss vss 0 0
vnet net 0 pwl(0 {{ points[0].v_start }} 1 {{ points[0].v_start }})
{% for name in receiver_pins -%}
vrside_{{ name|lower }} rside_{{ name|lower }} 0 0
{% endfor -%}
xrcv {{ receiver_ports }} {{ cell }}
xmore {{ more_ports }} {{ cell }}

.control
set num_threads=1

let step = 0
let run_end = 0
let tries = 0
let done = 0
let ok = 0

* Points are set with alter, each one run. The waveform's corners are breakpoints of the run and
* its largest step is a quarter of the waveform's own 5 to 95 percent span, so only the end of the
* run can miss: it is doubled when the receiver's output has not passed its last level.
{%- for point in points %}
{% set p = 'p' ~ loop.index0 -%}
* point {{ p }}: {{ point.label }}
{% for name, level in point.receiver_side -%}
alter vrside_{{ name|lower }} = {{ level }}
{% endfor -%}
alter @vnet[pwl] = [ {{ point.pwl }} ]
delete all
stop when v(net) {{ point.net_done }} {{ point.v_end }} when v(rcv) {{ point.receiver_beyond }} {{ point.receiver_last }}
let step = {{ point.step }}
let run_end = {{ point.run_end }}
let tries = 0
let done = 0
while done = 0
  tran $&step $&run_end 0 $&step
{% for level in levels %}  let {{ p }}_t{{ level.tag }} = -1
{% endfor %}{% for level in receiver_levels %}  let {{ p }}_r{{ level.tag }} = -1
{% endfor %}{% for level in levels %}  meas tran {{ p }}_t{{ level.tag }} when v(net)={{ level.volts }} {{ point.edge }}=last
{% endfor %}{% for level in receiver_levels %}  meas tran {{ p }}_r{{ level.tag }} when v(rcv)={{ level.volts }} {{ point.receiver_edge }}=last
{% endfor %}  let ok = 1{% for level in levels %} * ({{ p }}_t{{ level.tag }} gt 0){% endfor %}{% for level in receiver_levels %} * ({{ p }}_r{{ level.tag }} gt 0){% endfor %}
  if ok gt 0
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
echo "opal point {{ p[1:] }} done $&done tries $&tries step $&step"
{% endfor %}
rusage accept traniter
echo "opal deck end"
quit
.endc
.end
