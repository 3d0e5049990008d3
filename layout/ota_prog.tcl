# ota_prog layout: rows of unit devices from the kit's generators, m2 tracks
# along each row, one m3 trunk per net on the left (trunks that do not overlap
# share a column), two MIM capacitors on the right. Run by `make layout`;
# writes $env(LAYOUT_OUT)/ota_prog.gds.
#
# Each row holds units of one device. A unit is a one-finger device whose gate
# contact sits below it; its gate drops on m1 to a gate track under the row,
# and its two diffusion columns reach the source and drain tracks, which run
# over the device on m2. Every track runs left to its net's trunk.

file mkdir $env(LAYOUT_OUT)/cells
cd $env(LAYOUT_OUT)
addpath cells
snap internal

set PITCH_T 0.6   ;# m2 track pitch (0.3 wide, 0.3 apart)
set PITCH_K 0.9   ;# m3 trunk pitch (0.4 wide)
set XA 0.0        ;# left edge of the rows, set once the trunk columns are counted
set Y 0.0         ;# base of the next row
set ROWW 0.0      ;# widest row
array set TRUNK {} ;# net -> list of y where a track meets its trunk
array set CAPY {}  ;# net -> y of its via3 to a capacitor line
set NETS {}        ;# every net that has a trunk, in the order first used

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# a via1 pad with m1 0.04 um past it above and below (via.5a)
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# a unit device: generated once, saved so that its geometry can be read back
proc unit {kind w l} {
    global UNITS
    set key "$kind $w $l"
    if {[info exists UNITS($key)]} {return $UNITS($key)}
    set g [magic::gencell_makecell sky130::sky130_fd_pr__${kind}_01v8 \
        w $w l $l nf 1 m 1 guard 0 topc 0 botc 1]
    load $g
    save cells/$g
    set f [open cells/$g.mag]
    set sec ""
    set m1y 1e9
    foreach line [split [read $f] \n] {
        if {[regexp {^<< (\S+) >>} $line -> sec]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} continue
        set r [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$d * 0.005}]]
        if {$sec eq "nmos" || $sec eq "pmos"} {set gate $r}
        if {$sec eq "metal1" && [lindex $r 1] < $m1y} {set m1y [lindex $r 1]}
        if {$sec eq "ndiff" || $sec eq "pdiff"} {lappend diff $r}
    }
    close $f
    load ota_prog
    set dx0 1e9; set dx1 -1e9
    foreach r $diff {
        set dx0 [expr {min($dx0, [lindex $r 0])}]
        set dx1 [expr {max($dx1, [lindex $r 2])}]
    }
    # columns sit 0.145 um off the gate edge; the gate pad is the lowest m1
    set UNITS($key) [dict create cell $g gate $gate m1y $m1y dx0 $dx0 dx1 $dx1 \
        col [expr {[lindex $gate 2] + 0.145}]]
    return $UNITS($key)
}

proc trunk_use {net y} {
    global TRUNK NETS
    if {[lsearch -exact $NETS $net] < 0} {lappend NETS $net}
    lappend TRUNK($net) $y
}

