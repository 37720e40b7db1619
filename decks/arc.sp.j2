* opal-drift arc {{ arc.name }} at {{ corner.name }}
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
cload out 0 {{ points[0].load }}
{%- if initial is not none %}
* the output starts released and held at the other rail
.ic v(out)={{ initial }}
{%- endif %}

.control
set num_threads=1

let step = 0
let run_end = 0
let bound = 0
let tries = 0
let done = 0
let ok = 0

* Points are set with alter, because a reset reads the models again. Each point is one run that
* halts once its input ramp has ended and its output has passed its last level. The ramp's end is
* found by its level, because a stop at a time earlier than the last run's end sets no breakpoint
* and ngspice warns. The truncation
* error tolerance of the options sets the time step. The largest step starts from the point's own
* input ramp and load, and the run is repeated once that step proves larger than twice the share
* of the input ramp and output transition that the run itself measured.
{%- for point in points %}
{% set p = 'p' ~ loop.index0 -%}
* point {{ p }}: slew {{ point.slew }} load {{ point.load }}
alter cload = {{ point.load }}
alter @vin[pwl] = [ {{ point.ramp }} ]
delete all
stop when v(in) {{ ramp_done }} {{ v_end }} when v(out) {{ beyond }} {{ v_last }}
let step = {{ point.step }}
let run_end = {{ point.run_end }}
let tries = 0
let done = 0
while done = 0
  tran $&step $&run_end 0 $&step

  * output levels take their last crossing, because a fast input couples through
  * and can cross the first levels the wrong way before the edge arrives
  let {{ p }}_tin = -1
{% for level in levels %}  let {{ p }}_t{{ level.tag }} = -1
{% endfor %}  meas tran {{ p }}_tin when v(in)={{ v_in_mid }} {{ arc.input_edge }}=1
{% for level in levels %}  meas tran {{ p }}_t{{ level.tag }} when v(out)={{ level.volts }} {{ arc.output_edge }}=last
{% endfor %}  let ok = ({{ p }}_tin gt 0){% for level in levels %} * ({{ p }}_t{{ level.tag }} gt 0){% endfor %}

  * A stop met on the last point of one run is left pending and cuts the next run short at its
  * start, so a run that never reached its input edge is run again. Any other missing input
  * crossing is an error in the deck, never a retry.
  let {{ p }}_started = -1
  meas tran {{ p }}_started find v(vdd) at={{ tedge }}
  if {{ p }}_tin lt 0
    if {{ p }}_started lt 0
      let tries = tries + 1
    else
      let done = 3
    end
  else
    if ok gt 0
      let bound = ({{ point.ramp_time }} + mag({{ p }}_t{{ last_tag }} - {{ p }}_t{{ first_tag }})) / {{ steps_per_transition }}
      if step gt 2 * bound
        let step = bound
        let tries = tries + 1
      else
        let done = 1
      end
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
  destroy all
end
echo "opal point {{ p[1:] }} done $&done tries $&tries step $&step"
{% endfor %}
rusage accept traniter
echo "opal deck end"
quit
.endc
.end
