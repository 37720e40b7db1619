* lone antenna diode whose cathode is pulled just below its anode
.lib cornerDIO.lib dio_tt
.include {{ copy }}
.temp 25
.option {{ options }}

vsource s 0 pwl(0 3.3 1n 0 2n -0.2 3n 0)
rsource s g 1k
cg g 0 10f
xd 0 g {{ diode }} l=0.64um w=0.48um

.control
set num_threads=1
tran 1p 4n
let tend = time[length(time) - 1]
print tend
rusage accept traniter
echo "opal deck end"
quit
.endc
.end
