# sky130A layout rules used by the ucharge-tiles generators: the one place rule values live.
# Values in nanometres (integers, so geometry stays on the 5 nm grid). Each entry: {value rule_id note}.
# Source: SkyWater SKY130 periphery rules (sky130A), as enforced by sky130A_mr.drc and Magic drc(full).
namespace eval ::uct::rules {
    variable R [dict create \
        grid            {5    grid       "manufacturing grid"} \
        diff_w          {150  difftap.1  "diff/tap min width"} \
        diff_s          {270  difftap.3  "diff to diff spacing"} \
        tap_diff_s      {130  difftap.5  "tap to non-abutting diff spacing (use 0.13 min)"} \
        nwell_enc_pdiff {180  difftap.8  "nwell enclosure of p+ diff"} \
        nwell_enc_ntap  {180  difftap.10 "nwell enclosure of n+ tap"} \
        nwell_s_ndiff   {340  difftap.9  "n+ diff to nwell spacing"} \
        nwell_s_ptap    {130  difftap.11 "p+ tap to nwell spacing"} \
        nwell_w         {840  nwell.1    "nwell min width"} \
        nwell_s         {1270 nwell.2a   "nwell to nwell spacing"} \
        poly_w          {150  poly.1a    "poly min width = min L"} \
        poly_s          {210  poly.2     "poly to poly spacing"} \
        poly_s_diff     {75   poly.4     "poly to diff spacing"} \
        poly_endcap     {130  poly.8     "poly extension beyond diff (gate endcap)"} \
        diff_ext_gate   {250  poly.7     "diff extension beyond gate"} \
        licon_w         {170  licon.1    "licon exact size"} \
        licon_s         {170  licon.2    "licon to licon spacing"} \
        diff_enc_licon  {40   licon.5a   "diff enclosure of licon"} \
        diff_enc_licon1 {60   licon.5c   "diff enclosure of licon, one of two adjacent sides"} \
        poly_enc_licon  {50   licon.8    "poly enclosure of poly licon"} \
        poly_enc_licon1 {80   licon.8a   "poly enclosure of poly licon, one of two adjacent sides"} \
        licon_s_gate    {55   licon.11   "diff licon to gate spacing"} \
        plicon_s_diff   {190  licon.14   "poly licon to diff spacing"} \
        nsdm_enc_ndiff  {125  nsd.5a     "nsdm enclosure of n+ diff (Magic draws it at this size)"} \
        nsdm_s          {380  nsdm.1     "nsdm spacing"} \
        nsdm_merge      {370  magic.nsdm "Magic's GDS output merges nsdm gaps below 0.37 um (grow/shrink 0.185): a gap in 0.37..0.38 um is a real nsdm.1 error"} \
        plicon_s_pdiff  {235  licon.9    "poly licon to p+ diff or p+ tap spacing (licon.9 + psdm.5a, Magic)"} \
        sram_beta       {1    sram.beta  "6T cell: pull-down W must be >= pass-gate W (read stability)"} \
        npc_enc_plicon  {100  npc.5      "npc enclosure of poly licon"} \
        li_w            {170  li.1       "local interconnect min width"} \
        li_s            {170  li.3       "local interconnect spacing"} \
        li_enc_licon1   {80   li.5       "li enclosure of licon, one of two adjacent sides"} \
        mcon_w          {170  ct.1       "mcon exact size"} \
        mcon_s          {190  ct.2       "mcon spacing"} \
        m1_w            {140  m1.1       "metal1 min width"} \
        m1_s            {140  m1.2       "metal1 spacing"} \
        m1_enc_mcon     {30   m1.4       "metal1 enclosure of mcon"} \
        m1_enc_mcon1    {60   m1.5       "metal1 enclosure of mcon, one of two adjacent sides"} \
        m1_area         {83000 m1.6      "metal1 min area, nm^2/1000 (0.083 um^2)"} \
        via_w           {150  via.1a     "via1 exact size"} \
        via_s           {170  via.2      "via1 spacing"} \
        m1_enc_via      {55   via.4a     "metal1 enclosure of via1"} \
        m1_enc_via1     {85   via.5a     "metal1 enclosure of via1, one of two adjacent sides"} \
        m2_w            {140  m2.1       "metal2 min width"} \
        m2_s            {140  m2.2       "metal2 spacing"} \
        m2_enc_via      {55   m2.4       "metal2 enclosure of via1"} \
        m2_enc_via1     {85   m2.5       "metal2 enclosure of via1, one of two adjacent sides"} \
        m3_w            {300  m3.1       "metal3 min width"} \
        m3_s            {300  m3.2       "metal3 spacing"} \
        cap_w_min       {2000 capm.1     "MIM cap (capm) min width"} \
        cap_s           {840  capm.2a    "capm to capm spacing"} \
        m3_enc_cap      {140  capm.3     "metal3 enclosure of capm"} \
        cap_enc_via3    {140  capm.4     "capm enclosure of via3 (mimcc)"} \
        cap_w_max       {30000 lib.capmax "capm max side used here (kit model range)"} \
        via3_w          {200  via3.1     "via3 exact size"} \
        via3_s          {200  via3.2     "via3 spacing"} \
        m4_w            {300  m4.1       "metal4 min width"} \
        m4_s            {300  m4.2       "metal4 spacing"} \
        m4_enc_via3     {65   m4.3       "metal4 enclosure of via3"} \
        m3_s_cap        {500  capm.8     "metal3 (other net) to capm spacing"} \
        via3_border     {60   via3.4     "Magic mimcc contact border: via3 cut inset (m3/capm enclosure of via3)"} \
        tap_w_min       {270  licon.7    "guard-ring tap width: licon 0.17 + 2 x 0.05 across"} \
        tap_enc_licon   {120  licon.7    "tap enclosure of tap licon along the row (one direction)"} \
        tap_enc_licon0  {50   licon.7    "tap enclosure of tap licon across the row (used here)"} \
        tap_s_box       {270  difftap.3  "guard-ring tap inner edge to box contents (diff/tap 0.27, poly licon 0.235, li 0.17, m1 0.14, nwell 0.13)"} \
        ring_box_min    {340  lib.ring_box "guard-ring inner box min side (library limit)"} \
        ring_w_max      {5000 lib.ring_w "guard-ring tap width max (library limit)"} \
        ring_box_max    {200000 lib.ring_box "guard-ring inner box max side (library limit)"} \
        pat_nf_even     {2    pattern.1  "ID and CC patterns: fingers per device must be even"} \
        pat_cc_rows     {2    pattern.2  "CC pattern: even row count >= 2 that divides every device's finger count"} \
        pat_rows_div    {1    pattern.3  "pattern rows must divide every device's finger count (equal rows)"} \
        pat_plain_rows  {1    pattern.4  "plain (side by side) pattern is one row"} \
        body_tap        {1    LU.2       "a lone cell needs its own body tap: tap=1 or ring=1"} \
        pair_nf_max     {32   lib.pairnf "max fingers per matched device (pair/mirror input side)"} \
        mirror_n_max    {8    lib.mirrorn "max current-mirror ratio 1:N"} \
        mirror_fingers_max {64 lib.mirrorfingers "max output fingers of a mirror (N x nf)"} \
        lu_tap_dist     {15000 LU.2      "max distance n-diff to p-tap contact (Magic drc(full) grows psc by 15 um)"} \
        array_dim_max   {64   lib.arraydim "max array rows / columns used here"} \
        mos_w_min       {420  model.wmin     "sky130_fd_pr MOS min W per finger (model range)"} \
        mos_w_max       {100000 lib.wmax   "MOS max W per finger used here (100 um)"} \
        mos_l_max       {100000 lib.lmax   "MOS max L used here (100 um)"} \
        mos_nf_max      {64   lib.nfmax     "max fingers per device in this library"} \
        sram6t_w_max    {2000 lib.sram6t_w "6T reference cell: max device W (bit-cell generator limit)"} \
        sram6t_l_max    {1000 lib.sram6t_l "6T reference cell: max gate L (bit-cell generator limit)"} \
        nacc_w_max      {5000 lib.nacc_w  "array bit cell nacc: max access-device W (bit-cell generator limit)"} \
        nacc_l_max      {2000 lib.nacc_l  "array bit cell nacc: max access-device L (bit-cell generator limit)"} \
        lvt_s_hvt_gate  {740  lvtn.9   "nfetlvt gate to pfethvt gate (Magic drc(full): LVTN to HVTP 0.38 + both 0.18 enclosures)"} \
        gc_w_max        {2000 lib.gc_w    "2T gain cell: max device W (bit-cell generator limit)"} \
        gc_l_max        {2000 lib.gc_l    "2T gain cell: max device L (bit-cell generator limit)"} \
        gc_grid10       {10   lib.gc_grid "2T gain cell: W and L in 0.01 um steps (contacts centre on the 5 nm grid)"} \
        wbl_nf          {1    wbl.nf    "WBL driver: finger counts per group (in_nf, ld_nf, bias_nf even; out_nf, tail_nf, sink_nf multiples of 4: two mirrored rows, M6 on both sides of the load mirror; pd_nf, sw_nf >= 1), <= lib.pairnf"} \
        wbl_w_max       {10000 wbl.wmax  "WBL driver: max finger W (block generator limit)"} \
        wbl_l_max       {4000 wbl.lmax   "WBL driver: max finger L (block generator limit)"} \
        wbl_cc_max      {30000 wbl.ccmax "WBL driver: Miller capacitor side max (one cap_mim_m3_1 unit, kit model range)"} \
        gc_rows_lu      {15000 LU.2      "gain-cell array: taps only in the top and bottom frame rows, so every diff must lie within 15 um of them (LU.2 p tap, LU.3 n tap)"} \
    ]
    # Minimum L per device flavour (model bins, sky130_fd_pr).
    variable LMIN [dict create nfet_01v8 150 nfet_01v8_lvt 150 pfet_01v8 150 pfet_01v8_hvt 150]

