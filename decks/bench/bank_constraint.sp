{{ title }}
{{ header }}

* SUPPLIES
vpwr VPWR 0 {vdd}
vgnd VGND 0 0

* INPUTS AND LOADS
* Every trial sets every input, so trials of any group share this netlist.
{%- for pin in inputs %}
v{{ pin }} {{ pin }} 0 PWL(0 0 1n 0)
{%- endfor %}
{%- for pin in loaded %}
c{{ pin }} {{ pin }} 0 {{ constraint_load }}
{%- endfor %}
xdut {{ ports | join(" ") }} {{ cell }}

* STARTING WORD
* Each register's slave latch starts opposite to the data its clock edge must capture.
.ic {% for name, value in start %}v({{ name }})={{ value }} {% endfor %}

.control
set noaskquit
{%- for trial in trials %}
{%- set k = loop.index0 %}

* TRIAL {{ k }}: {{ trial.name }} at {{ trial.offsets | join(" ") }}
{%- for pin in inputs %}
alter @v{{ pin }}[pwl] = [ {{ trial.pwl[pin] }} ]
{%- endfor %}
tran {{ tstep }} {{ trial.stop }} 0 {{ tmax }}
{%- for name, probe in observed %}
{%- set output = trial.outputs[name] %}
meas tran level_{{ name }}_{{ k }} FIND v({{ probe }}) AT={{ trial.decision }}
meas tran high_{{ name }}_{{ k }} MAX v({{ probe }}) FROM={{ trial.window_from }} TO={{ trial.decision }}
meas tran low_{{ name }}_{{ k }} MIN v({{ probe }}) FROM={{ trial.window_from }} TO={{ trial.decision }}
meas tran kept_high_{{ name }}_{{ k }} MAX v({{ probe }}) FROM={{ output.kept_from }} TO={{ trial.decision }}
meas tran kept_low_{{ name }}_{{ k }} MIN v({{ probe }}) FROM={{ output.kept_from }} TO={{ trial.decision }}
meas tran delay_{{ name }}_{{ k }} TRIG v({{ clock }}) VAL={{ corner.vdd * thresholds.input_rise }} RISE=1 TARG v({{ probe }}) VAL={{ corner.vdd * output.threshold }} {{ output.edge }}=1
{%- endfor %}
{%- endfor %}
.endc
.end
