# chimed: extraction of {{ top }} from its GDS (rendered from chimed/templates/magic/extract.tcl.j2)
#   mode lvs: hierarchical netlist for netgen
#   mode c:   flattened, parasitic C (cthresh 0)
#   mode rc:  flattened, parasitic R (extresist) and C
{% include "magic/lib.tcl.j2" %}
drc off
if {[catch {
    gds read {{ gds }}
    load {{ top }}
    select top cell
{% if mode == "lvs" %}
    extract all
    ext2spice lvs
    ext2spice -o {{ out }}
{% else %}
    flatten {{ top }}_flat
    load {{ top }}_flat
    select top cell
    # ports of the flattened cell (flatten keeps the labels)
    extract no all
    extract do capacitance
    extract do coupling
{% if mode == "rc" %}
    extract do resistance
{% endif %}
    extract all
{% if mode == "rc" %}
    ext2sim labels on
    ext2sim
    extresist tolerance {{ rtol }}
    extresist all
{% endif %}
    ext2spice lvs
    ext2spice cthresh 0
{% if mode == "rc" %}
    ext2spice rthresh 0
    ext2spice extresist on
{% endif %}
    ext2spice -o {{ out }}
{% endif %}
} err]} {
    puts "CHIMED_ERROR: $err"
}
chimed_done
quit -noprompt