# one row: kind w l, then a list of units {gate left right}; tracks are kept
# in ROWS and drawn to the trunks once XA is known. body names the net of the
# tap strip, for rows in an isolated p-well.
proc row {kind w l units {gap 0.5} {body ""}} {
    global Y ROWW PITCH_T ROWS
    set u [unit $kind $w $l]
    set pitch [expr {[dict get $u dx1] - [dict get $u dx0] + 0.28}]
    set gnets {}; set snets {}
    foreach t $units {
        lassign $t gn an bn
        if {[lsearch -exact $gnets $gn] < 0} {lappend gnets $gn}
        foreach n [list $an $bn] {if {[lsearch -exact $snets $n] < 0} {lappend snets $n}}
    }
    set supply [expr {$kind eq "nfet" ? "vss" : "vdd"}]
    if {$body ne ""} {set supply $body}
    # tap strip, then the gate tracks, then the device
    set ytap [expr {$Y + 0.25}]
    set gy {}
    for {set k 0} {$k < [llength $gnets]} {incr k} {
        lappend gy [expr {$ytap + $PITCH_T * ($k + 1)}]
    }
    set oy [expr {[lindex $gy end] + 0.15 + 0.3 - [dict get $u m1y]}]
    lassign [dict get $u gate] gx0 gy0 gx1 gy1
    set coly0 [expr {$oy + $gy0}]
    set coly1 [expr {$oy + $gy1}]
    set sy {}
    for {set k 0} {$k < [llength $snets]} {incr k} {
        lappend sy [expr {$coly0 + 0.15 + $PITCH_T * $k}]
    }
    set top [expr {max($coly1, [lindex $sy end] + 0.15)}]
    set n [llength $units]
    set width [expr {$n * $pitch}]
    set ROWW [expr {max($ROWW, $width)}]
    lappend ROWS [dict create kind $kind u $u pitch $pitch units $units \
        gnets $gnets snets $snets gy $gy sy $sy oy $oy ytap $ytap supply $supply \
        coly0 $coly0 coly1 $coly1 top $top body $body]
    foreach net $gnets y $gy {trunk_use $net $y}
    foreach net $snets y $sy {trunk_use $net $y}
    trunk_use $supply $ytap
    set Y [expr {$top + $gap}]
}

proc draw_row {r} {
    global XA TRUNK_X
    dict with r {}
    set col [dict get $u col]
    set cell [dict get $u cell]
    lassign [dict get $u gate] gx0 gy0 gx1 gy1
    set x [expr {$XA - [dict get $u dx0] + 0.14}]
    set xend [expr {$XA + [llength $units] * $pitch + 0.28}]
    # ties: a tap strip along the row on m1, m2 over it
    set tapdiff [expr {$kind eq "nfet" ? "psd" : "nsd"}]
    set tapc [expr {$kind eq "nfet" ? "psc" : "nsc"}]
    rect $tapdiff [expr {$XA}] [expr {$ytap - 0.25}] $xend [expr {$ytap + 0.25}]
    rect $tapc [expr {$XA + 0.2}] [expr {$ytap - 0.085}] [expr {$xend - 0.2}] [expr {$ytap + 0.085}]
    rect li [expr {$XA + 0.1}] [expr {$ytap - 0.085}] [expr {$xend - 0.1}] [expr {$ytap + 0.085}]
    rect viali [expr {$XA + 0.2}] [expr {$ytap - 0.085}] [expr {$xend - 0.2}] [expr {$ytap + 0.085}]
    rect m1 [expr {$XA + 0.1}] [expr {$ytap - 0.17}] [expr {$xend - 0.1}] [expr {$ytap + 0.17}]
    rect via1 [expr {$XA + 0.2}] [expr {$ytap - 0.13}] [expr {$xend - 0.2}] [expr {$ytap + 0.13}]
    foreach t $units {
        lassign $t gn an bn
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${x}um ${oy}um
        # gate: m1 stub from the pad down to its track
        set ty [lindex $gy [lsearch -exact $gnets $gn]]
        rect m1 [expr {$x - 0.13}] [expr {$ty - 0.17}] [expr {$x + 0.13}] [expr {$oy + $gy0 - 0.3}]
        via1 $x $ty
        set xr(g$gn) $x
        # diffusion columns: via to their tracks, the column lengthened if needed
        foreach net [list $an $bn] cx [list [expr {$x - $col}] [expr {$x + $col}]] {
            set ty [lindex $sy [lsearch -exact $snets $net]]
            if {$ty + 0.17 > $coly1} {
                rect m1 [expr {$cx - 0.115}] [expr {$coly1 - 0.2}] [expr {$cx + 0.115}] [expr {$ty + 0.17}]
            }
            via1 $cx $ty
            set xr(s$net) $cx
        }
        set x [expr {$x + $pitch}]
    }
    # tracks to the trunks
    foreach net $gnets ty $gy {
        rect m2 [expr {$TRUNK_X($net) - 0.2}] [expr {$ty - 0.15}] [expr {$xr(g$net) + 0.2}] [expr {$ty + 0.15}]
    }
    foreach net $snets ty $sy {
        rect m2 [expr {$TRUNK_X($net) - 0.2}] [expr {$ty - 0.15}] [expr {$xr(s$net) + 0.2}] [expr {$ty + 0.15}]
    }
    rect m2 [expr {$TRUNK_X($supply) - 0.2}] [expr {$ytap - 0.15}] [expr {$xend - 0.1}] [expr {$ytap + 0.15}]
    # n-well over a p-row, from its tap to above its device
    if {$kind eq "pfet"} {
        rect nwell [expr {$XA - 0.2}] [expr {$ytap - 0.45}] [expr {$xend + 0.2}] [expr {$top + 0.3}]
    }
}

