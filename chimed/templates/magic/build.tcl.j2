# chimed: draw layout {{ top }} (rendered from chimed/templates/magic/build.tcl.j2)
{% include "magic/lib.tcl.j2" %}
drc off
undo disable
if {[catch {
{% for c in cells %}
    load {{ c.name }} -silent
{% for r in c.rects %}
    R {{ r|join(' ') }}
{% endfor %}
{% for i in c.insts %}
    I {{ i|join(' ') }}
{% endfor %}
{% for p in c.ports %}
    P {{ p|join(' ') }}
{% endfor %}
    save {{ c.name }}
{% endfor %}
    load {{ top }}
    gds write {{ top }}.gds
} err]} {
    puts "{{ 'CHIMED_ERROR' }}: $err"
}
chimed_done
quit -noprompt
