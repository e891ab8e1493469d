.subckt drubank_flop8_ungated CLK SCE SCD {% for i in bits | reverse %}D[{{ i }}] {% endfor %}TE_B {% for i in bits | reverse %}Q[{{ i }}] {% endfor %}SO VPWR VGND VPB VNB

* CLOCK SPINE
{{ instance("clkbuf_8", "spine", A="CLK", X="clock", **power) }}

* BITS
{%- for i in bits %}
{{ instance("sdfxtp_1", "flop" ~ i, CLK="clock", D="D[%d]" % i, SCD="SCD" if i == 0 else "stored%d" % (i - 1), SCE="SCE", Q="stored%d" % i, **power) }}
{{ instance("ebufn_2", "driver" ~ i, A="stored%d" % i, TE_B="TE_B", Z="Q[%d]" % i, **power) }}
{%- endfor %}

* SCAN OUT
{{ instance("ebufn_2", "scanout", A="stored7", TE_B="VGND", Z="SO", **power) }}
.ends drubank_flop8_ungated