# ---- unit lists -----------------------------------------------------------

set DN {vss vss vss}
set DP {vdd vdd vdd}

cellname create ota_prog
load ota_prog

# Rows from the bottom: the mantissa inverters and gate switches under the
# tail DAC that they drive, the follower sinks and the pair above the tail,
# then the followers, mirror 3, the range switches and the PMOS mirrors, so
# that each net's trunk spans only the rows that it joins.

# mantissa bit inverters, n and p sides, with end dummies
set inv_n [list $DN]
set inv_p [list $DP]
for {set k 0} {$k < 8} {incr k} {
    lappend inv_n [list man$k m${k}b vss]
    lappend inv_p [list man$k m${k}b vdd]
}
lappend inv_n $DN
lappend inv_p $DP
row nfet 0.5 0.15 $inv_n 1.0
row pfet 1 0.15 $inv_p 1.2

# mantissa gate switches: gm_k from vbt when man_k, to vss when not
set sw [list $DN]
for {set k 0} {$k < 8} {incr k} {
    lappend sw [list man$k vbt gm$k] [list m${k}b gm$k vss]
}
lappend sw $DN
row nfet 0.5 0.15 $sw

# tail DAC: 16 rows of 32 units of 2/1, halves A (s1) and B (s2) alternate
# along each row; bit rows in the order below are symmetric about the middle,
# and the low row holds bits 0 to 3 in a symmetric pattern of pairs
proc tailrow {bits} {
    set l [list $::DN]
    foreach b $bits {
        if {$b eq "D"} {lappend l $::DN $::DN; continue}
        lappend l [list gm$b s1 vss] [list gm$b s2 vss]
    }
    lappend l $::DN
    return $l
}
set low {3 2 3 1 3 2 3 0 D 3 2 3 1 3 2 3}
foreach b {7 6 7 5 7 6 7 4 L 7 6 7 5 7 6 7} {
    if {$b eq "L"} {set bits $low} else {set bits [lrepeat 16 $b]}
    row nfet 2 1 [tailrow $bits]
}
# follower sinks, 16 units of 2/1 each, on vbt like the tail
row nfet 2 1 [concat [list $DN] [lrepeat 16 {vbt pg1 vss} {vbt pg2 vss}] [list $DN]]

# input pair and triode devices as 6/4 units: P = xm1, Q = xm2, X = xmd1,
# Y = xmd2; the two rows mirror each other, so every device's centroid is the
# array's centre
set P {inp d1 s1}; set Q {inn d2 s2}; set X {inp s1 mid}; set Yd {inn mid s2}
row nfet 6 4 [list $DN $X $Yd $X $P $Q $Yd $X $Yd $DN]
row nfet 6 4 [list $DN $Yd $X $Yd $Q $P $X $Yd $X $DN]

# followers, 5 units of 8/1 each, interleaved
row nfet 8 1 [concat [list $DN] [lrepeat 5 {d1 vdd pg1} {d2 vdd pg2}] [list $DN]]

