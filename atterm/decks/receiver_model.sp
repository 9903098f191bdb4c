* atterm receiver playback on the models {{ cell }} {{ state }} {{ corner }}
{% if inverter -%}
.include "{{ model }}"
.include "{{ drivers }}"
{% endif -%}
.temp {{ temp }}
.options {{ options }}
.param before=0 after=0 sense=1 vth={{ vth }} swidth={{ width }}
.param c1=1f c2=1f d1=1f d2=1f cf=1f cu=1f r=1k start=1 ramp=10p
* rails
V{{ ground }} {{ ground }} 0 0
V{{ supply }} {{ supply }} 0 {{ vdd }}

{% if inverter -%}
* one kit inverter into each two-piece model (two from the ideal ramp, drv
* from the driven pin) and one into one capacitor (one)
Vdrive_src in_drive 0 PWL(0 'after' 'start' 'after' 'start+ramp' 'before')
XT {{ inverter.two | join(' ') }} {{ inverter.cell }}
RT out2 two {{ hold }}
XD {{ inverter.drv | join(' ') }} {{ inverter.cell }}
RD outd drv {{ hold }}
XO {{ inverter.one | join(' ') }} {{ inverter.cell }}
RO out1 one {{ hold }}
{% else -%}
* one resistor into each two-piece model and one into one capacitor
Vdrive_src src_drive 0 PWL(0 'before' 'start' 'before' 'start+ramp' 'after')
RT src_drive two 'r'
RD src_drive drv 'r'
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
CD drv 0 'd1'
BD qd 0 V={(d2-d1)/cu}*(0.5*(v(drv)-{vth})+{sense}*0.5*{swidth}*(abs((v(drv)-{vth})/{swidth})+ln(1+exp(-2*abs((v(drv)-{vth})/{swidth})))-ln(2)))
VQD qd qdc 0
CQD qdc 0 'cu'
FD drv 0 VQD 1
CO one 0 'cf'

.control
{% for point in points -%}
{% for setting in point.set -%}
alterparam {{ setting }}
{% endfor -%}
reset
stop after {{ max_points }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
write {{ point.raw }} v({{ source }}) v(two) v(drv) v(one)
{% endfor -%}
.endc
.end
