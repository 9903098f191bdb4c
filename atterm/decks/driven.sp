* atterm driven pin {{ cell }} {{ state }} {{ corner }} {{ pin }} {{ edge }}
.include "{{ model }}"
.include "cell.sp"
.include "nodeset.inc"
.include "ic.inc"
.temp {{ temp }}
.options {{ options }}
.param ohms=1k

* rails and held inputs
V{{ ground }} {{ ground }} 0 0
V{{ supply }} {{ supply }} 0 {{ vdd }}
{% for hold in holds -%}
V{{ hold.port }} {{ hold.port }} 0 {{ hold.volts }}
{% endfor %}
* driven pin behind its resistor and current sense
VS{{ pin }} source_{{ pin }} 0 PWL(0 {{ before }} {{ start }} {{ before }} {{ end }} {{ after }})
RD{{ pin }} source_{{ pin }} sense_{{ pin }} 'ohms'
V{{ pin }} sense_{{ pin }} {{ pin }} 0
* the resistor carries no current at the operating point, so the pin sits at
* the source's level there
.ic v({{ pin }})={{ before }} v(sense_{{ pin }})={{ before }}

* output loads
{% for load in loads -%}
CL{{ load.port }} {{ load.port }} 0 {{ load.farads }}
{% endfor %}
X1 {{ ports | join(' ') }} {{ cell }}

.control
{% for point in points -%}
alterparam ohms={{ point.ohms }}
reset
stop after {{ max_points }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
{% if point.raw -%}
write {{ point.raw }} v({{ pin }}) i(V{{ pin }})
{% endif -%}
{% for measure in point.measures -%}
meas tran {{ measure }}
{% endfor %}
{% endfor -%}
.endc
.end
