* atterm terminal matrix {{ form }} {{ title }}
{% if model %}.include "{{ model }}"
{% endif %}.include "{{ device }}"
{% if nodeset %}.include "{{ nodeset }}"
{% endif %}{% if temp is not none %}.temp {{ temp }}
{% endif %}.options {{ options }}
.param lead={{ lead }} ramp={{ ramp }}
.param{% for source in sources %} {{ source.on }}=0 {{ source.ac }}=0{% endfor %}

* held ports, raised by on_k times delta in a transient; in a DC sweep the
* source in series adds on_k times delta times the swept voltage
.param sweep=0
Vsweep atterm_sweep 0 DC {sweep}
{% for source in sources -%}
V{{ source.port }} {{ source.port }} {{ source.tail }} DC {{ source.level }} PWL(0 {{ source.level }} {lead} {{ source.level }} {lead+ramp} {{ source.raised }}) AC {{ source.ac_value }}
E{{ source.port }} {{ source.tail }} 0 atterm_sweep 0 {{ source.gain }}
{% endfor %}
X1 {{ ports | join(' ') }} {{ subckt }}

.control
{% for step in steps -%}
{% for setting in step.params -%}
alterparam {{ setting }}
{% endfor -%}
{% if step.params %}reset
{% endif -%}
{% for analysis in step.analyses -%}
{% if analysis.command.startswith("tran") %}stop after {{ max_points }}
{% endif %}{{ analysis.command }}
write {{ analysis.raw }} {{ analysis.vectors | join(' ') }}
{% endfor %}
{% endfor -%}
.endc
.end
