source [file join [file dirname [info script]] mim_array.tcl]

mim::start cap_in

# COLUMNS
# Cf sits in the corner next to the first Cc column, with dummies above it and
# on its outer sides. Its top plate leaves sideways, away from every summing-node
# wire, and its bottom plate drops straight into the summing-node bus.
# Cin and Cc share one centroid. The last column holds the ten Ccm units of the
# input common-mode loop.
set columns [list {{1 CF} {9 dummy}}]
foreach kind [split CIIICIICIIICICI ""] {
    lappend columns [list [list 10 [dict get {I CI C CC} $kind]]]
}
lappend columns {{10 CM}}

# ARRAYS
# The N array is the P array mirrored. Pins and outputs leave at the far sides,
# summing nodes and Cc plates at the middle of the bottom edge.
mim::draw 0 0 $columns {
    CI {INP INP_S n s}
    CC {GPP INP_S s s}
    CF {OUTN INP_S w s}
    CM {INP_S M s s}
} {n {{INP m6}} s {{INP_S m5} {GPP m6} {M m4}}} {n w s e}

mim::draw 195 0 [lreverse $columns] {
    CI {INN INN_S n s}
    CC {GPN INN_S s s}
    CF {OUTP INN_S e s}
    CM {INN_S M s s}
} {n {{INN m6}} s {{INN_S m5} {GPN m6} {M m4}}} {n e s w}

# The two M buses meet across the gap.
mim::rect m4 184 -15.655 196 -13.655

mim::finish cap_in cap_in.gds
quit -noprompt
