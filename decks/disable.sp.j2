* opal-drift disable arc {{ arc.name }} at {{ corner.name }}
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
.param vdd={{ vdd }}

vvdd vdd 0 {vdd}
vvss vss 0 0
{% for line in supplies -%}
{{ line }}
{% endfor -%}
vin in 0 pwl(0 {{ v_start }} 1 {{ v_start }})
{% for name, volts in side_volts -%}
vside_{{ name|lower }} side_{{ name|lower }} 0 {{ volts }}
{% endfor -%}
xdut {{ ports }} {{ arc.cell }}
* the output is held at mid-rail, as a driver that takes the net over would pull it, and the current
* that the released driver still sinks or sources there is what is timed
vclamp out 0 {{ v_clamp }}

.control
set num_threads=1

let step = 0
let run_end = 0
let target = 0
let tries = 0
let done = 0

* Runs are set with alter, because a reset reads the models again. The load index does not enter
* the circuit, so the points of one slew share one run. A run is doubled in length when the current
* has not fallen far enough by its end.
{%- for run in runs %}
{% set r = 'r' ~ loop.index0 -%}
* run {{ r }}: slew {{ run.slew }}
alter @vin[pwl] = [ {{ run.ramp }} ]
let step = {{ run.step }}
let run_end = {{ run.run_end }}
let tries = 0
let done = 0
while done = 0
  tran $&step $&run_end 0 $&step
  let {{ r }}_tin = -1
  let {{ r }}_toff = -1
  meas tran {{ r }}_tin when v(in)={{ v_in_mid }} {{ arc.input_edge }}=1
  meas tran {{ r }}_istart find i(vclamp) at={{ tedge }}
  let target = {{ r }}_istart * {{ off_share }}
  meas tran {{ r }}_toff when i(vclamp)=$&target cross=last
  * a missing input crossing is an error in the deck, never a retry
  if {{ r }}_tin lt 0
    let done = 3
  else
    if {{ r }}_toff gt 0
      let done = 1
    else
      let run_end = run_end * 2
      let tries = tries + 1
    end
  end
  if done = 0
    if tries gt {{ retries }}
      let done = 2
    end
  end
{%- for index in run.points %}
  echo "p{{ index }}_tin = $&{{ r }}_tin"
  echo "p{{ index }}_toff = $&{{ r }}_toff"
{%- endfor %}
  destroy all
end
{%- for index in run.points %}
echo "opal point {{ index }} done $&done tries $&tries step $&step"
{%- endfor %}
{% endfor %}
rusage accept traniter
echo "opal deck end"
quit
.endc
.end