# mirror 3: lower devices 32/1 as four 8/1 units, cascodes 32/0.5 as four
# 8/0.5 units; input and output units alternate, the second row of each
# pair mirrored
row nfet 8 1 [concat [list $DN] [lrepeat 20 {a3 a3 vss} {a3 b3 vss}] [list $DN]]
row nfet 8 1 [concat [list $DN] [lrepeat 20 {a3 b3 vss} {a3 a3 vss}] [list $DN]]
# The two cascode rows sit in an isolated p-well (deep n-well, n-well ring on
# vdd) whose taps go to a3, which takes the body effect off the cascodes.
set DA {a3 a3 a3}
set DNW_Y0 [expr {$Y + 0.8}]
set Y [expr {$DNW_Y0 + 1.53}]
row nfet 8 0.5 [concat [list $DA] [lrepeat 20 {n3 n3 a3} {n3 out b3}] [list $DA]] 0.5 a3
row nfet 8 0.5 [concat [list $DA] [lrepeat 20 {n3 b3 out} {n3 a3 n3}] [list $DA]] 0.5 a3
set DNW_Y1 [expr {$Y - 0.5 + 1.53}]
trunk_use vdd [expr {$DNW_Y0 - 0.03}]
set Y [expr {$DNW_Y1 + 1.3}]

# range and power-down inverters, mirror 3's power-down sink, then the range
# switches' n side (4/0.15)
row nfet 0.5 0.15 [list $DN {rng rngb vss} {pd pdb vss} {pd a3 vss} $DN]
row nfet 4 0.15 [list $DN {rngb pg1 gx1} {rngb pg2 gx2} $DN] 1.2

# p rows share one n-well up to the top: range and power-down inverters,
# range-off and power-down pull-ups (1/0.15), the range switches' p side
# (8/0.15 as two 4/0.15 units), then the mirrors
row pfet 1 0.15 [list $DP {rng rngb vdd} {rngb gx1 vdd} {rngb gx2 vdd} \
    {pd pdb vdd} {pdb pg1 vdd} {pdb pg2 vdd} $DP]
row pfet 4 0.15 [list $DP {rng pg1 gx1} {rng pg2 gx2} {rng pg1 gx1} {rng pg2 gx2} $DP]

# PMOS mirrors, 4/2 units: 10 input, 90 range and 10 output units each, in
# four rows of 28 with end dummies; input and output units alternate in the
# two middle rows
proc mirror {pg gx d o} {
    set x [list $gx $d vdd]; set i [list $pg $d vdd]; set u [list $pg $o vdd]
    set mid [concat [lrepeat 9 $x] [lrepeat 5 $i $u] [lrepeat 9 $x]]
    set mid2 [concat [lrepeat 9 $x] [lrepeat 5 $u $i] [lrepeat 9 $x]]
    row pfet 4 2 [concat [list $::DP] [lrepeat 28 $x] [list $::DP]]
    row pfet 4 2 [concat [list $::DP] $mid [list $::DP]]
    row pfet 4 2 [concat [list $::DP] $mid2 [list $::DP]]
    row pfet 4 2 [concat [list $::DP $::DP] [lrepeat 26 $x] [list $::DP $::DP]]
}
set ym1 $Y
mirror pg1 gx1 d1 out
set ym2 $Y
mirror pg2 gx2 d2 n3
set ym3 $Y

# ---- capacitors, trunks -----------------------------------------------------

# MIM capacitors right of their mirrors: top plate (d) and bottom plate (pg)
# each reach their trunk on an m4 line through a via3 on the trunk
# (centred on their mirrors, and at least 36 um apart)
set CAPS {}
set cy -1e9
foreach {d pg} {d1 pg1 d2 pg2} y0 [list $ym1 $ym2] y1 [list $ym2 $ym3] {
    set cy [expr {max(($y0 + $y1) / 2.0, $cy + 36.0)}]
    lappend CAPS [list $d $pg $cy]
    lappend CAPY($d) $cy
    lappend CAPY($pg) [expr {$cy - 16.5}]
}

