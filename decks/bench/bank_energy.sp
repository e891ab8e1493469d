{{ title }}
{{ header }}
{%- import "charge.sp" as charge %}

* SUPPLIES
vpwr VPWR 0 {vdd}
vgnd VGND 0 0

* INPUTS AND LOADS
* Every trial sets every input and every load, so trials of any table share this netlist.
{%- for pin in inputs %}
v{{ pin }} {{ pin }} 0 PWL(0 0 1n 0)
{%- endfor %}
{%- for pin in outputs %}
c{{ pin }} {{ pin }} 0 {{ load_min }}
{%- endfor %}
xdut {{ ports | join(" ") }} {{ cell }}

{{ charge.integrator("vpwr") }}

* STARTING WORD
.ic {% for name, value in start %}v({{ name }})={{ value }} {% endfor %}

.control
set noaskquit
{%- for trial in trials %}
{%- set k = loop.index0 %}

* TRIAL {{ k }}: {{ trial.name }}
{%- for pin in inputs %}
alter @v{{ pin }}[pwl] = [ {{ trial.pwl[pin] }} ]
{%- endfor %}
{%- for pin in outputs %}
alter c{{ pin }} = {{ trial.load }}
{%- endfor %}
tran {{ tstep }} {{ trial.stop }} 0 {{ tmax }}
{%- for window in trial.windows %}
{%- set w = loop.index0 %}
meas tran charge_from_{{ w }}_{{ k }} FIND v(charge) AT={{ window.start }}
meas tran charge_to_{{ w }}_{{ k }} FIND v(charge) AT={{ window.end }}
meas tran charge_quiet_{{ w }}_{{ k }} FIND v(charge) AT={{ window.quiet }}
{%- for pin in outputs %}
meas tran high_{{ pin }}_{{ w }}_{{ k }} MAX v({{ pin }}) FROM={{ window.start }} TO={{ window.quiet }}
meas tran low_{{ pin }}_{{ w }}_{{ k }} MIN v({{ pin }}) FROM={{ window.start }} TO={{ window.quiet }}
meas tran level_{{ pin }}_{{ w }}_{{ k }} FIND v({{ pin }}) AT={{ window.end }}
{%- endfor %}
{%- endfor %}
* a long trial keeps hundreds of megabytes of vectors until its plot goes
destroy all
{%- endfor %}
.endc
.end
