* atterm receiver playback on the models {{ cell }} {{ state }} {{ corner }}
{% if inverter -%}
.include "{{ model }}"
.include "{{ drivers }}"
{% endif -%}
.temp {{ temp }}
.options {{ options }}
.param before=0 after=0 sense=1 vth={{ vth }} swidth={{ width }}
.param c1=1f c2=1f cf=1f cu=1f r=1k start=1 ramp=10p
* rails
V{{ ground }} {{ ground }} 0 0
V{{ supply }} {{ supply }} 0 {{ vdd }}

{% if inverter -%}
* one kit inverter into the two-piece model (two) and one into one capacitor (one)
Vdrive_src in_drive 0 PWL(0 'after' 'start' 'after' 'start+ramp' 'before')
XT {{ inverter.two | join(' ') }} {{ inverter.cell }}
RT out2 two {{ hold }}
XO {{ inverter.one | join(' ') }} {{ inverter.cell }}
RO out1 one {{ hold }}
{% else -%}
* one resistor into the two-piece model (two) and one into one capacitor (one)
Vdrive_src src_drive 0 PWL(0 'before' 'start' 'before' 'start+ramp' 'after')
RT src_drive two 'r'
RO src_drive one 'r'
{% endif %}
* loads: C1 below the input threshold, C2 above it. The second piece is the
* charge (C2 - C1) F(v) put on a unit capacitor, F the integral of a tanh step
* at the input threshold, and its current is mirrored into the pin. A B source
* of current (C2 - C1) s(v) ddt(v) in its place rang up to 1.00 V on a 0.7 V
* edge behind 20 kOhm at 0.22 ps steps.
CT two 0 'c1'
BT q 0 V={(c2-c1)/cu}*(0.5*(v(two)-{vth})+{sense}*0.5*{swidth}*(abs((v(two)-{vth})/{swidth})+ln(1+exp(-2*abs((v(two)-{vth})/{swidth})))-ln(2)))
VT q qc 0
CQ qc 0 'cu'
FT two 0 VT 1
CO one 0 'cf'

.control
{% for point in points -%}
{% for setting in point.set -%}
alterparam {{ setting }}
{% endfor -%}
reset
stop after {{ max_points }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
write {{ point.raw }} v({{ source }}) v(two) v(one)
{% endfor -%}
.endc
.end