# trunks packed into columns: a net takes the first column, counted from the
# rows outward, whose last trunk ends 1 um below its own lowest point
set spans {}
foreach n $NETS {
    set ys $TRUNK($n)
    if {[info exists CAPY($n)]} {set ys [concat $ys $CAPY($n)]}
    set ys [lsort -real $ys]
    lappend spans [list $n [lindex $ys 0] [lindex $ys end]]
}
set colend {}
foreach sp [lsort -real -index 1 $spans] {
    lassign $sp n lo hi
    set c 0
    while {$c < [llength $colend] && [lindex $colend $c] > $lo - 1.0} {incr c}
    if {$c == [llength $colend]} {lappend colend $hi} else {lset colend $c $hi}
    set COL($n) $c
}
set ncol [llength $colend]
foreach n $NETS {set TRUNK_X($n) [expr {0.5 + $PITCH_K * ($ncol - 1 - $COL($n))}]}
set XA [expr {0.5 + $PITCH_K * $ncol + 0.5}]
load ota_prog
foreach r $ROWS {draw_row $r}

# deep n-well of the cascode rows, with the kit's n-well ring, tied to vdd at its bottom left
set dnx1 0
foreach r $ROWS {
    if {[dict get $r body] ne ""} {
        set dnx1 [expr {max($dnx1, $XA + [llength [dict get $r units]] * [dict get $r pitch] + 0.28 + 1.53)}]
    }
}
box values [expr {$XA - 1.53}]um ${DNW_Y0}um ${dnx1}um ${DNW_Y1}um
sky130::deep_nwell_draw
set ry [expr {$DNW_Y0 - 0.03}]
set rx [expr {$XA + 1.0}]
rect viali [expr {$rx - 0.085}] [expr {$ry - 0.085}] [expr {$rx + 0.085}] [expr {$ry + 0.085}]
via1 $rx $ry
rect m2 [expr {$TRUNK_X(vdd) - 0.2}] [expr {$ry - 0.15}] [expr {$rx + 0.2}] [expr {$ry + 0.15}]

set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 guard 0]
load ota_prog
set cx [expr {$XA + $ROWW + 18.0}]
foreach c $CAPS {
    lassign $c d pg cy
    box values 0 0 0 0
    getcell $cap child 0 0 parent ${cx}um ${cy}um
    set ytop $cy
    set ybot [expr {$cy - 16.5}]
    rect m4 [expr {$TRUNK_X($d) - 0.3}] [expr {$ytop - 0.3}] [expr {$cx - 14.0}] [expr {$ytop + 0.3}]
    rect m4 [expr {$TRUNK_X($pg) - 0.3}] [expr {$ybot - 0.3}] [expr {$cx + 15.9}] [expr {$ybot + 0.3}]
    rect m4 [expr {$cx + 15.43}] [expr {$ybot - 0.3}] [expr {$cx + 15.9}] [expr {$cy - 14.0}]
    foreach net [list $d $pg] yy [list $ytop $ybot] {
        rect m3 [expr {$TRUNK_X($net) - 0.3}] [expr {$yy - 0.3}] [expr {$TRUNK_X($net) + 0.3}] [expr {$yy + 0.3}]
        rect via3 [expr {$TRUNK_X($net) - 0.16}] [expr {$yy - 0.16}] [expr {$TRUNK_X($net) + 0.16}] [expr {$yy + 0.16}]
    }
}

# trunks: m3 from the lowest to the highest track or via3, a via2 on each track
foreach n $NETS {
    set x $TRUNK_X($n)
    set ys [lsort -real $TRUNK($n)]
    set all $ys
    if {[info exists CAPY($n)]} {set all [lsort -real [concat $ys $CAPY($n)]]}
    rect m3 [expr {$x - 0.2}] [expr {[lindex $all 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $all end] + 0.2}]
    foreach y $ys {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# ports on the trunks, labelled in the schematic's order
set PORTS {inp inn out vbt rng man0 man1 man2 man3 man4 man5 man6 man7 pd vdd vss}
set i 1
foreach n $PORTS {
    set x $TRUNK_X($n)
    set y [lindex [lsort -real $TRUNK($n)] 0]
    box values [expr {$x - 0.2}]um [expr {$y + 0.3}]um [expr {$x + 0.2}]um [expr {$y + 0.7}]um
    label $n c m3
    port make $i
    incr i
}

save ota_prog
gds write ota_prog.gds
puts "ota_prog: [llength $ROWS] rows, [llength $NETS] nets in $ncol trunk columns"
quit -noprompt
