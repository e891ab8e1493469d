{{ title }}
{{ header }}

* SUPPLIES
vpwr VPWR 0 {vdd}
vgnd VGND 0 0

* INPUTS
{%- for node in inputs %}
v{{ node }} {{ node }} 0 PWL(0 0 1n 0)
{%- endfor %}

* WEAK PULL ON EVERY OUTPUT
vpull pull 0 PWL(0 0 1n 0)
{%- for node in outputs %}
rpull{{ node }} {{ node }} pull {{ pull_resistance }}
{%- endfor %}
xdut {{ ports | join(" ") }} {{ cell }}

.control
set noaskquit
{%- for trial in trials %}
{%- set k = loop.index0 %}

* TRIAL {{ k }}: {{ trial.name }}
{%- for node in inputs %}
alter @v{{ node }}[pwl] = [ {{ trial.pwl[node] }} ]
{%- endfor %}
alter @vpull[pwl] = [ {{ trial.pull }} ]
tran {{ tstep }} {{ trial.stop }} 0 {{ tmax }}
{%- for check in trial.checks %}
meas tran {{ check.node }}_{{ check.step }}_{{ k }} FIND v({{ check.node }}) AT={{ check.time }}
{%- endfor %}
{%- endfor %}
.endc
.end
