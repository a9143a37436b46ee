# chimed common Magic procs (rendered from chimed/templates/magic/lib.tcl.j2)
# R type x0 y0 x1 y1   paint a rectangle (coordinates in µm)
proc R {t x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $t
}
# P index name type x0 y0 x1 y1   a labelled port on a rectangle of type
proc P {idx name t x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $t
    label $name c $t
    port make $idx
}
# I cell x y   place an instance of cell with its origin at (x, y)
proc I {c x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $c child 0 0
}
proc chimed_done {} { puts "CHIMED_DONE" }
