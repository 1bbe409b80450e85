# ====================================================================
# layout.tcl
# The converter's layout, assembled from centra primitives
# ====================================================================

# Run in Magic from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc blocks/tvc/layout.tcl
#
# Builds the primitives into build/tvc/layout, places them as the
# converter's floorplan, wires them and writes tvc.mag there and
# build/tvc/tvc.gds.
#
# Floorplan (doc/tvc.rst, section 9): the axis of symmetry is y = 0.
# The capacitor array lies to the right, with its channels' tracks
# facing the axis in mirror pairs (C1A below and C1B above, C2A below
# and C2B above).  Left of it, the quad in its ptap ring is turned so
# that its own mirror axis lies on y = 0, half A below.  Each half's
# precharge and discharge switches stand left of the ring, MP2 and MN2
# the mirror images of MP1 and MN1, and the reset driver sits on the
# axis between them.  The supply trunks run up the left edge.

source [file join [pwd] centra.tcl]
source [file join [pwd] blocks tvc cells.tcl]
source [file join [pwd] blocks tvc place.tcl]

namespace eval tvc {
    variable out build/tvc
}
set centra::outdir [file normalize [file join $tvc::out layout]]

# --------------------------------------------------------------------
# Primitives
# --------------------------------------------------------------------

# Every primitive of blocks/tvc/cells.tcl, in its order.
proc tvc::cells {} {
    variable primitives
    foreach {primitive name options} $primitives {
        centra::$primitive $name {*}$options
    }
}

# --------------------------------------------------------------------
# Floorplan and wiring
# --------------------------------------------------------------------

