# ====================================================================
# draw.test
# Drawing toolkit and rule values
# ====================================================================

proc drawn {layer} {
    lmap shape $centra::shapes {
        if {[lindex $shape 0] ne $layer} continue
        lrange $shape 1 end
    }
}

# Runs script with some rule values replaced, then puts them back.
proc with_rules {values script} {
    set saved {}
    foreach {name value} $values {
        lappend saved $name $centra::rule($name)
        set centra::rule($name) $value
    }
    set code [catch {uplevel 1 $script} result]
    foreach {name value} $saved {
        set centra::rule($name) $value
    }
    return -code $code $result
}

# --- Grid ---------------------------------------------------------------
test draw-up "up rounds to the grid above, negative values too" -body {
    lmap value {-12 -10 -9 -1 0 1 4 5 6 12} {centra::up $value}
} -result {-10 -10 -5 0 0 5 5 5 10 15}

test draw-down "down rounds to the grid below, negative values too" -body {
    lmap value {-12 -10 -9 -1 0 1 4 5 6 12} {centra::down $value}
} -result {-15 -10 -10 -5 0 0 0 5 5 10}

test draw-up-fraction "a fraction of a nm is refused" -body {
    list [refused {centra::up 2.5}] [refused {centra::down -0.5}]
} -match glob -result {{*2.5 nm*not a whole nm*} {*-0.5 nm*not a whole nm*}}

# --- Cut rows -----------------------------------------------------------
# mcons in 0 to 1005: (1005 + 190) / 360 = 3 cuts of 890 nm, centred at
# 57.5, on the grid at 55.
test draw-span "a centred row of cuts" -body {
    centra::span 0 1005 170 190
} -result {3 55 945}

test draw-span-negative "a row left of zero rounds its start down" -body {
    centra::span -1005 0 170 190
} -result {3 -950 -60}

test draw-span-one "a span of exactly one cut" -body {
    centra::span 0 170 170 190
} -result {1 0 170}

test draw-span-none "a span too short for a cut holds none" -body {
    list [centra::span 0 165 170 190] [centra::span 100 50 170 190]
} -result {{0 0 0} {0 100 100}}

# --- Straps -------------------------------------------------------------
# metal1 0.083 um2 over 230 nm: 361 nm, on the grid 365; metal2 0.0676
# um2: 294, on the grid 295.
test draw-least "least strap length from the area rule" -body {
    list [centra::least metal1 230] [centra::least metal2 230]
} -result {365 295}

test draw-least-unknown "a layer without an area rule is refused" -body {
    refused {centra::least poly 230}
} -match glob -result "*poly has no area rule*"

test draw-strap-long "a strap already long enough keeps its ends" -body {
    centra::begin
    list [centra::strap metal1 0 365 1000 115 both] [drawn metal1]
} -result {{0 885 365 1115} {{0 885 365 1115}}}

test draw-strap-left "a short strap grows left" -body {
    centra::begin
    centra::strap metal1 0 200 0 115 left
} -result {-165 -115 200 115}

test draw-strap-right "a short strap grows right" -body {
    centra::begin
    centra::strap metal1 0 200 0 115 right
} -result {0 -115 365 115}

# 165 nm short: 82.5 a side, each rounded up to 85.
test draw-strap-both "a short strap grows on each side, each rounded up" -body {
    centra::begin
    centra::strap metal1 0 200 0 115 both
} -result {-85 -115 285 115}

test draw-strap-metal2 "a metal2 strap holds m2.6" -body {
    centra::begin
    centra::strap metal2 0 100 0 115 right
} -result {0 -115 295 115}

test draw-strap-grow "an unknown direction is refused" -body {
    centra::begin
    refused {centra::strap metal1 0 100 0 115 up}
} -match glob -result "*left, right or both, got 'up'*"

test draw-widen "ends moved apart to a least distance" -body {
    list [centra::widen 0 1000 1630 both] [centra::widen 0 1000 1000 left] [centra::widen 0 1000 1002 left]
} -result {{-315 1315} {0 1000} {-5 1000}}

# --- Well ---------------------------------------------------------------
test draw-well-ntap "a cell with only an n-tap gets a well around it" -body {
    centra::begin
    centra::rect nsd 0 0 1000 250
    list [centra::well] [drawn nwell]
} -result {{-180 -180 1180 430} {{-180 -180 1180 430}}}

test draw-well-both "one well covers the pdiff and the n-tap" -body {
    centra::begin
    centra::rect pdiff 0 0 1000 500
    centra::rect nsd 0 1000 1000 1250
    centra::rect ndiff 0 -2000 1000 -1000
    centra::well
} -result {-180 -180 1180 1430}

