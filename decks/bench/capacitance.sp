{{ title }}
{{ header }}
{%- import "charge.sp" as charge %}

* SUPPLIES
vpwr VPWR 0 {vdd}
vgnd VGND 0 0

* INPUTS
{%- for pin in inputs %}
v{{ pin | lower }} {{ pin }} 0 PWL(0 0 1n 0)
{%- endfor %}
xdut {{ ports | join(" ") }} {{ cell }}

{{ charge.switched_integrator(inputs) }}

.control
set noaskquit
{%- for trial in trials %}
{%- set k = loop.index0 %}

* TRIAL {{ k }}: {{ trial.pin }} with {{ trial.side }}
{%- for pin in inputs %}
alter @v{{ pin | lower }}[pwl] = [ {{ trial.pwl[pin] }} ]
{%- endfor %}
{{- charge.select(inputs, trial.pin) }}
tran {{ tstep }} {{ trial.stop }} 0 {{ tmax }}
{{ charge.windows(k, trial) }}
meas tran output_{{ k }} MAX v({{ output }}) FROM={{ trial.rise_from }} TO={{ trial.fall_to }}
{%- endfor %}
.endc
.end
