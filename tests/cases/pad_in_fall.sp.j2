* sg13g2_IOPadIn pad fall over 125 ps into 24 fF
.lib {{ corner_lib }} {{ section }}
{% for file, name in sections -%}
.lib {{ file }} {{ name }}
{% endfor -%}
.include {{ netlist }}
.temp {{ temp }}
.option {{ options }}

vvdd vdd 0 {{ vdd }}
vvss vss 0 0
{% for line in supplies -%}
{{ line }}
{% endfor -%}
vpad pad 0 pwl(0 {{ pad_high }} 10p {{ pad_high }} 135p 0)
xdut vss vdd iovss iovdd p2c pad sg13g2_IOPadIn
cload p2c 0 24f

.control
set num_threads=1
tran 1p {{ stop }}
meas tran t50 when v(p2c)={{ p2c_mid }} fall=1
meas tran t10 when v(p2c)={{ p2c_low }} fall=1
rusage accept traniter
echo "opal deck end"
quit
.endc
.end
