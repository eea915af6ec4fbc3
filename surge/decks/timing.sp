* SURGE timing bench {{ cell }} ({{ form }})
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}
{{ netlist }}
vsupply vdd 0 {{ vdd }}
{% for pin in inputs %}
vpin_{{ pin|lower }} {{ pin|lower }} 0 dc 0 pulse(0 0 0 1p 1p 1p 1)
{% endfor %}
xdut {{ ports|join(' ') }} {{ cell }}
cload out 0 {{ load }}
{% if three_state %}
* output hold: a switch to a source, closed only to start Z at a rail or to drive it
sdrive out drive_rail drive_gate 0 drive_switch
.model drive_switch sw vt=0.5 vh=0 ron=10 roff=1e15
vdrive_rail drive_rail 0 dc 0 pulse(0 0 0 1p 1p 1p 1)
vdrive_gate drive_gate 0 dc 0 pulse(0 0 0 1p 1p 1p 1)
{% endif %}
.end
