* atterm receiver playback on the models {{ cell }} {{ state }} {{ corner }}
.include "{{ model }}"
.include "{{ drivers }}"
.temp {{ temp }}
.options {{ options }}
.param before=0 after=0 sense=1 vth={{ vth }} swidth={{ width }}
.param c1=1f c2=1f cf=1f cu=1f r=1k start=1 ramp=10p
{% for inverter in inverters -%}
.param start_{{ inverter.key }}=1 ramp_{{ inverter.key }}=10p
{% endfor %}
* rails
V{{ ground }} {{ ground }} 0 0
V{{ supply }} {{ supply }} 0 {{ vdd }}

* drivers, each into the two-piece model (two_) and one capacitor (one_)
VR src_r 0 PWL(0 'before' 'start' 'before' 'start+ramp' 'after')
RTR src_r two_r 'r'
ROR src_r one_r 'r'
{% for inverter in inverters -%}
V{{ inverter.key }} in_{{ inverter.key }} 0 PWL(0 'after' 'start_{{ inverter.key }}' 'after' 'start_{{ inverter.key }}+ramp_{{ inverter.key }}' 'before')
XT{{ inverter.key }} {{ inverter.two | join(' ') }} {{ inverter.cell }}
RT{{ inverter.key }} out2_{{ inverter.key }} two_{{ inverter.key }} {{ hold }}
XO{{ inverter.key }} {{ inverter.one | join(' ') }} {{ inverter.cell }}
RO{{ inverter.key }} out1_{{ inverter.key }} one_{{ inverter.key }} {{ hold }}
{% endfor %}
* loads: C1 below the input threshold, C2 above it. The second piece is the
* charge (C2 - C1) F(v) put on a unit capacitor, F the integral of a tanh step
* at the input threshold, and its current is mirrored into the pin. A B source
* of current (C2 - C1) s(v) ddt(v) in its place rang up to 1.00 V on a 0.7 V
* edge behind 20 kOhm at 0.22 ps steps.
{% for key in loads -%}
CT{{ key }} two_{{ key }} 0 'c1'
BT{{ key }} q_{{ key }} 0 V={(c2-c1)/cu}*(0.5*(v(two_{{ key }})-{vth})+{sense}*0.5*{swidth}*(abs((v(two_{{ key }})-{vth})/{swidth})+ln(1+exp(-2*abs((v(two_{{ key }})-{vth})/{swidth})))-ln(2)))
VT{{ key }} q_{{ key }} qc_{{ key }} 0
CQ{{ key }} qc_{{ key }} 0 'cu'
FT{{ key }} two_{{ key }} 0 VT{{ key }} 1
CO{{ key }} one_{{ key }} 0 'cf'
{% endfor %}
.control
{% for point in points -%}
{% for setting in point.set -%}
alterparam {{ setting }}
{% endfor -%}
reset
stop after {{ max_points }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
write {{ point.raw }} v({{ point.source }}) v(two_{{ point.key }}) v(one_{{ point.key }})
{% for setting in point.restore -%}
alterparam {{ setting }}
{% endfor -%}
{% endfor -%}
.endc
.end
