{%- macro integrator(source) -%}
* CHARGE
* INTEG over the stored time points read the rising capacitance of the clock gates 8 percent high,
* so the 1 F capacitor integrates the current with the circuit instead.
fcharge 0 charge {{ source }} 1
ccharge charge 0 1
.ic v(charge)=0
{%- endmacro %}

{%- macro switched_integrator(pins) -%}
* CHARGE
* One controlled source per input feeds the 1 F integrator. Each trial sets the gain of its own
* input to 1 and every other gain to 0, so trials on any input share this netlist.
{%- for pin in pins %}
fcharge_{{ pin | lower }} 0 charge v{{ pin | lower }} 0
{%- endfor %}
ccharge charge 0 1
.ic v(charge)=0
{%- endmacro %}

{%- macro select(pins, chosen) -%}
{%- for pin in pins %}
alter fcharge_{{ pin | lower }} gain = {{ 1 if pin == chosen else 0 }}
{%- endfor %}
{%- endmacro %}

{%- macro windows(k, trial) -%}
meas tran charge_rise_from_{{ k }} FIND v(charge) AT={{ trial.rise_from }}
meas tran charge_rise_to_{{ k }} FIND v(charge) AT={{ trial.rise_to }}
meas tran charge_fall_from_{{ k }} FIND v(charge) AT={{ trial.fall_from }}
meas tran charge_fall_to_{{ k }} FIND v(charge) AT={{ trial.fall_to }}
{%- endmacro %}
