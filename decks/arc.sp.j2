* opal-drift arc {{ arc.name }} at {{ corner.name }}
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
vin in 0 pwl(0 {{ v_start }} 1 {{ v_start }})
{% for name, level in side -%}
vside_{{ name|lower }} side_{{ name|lower }} 0 {{ level * vdd }}
{% endfor -%}
xdut {{ ports }} {{ arc.cell }}
cload out 0 {{ points[0].load }}
{%- if initial is not none %}
* the output starts released and held at the other rail
.ic v(out)={{ initial }}
{%- endif %}

.control
set num_threads=1

* largest time step of a measured run, as a share of the point's output slew
let steps_per_slew = 25

let stop = 0
let step = 0
let output_slew = 0
let tries = 0
let pilots = 0
let done = 0
let ok = 0

* points are set with alter, because a reset reads the models again and costs about a sixth of a
* point. The pilot takes a plain ramp. The measured run takes the same ramp cut into equal segments
* and held at its end for as many again, whose corners are breakpoints that hold the time step within
* the input edge and just after it, where an internal stage switches, so that the step of the rest of
* the run can follow the output alone.
{%- for point in points %}
{% set p = 'p' ~ loop.index0 -%}
* point {{ p }}: slew {{ point.slew }} load {{ point.load }}
alter cload = {{ point.load }}
alter @vin[pwl] = [ {{ point.pilot_ramp }} ]

* pilot: its length follows this point's own load, never a neighbour's result
let stop = {{ point.pilot_stop }}
let tries = 0
let done = 0
while done = 0
  let step = stop / {{ pilot_steps }}
  tran $&step $&stop 0 $&step

  * output levels take their last crossing, because a fast input couples through
  * and can cross the first levels the wrong way before the edge arrives
  let {{ p }}_pin = -1
  let {{ p }}_plow = -1
  let {{ p }}_phigh = -1
  let {{ p }}_pfirst = -1
  let {{ p }}_plast = -1
  meas tran {{ p }}_pin when v(in)={{ v_in_mid }} {{ arc.input_edge }}=1
  meas tran {{ p }}_plow when v(out)={{ v_low }} {{ arc.output_edge }}=last
  meas tran {{ p }}_phigh when v(out)={{ v_high }} {{ arc.output_edge }}=last
  meas tran {{ p }}_pfirst when v(out)={{ v_first }} {{ arc.output_edge }}=last
  meas tran {{ p }}_plast when v(out)={{ v_last }} {{ arc.output_edge }}=last
  let ok = ({{ p }}_pin gt 0) * ({{ p }}_plow gt 0) * ({{ p }}_phigh gt 0) * ({{ p }}_pfirst gt 0) * ({{ p }}_plast gt 0)
  if ok gt 0
    let output_slew = mag({{ p }}_phigh - {{ p }}_plow)
    let step = output_slew / steps_per_slew
    let stop = {{ p }}_plast + mag({{ p }}_plast - {{ p }}_pfirst)
    let done = 1
  else
    let stop = stop * 2
    let tries = tries + 1
    if tries gt {{ retries }}
      let done = 2
    end
  end
  destroy all
end

* measured run: the step follows the pilot, and is made finer until it is within twice its share of the run's own output slew
let pilots = tries
alter @vin[pwl] = [ {{ point.ramp }} ]
if done = 1
  let tries = 0
  let done = 0
  while done = 0
    tran $&step $&stop 0 $&step
    let {{ p }}_tin = -1
{% for level in levels %}    let {{ p }}_t{{ level.tag }} = -1
{% endfor %}    meas tran {{ p }}_tin when v(in)={{ v_in_mid }} {{ arc.input_edge }}=1
{% for level in levels %}    meas tran {{ p }}_t{{ level.tag }} when v(out)={{ level.volts }} {{ arc.output_edge }}=last
{% endfor %}    let ok = ({{ p }}_tin gt 0){% for level in levels %} * ({{ p }}_t{{ level.tag }} gt 0){% endfor %}

    if ok gt 0
      let output_slew = mag({{ p }}_t{{ high_tag }} - {{ p }}_t{{ low_tag }})
      if step gt 2 * output_slew / steps_per_slew
        let step = output_slew / steps_per_slew
        let tries = tries + 1
      else
        let done = 1
      end
    else
      let stop = stop * 2
      let tries = tries + 1
    end
    if done = 0
      if tries gt {{ retries }}
        let done = 2
      end
    end
    destroy all
  end
end
echo "opal point {{ p[1:] }} done $&done pilots $&pilots tries $&tries step $&step"
{% endfor %}
echo "opal deck end"
quit
.endc
.end
