* opal-drift fixture {{ arc.name }} at {{ corner.name }}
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
vsrc {{ source_node }} 0 pwl(0 {{ v_start }} 1 {{ v_start }})
{% for name, level in side -%}
vside_{{ name|lower }} side_{{ name|lower }} 0 {{ level * vdd }}
{% endfor -%}
{% for name, level in receiver_side -%}
vrside_{{ name|lower }} rside_{{ name|lower }} 0 {{ level * vdd }}
{% endfor -%}
{% if driver -%}
{% for name, level in driver_side -%}
vdside_{{ name|lower }} dside_{{ name|lower }} 0 {{ level * vdd }}
{% endfor -%}
xdrv {{ driver_ports }} {{ arc.cell }}
{% for copy in shapers -%}
{{ copy.name }} {{ copy.ports }} {{ arc.cell }}
{% endfor -%}
{% endif -%}
xcut {{ ports }} {{ arc.cell }}
xrcv {{ receiver_ports }} {{ arc.cell }}
xmore {{ more_ports }} {{ arc.cell }}
* the capacitor that makes up the total load beyond the receiver's pin
cextra net 0 {{ points[0].extra }}
{%- if stage_load %}
* the same capacitor on every stage's output, as the supply-sensitivity paper loads its fixture
cstage_in in 0 {{ stage_load }}
cstage_net net 0 {{ stage_load }}
cstage_rcv rcv 0 {{ stage_load }}
cstage_end end 0 {{ stage_load }}
{%- for copy in shapers %}
cstage_{{ copy.output }} {{ copy.output }} 0 {{ stage_load }}
{%- endfor %}
{%- endif %}
{%- if released %}
* the net is held at mid-rail, as in the disable deck, and the cell under test's current there is timed
vclamp net 0 {{ v_clamp }}
{%- endif %}
{%- if initial is not none %}
* the net starts released and held at the other rail
.ic v(net)={{ initial }}
{%- endif %}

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

* Points are set with alter, each one run, as in the arc deck: the run halts once the source ramp
* has ended, the net has passed its last level and the receiver's output its own, and is repeated
* once its largest step proves more than twice the share of the source ramp and the net's
* transition that the run itself measured, or with a doubled end when a level was not reached.
* A released net runs to its end, as in the disable deck, because its current is known only then.
{%- for point in points %}
{% set p = 'p' ~ loop.index0 -%}
* point {{ p }}: slew {{ point.slew }} extra {{ point.extra }}
alter cextra = {{ point.extra }}
alter @vsrc[pwl] = [ {{ point.ramp }} ]
delete all
{%- if not released %}
stop when v({{ source_node }}) {{ ramp_done }} {{ v_end }} when v(net) {{ beyond }} {{ v_last }} when v(rcv) {{ receiver_beyond }} {{ receiver_last }}
{%- endif %}
let step = {{ point.step }}
let run_end = {{ point.run_end }}
let tries = 0
let done = 0
while done = 0
  tran $&step $&run_end 0 $&step
  let {{ p }}_tsrc = -1
  let {{ p }}_tin = -1
  meas tran {{ p }}_tsrc when v({{ source_node }})={{ v_source_mid }} {{ source_edge }}=1
  meas tran {{ p }}_tin when v(in)={{ v_in_mid }} {{ arc.input_edge }}=last
{%- if released %}
  let {{ p }}_tearly = -1
  let {{ p }}_toff = -1
  meas tran {{ p }}_istart find i(vclamp) at={{ tedge }}
  let early = {{ p }}_istart * {{ early_share }}
  let target = {{ p }}_istart * {{ off_share }}
  meas tran {{ p }}_tearly when i(vclamp)=$&early cross=last
  meas tran {{ p }}_toff when i(vclamp)=$&target cross=last
  let ok = ({{ p }}_tin gt 0) * ({{ p }}_tearly gt 0) * ({{ p }}_toff gt 0)
{%- else %}

  * levels take their last crossing, because an input couples through and the receiver's
  * output kicks back, so a net can cross its first levels the wrong way before its edge
{% for level in levels %}  let {{ p }}_t{{ level.tag }} = -1
{% endfor %}{% for level in receiver_levels %}  let {{ p }}_r{{ level.tag }} = -1
{% endfor %}{% for level in levels %}  meas tran {{ p }}_t{{ level.tag }} when v(net)={{ level.volts }} {{ arc.output_edge }}=last
{% endfor %}{% for level in receiver_levels %}  meas tran {{ p }}_r{{ level.tag }} when v(rcv)={{ level.volts }} {{ receiver_edge }}=last
{% endfor %}{% for node in probes %}  let {{ p }}_q{{ loop.index0 }} = -1
  meas tran {{ p }}_q{{ loop.index0 }} when v(xcut.{{ node }})={{ v_probe }} cross=last
  meas tran {{ p }}_b{{ loop.index0 }} find v(xcut.{{ node }}) at={{ tedge }}
{% endfor %}  let ok = ({{ p }}_tin gt 0){% for level in levels %} * ({{ p }}_t{{ level.tag }} gt 0){% endfor %}{% for level in receiver_levels %} * ({{ p }}_r{{ level.tag }} gt 0){% endfor %}
{%- endif %}

  * a run cut short at its start by a stop left pending from the last point is run again, as in
  * the arc deck; any other missing source crossing is an error in the deck
  let {{ p }}_started = -1
  meas tran {{ p }}_started find v(vdd) at={{ tedge }}
  if {{ p }}_tsrc lt 0
    if {{ p }}_started lt 0
      let tries = tries + 1
    else
      let done = 3
    end
  else
    if ok gt 0
{%- if released %}
      let bound = ({{ point.ramp_time }} + mag({{ p }}_toff - {{ p }}_tearly)) / {{ steps_per_transition }}
{%- else %}
      let bound = ({{ point.ramp_time }} + mag({{ p }}_t{{ last_tag }} - {{ p }}_t{{ first_tag }})) / {{ steps_per_transition }}
{%- endif %}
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
