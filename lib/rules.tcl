# ====================================================================
# rules.tcl
# SKY130 rule values used by the drawing code
# ====================================================================

# Every value is in nanometres (areas in nm2) and is named by the rule of
# the kit's design rule manual that sets it.  The drawing code reads no
# other number for spacing, width or enclosure.

namespace eval centra {
    variable rule
    array set rule {
        grid           5

        difftap.1      150
        difftap.2      420
        difftap.3      270
        difftap.8      180
        difftap.9      340
        difftap.10     180
        difftap.11     130

        poly.1a        150
        poly.2         210
        poly.4         75
        poly.5         55
        poly.7         250
        poly.8         130

        licon.1        170
        licon.2        170
        licon.5a       40
        licon.5c       60
        licon.7        120
        licon.8        50
        licon.8a       80
        licon.11       55
        licon.14       190
        licon.9        110
        psdm.5a        125
        nsdm.5a        125
        psdm.1         380
        nsdm.1         380
        psd.5a         125

        li.1           170
        li.3           170
        li.5           80
        li.6           56100

        ct.1           170
        ct.2           190
        m1.4           30
        m1.5           60

        m1.1           140
        m1.2           140
        m1.6           83000

        via.1a         150
        via.2          170
        via.4a         55
        via.5a         85

        m2.1           140
        m2.2           140
        m2.4           55
        m2.5           85
        m2.6           67600

        m3.1           300
        m3.2           300
        m3.4           65
        via2.1a        200
        via2.4         40
        via2.4a        85
        via2.5         85

        nwell.1        840
        nwell.2a       1270

        LU.2           15000
        LU.3           15000
    }
}

proc centra::r {name} {
    variable rule
    if {![info exists rule($name)]} {
        error "centra: no rule value named $name"
    }
    return $rule($name)
}
