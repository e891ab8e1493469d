.subckt drubank_latch8_ungated CLK {% for i in bits | reverse %}D[{{ i }}] {% endfor %}TE_B {% for i in bits | reverse %}Q[{{ i }}] {% endfor %}VPWR VGND VPB VNB

* CLOCK SPINE
{{ instance("clkbuf_8", "spine", A="CLK", X="clock", **power) }}

* BITS
{%- for i in bits %}
{{ instance("dlxtp_1", "latch" ~ i, D="D[%d]" % i, GATE="clock", Q="stored%d" % i, **power) }}
{{ instance("ebufn_2", "driver" ~ i, A="stored%d" % i, TE_B="TE_B", Z="Q[%d]" % i, **power) }}
{%- endfor %}
.ends drubank_latch8_ungated
