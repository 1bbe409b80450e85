# ====================================================================
# sweep.tcl
# Primitive variants built and signed off in CI
# ====================================================================

# Constraints between options, each refused by the primitive itself:
#   pair    -pattern AABB needs -nf a multiple of 4
#   switch  -dummies 1 needs -w of at least 0.84 and a multiple of 0.02
#   quad    -nf and -nf2 from 4, so that each island holds two fingers and
#           an inner column for its gate contact
#   ring    -around names cells built earlier in this list
#   caparr  -stack 1 needs -dev cap_mim_m3_1; the -groups counts add up
#           to -units and must be placeable about a common centroid
#
# Values: -dev nfet_01v8 and pfet_01v8, -w at the minimum and large,
# -l at the minimum and long.  The capacitor arrays take both MIM devices,
# 8 and 16 units, and units of 2 and 12 um each way.  The list covers
# every legal pair of values of any two options of a primitive at least
# once (pairwise cover), which tests/sweep.test checks.
#
# xp, xq, xg and xc are the library's own example, kept exactly as typed,
# so the options it leaves out take their defaults.  caparr_tvc is the
# converter's array: C1A, C2A, C1B and C2B at 1.5 pF, each four units of
# 13.53 um square (375 fF each at tt).  xg, its reverse and the
# three-cell ring enclose cells of unequal height, whose body bars run
# past the taller cells to the strap.

