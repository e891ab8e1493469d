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

* CHARGE
* INTEG over the stored time points read the rising capacitance of the clock gates 8 percent high,
* so the 1 F capacitor integrates the current with the circuit instead.
fcharge 0 charge vpwr 1
ccharge charge 0 1
.ic v(charge)=0

.control
set noaskquit
{%- for trial in trials %}
{%- set k = loop.index0 %}

* TRIAL {{ k }}: {{ pin }} slew {{ trial.slew }} with {{ state }}
{%- for name in inputs %}
alter @v{{ name | lower }}[pwl] = [ {{ trial.pwl[name] }} ]
{%- endfor %}
tran {{ tstep }} {{ trial.stop }} 0 {{ tmax }}
meas tran charge_rise_from_{{ k }} FIND v(charge) AT={{ trial.rise_from }}
meas tran charge_rise_to_{{ k }} FIND v(charge) AT={{ trial.rise_to }}
meas tran charge_fall_from_{{ k }} FIND v(charge) AT={{ trial.fall_from }}
meas tran charge_fall_to_{{ k }} FIND v(charge) AT={{ trial.fall_to }}
meas tran output_low_{{ k }} MIN v({{ output }}) FROM={{ trial.rise_from }} TO={{ trial.fall_to }}
meas tran output_high_{{ k }} MAX v({{ output }}) FROM={{ trial.rise_from }} TO={{ trial.fall_to }}
{%- endfor %}
.endc
.end
