* sg13g2_inv_1 small-signal input capacitance over the input bias
.lib cornerMOSlv.lib {{ section }}
.include {{ netlist }}
.temp {{ temp }}
.param bias=0

vvdd vdd 0 {{ vdd }}
vvss vss 0 0
vin in 0 dc {bias} ac 1
xdut out in vdd vss sg13g2_inv_1
cload out 0 {{ load }}

* the output follows its dc transfer at this frequency, so the miller charge is counted
.control
set num_threads=1
let index = 0
while index le {{ steps }}
  let volts = {{ vdd }} * index / {{ steps }}
  alterparam bias = $&volts
  reset
  ac lin 1 {{ frequency }} {{ frequency }}
  let cap = -imag(i(vin)) / (2 * pi * {{ frequency }})
  let gain = real(v(out))
  echo "bias $&index cap $&cap gain $&gain"
  destroy all
  let index = index + 1
end
echo "bias sweep end"
quit
.endc
.end
