* atterm receiver playback on transistors {{ cell }} {{ state }} {{ corner }}
.include "{{ model }}"
.include "cell.sp"
.include "{{ drivers }}"
.include "nodeset.inc"
.include "ic.inc"
.temp {{ temp }}
.options {{ options }}
{% for pin in driven -%}
.param start_{{ pin.port }}=1 ramp_{{ pin.port }}=10p r_{{ pin.port }}={{ hold }}
{% for inverter in pin.inverters -%}
.param start_{{ inverter.key }}=1 ramp_{{ inverter.key }}=10p r_{{ inverter.key }}={{ open }}
{% endfor -%}
{% endfor %}
* rails and held inputs
V{{ ground }} {{ ground }} 0 0
V{{ supply }} {{ supply }} 0 {{ vdd }}
{% for pin in held -%}
V{{ pin.port }} {{ pin.port }} 0 {{ pin.volts }}
{% endfor %}
* driven inputs, each behind a resistor from a full-swing ramp and behind
* every kit inverter from the opposite ramp; the idle drivers are open
{% for pin in driven -%}
V{{ pin.port }} src_{{ pin.port }} 0 PWL(0 {{ pin.before }} 'start_{{ pin.port }}' {{ pin.before }} 'start_{{ pin.port }}+ramp_{{ pin.port }}' {{ pin.after }})
R{{ pin.port }} src_{{ pin.port }} {{ pin.port }} 'r_{{ pin.port }}'
{% for inverter in pin.inverters -%}
V{{ inverter.key }} in_{{ inverter.key }} 0 PWL(0 {{ pin.after }} 'start_{{ inverter.key }}' {{ pin.after }} 'start_{{ inverter.key }}+ramp_{{ inverter.key }}' {{ pin.before }})
X{{ inverter.key }} {{ inverter.ports | join(' ') }} {{ inverter.cell }}
R{{ inverter.key }} out_{{ inverter.key }} {{ pin.port }} 'r_{{ inverter.key }}'
.nodeset v(out_{{ inverter.key }})={{ pin.before }}
{% endfor -%}
{% endfor %}
* output loads
{% for load in loads -%}
CL{{ load.port }} {{ load.port }} 0 {{ load.farads }}
{% endfor %}
X1 {{ ports | join(' ') }} {{ cell }}

.control
{% for point in points -%}
{% for setting in point.set -%}
alterparam {{ setting }}
{% endfor -%}
reset
stop after {{ max_points }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
write {{ point.raw }} v({{ point.source }}) v({{ point.pin }}){% for node in watch %} v({{ node }}){% endfor %}

{% for setting in point.restore -%}
alterparam {{ setting }}
{% endfor -%}
{% endfor -%}
.endc
.end
