{{ title }}
{{ header }}
.option gmin={{ leakage_gmin }}

* SUPPLIES
vpwr VPWR 0 {vdd}
vgnd VGND 0 0

* INPUTS
{%- for pin in inputs %}
v{{ pin }} {{ pin }} 0 PWL(0 0 1n 0)
{%- endfor %}
xdut {{ ports | join(" ") }} {{ cell }}

.control
set noaskquit
{%- for trial in trials %}
{%- set k = loop.index0 %}

* TRIAL {{ k }}: {{ trial.when }}
{%- for pin in inputs %}
alter @v{{ pin }}[pwl] = [ {{ trial.pwl[pin] }} ]
{%- endfor %}
tran {{ tstep }} {{ leakage_stop }} 0 {{ leakage_tmax }}
meas tran current_{{ k }} FIND i(vpwr) AT={{ leakage_stop }}
meas tran earlier_{{ k }} FIND i(vpwr) AT={{ leakage_stop / 2 }}
{%- for pin in outputs %}
meas tran high_{{ pin }}_{{ k }} MAX v({{ pin }}) FROM={{ trial.held_from }} TO={{ leakage_stop }}
meas tran low_{{ pin }}_{{ k }} MIN v({{ pin }}) FROM={{ trial.held_from }} TO={{ leakage_stop }}
{%- endfor %}
{%- endfor %}
.endc
.end
