# Build {{ top.name }} and its subcells, written by pewter
snap internal
drc off
{% for tcl in cells -%}
{{ tcl }}
{% endfor -%}
load {{ top.name }}
select top cell
gds write {{ gds }}
{% if drc_report -%}
drc on
drc style drc(full)
drc check
drc catchup
set out [open {{ drc_report }} w]
foreach {why boxes} [drc listall why] { puts $out "$why: [llength $boxes]" }
close $out
{% endif -%}
quit -noprompt
