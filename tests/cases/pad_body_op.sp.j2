* sg13g2_IOPadIn operating point with the pad low
.lib {{ corner_lib }} {{ section }}
{% for file, name in sections -%}
.lib {{ file }} {{ name }}
{% endfor -%}
.include {{ netlist }}
.temp {{ temp }}

vvdd vdd 0 {{ vdd }}
vvss vss 0 0
{% for line in supplies -%}
{{ line }}
{% endfor -%}
vpad pad 0 0
xdut vss vdd iovss iovdd p2c pad sg13g2_IOPadIn

.control
set num_threads=1
* The transient fallback of the operating point is switched off, because it settles a floating
* node and hides the fault that this case shows.
optran 1 1 1 0 1n 0
op
let p2c = v(p2c)
print p2c
rusage accept traniter
echo "opal deck end"
quit
.endc
.end
