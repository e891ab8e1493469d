{{ title }}
{{ header }}

* SUPPLIES
vpwr VPWR 0 {vdd}
vgnd VGND 0 0

* INPUTS
{%- for pin in inputs %}
v{{ pin | lower }} {{ pin }} 0 PWL(0 0 1n 0)
{%- endfor %}
xdut {{ ports | join(" ") }} {{ cell }}

.control
set noaskquit
{%- for trial in trials %}
{%- set k = loop.index0 %}

* TRIAL {{ k }}: {{ trial.pin }} with {{ trial.side }}
{%- for pin in inputs %}
alter @v{{ pin | lower }}[pwl] = [ {{ trial.pwl[pin] }} ]
{%- endfor %}
tran {{ tstep }} {{ trial.stop }} 0 {{ tmax }}
meas tran charge_rise_{{ k }} INTEG i(v{{ trial.pin | lower }}) FROM={{ trial.rise_from }} TO={{ trial.rise_to }}
meas tran charge_fall_{{ k }} INTEG i(v{{ trial.pin | lower }}) FROM={{ trial.fall_from }} TO={{ trial.fall_to }}
meas tran output_{{ k }} MAX v({{ output }}) FROM={{ trial.rise_from }} TO={{ trial.fall_to }}
{%- endfor %}
.endc
.end
