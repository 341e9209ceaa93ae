# csa_core layout in Magic (IHP SG13G2)

# Device sizes from cells/csa_core.sch: total W and L in um, finger count
set size {
    M1    {2000  0.5   200}
    M1R   {50    0.5   5}
    MP1   {80    2     8}
    MPR   {2     2     1}
    MP2   {160   1     16}
    MPRC  {4     1     1}
    MBT   {256   2     32}
    MPS   {1     10    1}
    MBA   {160   2     16}
    MBB   {160   2     16}
    MN1   {400   1     40}
    MNR   {10    1     1}
    MN2   {240   1     24}
    MNRC  {40    2     4}
    MBN1  {64    8     8}
    MBN2  {64    8     8}
    MRT   {4     2     1}
    MRA   {2     4     1}
    MRB   {2     4     1}
    MRN1  {2     4     1}
    MRN2  {2     4     1}
    MF    {1     6     1}
    MFR   {1     6     1}
    MPC   {1     6     1}
    MSD   {4     4     1}
    MSH   {4     4     1}
    MSN   {1     4     1}
    RD    {10    5.23}
    RDR   {0.5   10.85}
    RSS   {0.5   96}
    RSH   {0.5   125}
    CF    {11.5  11.5}
    CP    {11.5  11.5}
    CGF   {20    20}
    CB    {36.5  36.5}
    CRC   {36.5  36.5}
}

# Drain, gate and source nets from the schematic; a resistor's two ends: top and bottom for
# the upright RD and RDR, left and right for the lying RSS and RSH
set nets {
    M1 {f in vdd}          M1R {rf vin_rep vdd}
    MP1 {pc vbp vdd}       MPR {rpc vbp vdd}
    MP2 {vcsa vbpc pc}     MPRC {vin_rep vbpc rpc}
    MBT {bt vbp vdd}       MPS {vgf visat vdd}
    MBA {vg2 f bt}         MBB {bm vbnc bt}
    MN1 {f vbn sd}         MNR {rf vbn rsd}
    MN2 {vcsa vg2 f}       MNRC {vin_rep vgr rf}
    MBN1 {bm bm vss}       MBN2 {vg2 bm vss}
    MRT {rbt vbp vdd}      MRA {vgr rf rbt}
    MRB {rbm vbnc rbt}     MRN1 {rbm rbm vss}
    MRN2 {vgr rbm vss}
    MF {vx vgf in}         MFR {vgf vgf vin_rep}
    MPC {vx vgf sum1}
    MSD {shd shd vdd}      MSH {vx shd vdd}
    MSN {shd vin_rep shs}
    RD {sd vss}            RDR {rsd vss}
    RSS {shs vss}          RSH {vx fb}
}

# Port order of the schematic
set ports {in vcsa fb sum1 vin_rep vbp vbpc vbn vbnc visat vdd vss}

# Vertical trunks on Metal3, left to right, with their widths
# Quiet bias trunks lie between in, fb and sum1, which Cf and the Cp units join; vx, Mf's
# high-impedance drain, lies beside fb, whose signal it carries, and the quiet vbn
set trunks {
    vss 2.0  vdd 2.0  shd 0.4  shs 0.4  rbt 0.4  rbm 0.4  vgr 0.4  bt 0.4  f 1.0  sd 1.0
    rsd 0.4  rf 0.4  vcsa 0.6  pc 0.4  rpc 0.4  vg2 0.4  bm 0.4  fb 0.6  vx 0.4  vbn 0.4
    vbpc 0.4  sum1 0.6  vbnc 0.4  visat 0.4  in 0.6  vbp 0.4  vgf 0.4  vin_rep 0.4
}

# Bus widths on Metal2 for the nets with current
set buswidth {vdd 1.0 vss 1.0 f 1.0 sd 1.0 vcsa 0.6}

