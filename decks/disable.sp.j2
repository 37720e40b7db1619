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
.param pull_ohms=100k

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
* once released, the output is pulled towards the rail it was not driven to
rpull out {{ pull_rail }} {pull_ohms}

.control
set num_threads=1

let step = 0
let run_end = 0
let bound = 0
let early = 0
let target = 0
let tries = 0
let done = 0
let ok = 0

* Points are set with alter, because a reset reads the models again. The level a disable arc is
* timed to is relative to the output's driven level, which is known only once the run has begun,
* so a run lasts a span estimated from the pull resistor and the load and is doubled when the
* output has not moved far enough by its end. The largest step starts from the point's own input
* ramp and load, and the run is repeated once that step proves larger than twice the share of the
* input ramp and the output motion that the run itself measured.
{%- for point in points %}
{% set p = 'p' ~ loop.index0 -%}
* point {{ p }}: slew {{ point.slew }} load {{ point.load }}
alter cload = {{ point.load }}
alter @vin[pwl] = [ {{ point.ramp }} ]
let step = {{ point.step }}
let run_end = {{ point.run_end }}
let tries = 0
let done = 0
while done = 0
  tran $&step $&run_end 0 $&step
  let {{ p }}_tin = -1
  let {{ p }}_tearly = -1
  let {{ p }}_tmove = -1
  meas tran {{ p }}_tin when v(in)={{ v_in_mid }} {{ arc.input_edge }}=1
  meas tran {{ p }}_vstart find v(out) at={{ tedge }}
  let early = {{ p }}_vstart {{ sign }} {{ v_early }}
  let target = {{ p }}_vstart {{ sign }} {{ v_move }}
  meas tran {{ p }}_tearly when v(out)=$&early {{ arc.output_edge }}=last
  meas tran {{ p }}_tmove when v(out)=$&target {{ arc.output_edge }}=last
  let ok = ({{ p }}_tin gt 0) * ({{ p }}_tearly gt 0) * ({{ p }}_tmove gt 0)
  * a missing input crossing is an error in the deck, never a retry
  if {{ p }}_tin lt 0
    let done = 3
  else
    if ok gt 0
      let bound = ({{ point.ramp_time }} + mag({{ p }}_tmove - {{ p }}_tearly)) / {{ steps_per_transition }}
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
