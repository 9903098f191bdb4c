* atterm preamble {{ cell }} {{ state }} {{ corner }}
.include "{{ model }}"
.include "cell.sp"
.temp {{ temp }}
.options {{ options }}

* rails and inputs
{% for source in sources -%}
V{{ source.port }} {{ source.port }} 0 {{ source.value }}
{% endfor %}
* output loads
{% for load in loads -%}
CL{{ load.port }} {{ load.port }} 0 {{ load.farads }}
{% endfor %}
X1 {{ ports | join(' ') }} {{ cell }}

.control
stop after {{ max_points }}
tran {{ step }} {{ stop }} 0 {{ step }}
write preamble.raw all
.endc
.end
