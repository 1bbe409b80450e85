# ====================================================================
# cells.tcl
# The primitives that the converter's layout is assembled from
# ====================================================================

# Sourced by blocks/tvc/layout.tcl, which builds them in this order, and
# by scripts/checks.tcl, which runs the library's ring, centroid and
# stress checks on them as built.  The sizes are the throttle study's
# choice (doc/tvc.rst, section 4.7) and the schematic's; the quad and
# the array are drawn as the swept quad_tvc and caparr_tvc, under names
# of their own so that a check never takes one for the other.

namespace eval tvc {
    variable primitives {
        quad   tvc_quad   {-dev nfet_01v8 -w 5 -l 0.15 -l2 1 -nf 32 -nf2 8 -cross 1}
        ring   tvc_ring   {-around tvc_quad -type ptap -net VSS}
        caparr tvc_caparr {-dev cap_mim_m3_1 -units 16 -unit_w 13.53 -unit_l 13.53 -groups {C1A 4 C2A 4 C1B 4 C2B 4} -pattern centroid -stack 0 -dummies strip}
        switch tvc_mp     {-dev pfet_01v8 -w 16  -l 0.15 -dummies 1}
        switch tvc_mn     {-dev nfet_01v8 -w 5   -l 0.15 -dummies 1}
        switch tvc_rp     {-dev pfet_01v8 -w 5   -l 0.15 -dummies 0}
        switch tvc_rn     {-dev nfet_01v8 -w 2.5 -l 0.15 -dummies 0}
    }
}
