# chimed: Magic full DRC of {{ top }} (rendered from chimed/templates/magic/drc.tcl.j2)
{% include "magic/lib.tcl.j2" %}
drc off
if {[catch {
{% if source == "gds" %}
    gds read {{ gds }}
{% else %}
    addpath {{ magdir }}
{% endif %}
    load {{ top }}
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set n [drc list count total]
    puts "DRC_TOTAL $n"
    foreach {why boxes} [drc listall why] {
        puts "DRC_RULE {$why} [llength $boxes]"
        foreach b [lrange $boxes 0 2] { puts "DRC_AT {$why} $b" }
    }
} err]} {
    puts "CHIMED_ERROR: $err"
}
chimed_done
quit -noprompt
