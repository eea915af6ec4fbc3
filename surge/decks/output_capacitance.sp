* SURGE output capacitance bench {{ cell }} ({{ form }})
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}
{{ netlist }}
vsupply vdd 0 {{ vdd }}
{% for pin in inputs %}
vpin_{{ pin|lower }} {{ pin|lower }} 0 dc 0 pulse(0 0 0 1p 1p 1p 1)
{% endfor %}
vout out 0 dc 0 pulse(0 0 0 1p 1p 1p 1)
xdut {{ ports|join(' ') }} {{ cell }}
.end
