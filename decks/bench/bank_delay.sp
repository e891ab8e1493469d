{{ title }}
{{ header }}

* SUPPLIES AND SIDE INPUTS
* Every trial sets the side levels, the data, the clock ramp and the loads, so trials of any side
* state share this netlist.
vpwr VPWR 0 {vdd}
vgnd VGND 0 0
{%- for pin in sides %}
v{{ pin }} {{ pin }} 0 0
{%- endfor %}

* STIMULUS AND LOADS
vclk {{ clock }} 0 PULSE(0 {vdd})
{%- for pin in data %}
v{{ pin }} {{ pin }} 0 PWL(0 0 1n 0)
{%- endfor %}
{%- for pin in outputs %}
c{{ pin }} {{ pin }} 0 {{ load_min }}
{%- endfor %}
xdut {{ ports | join(" ") }} {{ cell }}

* STARTING WORD
* Each register's slave latch starts opposite to the data of the first clock edge.
.ic {% for name, value in start %}v({{ name }})={{ value }} {% endfor %}

.control
set noaskquit
{%- for trial in trials %}
{%- set k = loop.index0 %}

* TRIAL {{ k }}: slew {{ trial.slew }} load {{ trial.load }} with {{ trial.when }}
{%- for pin in sides %}
alter v{{ pin }} dc = {{ trial.side[pin] }}
{%- endfor %}
{%- for pin in data %}
alter @v{{ pin }}[pwl] = [ {{ trial.pwl[pin] }} ]
{%- endfor %}
alter @vclk[pulse] = [ 0 {{ corner.vdd }} {{ trial.start }} {{ trial.ramp }} {{ trial.ramp }} {{ trial.width }} {{ trial.period }} ]
{%- for pin in outputs %}
alter c{{ pin }} = {{ trial.load }}
{%- endfor %}
tran {{ tstep }} {{ trial.stop }} 0 {{ tmax }}
{%- for pin in outputs %}
{%- set edges = trial.edges[pin] %}
meas tran delay_rise_{{ pin }}_{{ k }} TRIG v({{ clock }}) VAL={{ corner.vdd * thresholds.input_rise }} RISE={{ edges.rise }} TARG v({{ pin }}) VAL={{ corner.vdd * thresholds.output_on_rise }} RISE=1
meas tran delay_fall_{{ pin }}_{{ k }} TRIG v({{ clock }}) VAL={{ corner.vdd * thresholds.input_rise }} RISE={{ edges.fall }} TARG v({{ pin }}) VAL={{ corner.vdd * thresholds.output_on_fall }} FALL=1
meas tran slew_rise_{{ pin }}_{{ k }} TRIG v({{ pin }}) VAL={{ corner.vdd * thresholds.slew_lower_rise }} RISE=1 TARG v({{ pin }}) VAL={{ corner.vdd * thresholds.slew_upper_rise }} RISE=1
meas tran slew_fall_{{ pin }}_{{ k }} TRIG v({{ pin }}) VAL={{ corner.vdd * thresholds.slew_upper_fall }} FALL=1 TARG v({{ pin }}) VAL={{ corner.vdd * thresholds.slew_lower_fall }} FALL=1
meas tran before_{{ pin }}_{{ k }} MAX v({{ pin }}) FROM=0 TO={{ trial.start }}
meas tran low_before_{{ pin }}_{{ k }} MIN v({{ pin }}) FROM=0 TO={{ trial.start }}
meas tran between_{{ pin }}_{{ k }} MAX v({{ pin }}) FROM={{ trial.settled }} TO={{ trial.second }}
meas tran low_between_{{ pin }}_{{ k }} MIN v({{ pin }}) FROM={{ trial.settled }} TO={{ trial.second }}
meas tran after_{{ pin }}_{{ k }} MAX v({{ pin }}) FROM={{ trial.last_settled }} TO={{ trial.stop }}
meas tran low_after_{{ pin }}_{{ k }} MIN v({{ pin }}) FROM={{ trial.last_settled }} TO={{ trial.stop }}
{%- endfor %}
{%- endfor %}
.endc
.end
