* atterm pin capacitance {{ cell }} {{ state }} {{ corner }}
.include "{{ model }}"
.include "cell.sp"
.include "nodeset.inc"
.include "ic.inc"
.temp {{ temp }}
.options {{ options }}
.param {% for pin in pins %}start_{{ pin.port }}=1 ramp_{{ pin.port }}=10p {% endfor %}

* rails and held inputs
V{{ ground }} {{ ground }} 0 0
V{{ supply }} {{ supply }} 0 {{ vdd }}
{% for pin in pins -%}
V{{ pin.port }} {{ pin.port }} 0 PWL(0 {{ pin.before }} 'start_{{ pin.port }}' {{ pin.before }} 'start_{{ pin.port }}+ramp_{{ pin.port }}' {{ pin.after }})
{% endfor %}
* output loads or holds
{% for load in loads -%}
CL{{ load.port }} {{ load.port }} 0 {{ load.farads }}
{% endfor %}{% for hold in holds -%}
VH{{ hold.port }} {{ hold.port }} 0 {{ hold.volts }}
{% endfor %}
X1 {{ ports | join(' ') }} {{ cell }}

.control
{% for point in points -%}
alterparam start_{{ point.port }}={{ point.start }}
alterparam ramp_{{ point.port }}={{ point.ramp }}
reset
stop after {{ max_points }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
write {{ point.raw }} v({{ point.port }}) i(V{{ point.port }}){% for node in watch %} v({{ node }}){% endfor %}

alterparam start_{{ point.port }}=1
{% endfor -%}
.endc
.end
