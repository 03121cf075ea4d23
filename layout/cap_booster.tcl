source [file join [file dirname [info script]] mim_array.tcl]

mim::start cap_booster

# COLUMNS
# Cb fills the outer blocks and Cn the middle one, so both share one centroid.
# A dummy column keeps the pin plates away from the converter's SA and SB.
# CB and CN leave 6 and 14 slots of their 204 and 85 as dummies, placed so that
# both centroids stay on the centre.
set columns {}
foreach kind [split BBBBBBdNNNNNdBBBBBB ""] {
    lappend columns [dict get {B {{17 CB}} N {{17 CN}} d {{17 dummy}}} $kind]
}
lset columns 0 {{1 dummy} {15 CB} {1 dummy}}
lset columns 1 {{16 CB} {1 dummy}}
lset columns 17 {{1 dummy} {16 CB}}
lset columns 18 {{1 dummy} {15 CB} {1 dummy}}
lset columns 7 {{2 dummy} {13 CN} {2 dummy}}
lset columns 8 {{1 dummy} {15 CN} {1 dummy}}
lset columns 9 {{1 dummy} {15 CN} {1 dummy}}
lset columns 10 {{1 dummy} {15 CN} {1 dummy}}
lset columns 11 {{2 dummy} {13 CN} {2 dummy}}

# ARRAYS
# The N array is the P array mirrored, with its pins at the far side.
mim::draw 0 0 $columns {
    CB {XP INP n n}
    CN {SAP SBP s s}
} {n {{INP m5} {XP m6}} s {{SBP m5} {SAP m6}}} {n w s w}

mim::draw 215 0 [lreverse $columns] {
    CB {XN INN n n}
    CN {SAN SBN s s}
} {n {{INN m5} {XN m6}} s {{SBN m5} {SAN m6}}} {n e s e}

mim::finish cap_booster cap_booster.gds
quit -noprompt
