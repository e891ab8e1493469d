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

* TRIAL {{ k }}: {{ pin }} slew {{ trial.slew }} with {{ state }}
{%- for name in inputs %}
alter @v{{ name | lower }}[pwl] = [ {{ trial.pwl[name] }} ]
{%- endfor %}
tran {{ tstep }} {{ trial.stop }} 0 {{ tmax }}
meas tran charge_inrise_{{ k }} INTEG i(vpwr) FROM={{ trial.rise_from }} TO={{ trial.rise_to }}
meas tran charge_infall_{{ k }} INTEG i(vpwr) FROM={{ trial.fall_from }} TO={{ trial.fall_to }}
meas tran output_low_{{ k }} MIN v({{ output }}) FROM={{ trial.rise_from }} TO={{ trial.fall_to }}
meas tran output_high_{{ k }} MAX v({{ output }}) FROM={{ trial.rise_from }} TO={{ trial.fall_to }}
{%- endfor %}
.endc
.end
