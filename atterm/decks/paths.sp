* atterm timed path {{ cell }} {{ state }} {{ pin }} {{ edge }} {{ corner }}
.include "{{ model }}"
.include "cell.sp"
.include "drivers.sp"
.include "nodeset.inc"
.include "ic.inc"
.temp {{ temp }}
.options {{ options }}

* rails and held inputs
V{{ ground }} {{ ground }} 0 0
V{{ supply }} {{ supply }} 0 {{ vdd }}
{% for hold in holds -%}
V{{ hold.port }} {{ hold.port }} 0 {{ hold.volts }}
{% endfor %}
* path input, shared by both chains; the chain nodes need a start because
* gmin stepping is off
.nodeset v(first_t)={{ after }} v({{ pin }})={{ before }} v(first_l)={{ after }} v(pin_l)={{ before }}
VPATH path_in 0 PWL(0 {{ before }} {{ start }} {{ before }} {{ end }} {{ after }})

* transistor chain onto the pin
XT1 {{ ground }} {{ supply }} path_in first_t {{ first }}
XT2 {{ ground }} {{ supply }} first_t {{ pin }} {{ second }}
X1 {{ ports | join(' ') }} {{ cell }}
{% for load in loads -%}
CL{{ load.port }} {{ load.port }} 0 {{ load.farads }}
{% endfor %}
* linear chain onto the written capacitance
XL1 {{ ground }} {{ supply }} path_in first_l {{ first }}
XL2 {{ ground }} {{ supply }} first_l pin_l {{ second }}
CLIN pin_l 0 {{ linear }}

.control
stop after {{ max_points }}
tran {{ step }} {{ stop }} 0 {{ step }}
write {{ raw }} v(path_in) v(first_t) v({{ pin }}) v(first_l) v(pin_l){% for node in watch %} v({{ node }}){% endfor %}

.endc
.end