# Drawing rules used below (um)
set ct 0.16        ;# contact
set ct_gate 0.11   ;# contact to gate
set ct_encl 0.07   ;# diffusion around contact
set endcap 0.18    ;# poly beyond diffusion
set island_gap 0.6
set via 0.26
set via_pad 0.38
set bus_space 0.4

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc via_at {vtype lo hi x y} {
    global via via_pad
    set h [expr {$via / 2.0}]
    set p [expr {$via_pad / 2.0}]
    rect $lo [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $hi [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $vtype [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc dev {name} { global size; return [dict get $size $name] }
proc finger_w {name} { lassign [dev $name] w l ng; return [expr {double($w) / $ng}] }

# Strip and gate nets of a device's fingers, source first
proc fingers {name} {
    global nets size
    lassign [dict get $nets $name] d g s
    lassign [dict get $size $name] w l ng
    set strips {}
    for {set k 0} {$k <= $ng} {incr k} { lappend strips [expr {$k % 2 ? $d : $s}] }
    return [list $strips [lrepeat $ng $g]]
}

# Trunk positions
set x 0.0
set prev 0.0
set trunkx {}
foreach {net w} $trunks {
    set x [expr {$x + $prev / 2.0 + 0.5 + $w / 2.0}]
    dict set trunkx $net $x
    dict set trunkw $net $w
    set prev $w
}
set x0 [expr {$x + $prev / 2.0 + 1.5}]
set hits {}

proc hit {net y layer} {
    global hits
    dict lappend hits $net [list $y $layer]
}

# A horizontal line from the net's trunk to xe, on Metal2 (or Metal4)
proc bus {net y w xe {layer metal2}} {
    global trunkx
    set xt [dict get $trunkx $net]
    rect $layer [expr {$xt - 0.3}] [expr {$y - $w / 2.0}] $xe [expr {$y + $w / 2.0}]
    hit $net $y $layer
}

proc bw {net} {
    global buswidth
    if {[dict exists $buswidth $net]} { return [dict get $buswidth $net] }
    return 0.4
}

# One diffusion island: strips (nets) and gates between them; a gate named
# "tie" is a dummy tied to its outer strip. Records strip and gate places.
proc island {type l w strips gates} {
    global cursor yb ct ct_gate ct_encl endcap island_gap row_strips row_gates
    set diff [expr {$type eq "pmos" ? "pdiff" : "ndiff"}]
    set dc [expr {$type eq "pmos" ? "pdc" : "ndc"}]
    set n [llength $gates]
    set xs [expr {$cursor + $ct_encl + $ct / 2.0}]
    set xl $cursor
    set top [expr {$yb + $w}]
    for {set k 0} {$k <= $n} {incr k} {
        set xk [expr {$xs + $k * ($l + 2 * $ct_gate + $ct)}]
        lappend row_strips [list [lindex $strips $k] $xk $top]
        rect $dc [expr {$xk - $ct / 2.0}] [expr {$yb + $ct_encl}] [expr {$xk + $ct / 2.0}] [expr {$top - $ct_encl}]
        if {$k < $n} {
            set gl [expr {$xk + $ct / 2.0 + $ct_gate}]
            set gr [expr {$gl + $l}]
            set g [lindex $gates $k]
            rect $type $gl $yb $gr $top
            rect poly $gl [expr {$yb - $endcap}] $gr $yb
            rect poly $gl $top $gr [expr {$top + 0.48}]
            rect pc [expr {$gl + 0.07}] [expr {$top + 0.25}] [expr {$gr - 0.07}] [expr {$top + 0.41}]
            rect m1 [expr {$gl + 0.02}] [expr {$top + 0.2}] [expr {$gr - 0.02}] [expr {$top + 0.46}]
            if {$g eq "tie"} {
                # dummy: gate pad to the outer strip on Metal1
                if {$k == 0} {
                    rect m1 [expr {$xk - 0.13}] [expr {$top - 0.1}] [expr {$xk + 0.13}] [expr {$top + 0.46}]
                    rect m1 [expr {$xk - 0.13}] [expr {$top + 0.2}] [expr {$gl + 0.1}] [expr {$top + 0.46}]
                } else {
                    set xo [expr {$gr + $ct_gate + $ct / 2.0}]
                    rect m1 [expr {$xo - 0.13}] [expr {$top - 0.1}] [expr {$xo + 0.13}] [expr {$top + 0.46}]
                    rect m1 [expr {$gr - 0.1}] [expr {$top + 0.2}] [expr {$xo + 0.13}] [expr {$top + 0.46}]
                }
            } else {
                lappend row_gates [list $g [expr {($gl + $gr) / 2.0}] $l $top]
            }
        }
    }
    set xr [expr {$xs + $n * ($l + 2 * $ct_gate + $ct) + $ct / 2.0 + $ct_encl}]
    rect $diff $xl $yb $xr $top
    set cursor [expr {$xr + $island_gap}]
}

# Width of an island {type l w strips gates}
proc island_width {spec} {
    global ct ct_gate ct_encl
    lassign $spec type l w strips gates
    return [expr {2 * $ct_encl + $ct + [llength $gates] * ($l + 2 * $ct_gate + $ct)}]
}

# Height of a row's strip buses below its islands
proc zone {specs} {
    global bus_space
    set zone 0.4
    foreach net [uniq [concat {*}[lmap s $specs {lindex $s 3}]]] {
        set zone [expr {$zone + [bw $net] + $bus_space}]
    }
    return $zone
}

# A row of islands {type l w strips gates} above y: strip buses first, then
# the islands, then the gate buses; returns the row's top. A spec {at x} moves the next island to x.
proc row {y specs {order {}} {xstart {}}} {
    global cursor yb x0 row_strips row_gates rows_xe track_order
    set track_order $order
    set cursor [expr {$xstart eq "" ? $x0 : $xstart}]
    set yb [expr {$y + [zone $specs]}]
    set row_strips {}
    set row_gates {}
    foreach s $specs {
        if {[lindex $s 0] eq "at"} {
            # {at x}: the next island starts at x
            if {$cursor > [lindex $s 1] + 1e-6} { error "csa_core: islands overlap before x = [lindex $s 1]" }
            set cursor [lindex $s 1]
        } else {
            island {*}$s
        }
    }
    lassign [end_row] ylo yhi xe
    lappend rows_xe $xe
    return $yhi
}

# The nets named in order first, in that order, then the others
proc ordered {nets order} {
    set out [lmap n $order {expr {$n in $nets ? $n : [continue]}}]
    foreach n $nets { if {$n ni $out} { lappend out $n } }
    return $out
}

proc uniq {l} {
    set out {}
    foreach e $l { if {[lsearch -exact $out $e] < 0} { lappend out $e } }
    return $out
}

# Rightmost place of a net among the row's strips or gates
proc reach {places net} {
    set x 0
    foreach p $places { if {[lindex $p 0] eq $net} { set x [expr {max($x, [lindex $p 1])}] } }
    return $x
}

# Buses below the row for the strips, above it for the gates; returns the
# row's lowest and highest y.
proc end_row {} {
    global yb row_strips row_gates cursor bus_space track_order
    set xe [expr {$cursor + 0.5}]
    set ybot [expr {$yb - 0.4}]
    set ytrack {}
    foreach net [ordered [uniq [lmap s $row_strips {lindex $s 0}]] $track_order] {
        set w [bw $net]
        set yc [expr {$ybot - $w / 2.0}]
        dict set ytrack $net $yc
        bus $net $yc $w [expr {[reach $row_strips $net] + 0.5}]
        set ybot [expr {$yc - $w / 2.0 - $bus_space}]
    }
    foreach s $row_strips {
        lassign $s net xk top
        set yc [dict get $ytrack $net]
        rect m1 [expr {$xk - 0.13}] [expr {$yc - 0.19}] [expr {$xk + 0.13}] [expr {$top - 0.02}]
        via_at via1 m1 m2 $xk $yc
    }
    set tmax $yb
    foreach g $row_gates { set tmax [expr {max($tmax, [lindex $g 3])}] }
    set ytop [expr {$tmax + 0.46 + $bus_space}]
    set gtrack {}
    foreach net [uniq [lmap g $row_gates {lindex $g 0}]] {
        set w [bw $net]
        set yc [expr {$ytop + $w / 2.0}]
        dict set gtrack $net $yc
        bus $net $yc $w [expr {[reach $row_gates $net] + 0.5}]
        set ytop [expr {$yc + $w / 2.0 + $bus_space}]
    }
    foreach g $row_gates {
        lassign $g net xg l top
        set yc [dict get $gtrack $net]
        set hw [expr {max(($l - 0.04) / 2.0, 0.19)}]
        rect m1 [expr {$xg - $hw}] [expr {$top + 0.2}] [expr {$xg + $hw}] [expr {$yc + 0.19}]
        via_at via1 m1 m2 $xg $yc
    }
    return [list $ybot $ytop $xe]
}

# Tap strip: ptap (vss) in the substrate or ntap in a well, with a Metal2 line
proc tap {kind net y xe {xs {}}} {
    global x0
    if {$xs eq ""} { set xs $x0 }
    set d [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set c [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    rect $d [expr {$xs - 0.5}] $y $xe [expr {$y + 0.6}]
    rect $c [expr {$xs - 0.4}] [expr {$y + 0.22}] [expr {$xe - 0.1}] [expr {$y + 0.38}]
    rect m1 [expr {$xs - 0.45}] [expr {$y + 0.07}] [expr {$xe - 0.05}] [expr {$y + 0.53}]
    rect via1 [expr {$xs - 0.35}] [expr {$y + 0.17}] [expr {$xe - 0.15}] [expr {$y + 0.43}]
    bus $net [expr {$y + 0.3}] 0.46 [expr {$xe - 0.05}]
}

# Dummy-ended island of one device, or of a half of it
proc dummies {strips gates} {
    return [list [concat [lindex $strips 0] $strips [lindex $strips end]] [concat tie $gates tie]]
}

# ---------------------------------------------------------------------------
drc off
load csa_core -silent
box values 0 0 0 0

# Resistors at the bottom of the block: RSS and RSH lying straight from x0, then RD and RDR
# upright beside them. The generator's Metal2 terminals lie 0.005 to 0.375 um inside a cell's ends.
set rcell {}
foreach r {RSS RSH RD RDR} {
    lassign [dev $r] w l
    dict set rcell $r [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0]
}
load csa_core
set yres 2.0
set yvss [expr {$yres + 0.195}]  ;# the line of the resistors' vss ends
# RSS, then RSH above it: each left end's line at its own height, short to its trunk (vx for
# RSH, kept between shs's line and fb's); each right end's line beside it, RSS's below on the
# vss line, RSH's fb line above
set ylie [expr {$yres + 1.0}]
set xres $x0
foreach {r side} {RSS below RSH above} {
    lassign [dict get $nets $r] near far
    box values $x0 $ylie $x0 $ylie
    getcell [dict get $rcell $r] 90
    lassign [box values] bx1 by1 bx2 by2
    set yc [expr {($by1 + $by2) / 2.0}]
    bus $near $yc 0.36 [expr {$bx1 + 0.275}]
    set xf [expr {$bx2 - 0.19}]
    set yf [expr {$side eq "below" ? $yvss : $yc + 1.3}]
    rect m2 [expr {$xf - 0.18}] [expr {min($yc, $yf) - 0.18}] [expr {$xf + 0.18}] [expr {max($yc, $yf) + 0.18}]
    bus $far $yf 0.36 [expr {$xf + 0.18}]
    set xres [expr {max($xres, $bx2)}]
    set ytop $yf
    set ylie [expr {$by2 + 1.0}]
}
set x [expr {$xres + 3.0}]
foreach r {RD RDR} {
    lassign [dict get $nets $r] top bot
    box values $x $yres $x $yres
    getcell [dict get $rcell $r]
    lassign [box values] bx1 by1 bx2 by2
    if {$by2 - 0.195 < $ytop + 1.0} { error "csa_core: $r's top line meets RSH's fb line" }
    bus $top [expr {$by2 - 0.195}] 0.36 [expr {$bx2 - 0.1}]
    bus $bot $yvss 0.36 [expr {$bx2 - 0.1}]
    set x [expr {$bx2 + 3.0}]
}
set y [expr {$yres + 13.0}]

# Rows from the bottom up; taps and wells are drawn once the widest row is known
set taps {}
proc tap_at {kind net y {xs {}}} { global taps; lappend taps [list $kind $net $y $xs] }
set rows_xe {}

# Mf row: Mf, the four Mfr and the five Mp copies, one island a device
tap_at ptap vss $y
set specs {}
lassign [dev MF] w l
foreach d {dummy MPC MFR MPC MFR MPC MF MFR MPC MFR MPC dummy} {
    if {$d eq "dummy"} {
        lappend specs [list nmos $l $w {vss vss} {tie}]
    } else {
        lappend specs [list nmos $l $w {*}[fingers $d]]
    }
}
# strip buses: vx between quiet ones, apart from sum1 and in
set y [expr {[row [expr {$y + 0.8}] $specs {vss sum1 vin_rep vx vgf in}] + 0.6}]

# MN2 row: the cascode, its replica at MN2's density, the replica booster's mirror
tap_at ptap vss $y
set specs {}
foreach d {MN2 MNRC} {
    lappend specs [list nmos [lindex [dev $d] 1] [finger_w $d] {*}[fingers $d]]
}
lassign [dict get $nets MRN2] d2 g2 s2
lassign [dict get $nets MRN1] d1 g1 s1
lassign [dev MRN2] w l
lappend specs [list nmos $l $w [list $d2 $s2 $d1] [list $g2 $g1]]
# strip buses: vss between vcsa and the replica's rf
set y [expr {[row [expr {$y + 0.8}] $specs {f vcsa vss rf vin_rep vgr rbm}] + 0.6}]

# Booster mirror: MBN2 and MBN1 drains in ABBA order on shared sources, dummy-ended
tap_at ptap vss $y
lassign [dict get $nets MBN2] d2 g2 s2
lassign [dict get $nets MBN1] d1 g1 s1
lassign [dev MBN2] w l ng
set strips [list $s2]
set gates {}
for {set k 0} {$k < $ng} {incr k} {
    set d [expr {$k % 4 == 0 || $k % 4 == 3 ? $d2 : $d1}]
    set g [expr {$d eq $d2 ? $g2 : $g1}]
    lappend strips $d $s2
    lappend gates $g $g
}
set specs [list [list nmos $l [finger_w MBN2] {*}[dummies $strips $gates]]]
set y [expr {[row [expr {$y + 0.8}] $specs] + 0.6}]

# MN1 row: MSN under the shift's mirror, then the sink and its replica finger, dummy-ended
tap_at ptap vss $y
set specs [list [list nmos [lindex [dev MSN] 1] [finger_w MSN] {*}[fingers MSN]]]
foreach d {MN1 MNR} {
    lappend specs [list nmos [lindex [dev $d] 1] [finger_w $d] {*}[dummies {*}[fingers $d]]]
}
set y [expr {[row [expr {$y + 0.8}] $specs {sd f rsd rf shd shs}] + 0.6}]
tap_at ptap vss $y
set ynw [expr {$y + 2.0}]

# PMOS well on vdd: M1 in two rows of half its fingers, each dummy-ended, below and above the
# loads' row, which holds M1R (dummy-ended) on M1's centre, so that M1R's centroid is M1's in x
# and y. The booster tail MBT in two halves at the ends of M1's rows; the level shift's mirror
# MSH-MSD at the left of the lower row, the lowest PMOS row, over MSN, where vx's and shd's lines
# are short: a shared source, and a dummy island on vdd at each end (a dummy on the drain's
# island would put its gate and diffusion on vx).
lassign [dev M1] w l ng
set half [expr {$ng / 2}]
lassign [fingers M1] strips gates
set m1lo [list pmos $l [finger_w M1] {*}[dummies [lrange $strips 0 $half] [lrepeat $half in]]]
set m1hi [list pmos $l [finger_w M1] {*}[dummies [lrange $strips $half end] [lrepeat [expr {$ng - $half}] in]]]
set m1r [list pmos [lindex [dev M1R] 1] [finger_w M1R] {*}[dummies {*}[fingers M1R]]]
lassign [dev MBT] w l ng
set half [expr {$ng / 2}]
lassign [fingers MBT] strips gates
set mbtlo [list pmos $l [finger_w MBT] [lrange $strips 0 $half] [lrange $gates 0 $half-1]]
set mbthi [list pmos $l [finger_w MBT] [lrange $strips $half end] [lrange $gates $half end]]
if {[dev MSH] ne [dev MSD]} { error "csa_core: MSH and MSD are drawn as a matched pair" }
lassign [dict get $nets MSH] dh gh sh
lassign [dict get $nets MSD] dd gd sd_
lassign [dev MSH] w l
set msdum [list pmos $l $w [list $sh $sh] {tie}]
set msh [list pmos $l $w [list $dh $sh $dd] [list $gh $gd]]
# the loads' row: M1R after the loads, and M1's rows centred on it
set specs {}
set xc $x0
foreach d {MP1 MPR MP2 MPRC MPS MRT} {
    lappend specs [list pmos [lindex [dev $d] 1] [finger_w $d] {*}[fingers $d]]
    set xc [expr {$xc + [island_width [lindex $specs end]] + $island_gap}]
}
set xc [expr {$xc + [island_width $m1r] / 2.0}]
lappend specs $m1r
set xm1 [snap [expr {$xc - [island_width $m1lo] / 2.0}]]
if {[island_width $m1lo] != [island_width $m1hi]} { error "csa_core: M1's rows differ" }

set y [expr {$ynw + 0.6}]
tap_at ntap vdd $y
# strip buses: vx the nearest to the row, away from the vdd lines
set y [expr {[row [expr {$y + 0.9}] [list $msdum $msh $msdum [list at $xm1] $m1lo $mbtlo] {vx shd f vdd bt}] + 0.6}]
set ylo [expr {$yb + [lindex $m1lo 2] / 2.0}]
tap_at ntap vdd $y
# the loads' strip buses: vcsa the farthest from the in line of M1's lower row
set y [expr {[row [expr {$y + 0.9}] $specs {vcsa pc rpc vin_rep vgf rbt vdd}] + 0.6}]
set yrep [expr {$yb + [lindex $m1r 2] / 2.0}]
set xpb [lindex $rows_xe end]
# M1's upper row as far above M1R's centre as the lower one lies below it
set specs [list $m1hi $mbthi]
set yhi [snap [expr {2 * $yrep - $ylo - [lindex $m1hi 2] / 2.0 - [zone $specs]}]]
if {$yhi < $y + 0.9} { error "csa_core: no room for M1's upper row on M1R's centre" }
tap_at ntap vdd [expr {$yhi - 0.9}]
set y [expr {[row $yhi $specs {f vdd bt} $xm1] + 0.6}]
tap_at ntap vdd $y
set ynw2 [expr {$y + 1.2}]

# Booster pair in a well of its own on bt, drains in ABBA order on shared sources
set ybw [expr {$ynw2 + 2.5}]
set y [expr {$ybw + 0.6}]
tap_at ntap bt $y
lassign [dict get $nets MBA] da ga sa
lassign [dict get $nets MBB] db gb sb
lassign [dev MBA] w l ng
set strips [list $sa]
set gates {}
for {set k 0} {$k < $ng} {incr k 2} {
    set a [expr {$k % 4 == 0}]
    lappend strips [expr {$a ? $da : $db}] $sa [expr {$a ? $db : $da}] $sa
    lappend gates {*}[expr {$a ? [list $ga $ga $gb $gb] : [list $gb $gb $ga $ga]}]
}
set specs [list [list pmos $l [finger_w MBA] {*}[dummies $strips $gates]]]
set y [expr {[row [expr {$y + 0.9}] $specs] + 0.6}]
tap_at ntap bt $y
set ybw2 [expr {$y + 1.2}]

# Replica booster pair in a well of its own on rbt, at the right end of the band that
# the MIM array's left part and CB take from the left
set yrw [expr {$ybw2 + 2.5}]
set y [expr {$yrw + 0.6}]
set xrs [expr {[tcl::mathfunc::max {*}$rows_xe] - 11.0}]  ;# the row is 10.2 um wide
tap_at ntap rbt $y $xrs
lassign [dict get $nets MRA] da ga sa
lassign [dict get $nets MRB] db gb sb
lassign [dev MRA] w l
set specs [list [list pmos $l $w [list $da $sa $db] [list $ga $gb]]]
set y [expr {[row [expr {$y + 0.9}] $specs {} $xrs] + 0.6}]
set xrw [lindex $rows_xe end]
tap_at ntap rbt $y $xrs
set yrw2 [expr {$y + 1.2}]
set ycap [expr {$ybw2 + 3.0}]

# Taps and wells across the widest row; the rbt well only over its row
set span [tcl::mathfunc::max {*}$rows_xe]
foreach t $taps {
    lassign $t kind net yt xs
    if {$xs eq ""} {
        tap $kind $net $yt $span
    } else {
        tap $kind $net $yt $xrw $xs
    }
}
rect nwell [expr {$x0 - 1.0}] $ynw [expr {$span + 1.0}] $ynw2
rect nwell [expr {$x0 - 1.0}] $ybw [expr {$span + 1.0}] $ybw2
rect nwell [expr {$xrs - 1.0}] $yrw [expr {$xrw + 1.0}] $yrw2

# MIM units: the top plate up on a TopMetal1 tab, TopVia1 to a Metal5 pad, Via4 to
# its line; the bottom plate down on a Metal5 tab, Via4 to its line
proc cap_tabs {placed ylines blines} {
    foreach p $placed {
        lassign $p cx by1 by2 tnet bnet
        set yt [dict get $ylines $tnet]
        rect m6 [expr {$cx - 0.82}] [expr {$by2 - 1.5}] [expr {$cx + 0.82}] [expr {$yt + 2.0}]
        rect m5 [expr {$cx - 0.82}] [expr {$yt - 0.4}] [expr {$cx + 0.82}] [expr {$yt + 2.0}]
        rect via5 [expr {$cx - 0.31}] [expr {$yt + 0.9}] [expr {$cx + 0.31}] [expr {$yt + 1.52}]
        via_at via4 m4 m5 $cx $yt
        set ybl [dict get $blines $bnet]
        rect m5 [expr {$cx - 0.5}] [expr {$ybl - 0.4}] [expr {$cx + 0.5}] [expr {$by1 + 0.5}]
        via_at via4 m4 m5 $cx $ybl
    }
}

proc cap_reach {placed net which} {
    set x 0
    foreach p $placed { if {[lindex $p $which] eq $net} { set x [expr {max($x, [lindex $p 0])}] } }
    return [expr {$x + 1.0}]
}

# Lines above (top plates) and below (bottom plates) the placed units
proc cap_lines {placed tnets bnets} {
    set topmax [tcl::mathfunc::max {*}[lmap p $placed {lindex $p 2}]]
    set botmin [tcl::mathfunc::min {*}[lmap p $placed {lindex $p 1}]]
    set ylines {}
    set yl [expr {$topmax + 1.0}]
    foreach net $tnets {
        dict set ylines $net $yl
        bus $net $yl 0.5 [cap_reach $placed $net 3] metal4
        set yl [expr {$yl + 1.0}]
    }
    set blines {}
    set yl [expr {$botmin - 1.0}]
    foreach net $bnets {
        dict set blines $net $yl
        bus $net $yl 0.5 [cap_reach $placed $net 4] metal4
        set yl [expr {$yl - 1.0}]
    }
    cap_tabs $placed $ylines $blines
}

proc place_cap {cell x y tnet bnet} {
    box values $x $y $x $y
    getcell $cell
    lassign [box values] bx1 by1 bx2 by2
    return [list [expr {($bx1 + $bx2) / 2.0}] $by1 $by2 $tnet $bnet]
}

# Cf and the five Cp units in two rows of five, a dummy unit at each row's ends;
# CF in the middle of the upper row
lassign [dev CF] cw cl
set unit [magic::gencell_makecell sg13g2::cap_cmim w $cw l $cl]
lassign [dev CGF] gw gl
set cgf [magic::gencell_makecell sg13g2::cap_cmim w $gw l $gl]
lassign [dev CB] bw bl
set cb [magic::gencell_makecell sg13g2::cap_cmim w $bw l $bl]
load csa_core
set yrow [expr {$ycap + 8.0}]
foreach units {
    {vss vss sum1 fb sum1 fb sum1 fb vss vss}
    {vss vss sum1 fb in fb sum1 fb vss vss}
} {
    set x [expr {$x0 + 1.0}]
    set placed {}
    foreach {tnet bnet} $units {
        lappend placed [place_cap $unit $x $yrow $tnet $bnet]
        set x [expr {[lindex $placed end 0] + $cw / 2.0 + 0.6 + 0.8}]
    }
    set tnets [ordered [uniq [lmap p $placed {lindex $p 3}]] {in vss sum1}]
    cap_lines $placed $tnets {fb vss}
    if {![info exists ycb]} { set ycb [expr {[lindex $placed 0 1] - 1.0}] }
    set xcb [expr {[lindex $placed end 0] + $cw / 2.0 + 3.0}]
    # the next row's bottom lines clear this row's top pads
    set yrow [expr {[lindex $placed 0 2] + [llength $tnets] + 5.5}]
}

# CGF over the free end of the loads' row, between M1's rows
box values 0 0 0 0
getcell $cgf
lassign [box values] bx1 by1 bx2 by2
delete
set ycgf [snap [expr {$yrep - ($by2 - $by1) / 2.0}]]
cap_lines [list [place_cap $cgf [expr {$xpb + 3.0}] $ycgf vgf vss]] {vgf} {vss}

# CB beside the unit array, its vss line on the array's lowest one: its vg2 line then runs
# 1.8 um above sum1's (0.8 um gave 10.1 fF from vg2 to sum1, 2.9 fF now, extracted).
# CRC beside CB, raised clear of the replica booster's well; its vin_rep line above vg2's
lassign [dev CRC] rw rl
set crc [magic::gencell_makecell sg13g2::cap_cmim w $rw l $rl]
load csa_core
set placed [list [place_cap $cb $xcb $ycb vg2 vss]]
set xcrc [expr {[lindex $placed 0 0] + $bw / 2.0 + 3.0}]
lappend placed [place_cap $crc $xcrc [expr {$ycb + 6.0}] vin_rep vss]
cap_lines $placed {vg2 vin_rep} {vss}

# Trunks with their vias
foreach net [dict keys $hits] {
    set xt [dict get $trunkx $net]
    set w [dict get $trunkw $net]
    set ys [lmap h [dict get $hits $net] {lindex $h 0}]
    set ylo [tcl::mathfunc::min {*}$ys]
    set yhi [tcl::mathfunc::max {*}$ys]
    rect m3 [expr {$xt - $w / 2.0}] [expr {$ylo - 0.3}] [expr {$xt + $w / 2.0}] [expr {$yhi + 0.3}]
    foreach h [dict get $hits $net] {
        lassign $h yh layer
        if {$layer eq "metal2"} {
            via_at via2 m2 m3 $xt $yh
        } else {
            via_at via3 m3 m4 $xt $yh
        }
    }
}

# Port labels on the trunks
set k 1
foreach net $ports {
    set xt [dict get $trunkx $net]
    set yh [lindex [dict get $hits $net] 0 0]
    box values [snap [expr {$xt - 0.1}]] [snap [expr {$yh - 0.1}]] [snap [expr {$xt + 0.1}]] [snap [expr {$yh + 0.1}]]
    label $net c metal3
    port make $k
    incr k
}

select top cell
puts "csa_core: [box values]"
file mkdir build/layout
cd build/layout
save csa_core
gds write csa_core.gds
quit -noprompt