namespace eval centra {
    variable sweep {
        pair   pair_bench                     {-dev nfet_01v8 -w 5    -l 0.15 -nf 16 -pattern ABBA -dummies 1}
        pair   pair_bench_nf2                 {-dev nfet_01v8 -w 5    -l 0.15 -nf 2  -pattern ABBA -dummies 1}
        pair   pair_bench_nf4                 {-dev nfet_01v8 -w 5    -l 0.15 -nf 4  -pattern ABBA -dummies 1}
        pair   pairn_w0p42_l0p15_nf2_abab_d0  {-dev nfet_01v8 -w 0.42 -l 0.15 -nf 2  -pattern ABAB -dummies 0}
        pair   pairp_w0p42_l1_nf8_abba_d2     {-dev pfet_01v8 -w 0.42 -l 1    -nf 8  -pattern ABBA -dummies 2}
        pair   pairp_w5_l0p15_nf32_aabb_d1    {-dev pfet_01v8 -w 5    -l 0.15 -nf 32 -pattern AABB -dummies 1}
        pair   pairn_w5_l1_nf8_aabb_d0        {-dev nfet_01v8 -w 5    -l 1    -nf 8  -pattern AABB -dummies 0}
        pair   pairn_w5_l0p15_nf32_abba_d2    {-dev nfet_01v8 -w 5    -l 0.15 -nf 32 -pattern ABBA -dummies 2}
        pair   pairp_w5_l1_nf2_abab_d1        {-dev pfet_01v8 -w 5    -l 1    -nf 2  -pattern ABAB -dummies 1}
        pair   pairn_w0p42_l0p15_nf8_abab_d1  {-dev nfet_01v8 -w 0.42 -l 0.15 -nf 8  -pattern ABAB -dummies 1}
        pair   pairp_w0p42_l1_nf32_abab_d0    {-dev pfet_01v8 -w 0.42 -l 1    -nf 32 -pattern ABAB -dummies 0}
        pair   pairn_w0p42_l0p15_nf2_abab_d2  {-dev nfet_01v8 -w 0.42 -l 0.15 -nf 2  -pattern ABAB -dummies 2}
        pair   pairn_w0p42_l0p15_nf8_aabb_d2  {-dev nfet_01v8 -w 0.42 -l 0.15 -nf 8  -pattern AABB -dummies 2}
        pair   pairn_w0p42_l0p15_nf8_abba_d0  {-dev nfet_01v8 -w 0.42 -l 0.15 -nf 8  -pattern ABBA -dummies 0}
        pair   pairn_w0p42_l0p15_nf8_abba_d1  {-dev nfet_01v8 -w 0.42 -l 0.15 -nf 8  -pattern ABBA -dummies 1}
        quad   quad_bench                     {-dev nfet_01v8 -w 5    -l 0.15 -nf 16 -cross 1}
        quad   quad_tvc                       {-dev nfet_01v8 -w 5    -l 0.15 -l2 1   -nf 32 -nf2 8  -cross 1}
        quad   quadn_w0p42_l0p15_0p15_nf4_4_x0  {-dev nfet_01v8 -w 0.42 -l 0.15 -l2 0.15 -nf 4  -nf2 4  -cross 0}
        quad   quadp_w0p42_l1_1_nf16_16_x1      {-dev pfet_01v8 -w 0.42 -l 1    -l2 1    -nf 16 -nf2 16 -cross 1}
        quad   quadp_w5_l0p15_0p15_nf16_16_x0   {-dev pfet_01v8 -w 5    -l 0.15 -l2 0.15 -nf 16 -nf2 16 -cross 0}
        quad   quadn_w5_l1_1_nf4_4_x1           {-dev nfet_01v8 -w 5    -l 1    -l2 1    -nf 4  -nf2 4  -cross 1}
        quad   quadn_w0p42_l0p15_0p15_nf4_16_x1 {-dev nfet_01v8 -w 0.42 -l 0.15 -l2 0.15 -nf 4  -nf2 16 -cross 1}
        quad   quadn_w0p42_l0p15_1_nf16_4_x0    {-dev nfet_01v8 -w 0.42 -l 0.15 -l2 1    -nf 16 -nf2 4  -cross 0}
        quad   quadp_w0p42_l1_0p15_nf4_4_x0     {-dev pfet_01v8 -w 0.42 -l 1    -l2 0.15 -nf 4  -nf2 4  -cross 0}
        switch switchn_w0p42_l0p15_t0_d0      {-dev nfet_01v8 -w 0.42 -l 0.15 -tgate 0 -dummies 0}
        switch switchp_w6p4_l0p15_t1_d1       {-dev pfet_01v8 -w 6.4  -l 0.15 -tgate 1 -dummies 1}
        switch switchp_w6p4_l1_t0_d0          {-dev pfet_01v8 -w 6.4  -l 1    -tgate 0 -dummies 0}
        switch switchn_w0p42_l1_t1_d0         {-dev nfet_01v8 -w 0.42 -l 1    -tgate 1 -dummies 0}
        switch switchn_w6p4_l1_t0_d1          {-dev nfet_01v8 -w 6.4  -l 1    -tgate 0 -dummies 1}
        switch switchp_w0p42_l0p15_t0_d0      {-dev pfet_01v8 -w 0.42 -l 0.15 -tgate 0 -dummies 0}
        ring   quad_bench_ring                {-around quad_bench -type ptap -net VSS}
        ring   ring_ptap_pn                   {-around pairn_w0p42_l0p15_nf2_abab_d2 -type ptap -net VSS}
        ring   ring_ptap_pp                   {-around pairp_w5_l1_nf2_abab_d1 -type ptap -net VSS}
        ring   ring_ntap_pp                   {-around pairp_w5_l1_nf2_abab_d1 -type ntap -net VDD}
        ring   ring_ntap_pn                   {-around pairn_w0p42_l0p15_nf2_abab_d0 -type ntap -net VDD}
        ring   ring_ptap_pair2                {-around {pairn_w0p42_l0p15_nf8_abab_d1 pairp_w0p42_l1_nf8_abba_d2} -type ptap -net VSS}
        ring   ring_ptap_switch               {-around switchn_w6p4_l1_t0_d1 -type ptap -net VSS}
        ring   ring_ptap_tgate                {-around switchp_w6p4_l0p15_t1_d1 -type ptap -net VSS}
        ring   ring_ntap_tgate                {-around switchp_w6p4_l0p15_t1_d1 -type ntap -net VGUARD}
        pair   xp                             {-dev nfet_01v8 -w 5 -l 0.15 -nf 16 -pattern ABBA -dummies 1}
        quad   xq                             {-dev nfet_01v8 -w 5 -l 0.15 -cross 1}
        ring   xg                             {-around {xp xq} -type ptap}
        ring   xg_reverse                     {-around {xq xp} -type ptap}
        ring   ring_ptap_three                {-around {pairn_w5_l1_nf8_aabb_d0 quadn_w5_l1_1_nf4_4_x1 switchn_w6p4_l1_t0_d1} -type ptap -net VSS}
        ring   ring_ptap_small_tall           {-around {switchn_w0p42_l0p15_t0_d0 quad_bench} -type ptap -net VSS}
        caparr xc                             {-dev cap_mim_m3_1 -units 8 -pattern centroid}
        caparr caparr_tvc                     {-dev cap_mim_m3_1 -units 16 -unit_w 13.53 -unit_l 13.53 -groups {C1A 4 C2A 4 C1B 4 C2B 4} -pattern centroid -stack 0 -dummies strip}
        caparr caparr2_u16_w2_l2_row_s0_units  {-dev cap_mim_m3_2 -units 16 -unit_w 2  -unit_l 2  -pattern row      -stack 0 -dummies units}
        caparr caparr1_u8_w12_l12_cc_s1_units  {-dev cap_mim_m3_1 -units 8  -unit_w 12 -unit_l 12 -pattern centroid -stack 1 -dummies units}
        caparr caparr1_u16_w2_l12_cc_s1_none   {-dev cap_mim_m3_1 -units 16 -unit_w 2  -unit_l 12 -pattern centroid -stack 1 -dummies none}
        caparr caparr1_u8_w2_l2_row_s1_strip   {-dev cap_mim_m3_1 -units 8  -unit_w 2  -unit_l 2  -pattern row      -stack 1 -dummies strip}
        caparr caparr2_u8_w12_l12_row_s0_none  {-dev cap_mim_m3_2 -units 8  -unit_w 12 -unit_l 12 -pattern row      -stack 0 -dummies none}
        caparr caparr2_u16_w12_l12_cc_s0_strip {-dev cap_mim_m3_2 -units 16 -unit_w 12 -unit_l 12 -pattern centroid -stack 0 -dummies strip}
        caparr caparr1_u8_w12_l2_cc_s0_none    {-dev cap_mim_m3_1 -units 8  -unit_w 12 -unit_l 2  -pattern centroid -stack 0 -dummies none}
    }
}
