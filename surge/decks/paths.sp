* SURGE timed path {{ title }}
{% for line in models %}
{{ line }}
{% endfor %}
.temp {{ temp }}
{% for text in netlists %}
{{ text }}
{% endfor %}
vsupply vdd 0 {{ vdd }}
{% for line in sources %}
{{ line }}
{% endfor %}
{% for line in instances %}
{{ line }}
{% endfor %}
{% for node in loads %}
cload_{{ node }} {{ node }} 0 {{ load }}
{% endfor %}
.end