    proc get {name} {
        variable R
        if {![dict exists $R $name]} { error "uct::rules: unknown rule '$name'" }
        return [lindex [dict get $R $name] 0]
    }
    proc note {name} {
        variable R
        return [lindex [dict get $R $name] 2]
    }
    proc id {name} {
        variable R
        return [lindex [dict get $R $name] 1]
    }
    # "poly.1a (0.150 um)" for error messages
    proc cite {name} {
        return "[id $name] ([format %.3f [expr {[get $name]/1000.0}]] um)"
    }
    proc lmin {model} {
        variable LMIN
        if {![dict exists $LMIN $model]} { error "uct::rules: unknown device model '$model'" }
        return [dict get $LMIN $model]
    }
}
# Latch sense amplifier (blocks/sa.tcl)
dict set ::uct::rules::R sa_nf4   {4 sa.nf4 "sense amplifier: finger count of every device a multiple of 4 (two mirrored rows, each a palindrome)"}
dict set ::uct::rules::R sa_w_max {10000 lib.sa_w "sense amplifier: max finger W (block generator limit)"}
dict set ::uct::rules::R sa_l_max {4000 lib.sa_l "sense amplifier: max gate L (block generator limit)"}
dict set ::uct::rules::R wwl_w_max  {10000 lib.wwl_w  "WWL level shifter: max device W (block generator limit)"}
dict set ::uct::rules::R wwl_l_max  {10000 lib.wwl_l  "WWL level shifter: max gate L of the delay inverters and the pfet capacitor (block generator limit)"}
dict set ::uct::rules::R wwl_cc_max {20000 lib.wwl_cc "WWL level shifter: coupling capacitor side max (one cap_mim_m3_1 unit)"}
dict set ::uct::rules::R sa_l10   {10 sa.l10 "sense amplifier: gate L in 0.01 um steps (the island, centred on its slot, stays on the 5 nm grid)"}
dict set ::uct::rules::R wwl_l_leak {300 wwl.lleak "WWL level shifter: devices that hold VDD against the negative NEG/WWL (MPU, MP3 and their column partners) need L >= 0.3 um: pfet_01v8 at L 0.15 leaks 186 nA at ff 85 C, 1.98 V with 2.3 V across (0.3 pA at L 0.3), which droops the underdrive by ~10 mV per write"}
