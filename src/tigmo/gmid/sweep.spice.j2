* gm/ID sweep: {{ device }} at corner {{ corner }}, one process for every temperature.
* One instance per (finger width, L); the .control block steps temperature, VSB and VDS and
* runs one dc sweep of VGS for each. Polarity {{ pol }} flips every source, so a PMOS sees
* -VGS, -VDS and +VSB while the numbers in this deck stay positive.
.lib {{ model_lib }} {{ corner }}
vg {{ "g 0" if pol > 0 else "0 g" }} 0
vd {{ "d 0" if pol > 0 else "0 d" }} {{ vds[0] }}
vb {{ "0 b" if pol > 0 else "b 0" }} {{ vsb[0] }}
{% for d in devices -%}
x{{ d.name }} d g 0 b {{ device }} w={{ d.w }} l={{ d.l }}
{% endfor -%}
{% for d in devices -%}
.save{% for q in quantities %} @m.x{{ d.name }}.m{{ device }}[{{ q }}]{% endfor %}
{% endfor -%}
.control
* ngspice runs two OpenMP threads by default (OMP_NUM_THREADS does not change it); the
* parallelism here is one process per core, so one thread each. Takes effect at the first dc.
set num_threads=1
set filetype=binary
{% for t in temps -%}{% set it = loop.index0 -%}
option temp={{ t }}
{% for sb in vsb -%}{% set ib = loop.index0 -%}
alter vb dc={{ sb }}
{% for ds in vds -%}
alter vd dc={{ ds }}
echo "@@ step {{ t }} {{ sb }} {{ ds }}"
dc vg 0 {{ vgs_max }} {{ vgs_step }}
write t{{ it }}_b{{ ib }}_d{{ loop.index0 }}.raw
destroy all
{% endfor -%}
{% endfor -%}
{% endfor -%}
echo "@@ done 1"
.endc
.end
