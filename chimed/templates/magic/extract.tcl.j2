# chimed: extraction of {{ top }} from its GDS (rendered from chimed/templates/magic/extract.tcl.j2)
#   mode lvs: hierarchical netlist for netgen
#   mode c:   parasitic C (cthresh 0), from a GDS flattened beforehand (klayout)
#   mode rc:  parasitic R (extresist) and C, likewise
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
    # Magic's default extract options (capacitance, coupling, adjust, ...) stay on:
    # "extract no all" + "do capacitance/coupling" gave coupling capacitances ~100x too large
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
{% if merge %}
    # parallel devices with the same four nets (the fingers of an array) as one device each:
    # the extracted bridge otherwise simulates every finger (7x the schematic's devices)
    ext2spice merge {{ merge }}
{% endif %}
{% if mode == "rc" %}
    ext2spice rthresh 0
    ext2spice extresist on
{% endif %}
    ext2spice -o {{ out }}
{% if mode == "rc" %}
    # the same extraction without extresist: its coupling capacitances, which extresist turns
    # into two capacitances to the substrate (chimed/signoff/pex.py restore_coupling)
    ext2spice extresist off
    ext2spice -o {{ out_c }}
{% endif %}
{% endif %}
} err]} {
    puts "CHIMED_ERROR: $err"
}
chimed_done
quit -noprompt
