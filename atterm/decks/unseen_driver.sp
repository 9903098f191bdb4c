* atterm resistive driver {{ cell }} {{ state }} {{ corner }}
.include "{{ model }}"
.include "cell.sp"
.include "nodeset.inc"
.include "ic.inc"
.temp {{ temp }}
.options {{ options }}
.param {% for pin in driven %}start_{{ pin.port }}=1 ramp_{{ pin.port }}=10p r_{{ pin.port }}={{ hold }} {% endfor %}

* rails and held inputs
V{{ ground }} {{ ground }} 0 0
V{{ supply }} {{ supply }} 0 {{ vdd }}
{% for pin in held -%}
V{{ pin.port }} {{ pin.port }} 0 {{ pin.volts }}
{% endfor %}
* inputs behind their drivers
{% for pin in driven -%}
V{{ pin.port }} src_{{ pin.port }} 0 PWL(0 {{ pin.before }} 'start_{{ pin.port }}' {{ pin.before }} 'start_{{ pin.port }}+ramp_{{ pin.port }}' {{ pin.after }})
R{{ pin.port }} src_{{ pin.port }} {{ pin.port }} 'r_{{ pin.port }}'
{% endfor %}
* output loads
{% for load in loads -%}
CL{{ load.port }} {{ load.port }} 0 {{ load.farads }}
{% endfor %}
X1 {{ ports | join(' ') }} {{ cell }}

.control
{% for point in points -%}
alterparam start_{{ point.port }}={{ point.start }}
alterparam ramp_{{ point.port }}={{ point.ramp }}
alterparam r_{{ point.port }}={{ point.ohms }}
reset
stop after {{ max_points }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
write {{ point.raw }} v(src_{{ point.port }}) v({{ point.port }}){% for node in watch %} v({{ node }}){% endfor %}

alterparam start_{{ point.port }}=1
alterparam r_{{ point.port }}={{ hold }}
{% endfor -%}
.endc
.end
