# {{ cell.name }}, drawn by pewter ({{ cell.__class__.__name__ }})
load {{ cell.name }} -silent
select top cell
erase *
{% for shape in drawing.shapes -%}
box {{ shape.box | um }}
paint {{ shape.layer }}
{% endfor -%}
{% for placement in drawing.placements -%}
box 0 0 0 0
getcell {{ placement.cell.name }} child 0 0 parent {{ placement.dx | um1 }} {{ placement.dy | um1 }}
identify {{ placement.name }}
select clear
{% endfor -%}
{% for label in labels -%}
box {{ label.box | um }}
label {{ label.text }} FreeSans 0.2um 0 0 0 c {{ label.layer }}
{% if label.port %}port make
{% endif -%}
{% endfor -%}
save {{ cell.name }}
