{{ title }}
{{ header }}

* SUPPLIES
vpwr VPWR 0 {vdd}
vgnd VGND 0 0

* INPUTS AND LOAD
{%- for pin in inputs %}
v{{ pin | lower }} {{ pin }} 0 PWL(0 0 1n 0)
{%- endfor %}
cload {{ output }} 0 {{ constraint_load }}
xdut {{ ports | join(" ") }} {{ cell }}

.control
set noaskquit
{%- for trial in trials %}
{%- set k = loop.index0 %}

* TRIAL {{ k }}: {{ trial.name }} of {{ trial.width }}
{%- for pin in inputs %}
alter @v{{ pin | lower }}[pwl] = [ {{ trial.pwl[pin] }} ]
{%- endfor %}
tran {{ tstep }} {{ trial.stop }} 0 {{ tmax }}
meas tran high_{{ k }} MAX v({{ output }}) FROM={{ trial.window_from }} TO={{ trial.window_to }}
meas tran low_{{ k }} MIN v({{ output }}) FROM={{ trial.window_from }} TO={{ trial.window_to }}
meas tran settled_{{ k }} FIND v({{ output }}) AT={{ trial.window_to }}
meas tran check_{{ k }} FIND v({{ output }}) AT={{ trial.check }}
meas tran delay_{{ k }} TRIG v({{ clock }}) VAL={{ trial.trigger_level }} TD={{ trial.start }} {{ trial.trigger_edge }}=1 TARG v({{ output }}) VAL={{ trial.target_level }} TD={{ trial.start }} {{ trial.target_edge }}=1
{%- endfor %}
.endc
.end
