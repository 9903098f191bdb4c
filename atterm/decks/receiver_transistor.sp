* atterm receiver playback on transistors {{ cell }} {{ state }} {{ corner }}
.include "{{ model }}"
.include "cell.sp"
{% if inverter -%}
.include "{{ drivers }}"
{% endif -%}
.include "nodeset.inc"
.include "ic.inc"
.temp {{ temp }}
.options {{ options }}
.param start=1 ramp=10p r=1k

* rails and held inputs
V{{ ground }} {{ ground }} 0 0
V{{ supply }} {{ supply }} 0 {{ vdd }}
{% for pin in held -%}
V{{ pin.port }} {{ pin.port }} 0 {{ pin.volts }}
{% endfor %}
{% if inverter -%}
* driven input behind a kit inverter fed by the opposite ramp. The inverter's
* nodes carry no node set: at ff, with its output set to the pin's level, the
* operating point failed behind INVx1_ASAP7_75t_R on ICGx3_ASAP7_75t_R and
* behind INVxp33_ASAP7_75t_R on DLLx2_ASAP7_75t_R; without, both converged.
Vdrive_src in_drive 0 PWL(0 {{ after }} 'start' {{ after }} 'start+ramp' {{ before }})
Xdrive {{ inverter.ports | join(' ') }} {{ inverter.cell }}
Rdrive out_drive {{ pin }} {{ hold }}
{% else -%}
* driven input behind a resistor from a full-swing ramp. The resistor carries
* no current at the operating point, so the pin is set to the source's level
* there: at ff, Newton found no operating point behind 5 kOhm on the rising
* CLK of DFFHQNx2_ASAP7_75t_R in CLK0_D0_IQN1 without it.
Vdrive_src src_drive 0 PWL(0 {{ before }} 'start' {{ before }} 'start+ramp' {{ after }})
Rdrive src_drive {{ pin }} 'r'
.ic v({{ pin }})={{ before }}
{% endif %}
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
write {{ point.raw }} v({{ source }}) v({{ pin }}){% for node in watch %} v({{ node }}){% endfor %}

{% endfor -%}
.endc
.end
