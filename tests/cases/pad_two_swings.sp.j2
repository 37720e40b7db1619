* a core ramp on in and a pad ramp on out, measured as an arc deck measures them
vin in 0 pwl({{ input }})
vout out 0 pwl({{ output }})

.control
set num_threads=1
tran 1p {{ stop }}
{% for line in measures -%}
{{ line }}
{% endfor -%}
rusage accept traniter
echo "opal deck end"
quit
.endc
.end
