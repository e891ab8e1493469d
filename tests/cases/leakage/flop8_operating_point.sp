* drubank_flop8 supply current by operating point with word {{ word }} held, {{ when }}
{{ header }}
.option gmin={{ gmin }}

* SUPPLIES
vpwr VPWR 0 {vdd}
vgnd VGND 0 0

* INPUTS
{%- for pin, value in inputs %}
v{{ pin }} {{ pin }} 0 {{ value }}
{%- endfor %}
xdut {{ ports | join(" ") }} drubank_flop8

* STORED WORD
* Only the slave latches hold state with CLK low, so each is steered to its stored bit.
.nodeset {% for name, value in stored %}v({{ name }})={{ value }} {% endfor %}

.control
set noaskquit
set numdgt=10
op
let current = i(vpwr)
print current
{%- for pin in outputs %}
let level_{{ pin }} = v({{ pin }})
print level_{{ pin }}
{%- endfor %}
.endc
.end
