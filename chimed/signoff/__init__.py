"""Layout and physical verification: Magic drawing, KLayout + Magic DRC, LVS, PEX, layout checks.

Everything runs under build/layout/<cell>/ (GDS, .mag, .ext, extracted netlists, lyrdb, logs);
only short reports and small PNGs go to reports/layout/<config>/.

Drawing a cell (chimed.signoff.magic)
    lay = magic.Layout("mycell")               # top cell name
    c = lay.cell("mycell_unit")                # children first, the top cell last
    c.rect("ndiff", x0, y0, x1, y1)            # Magic layer type, integer nm on the 5 nm grid
    c.rect("ndiffc", ...); c.rect("li", ...); c.rect("mcon", ...); c.rect("m1", ...)
    t = lay.cell("mycell"); t.inst(c, x, y)    # place by translation (origin at x, y)
    t.port("vdd", "m2", x0, y0, x1, y1)        # labelled pin (painted too), port order = call order
    built = magic.build(lay)                   # -> Built(gds, mag, workdir, wall, area_um2, bbox_um)
    Contact types (ndiffc, pdiffc, psc, nsc, polycont, mcon, via1 … via4) are contact AREAS:
    Magic generates the cut arrays; minimum area widths in magic.CONTACT_MIN_UM (via1 0.26,
    via2 0.28, via3 0.32, via4 1.18 µm).  Contacts are painted after the other types.  A contact
    type must not partially overlap the same plane's contact in another cell (Magic DRC
    "can't abut or partially overlap between subcells": e.g. a via2 in a child under a via3 in
    the parent).  p+ diffusion needs an n-well in the SAME cell, or Magic reads it back from
    GDS as p-tap.  Devices come from poly over diff (Magic composes nmos/pmos);
    ``magic::gencell_create`` single devices may be used from a hand-written script through
    magic.run_script (w per finger there).
    magic.run_script(tcl, workdir, name) runs any Tcl (print CHIMED_DONE at the end; the
    templates in chimed/templates/magic/ include lib.tcl.j2 for the procs R, P, I, chimed_done).
    Failures raise magic.MagicError carrying the log.

Sign-off (each returns a result with its wall time)
    magic.drc(built.workdir, top)              # Magic drc(full) on the GDS read back:
                                               #   .total, .by_rule {explanation: count}
    drc.run(gds, top)                          # KLayout sky130A_mr.drc, feol/beol/offgrid on:
                                               #   .total, .by_rule {rule: count}, .wall, .report
    lvs.run(gds, top, cell.netlist(), sch_top) # Magic extract + netgen with sky130A_setup.tcl:
                                               #   .passed, .reason (circuits AND pins match AND
                                               #   no "Property errors were found"), .report
    pex.extract(gds, top, "c" | "rc")          # flattened, cthresh 0 (+ extresist R):
                                               #   .netlist (a .subckt <top> <pins>) for benches
    checks.guard_rings(gds, top)               # every FET diffusion, resistor body and MIM inside
                                               #   closed tap, licon, li, mcon and m1 loops of the
                                               #   right type (one missing contact opens a row)
    checks.current_density(gds, top, items)    # straps / via arrays (items from the generator:
                                               #   corridor, layers, current) measured in the GDS
                                               #   against the tech LEF limits (checks.limits())
    checks.peak_current(spec, p10)             # design current of the output path
    png.render(gds, top, png_path)             # small picture (klayout Python module)

Measured here (pitfalls):
    * Magic ``getcell`` places by the bounding box unless told ``child 0 0`` (the I proc does).
    * LVS extraction of the hierarchical GDS of the full bridge took 110 s, of a klayout-flattened
      copy 18 s (``lvs.run(..., flat=True)``); netgen still merges the fingers.
    * netgen does not compare a cell without devices ("Not checked"): lvs.judge fails it.
    * ``extract no all`` + ``extract do capacitance/coupling`` gave coupling C ~100x too large;
      pex keeps Magic's default extract options.
    * An ngspice op of the full R+C netlist (2.7e5 R) took 24 min without and 27 s with
      ``.option klu``.
    * Magic's contact resistance (sky130A.tech): 185 Ω per n+ licon, 585 Ω per p+ licon,
      9.3 Ω per mcon: on 5 µm fingers the licon rows are a visible part of R_on.

Tools: magic 8.3 (-dnull -noconsole, sky130A.magicrc), netgen 1.5, KLayout 0.30 (binary for
DRC, Python module ``klayout`` for checks and pictures).  Facts and pitfalls:
../shared/notes/toolflow.md (beside the repository).
"""