test draw-well-none "a cell without pdiff or n-tap gets no well" -body {
    centra::begin
    centra::rect ndiff 0 0 1000 500
    list [centra::well] [drawn nwell]
} -result {{} {}}

test draw-well-rules "the well holds the larger of difftap.8 and difftap.10" -body {
    set result {}
    foreach swap {{difftap.8 200 difftap.10 180} {difftap.8 180 difftap.10 200}} {
        with_rules $swap {
            centra::begin
            centra::rect nsd 0 0 1000 250
            lappend result [centra::well]
        }
    }
    set result
} -result {{-200 -200 1200 450} {-200 -200 1200 450}}

# --- Tap bands ----------------------------------------------------------
# Licons in 120 to 1880: five at 235 to 1765.  li 155 to 1845 holds five
# mcons from 195 to 1805, whose strap 135 to 1865 is long enough.
test draw-band "a tap band's licons, li, mcons and strap" -body {
    centra::begin
    set strap [centra::tap_band {psd psc} 0 0 2000 both]
    set licons [drawn psc]
    list $strap [llength $licons] [lindex $licons 0 0] [lindex $licons end 2] \
        [drawn psd] [drawn locali] [llength [drawn mcon]]
} -result {{135 -115 1865 115} 5 235 1765 {{0 -125 2000 125}} {{155 -85 1845 85}} 5}

# One licon at 120 to 290 and one mcon: the strap 60 to 350 is 75 short
# of 365, so it grows 40 a side.
test draw-band-short "a short band's strap grows to the area rule" -body {
    centra::begin
    list [centra::tap_band {nsd nsc} 0 0 410 both] [drawn nsc]
} -result {{20 -115 390 115} {{120 -85 290 85}}}

test draw-band-none "a band without metal has no mcons" -body {
    centra::begin
    list [centra::tap_band {psd psc} 0 0 2000 none] [drawn metal1] [drawn mcon] [drawn locali]
} -result {{} {} {} {{155 -85 1845 85}}}

test draw-band-reach "a band's li runs on to reach" -body {
    centra::begin
    centra::tap_band {psd psc} 0 0 2000 both 2500
    drawn locali
} -result {{235 -85 2500 85} {155 -85 1845 85}}

test draw-band-empty "a band too short for a licon is refused" -body {
    centra::begin
    refused {centra::tap_band {psd psc} 0 0 400 both}
} -match glob -result "*from 0 to 400 nm holds no contact*"

test draw-rails "body rails join their bands with side columns" -body {
    centra::begin
    set extent [centra::body_rails psd psc 0 2000 {0 3000} {100 1900} 100 115]
    list $extent [llength [drawn psd]] [lsort -index 0 -integer [drawn metal1]]
} -result {{-115 3115} 2 {{0 -115 2000 115} {0 2885 2000 3115} {0 -115 200 3115} {135 -115 1865 115} {135 2885 1865 3115} {1800 -115 2000 3115}}}

# --- Rule values against the kit ----------------------------------------
# Every rule whose name the KLayout deck prints with a single value in um
# or um2 must hold that value.  The deck's difftap.2 is the width inside
# areaid:ce; rules.tcl holds the transistor width of Magic's diff/tap.2.
test draw-rules-deck "rule values agree with the kit's KLayout deck" -body {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set stated [dict create]
    foreach {- name message} [regexp -all -inline {output\("([^"]+)",\s*"([^"]*)"\)} $text] {
        if {[regexp {:\s*([0-9.]+)um(²?)\s*$} $message - value square]} {
            set scale [expr {$square eq "" ? 1e3 : 1e6}]
            dict lappend stated $name [expr {round($value * $scale)}]
        }
    }
    set wrong {}
    set checked 0
    foreach name [lsort [array names centra::rule]] {
        if {$name eq "difftap.2" || ![dict exists $stated $name]} continue
        incr checked
        if {$centra::rule($name) ni [dict get $stated $name]} {
            lappend wrong $name $centra::rule($name) [dict get $stated $name]
        }
    }
    list [expr {$checked >= 50}] $wrong
} -result {1 {}}

test draw-rules-magic "capm.8 and cap2m.8 agree with Magic's tech file" -body {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp {spacing via2 \*mimcap (\d+)} $text - capm
    regexp {spacing via3 \*mimcap2 (\d+)} $text - cap2m
    list [expr {$capm + [centra::r via2.4]}] [expr {$cap2m + [centra::r via3.4]}]
} -result [list [centra::r capm.8] [centra::r cap2m.8]]

cleanupTests
