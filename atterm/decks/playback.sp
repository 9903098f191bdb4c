* atterm matrix playback {{ title }}
{% if model %}.include "{{ model }}"
{% endif %}.include "{{ device }}"
{% if nodeset %}.include "{{ nodeset }}"
{% endif %}{% if temp is not none %}.temp {{ temp }}
{% endif %}.options {{ options }}
.param lead={{ lead }} edge={{ edge }} rd={{ resistances[0] }}
.param{% for input in inputs %} {{ input.on }}=0{% endfor %}

* inputs through R_d, raised by on_k times delta
{% for input in inputs -%}
V{{ input.port }} {{ input.port }}_drive 0 PWL(0 {{ input.level }} {lead} {{ input.level }} {lead+edge} {{ input.raised }})
R{{ input.port }} {{ input.port }}_drive {{ input.port }} {rd}
{% endfor %}
* rails and outputs held
{% for hold in held -%}
V{{ hold.port }} {{ hold.port }} 0 DC {{ hold.level }}
{% endfor %}
X1 {{ ports | join(' ') }} {{ subckt }}

.control
{% for step in steps -%}
alterparam rd={{ step.rd }}
{% for setting in step.params -%}
alterparam {{ setting }}
{% endfor -%}
reset
stop after {{ max_points }}
tran {{ step.step }} {{ step.stop }} 0 {{ step.step }}
write {{ step.raw }} {{ vectors | join(' ') }}
{% endfor -%}
.endc
.end
