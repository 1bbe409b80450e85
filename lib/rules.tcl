# ====================================================================
# rules.tcl
# SKY130 rule values used by the drawing code
# ====================================================================

# Every value is in nanometres (areas in nm2) and is named by the rule of
# the kit's design rule manual that sets it.  The drawing code reads no
# other number for spacing, width or enclosure.

# The wide-metal spacings m1.3ab, m2.3ab, m3.3cd and m4.5ab hold for
# metal wider than huge_met across both directions, as the kit's KLayout
# deck sizes it and Magic's widespacing rules (3005) test it.  Magic
# checks capm.11 and cap2m.11 as 1340 from the cap to unrelated metal,
# which is capm.2b plus capm.3 (cap2m.2b plus cap2m.3), stricter than
# the deck's 500, so a plate keeps capm.2b from unrelated metal3 (metal4
# for cap2m).  capm.8 and cap2m.8 are in Magic's tech file only.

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
        psd.10b        70110
        npc.5          100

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
        m1.3ab         280
        m1.6           83000

        via.1a         150
        via.2          170
        via.4a         55
        via.5a         85

        m2.1           140
        m2.2           140
        m2.3ab         280
        m2.4           55
        m2.5           85
        m2.6           67600

        m3.1           300
        m3.2           300
        m3.3cd         400
        m3.4           65
        m3.6           240000
        via2.1a        200
        via2.2         200
        via2.4         40
        via2.4a        85
        via2.5         85

        via3.1         200
        via3.2         200
        via3.4         60
        via3.5         90

        m4.1           300
        m4.2           300
        m4.3           65
        m4.4a          240000
        m4.5ab         400

        via4.1         800
        via4.2         800
        via4.4         190

        m5.1           1600
        m5.2           1600
        m5.3           310
        m5.4           4000000

        huge_met       3000

        capm.1         1000
        capm.2a        840
        capm.2b        1200
        capm.3         140
        capm.4         140
        capm.5         140
        capm.8         140
        capm.11        500

        cap2m.1        1000
        cap2m.2a       840
        cap2m.2b       1200
        cap2m.3        140
        cap2m.4        200
        cap2m.5        200
        cap2m.8        140
        cap2m.11       500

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
