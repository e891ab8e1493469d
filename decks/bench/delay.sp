{{ title }}
{{ header }}
{%- import "charge.sp" as charge %}

* SUPPLIES AND SIDE INPUTS
* Every trial sets the side levels, the pulse and the load, so trials of any side state share this netlist.
vpwr VPWR 0 {vdd}
vgnd VGND 0 0
{%- for pin in sides %}
v{{ pin | lower }} {{ pin }} 0 0
{%- endfor %}

* STIMULUS AND LOAD
vin {{ related }} 0 PULSE(0 {vdd})
cload {{ output }} 0 {{ load_min }}
xdut {{ ports | join(" ") }} {{ cell }}

{{ charge.integrator("vpwr") }}

.control
set noaskquit
{%- for trial in trials %}
{%- set k = loop.index0 %}

* TRIAL {{ k }}: slew {{ trial.slew }} load {{ trial.load }} with {{ trial.when }}
{%- for pin in sides %}
alter v{{ pin | lower }} dc = {{ trial.side[pin] }}
{%- endfor %}
alter @vin[pulse] = [ 0 {{ corner.vdd }} {{ trial.start }} {{ trial.ramp }} {{ trial.ramp }} {{ trial.width }} {{ trial.period }} ]
alter cload = {{ trial.load }}
tran {{ tstep }} {{ trial.stop }} 0 {{ tmax }}
meas tran delay_inrise_{{ k }} TRIG v({{ related }}) VAL={{ corner.vdd * thresholds.input_rise }} RISE=1 TARG v({{ output }}) VAL={{ corner.vdd * thresholds.output_on_rise }} {{ edge_on_rise }}=1
meas tran delay_infall_{{ k }} TRIG v({{ related }}) VAL={{ corner.vdd * thresholds.input_fall }} FALL=1 TARG v({{ output }}) VAL={{ corner.vdd * thresholds.output_on_fall }} {{ edge_on_fall }}=1
meas tran slew_rise_{{ k }} TRIG v({{ output }}) VAL={{ corner.vdd * thresholds.slew_lower_rise }} RISE=1 TARG v({{ output }}) VAL={{ corner.vdd * thresholds.slew_upper_rise }} RISE=1
meas tran slew_fall_{{ k }} TRIG v({{ output }}) VAL={{ corner.vdd * thresholds.slew_upper_fall }} FALL=1 TARG v({{ output }}) VAL={{ corner.vdd * thresholds.slew_lower_fall }} FALL=1
{{ charge.windows(k, trial) }}
{%- endfor %}
.endc
.end
