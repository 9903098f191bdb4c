* atterm linear load {{ cell }} {{ state }} {{ corner }}
.options {{ options }}
.param start=1 ramp=10p r=1k c=1f before=0 after=0

VSRC src 0 PWL(0 'before' 'start' 'before' 'start+ramp' 'after')
RLOAD src pin 'r'
CLOAD pin 0 'c'

.control
{% for point in points -%}
alterparam before={{ point.before }}
alterparam after={{ point.after }}
alterparam start={{ point.start }}
alterparam ramp={{ point.ramp }}
alterparam r={{ point.ohms }}
alterparam c={{ point.farads }}
reset
stop after {{ max_points }}
tran {{ point.step }} {{ point.stop }} 0 {{ point.step }}
write {{ point.raw }} v(src) v(pin)
{% endfor -%}
.endc
.end
