* opal-drift disable arc {{ arc.name }} at {{ corner.name }}
{% for line in provenance -%}
* {{ line }}
{% endfor -%}
.lib {{ corner_lib }} {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temp }}
.option {{ options }}
.param vdd={{ vdd }}
.param pull_ohms=100k

vvdd vdd 0 {vdd}
vvss vss 0 0
vin in 0 pwl(0 {{ v_start }} 1 {{ v_start }})
{% for name, level in side -%}
vside_{{ name|lower }} side_{{ name|lower }} 0 {{ level * vdd }}
{% endfor -%}
xdut {{ ports }} {{ arc.cell }}
cload out 0 {{ points[0].load }}
* once released, the output is pulled towards the rail it was not driven to
rpull out {{ pull_rail }} {pull_ohms}

.control
set num_threads=1

* largest time step of a measured run, as a share of the time the output takes to move
* from 5 to 10 percent of the swing
let steps_per_motion = 5

let stop = 0
let step = 0
let motion = 0
let target = 0
let early = 0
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

* pilot: its length follows this point's own load and the pull resistor
let stop = {{ point.pilot_stop }}
let tries = 0
let done = 0
while done = 0
  let step = stop / {{ pilot_steps }}
  tran $&step $&stop 0 $&step
  let {{ p }}_pin = -1
  let {{ p }}_pearly = -1
  let {{ p }}_pmove = -1
  meas tran {{ p }}_pin when v(in)={{ v_in_mid }} {{ arc.input_edge }}=1
  meas tran {{ p }}_pstart find v(out) at={{ tedge }}
  let early = {{ p }}_pstart {{ sign }} {{ v_early }}
  let target = {{ p }}_pstart {{ sign }} {{ v_move }}
  meas tran {{ p }}_pearly when v(out)=$&early {{ arc.output_edge }}=last
  meas tran {{ p }}_pmove when v(out)=$&target {{ arc.output_edge }}=last
  let ok = ({{ p }}_pin gt 0) * ({{ p }}_pearly gt 0) * ({{ p }}_pmove gt 0)
  if ok gt 0
    let motion = mag({{ p }}_pmove - {{ p }}_pearly)
    let step = motion / steps_per_motion
    let stop = {{ p }}_pmove + mag({{ p }}_pmove - {{ tedge }})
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

* measured run: the step is made finer until it is within twice its share of the motion
let pilots = tries
alter @vin[pwl] = [ {{ point.ramp }} ]
if done = 1
  let tries = 0
  let done = 0
  while done = 0
    tran $&step $&stop 0 $&step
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
    if ok gt 0
      let motion = mag({{ p }}_tmove - {{ p }}_tearly)
      if step gt 2 * motion / steps_per_motion
        let step = motion / steps_per_motion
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
