* opal-drift arc {{ arc.name }} at {{ corner.name }}
{% for line in provenance -%}
* {{ line }}
{% endfor -%}
.lib {{ corner_lib }} {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temp }}
.option {{ options }}
.param vdd={{ vdd }} slew={{ points[0].slew }} load={{ points[0].load }}

vvdd vdd 0 {vdd}
vvss vss 0 0
vin in 0 pwl(0 {{ v_start }} {{ tedge }} {{ v_start }} {{ '{' }}{{ tedge }}+slew/{{ ramp_share }}{{ '}' }} {{ v_end }})
{% for name, level in side -%}
vside_{{ name|lower }} side_{{ name|lower }} 0 {{ level * vdd }}
{% endfor -%}
xdut {{ ports }} {{ arc.cell }}
cload out 0 {load}

.control
set num_threads=1
let span = {{ first_span }}
let rowspan = {{ first_span }}
let stop = 0
let step = 0
let tries = 0
let done = 0
let ok = 0
{% for point in points %}
{% set p = 'p' ~ loop.index0 -%}
* point {{ p }}: slew {{ point.slew }} load {{ point.load }}
alterparam slew={{ point.slew }}
alterparam load={{ point.load }}
reset
{% if point.row_start -%}
let span = rowspan
{% endif -%}
let stop = {{ point.settle }} + 3 * span * {{ point.ratio }}
let tries = 0
let done = 0
while done = 0
  let step = stop / {{ steps }}
  tran $&step $&stop
  let {{ p }}_tin = -1
{% for level in levels %}  let {{ p }}_t{{ level.tag }} = -1
{% endfor %}  meas tran {{ p }}_tin when v(in)={{ v_in_mid }} {{ arc.input_edge }}=1
{% for level in levels %}  meas tran {{ p }}_t{{ level.tag }} when v(out)={{ level.volts }} {{ arc.output_edge }}=1
{% endfor %}  let ok = ({{ p }}_tin gt 0){% for level in levels %} * ({{ p }}_t{{ level.tag }} gt 0){% endfor %}

  if ok gt 0
    let done = 1
    let span = mag({{ p }}_t{{ mid_tag }} - {{ p }}_tin) + mag({{ p }}_t{{ high_tag }} - {{ p }}_t{{ low_tag }})
{% if point.row_start %}    let rowspan = span
{% endif %}  else
    let stop = stop * 2
    let tries = tries + 1
    if tries gt {{ retries }}
      let done = 2
    end
  end
  destroy all
end
echo "opal point {{ p[1:] }} done $&done tries $&tries"
{% endfor %}
echo "opal deck end"
quit
.endc
.end