proc tvc::assemble {} {
    centra::begin

    # Columns, left to right (nm)
    set vdd_x   1500
    set vss_x   4300
    set trunk   2000
    set rp_x    6500
    set rn_x    8300
    set rst_x   9800
    set rstb_x  10800
    set mp_x    12500
    set apart   1000
    set margin  1500
    lassign [dict get [tvc::shapes tvc_mp] extent] - - mp_right
    lassign [dict get [tvc::shapes tvc_mn] extent] - - mn_right
    set mn_x    [expr {$mp_x + $mp_right + $apart}]

    # Depths below the axis of half A (half B mirrors them)
    set sw_depth   20500
    set mp_a_depth 19500
    set mn_a_depth 18500
    set rst_depth  22500
    set rstb_depth 23300
    set ring_tap   5000
    set plate_tap  30000

    # The ring turned by 270 degrees, its quad's mirror axis on y = 0.
    lassign [dict get [tvc::shapes tvc_ring] extent] rx1 ry1 rx2 ry2
    lassign [tvc::centre [tvc::own tvc_ring DA]] da_x
    lassign [tvc::centre [tvc::own tvc_ring DB]] db_x
    set axis_x [tvc::mid $da_x $db_x]
    set ring_x [expr {$mn_x + $mn_right + $margin + $ry2}]
    tvc::place tvc_ring ring 270 $ring_x [expr {-$axis_x}]
    lassign [tvc::extent ring] gx1 gy1 gx2 gy2

    # Verticals of the held nodes between the ring and the array
    set a [expr {$gx2 + 1250}]
    set b [expr {$a + 1000}]

    # The array, its mirror axis on y = 0
    set arr [tvc::shapes tvc_caparr]
    lassign [dict get $arr extent] cx1 cy1 cx2 cy2
    set cap_x [expr {$b + 250 + $margin - $cx1}]
    tvc::place tvc_caparr array 0 $cap_x [expr {-[tvc::mid $cy1 $cy2]}]
    lassign [tvc::extent array] ax1 bottom ax2 top

    # Reset driver on the axis, each device's stripes centred on it
    foreach cell {tvc_rp tvc_rn} instance {RP RN} x [list $rp_x $rn_x] {
        lassign [tvc::own $cell A] - y1 - y2
        tvc::place $cell $instance 0 $x [expr {-[tvc::mid $y1 $y2]}]
    }

    foreach half {A B} side {-1 1} mp {MP1 MP2} mn {MN1 MN2} {
        set orient [expr {$side < 0 ? "0" : "v"}]
        tvc::place tvc_mp $mp $orient $mp_x [expr {$side * $sw_depth}]
        tvc::place tvc_mn $mn $orient $mn_x [expr {$side * $sw_depth}]
    }

    # --- Held nodes: quad lanes to the array's tracks -----------------
    foreach half {A B} side {-1 1} mp {MP1 MP2} mn {MN1 MN2} {
        set c1 [tvc::track array C1$half $side 0]
        set c2 [tvc::track array C2$half $side 0]
        foreach lane [list D$half S$half] column [list $b $a] track [list $c1 $c2] sw [list $mp $mn] {
            lassign [tvc::piece ring $lane] lx1 ly1 lx2 ly2
            set ly [tvc::mid $ly1 $ly2]
            set vx [expr {$lx2 - 250}]
            centra::rect via3 [expr {$vx - 160}] [expr {$ly - 160}] [expr {$vx + 160}] [expr {$ly + 160}]
            centra::rect metal4 [expr {$vx - 225}] $ly1 [expr {$column + 250}] $ly2
            lassign $track ty1 ty2 tx
            set ty [tvc::mid $ty1 $ty2]
            set inner [expr {$side < 0 ? $ly2 : $ly1}]
            tvc::vwire metal4 $column $inner [expr {$ty + $side * 225}] 500
            centra::rect via3 [expr {$column - 160}] [expr {$ty - 160}] [expr {$column + 160}] [expr {$ty + 160}]

            # The track runs from the switch's Z stripe into the array.
            lassign [tvc::centre [lindex [tvc::label $sw Z] 1]] zx zy
            centra::rect metal3 [expr {$zx - 250}] $ty1 [expr {$tx + 300}] $ty2
            tvc::stripe_via $zx $ty
            tvc::via via2 $zx $ty
        }
    }

    # --- Switch supplies, bodies and gates ----------------------------
    foreach half {A B} side {-1 1} mp {MP1 MP2} mn {MN1 MN2} {
        tvc::tie $mp VDD
        tvc::tie $mn VSS
        foreach sw [list $mp $mn] depth [list $mp_a_depth $mn_a_depth] trunk_x [list $vdd_x $vss_x] {
            lassign [tvc::centre [lindex [tvc::label $sw A] 1]] ax ay
            set y [expr {$side * $depth}]
            tvc::stripe_via $ax $y
            tvc::hwire metal2 $ax $trunk_x $y 320
            tvc::via via2 $trunk_x $y
        }
        set rst_y  [expr {$side * $rst_depth}]
        set rstb_y [expr {$side * $rstb_depth}]
        foreach sw [list $mp $mp $mn $mn] port {G GB G GB} net {RSTB RST RST RSTB} {
            lassign [tvc::pad $sw $port] px py
            set y [expr {$net eq "RST" ? $rst_y : $rstb_y}]
            tvc::vwire metal2 $px $py $y 320
            tvc::via via2 $px $y
        }
        lassign [tvc::pad $mn G] last_rst
        lassign [tvc::pad $mn GB] last_rstb
        tvc::hwire metal3 [expr {$rst_x - 250}] [expr {$last_rst + 250}] $rst_y 500
        tvc::hwire metal3 [expr {$rstb_x - 250}] [expr {$last_rstb + 250}] $rstb_y 500
        tvc::via via3 $rst_x $rst_y
        tvc::via via3 $rstb_x $rstb_y

        # The ring's tap bar to the VSS trunk
        lassign [lindex [tvc::label ring VSS] 1] vx1 vy1 vx2 vy2
        set bar_x [tvc::mid $vx1 $vx2]
        set y [expr {$side * $ring_tap}]
        tvc::stripe_via $bar_x $y
        tvc::hwire metal2 $bar_x $vss_x $y 320
        tvc::via via2 $vss_x $y

        # The array's bottom plates to the VSS trunk
        set y [expr {$side * $plate_tap}]
        tvc::hwire metal3 $vss_x [expr {$ax1 + 1000}] $y 2000
    }
    tvc::vwire metal4 $rst_x  [expr {-$rst_depth}]  $rst_depth  500
    tvc::vwire metal4 $rstb_x [expr {-$rstb_depth}] $rstb_depth 500

    # --- Reset driver -------------------------------------------------
    tvc::tie RP VDD
    tvc::tie RN VSS
    lassign [tvc::centre [lindex [tvc::label RP Z] 1]] pzx
    lassign [tvc::centre [lindex [tvc::label RN Z] 1]] nzx
    tvc::stripe_via $pzx 0
    tvc::stripe_via $nzx 0
    tvc::hwire metal2 $pzx $rstb_x 0 320
    tvc::stack $rstb_x 0 metal2 metal4
    lassign [tvc::pad RP G] pgx pgy
    lassign [tvc::pad RN G] ngx ngy
    set low -3900
    tvc::vwire metal2 $pgx $pgy $low 320
    tvc::vwire metal2 $ngx $ngy $low 320
    tvc::hwire metal2 $pgx $rst_x $low 320
    tvc::stack $rst_x $low metal2 metal4
    foreach sw {RP RN} y {1500 800} trunk_x [list $vdd_x $vss_x] {
        lassign [tvc::centre [lindex [tvc::label $sw A] 1]] ax
        tvc::stripe_via $ax $y
        tvc::hwire metal2 $ax $trunk_x $y 320
        tvc::via via2 $trunk_x $y
    }

    # --- Supply trunks and inputs -------------------------------------
    tvc::vwire metal3 $vdd_x $bottom $top $trunk
    tvc::vwire metal3 $vss_x $bottom $top $trunk
    foreach port {GA GB} net {PHI1 PHI2} side {-1 1} {
        lassign [tvc::piece ring $port] px1 py1 px2 py2
        set end [expr {$side < 0 ? $bottom : $top}]
        set from [expr {$side < 0 ? $py1 : $py2}]
        centra::rect metal2 $px1 [expr {min($from, $end)}] $px2 [expr {max($from, $end)}]
        set tip [expr {$end - $side * 500}]
        centra::port $net metal2 $px1 [expr {min($end, $tip)}] $px2 [expr {max($end, $tip)}]
    }

    # --- Labels ---------------------------------------------------------
    centra::port VDD metal3 [expr {$vdd_x - 1000}] -500 [expr {$vdd_x + 1000}] 500
    centra::port VSS metal3 [expr {$vss_x - 1000}] -500 [expr {$vss_x + 1000}] 500
    centra::port RST metal4 [expr {$rst_x - 250}] -6000 [expr {$rst_x + 250}] -5500
    foreach half {A B} side {-1 1} {
        set mid [expr {$side * 9000}]
        centra::port VC2$half metal4 [expr {$a - 250}] [expr {$mid - 250}] [expr {$a + 250}] [expr {$mid + 250}]
        centra::name VC1$half metal4 [expr {$b - 250}] [expr {$mid - 250}] [expr {$b + 250}] [expr {$mid + 250}]
        lassign [tvc::piece ring N$half] nx1 ny1 nx2 ny2
        set nx [tvc::mid $nx1 $nx2]
        centra::rect metal3 [expr {$nx - 500}] $ny1 [expr {$nx + 500}] $ny2
        centra::name N$half metal3 [expr {$nx - 500}] $ny1 [expr {$nx + 500}] $ny2
    }
}

# --------------------------------------------------------------------
# Main
# --------------------------------------------------------------------

# The folder is emptied first, so that no cell of an earlier drawing is
# left for Magic to find beside the new ones.
if {[catch {
    file delete -force $centra::outdir
    tvc::cells
    tvc::assemble
    centra::emit tvc
    magic::load tvc
    magic::gds write [file normalize [file join $tvc::out tvc.gds]]

    # Paint of the placed cells and the wiring; Magic's implants around
    # the edge diffusion are not counted, signoff's tvc.area_um2 is.
    set box [centra::bbox]
    foreach instance [dict keys $tvc::placed] {
        lassign $box a b c d
        lassign [tvc::extent $instance] x1 y1 x2 y2
        set box [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
    }
    lassign $box x1 y1 x2 y2
    puts [format "tvc: layout written to %s and %s, %.3f x %.3f um of paint" \
        [file join $centra::outdir tvc.mag] [file join $tvc::out tvc.gds] \
        [expr {($x2 - $x1) / 1000.0}] [expr {($y2 - $y1) / 1000.0}]]
} message]} {
    puts stderr "tvc: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
