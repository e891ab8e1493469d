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

{{ charge.integrator("vpwr") }}

.control
set noaskquit
{%- for trial in trials %}
{%- set k = loop.index0 %}

* TRIAL {{ k }}: {{ trial.pin }} slew {{ trial.slew }} with {{ trial.state }}
{%- for name in inputs %}
alter @v{{ name | lower }}[pwl] = [ {{ trial.pwl[name] }} ]
{%- endfor %}
tran {{ tstep }} {{ trial.stop }} 0 {{ tmax }}
{{ charge.windows(k, trial) }}
meas tran output_low_{{ k }} MIN v({{ output }}) FROM={{ trial.rise_from }} TO={{ trial.fall_to }}
meas tran output_high_{{ k }} MAX v({{ output }}) FROM={{ trial.rise_from }} TO={{ trial.fall_to }}
{%- endfor %}
.endc
.end
