* opal-drift ring oscillator of {{ stages }} {{ cell }} at {{ corner.name }}, VDD {{ vdd }}
{% for line in provenance -%}
* {{ line }}
{% endfor -%}
.lib {{ corner_lib }} {{ corner.section }}
.include {{ netlist }}
.temp {{ corner.temp }}
.option {{ options }}

vvdd vdd 0 {{ vdd }}
vvss vss 0 0
* stage k drives node k+1 from node k, and the last drives node 0
{% for stage in ring -%}
x{{ stage.index }} {{ stage.ports }} {{ cell }}
{% endfor -%}
{% if load %}{% for stage in ring -%}
cload{{ stage.index }} n{{ stage.index }} 0 {{ load }}
{% endfor %}{% endif -%}
* the nodes start at alternate rails; with an odd count the last stage disagrees with its input and starts the ring
.ic {% for stage in ring %}v(n{{ stage.index }})={{ stage.initial }} {% endfor %}

.control
set num_threads=1
tran {{ step }} {{ stop }} 0 {{ step }}
* the k-th crossings of node 0 and node 1 at mid-rail, and node 1's rising edge at its slew levels;
* a crossing that the run does not reach prints nothing
{% for k in range(1, crossings + 1) -%}
meas tran u0_{{ k }} when v(n0)={{ v_mid }} rise={{ k }}
meas tran d0_{{ k }} when v(n0)={{ v_mid }} fall={{ k }}
meas tran u1_{{ k }} when v(n1)={{ v_mid }} rise={{ k }}
meas tran d1_{{ k }} when v(n1)={{ v_mid }} fall={{ k }}
meas tran l1_{{ k }} when v(n1)={{ v_low }} rise={{ k }}
meas tran h1_{{ k }} when v(n1)={{ v_high }} rise={{ k }}
{% endfor -%}
rusage accept traniter
echo "opal deck end"
quit
.endc
.end
