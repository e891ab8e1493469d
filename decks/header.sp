{#- STARTING INDEXES (seconds, farads) -#}
{%- set slews = [10e-12, 23e-12, 53e-12, 122e-12, 282e-12, 650e-12, 1500e-12] -%}
{%- set load_min = 0.5e-15 -%}
{%- set load_points = 7 -%}
{%- set constraint_slews = [10e-12, 60e-12, 250e-12, 700e-12, 1500e-12] -%}
{%- set constraint_load = 2e-15 -%}
{#- unseen points of the own constraint check, never index points; the second lies in the last interval of both axes -#}
{%- set constraint_unseen = [[37e-12, 170e-12], [1230e-12, 1370e-12]] -%}
{%- set pulse_unseen = [37e-12, 1230e-12] -%}
{#- unseen points of the own energy check, never index points: a slew, an interval k of index_2 (-1 the last) and a share s of its log, so the load is index_2[k] * (index_2[k + 1] / index_2[k]) ** s -#}
{%- set energy_unseen = [[170e-12, 1, 0.35], [1230e-12, -1, 0.65]] -%}
{%- set capacitance_slew = 100e-12 -%}
{#- internal nodes of a held latch settle over tens of microseconds -#}
{%- set leakage_stop = 1e-3 -%}
{%- set leakage_tmax = 10e-6 -%}
{#- the default gmin of 1e-12 S adds more current than the cell leaks -#}
{%- set leakage_gmin = 1e-15 -%}
{#- TRANSIENT CONTROL; scale 4 gives the tighter run of the options study -#}
{%- set scale = scale | default(1) -%}
{#- The still rule of a pulse width reads a latch decision whose boundary trtol moved by up to 5 ps (dlclkp_4, 700 to 1000 ps slew), so that bench runs at the study's tighter tolerances. -#}
{%- if bench == "pulse_width" %}{% set scale = 4 * scale %}{% endif -%}
{%- set reltol = 1.25e-4 / scale -%}
{%- set trtol = 0.01875 / scale -%}
{%- set tstep = 10e-12 / scale -%}
{%- set tmax = 100e-12 / scale -%}
{%- if full_lib %}
.lib {{ models }} {{ corner.process }}
{%- else %}
{%- for card in model_cards %}
{{ card }}
{%- endfor %}
{%- endif %}
{%- for path in includes %}
.include {{ path }}
{%- endfor %}
.temp {{ corner.temp }}
.param vdd={{ corner.vdd }}
.option method=gear reltol={{ reltol }} trtol={{ trtol }}
.option seed=1
