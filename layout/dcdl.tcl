# PITAR delay line (dcdl), drawn for IHP SG13G2 by Magic in batch:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dcdl.tcl
# run from build/layout (the Makefile does), where it writes dcdl.mag, its cells and dcdl.gds.
#
# Every cell is one row of devices between a vss rail (bottom) and a vdd rail (top): nMOS below, pMOS
# above, gates as vertical poly with their contacts on three Metal1 tracks between the two halves.
# A cell is written as groups of columns; each group is one diffusion island of one finger width and
# gate length, its columns alternate source/drain nets and gates, each given for the pMOS and the nMOS
# side. Diffusion nets run on Metal2 tracks over their half, gates on the Metal1 tracks, and a net's
# pieces are joined by a Metal3 line at an x that the cell names; that line is the pin that the top
# level reaches. The top level routes on Metal4 (horizontal) and Metal5 (vertical), and carries a
# few pins' Metal3 out of their row to buses that run beside it.
# Units are um; every coordinate is rounded to the kit's 5 nm grid.

# ---- vertical template of a row (one height for every cell, so rows abut) -------------------------
set H      7.30   ;# cell height: vdd rail top 7.14, n-well top 7.30 (tie n+ enclosed by 0.24)
set VSS    {0.00 0.44}   ;# vss rail on Metal1
set PTAP   {0.07 0.37}   ;# p+ substrate tie under the vss rail (a tie within 20 um of every device)
set NTAP   {6.75 7.05}   ;# n+ well tie under the vdd rail
set VDD    {6.70 7.14}   ;# vdd rail on Metal1: the clock path's own supply where the line sits
set NWELL  3.00          ;# n-well bottom: 0.68 um from n diffusion, 1.0 um under p diffusion
set YN     2.32          ;# top edge of every n diffusion; fingers hang down from it (1.6 um at most,
                          # which keeps 0.35 um to the substrate tie for the tie-to-gate rule)
set YP     4.00          ;# bottom edge of every p diffusion; fingers stand up from it (2.4 um at most)
# gate-contact tracks on Metal1, 0.5 um apart (0.3 um poly pads keep 0.2 um poly space)
array set TRK {T3 2.65 T2 3.15 T1 3.65}
# Metal2 tracks over each half, 0.43 um apart (0.2 um lines, 0.23 um space); the lowest n track keeps
# its via's Metal1 0.2 um from the vss rail, the highest p track 0.2 um from the vdd rail
set NTRK {0.80 1.23 1.66 2.09}
set PTRK {4.25 4.68 5.11 5.54 5.97}
set PIN  {0.70 6.60}     ;# the span of a pin's Metal3 line, so the top level can land at any height
set EDGE 0.35            ;# cell edge to the first diffusion: the n-well's 0.31 um enclosure of p+

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
# lo and hi, each moved out by half of what the span lacks of len (on the grid, a hair long)
proc atleast {lo hi len} {
    if {$hi - $lo >= $len} { return [list $lo $hi] }
    set d [expr {($len - ($hi - $lo)) / 2.0}]
    return [list [g [expr {$lo - $d - 0.0025}]] [g [expr {$hi + $d + 0.0025}]]]
}
proc R {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
    if {$::RECORD} { lappend ::SHAPES [list $layer [g $x1] [g $y1] [g $x2] [g $y2] $::TAG] }
}
# the top level's own shapes, which the supply grid keeps clear of; those tagged fine are the fine
# nodes' buses and risers
set RECORD 0
set SHAPES {}
set TAG ""

# via cuts are drawn 0.2 um wide (a 0.19 um cut with its grid); their metal is drawn by the caller
proc via {layer x y} { R $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }
# a stack from Metal1 up to Metal3 at (x, y), with a Metal2 pad of 0.3 by 0.48 um (0.144 um2 area
# rule), narrow so that pads on gates 0.51 um apart keep 0.21 um
proc stack13 {x y} {
    via v1 $x $y
    R m2 [expr {$x - 0.15}] [expr {$y - 0.24}] [expr {$x + 0.15}] [expr {$y + 0.24}]
    via v2 $x $y
}

# ---- the cell painter -------------------------------------------------------------------------------
# groups: list of {wp wn l cols}; cols alternate diffusion entries {pnet nnet} and gate entries
# {pgate ngate}, starting and ending with diffusion. wp or wn of 0 leaves that half out.
# joins: list of {net x pin ?pieces?}: the Metal3 line of net at x, through the pieces named (p and
# n tracks, gate tracks T1 to T3, rail; all by default); pin 1 makes it span the pin range.
# Returns the cell's width.
proc cell {name groups joins} {
    global H VSS PTAP NTAP VDD NWELL YN YP TRK NTRK PTRK PIN EDGE
    load $name -silent
    select top cell
    erase
    array unset ::PINS $name,*
    set x $EDGE
    set spans {}     ;# {x0 x1} of each group
    set bars {}      ;# {net track x}: gate contacts
    set cols {}      ;# {net side x w left right index count}: diffusion contacts (side p or n)
    set colx {}
    foreach grp $groups {
        lassign $grp wp wn l clist
        set cxs {}
        set narrow [expr {($wp > 0 && $wp < 0.3) || ($wn > 0 && $wn < 0.3)}]
        # a contacted column between gates: 0.11 um contact-to-gate, 0.16 um contact; 0.14 and a
        # widened 0.3 um contact island where a finger is under 0.3 um (as the kit's generator does)
        set cg [expr {$narrow ? 0.14 : 0.11}]
        set x0 $x
        set n [llength $clist]
        for {set i 0} {$i < $n} {incr i} {
            set e [lindex $clist $i]
            if {$i % 2 == 0} {
                # diffusion column: ends are 0.07 + 0.16 + cg wide, inner ones cg + 0.16 + cg
                set left [expr {$i == 0 ? 0.07 : $cg}]
                set right [expr {$i == $n - 1 ? 0.07 : $cg}]
                set cx [expr {$x + $left + 0.08}]
                lappend cxs $cx
                lassign $e pnet nnet
                if {$wp > 0} { lappend cols [list $pnet p $cx $wp $x [expr {$x + $left + 0.16 + $right}] $i $n] }
                if {$wn > 0} { lappend cols [list $nnet n $cx $wn $x [expr {$x + $left + 0.16 + $right}] $i $n] }
                set x [expr {$x + $left + 0.16 + $right}]
            } else {
                lassign $e pg ng
                set gx [g $x]
                set gc [g [expr {$x + $l / 2.0}]]
                lappend cxs $gc
                if {$wp > 0} {
                    R pmos $gx $YP [expr {$gx + $l}] [expr {$YP + $wp}]
                    R poly $gx [expr {$YP + $wp}] [expr {$gx + $l}] [expr {$YP + $wp + 0.18}]
                }
                if {$wn > 0} {
                    R nmos $gx [expr {$YN - $wn}] [expr {$gx + $l}] $YN
                    R poly $gx [expr {$YN - $wn - 0.18}] [expr {$gx + $l}] [expr {$YN - $wn}]
                }
                if {$wp > 0 && $wn > 0 && $pg eq $ng} {
                    R poly $gx $YN [expr {$gx + $l}] $YP
                    gatepad $gc $TRK(T2)
                    lappend bars [list $pg T2 $gc]
                } else {
                    if {$wp > 0} {
                        R poly $gx [expr {$TRK(T1) + 0.15}] [expr {$gx + $l}] $YP
                        gatepad $gc $TRK(T1)
                        lappend bars [list $pg T1 $gc]
                    }
                    if {$wn > 0} {
                        R poly $gx $YN [expr {$gx + $l}] [expr {$TRK(T3) - 0.15}]
                        gatepad $gc $TRK(T3)
                        lappend bars [list $ng T3 $gc]
                    }
                }
                set x [expr {$x + $l}]
            }
        }
        # the diffusion island under the gates; a narrow finger gets 0.3 um islands at its contacts
        if {$wp > 0} { R pdiff $x0 $YP $x [expr {$YP + $wp}] }
        if {$wn > 0} { R ndiff $x0 [expr {$YN - $wn}] $x $YN }
        lappend colx $cxs
        lappend spans [list $x0 $x]
        # 0.3 um between islands keeps diffusion space and the end contacts' Metal1 0.34 um apart
        set x [expr {$x + 0.30}]
    }
    set width [g [expr {$x - 0.30 + $EDGE}]]
    set ::CW($name) $width
    set ::GX($name) $spans
    # a join's x is a number, c for the cell's middle, or {group column dx}: that column's centre
    # plus dx
    set js {}
    foreach j $joins {
        lassign $j net jx pin pieces
        if {$jx eq "c"} {
            set jx [g [expr {$width / 2.0}]]
        } elseif {[llength $jx] == 3} {
            lassign $jx gi ci dx
            set jx [g [expr {[lindex $colx $gi $ci] + $dx}]]
        }
        if {$pieces eq ""} { set pieces {p n T1 T2 T3 rail} }
        lappend js [list $net $jx $pin $pieces]
    }
    set joins $js

    # diffusion contacts and the widened islands of narrow fingers
    foreach c $cols {
        lassign $c net side cx w cl cr i n
        set d [expr {$w < 0.3 ? 0.3 : $w}]
        # a narrow finger's contact island keeps 0.07 um from the gates beside it
        set a [expr {$i == 0 ? $cl : $cl + 0.07}]
        set b [expr {$i == $n - 1 ? $cr : $cr - 0.07}]
        if {$side eq "p"} {
            if {$w < 0.3} { R pdiff $a $YP $b [expr {$YP + 0.3}] }
            R pdc [expr {$cx - 0.08}] [expr {$YP + 0.07}] [expr {$cx + 0.08}] [expr {$YP + $d - 0.07}]
        } else {
            if {$w < 0.3} { R ndiff $a [expr {$YN - 0.3}] $b $YN }
            R ndc [expr {$cx - 0.08}] [expr {$YN - $d + 0.07}] [expr {$cx + 0.08}] [expr {$YN - 0.07}]
        }
    }

    # extend every bar and track to its net's joins, then give each diffusion net its Metal2 track
    array unset ext
    foreach j $joins {
        lassign $j net jx pin pieces
        foreach pc $pieces { lappend ext($net,$pc) $jx }
    }
    # gate bars: one per net and track
    array unset bar
    foreach b $bars {
        lassign $b net t gx
        lappend bar($net,$t) $gx
    }
    foreach key [array names bar] {
        lassign [split $key ,] net t
        # 0.13 um past a contact's centre, 0.15 um past a via's (V1.c1 wants an end cap of 0.05 um);
        # a bar is 0.3 um tall, so 0.3 um long meets Metal1's 0.09 um2
        set lo [expr {[tcl::mathfunc::min {*}$bar($key)] - 0.13}]
        set hi [expr {[tcl::mathfunc::max {*}$bar($key)] + 0.13}]
        if {[info exists ext($net,$t)]} {
            set lo [expr {min($lo, [tcl::mathfunc::min {*}$ext($net,$t)] - 0.15)}]
            set hi [expr {max($hi, [tcl::mathfunc::max {*}$ext($net,$t)] + 0.15)}]
        }
        set bar($key) [atleast $lo $hi 0.30]
    }
    # two nets' bars on one track must keep 0.18 um apart
    foreach k1 [array names bar] {
        foreach k2 [array names bar] {
            lassign [split $k1 ,] n1 t1; lassign [split $k2 ,] n2 t2
            if {$n1 ne $n2 && $t1 eq $t2} {
                lassign $bar($k1) a1 b1; lassign $bar($k2) a2 b2
                if {$a1 < $b2 + 0.175 && $a2 < $b1 + 0.175} { error "$name: bars of $n1 ($a1 $b1) and $n2 ($a2 $b2) meet on $t1" }
            }
        }
    }
    foreach key [array names bar] {
        lassign [split $key ,] net t
        lassign $bar($key) lo hi
        R m1 $lo [expr {$TRK($t) - 0.15}] $hi [expr {$TRK($t) + 0.15}]
    }
    # Metal2 tracks: one per diffusion net that is not a rail, on each half
    array unset trk
    foreach side {p n} {
        array unset span
        foreach c $cols {
            lassign $c net s cx
            if {$s ne $side || $net eq "vdd" || $net eq "vss"} continue
            lappend span($net) $cx
        }
        set used {}
        foreach net [lsort [array names span]] {
            set xs $span($net)
            if {[info exists ext($net,$side)]} { set xs [concat $xs $ext($net,$side)] }
            set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
            set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
            lassign [atleast $lo $hi 0.76] lo hi
            set ys [expr {$side eq "p" ? $PTRK : $NTRK}]
            # of the free tracks, the one farthest from the tracks of nets that run alongside, so
            # that a stack's inner node keeps away from the output beside it (in the last mux it
            # took the inner nodes from 3.7 to 2.5 fF on the output, and the carry into code 64 at
            # ss from 147.5 to 146.1 ps)
            set got ""; set best -1
            foreach ty $ys {
                set free 1; set near 99
                foreach u $used {
                    lassign $u uy ulo uhi
                    if {$lo < $uhi + 0.21 && $ulo < $hi + 0.21} {
                        if {$uy == $ty} { set free 0 }
                        set near [expr {min($near, abs($uy - $ty))}]
                    }
                }
                if {$free && $near > $best + 0.001} { set got $ty; set best $near }
            }
            if {$got eq ""} { error "$name: no Metal2 track left for $net on the $side half" }
            lappend used [list $got $lo $hi]
            set trk($net,$side) $got
            R m2 $lo [expr {$got - 0.1}] $hi [expr {$got + 0.1}]
        }
    }
    # Metal1 strips: rails run to their rail, other nets to their track with a via
    foreach c $cols {
        lassign $c net side cx w
        set d [expr {$w < 0.3 ? 0.3 : $w}]
        if {$side eq "p"} {
            set c0 [expr {$YP + 0.07}]; set c1 [expr {$YP + $d - 0.07}]
            if {$net eq "vdd"} {
                set c1 [lindex $VDD 0]
            } elseif {[info exists trk($net,p)]} {
                set ty $trk($net,p)
                set c1 [expr {max($c1, $ty + 0.145)}]
                via v1 $cx $ty
            }
        } else {
            set c0 [expr {$YN - $d + 0.07}]; set c1 [expr {$YN - 0.07}]
            if {$net eq "vss"} {
                set c0 [lindex $VSS 1]
            } elseif {[info exists trk($net,n)]} {
                set ty $trk($net,n)
                set c0 [expr {min($c0, $ty - 0.145)}]
                via v1 $cx $ty
            }
        }
        if {$c1 - $c0 < 0.36} { set c1 [expr {$c0 + 0.36}] }
        R m1 [expr {$cx - 0.13}] $c0 [expr {$cx + 0.13}] $c1
    }
    # joins: a Metal3 line through every piece of the net at x
    foreach j $joins {
        lassign $j net jx pin pieces
        set ys {}
        foreach side {p n} {
            if {[info exists trk($net,$side)] && $side in $pieces} { via v2 $jx $trk($net,$side); lappend ys $trk($net,$side) }
        }
        set ts {}
        foreach t {T1 T2 T3} { if {[info exists bar($net,$t)] && $t in $pieces} { lappend ts $TRK($t) } }
        if {[llength $ts]} {
            # one Metal2 pad over all of the net's gate tracks here (pads on one net must not notch)
            set lo [expr {[tcl::mathfunc::min {*}$ts] - 0.24}]
            set hi [expr {[tcl::mathfunc::max {*}$ts] + 0.24}]
            R m2 [expr {$jx - 0.15}] $lo [expr {$jx + 0.15}] $hi
            foreach ty $ts { via v1 $jx $ty; via v2 $jx $ty; lappend ys $ty }
        }
        if {($net eq "vdd" || $net eq "vss") && "rail" in $pieces} {
            # on the vss rail 0.02 um above its centre, so the Metal2 pad stays inside the cell
            set ry [expr {$net eq "vdd" ? ([lindex $VDD 0] + [lindex $VDD 1]) / 2.0 : ([lindex $VSS 0] + [lindex $VSS 1]) / 2.0 + 0.02}]
            stack13 $jx $ry
            lappend ys $ry
            lappend ::RAILJOIN($name) [list $net $jx]
        }
        if {![llength $ys]} { error "$name: join of $net at $jx meets nothing" }
        set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
        if {$pin} {
            set lo [expr {min($lo, [lindex $PIN 0])}]; set hi [expr {max($hi, [lindex $PIN 1])}]
            lappend ::PINS($name,$net) $jx
        }
        R m3 [expr {$jx - 0.13}] $lo [expr {$jx + 0.13}] $hi
    }

    # rails, ties and the well, over the cell's whole width so that cells abut
    R m1 0 [lindex $VSS 0] $width [lindex $VSS 1]
    R m1 0 [lindex $VDD 0] $width [lindex $VDD 1]
    R psd 0.12 [lindex $PTAP 0] [expr {$width - 0.12}] [lindex $PTAP 1]
    R psc 0.24 [expr {[lindex $PTAP 0] + 0.07}] [expr {$width - 0.24}] [expr {[lindex $PTAP 1] - 0.07}]
    R nsd 0.24 [lindex $NTAP 0] [expr {$width - 0.24}] [lindex $NTAP 1]
    R nsc 0.31 [expr {[lindex $NTAP 0] + 0.07}] [expr {$width - 0.31}] [expr {[lindex $NTAP 1] - 0.07}]
    R nwell 0 $NWELL $width $H
    # cells abut by their width, so nothing may stick out of it
    select top cell
    set bb [box values]
    if {[lindex $bb 0] < 0 || [lindex $bb 1] < 0 || [lindex $bb 2] > $width + 0.001 || [lindex $bb 3] > $H + 0.001} {
        error "$name: shapes reach past the cell's outline 0 0 $width $H: $bb"
    }
    save $name
    return $width
}

# a gate's poly pad with its contact (the Metal1 comes with the net's bar)
proc gatepad {x y} {
    R poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    R pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# ---- column lists -----------------------------------------------------------------------------------
# an inverter of nf fingers, sources at both ends for even nf
proc invcols {nf a y} {
    set c [list {vdd vss}]
    for {set i 0} {$i < $nf} {incr i} {
        lappend c [list $a $a] [expr {$i % 2 == 0 ? [list $y $y] : {vdd vss}}]
    }
    return $c
}
# one half of a 2:1 mux, a clocked inverter of input a, on when sp (pMOS gate) is low and sn high;
# k repeats of vdd|a|x|sp|y|sp|x|a|vdd give 2k fingers of each of its four devices, on one island
proc muxcols {k a xp xn sp sn} {
    set c [list {vdd vss}]
    for {set i 0} {$i < $k} {incr i} {
        lappend c [list $a $a] [list $xp $xn] [list $sp $sn] {y y} [list $sp $sn] [list $xp $xn] [list $a $a] {vdd vss}
    }
    return $c
}

# ---- the cells (sizes are the schematic's; parallel fingers add up to its widths) ------------------
proc leaf_cells {} {
    global W
    # the chain in one cell: input inverter 1.9/1.2 at L 0.13 (one finger), lead stage, 16 taps and
    # the tail stage. A tap is a chain inverter to t, the tap buffer 3.2/1.6 at L 0.2 (two fingers)
    # to b, a chain inverter to h, and the buffer's copy on h (its output dm unused). Each of t and
    # h runs on Metal2 from its drains to the next two gates, the buffer (or its copy) first, and is
    # joined there, so both carry the same gate load and the same wiring, and a tap delays rising
    # and falling edges alike
    set g [list [list 1.9 1.2 0.13 [invcols 1 in ina]] [list 2.25 0.75 0.2 [invcols 4 ina h-1]]]
    set j {{in {0 1 -0.35} 1} {ina {1 1 0} 0} {h-1 {2 1 0} 0}}
    for {set k 0} {$k < 16} {incr k} {
        set i [expr {2 + 4 * $k}]
        lappend g [list 2.25 0.75 0.2 [invcols 4 h[expr {$k - 1}] t$k]] \
                  [list 1.6 0.8 0.2 [invcols 2 t$k b$k]] \
                  [list 2.25 0.75 0.2 [invcols 4 t$k h$k]] \
                  [list 1.6 0.8 0.2 [invcols 2 h$k dm$k]]
        lappend j [list t$k [list [expr {$i + 1}] 1 0] 0] [list b$k [list [expr {$i + 1}] 3 0] 1] \
                  [list h$k [list [expr {$i + 3}] 1 0] 0] [list dm$k [list [expr {$i + 3}] 3 0] 0]
    }
    lappend g [list 2.25 0.75 0.2 [invcols 4 h15 tail]]
    lappend j {tail {66 7 0} 0}
    set W(chain) [cell dcdl_chain $g $j]
    # mux levels: each half a clocked inverter; level 1 9.6/4.8 at L 0.2, level 2 6.4/3.2,
    # level 3 12.8/6.4 and level 4 16/8 at L 0.16. The cell is mirror-symmetric, and so are its
    # input pins, so that the routes into a0 and a1 can be equal
    foreach {lvl k wp wn l} {1 2 2.4 1.2 0.2  2 2 1.6 0.8 0.16  3 4 1.6 0.8 0.16  4 4 2.0 1.0 0.16} {
        set c0 [muxcols $k a0 p0 n0 s sb]
        set c1 [muxcols $k a1 p1 n1 sb s]
        set last [expr {[llength $c1] - 2}]
        set W(mux$lvl) [cell dcdl_mux$lvl [list [list $wp $wn $l $c0] [list $wp $wn $l $c1]] \
            [list [list a0 {0 1 0} 1] [list a1 [list 1 $last 0] 1] \
                  [list s {0 3 0} 1 {T1}] [list sb {0 5 0} 1 {T3}] \
                  [list sb [list 1 [expr {$last - 4}] 0] 1 {T1}] [list s [list 1 [expr {$last - 2}] 0] 1 {T3}] \
                  [list y c 1]]]
    }
    # select buffers of one bit, 19.2/9.6 at L 0.13 each (eight fingers): sel to selb to selp
    set W(sel) [cell dcdl_sel [list [list 2.4 1.2 0.13 [invcols 8 a selb]] [list 2.4 1.2 0.13 [invcols 8 selb selp]]] \
        {{a {0 1 0} 1} {selb {1 1 0} 1} {selp {1 15 0} 1}}]
    # fine-node driver 5.46/1.82 at L 0.18, four fingers; y joins at its second drain, 2 um from
    # a, because beside a's pin line it put 0.88 fF between the driver's input and f1
    set W(drive) [cell dcdl_drive [list [list 1.365 0.455 0.18 [invcols 4 a y]]] \
        {{a {0 1 -0.35} 1} {y {0 6 0} 1}}]
    # fine unit: enable inverters 0.6/0.3, switches 0.8/0.8, loads 0.56 at L 0.2 on each node.
    # f1 and f2 sit at the unit's two ends, each beside its own switch and load, and the enable
    # inverters and their joins in the middle, so the two nodes carry mirror-image wiring (with
    # the enable joins beside f1's pin, f1 had 11.6 fF into the enable gates and 25.4 fF against
    # f2's 14.8)
    set W(fine) [cell dcdl_fine [list \
        {0.8 0.8 0.13 {{f1 f1} {enb enp} {load1 load1}}} \
        {0.56 0.56 0.2 {{vdd vss} {load1 load1} {vdd vss}}} \
        {0.6 0.3 0.13 {{enb enb} {en en} {vdd vss} {enb enb} {enp enp}}} \
        {0.56 0.56 0.2 {{vdd vss} {load2 load2} {vdd vss}}} \
        {0.8 0.8 0.13 {{load2 load2} {enb enp} {f2 f2}}}] \
        {{f1 {0 0 -0.2} 1} {load1 {1 1 0} 0} {en {2 1 0} 1} {enb {2 3 0} 0} {enp {2 4 0.3} 0} \
         {load2 {3 1 0} 0} {f2 {4 2 0.2} 1}}]
    # phase splitter: driver, inverter to na, an always-on pass pair to nb (gates on the rails),
    # the output inverters 3/1.5 (two fingers) and the weak cross-coupled pair 0.3/0.15 at L 0.3
    set W(split) [cell dcdl_split [list \
        [list 1.365 0.455 0.18 [invcols 4 a g]] \
        {1.4 0.7 0.13 {{vdd vss} {g g} {na na}}} \
        {0.6 0.6 0.13 {{nb nb} {vss vdd} {g g}}} \
        [list 1.5 0.75 0.13 [invcols 2 na out]] \
        {0.3 0.15 0.3 {{vdd vss} {na na} {nb nb}}} \
        {0.3 0.15 0.3 {{vdd vss} {nb nb} {na na}}} \
        [list 1.5 0.75 0.13 [invcols 2 nb outb]]] \
        {{a {0 1 -0.35} 1} {g {1 1 0} 0} {vss {2 1 -0.3} 0 {T1 rail}} {vdd {2 1 0.3} 0 {T3 rail}} \
         {out {3 2 0} 1} {na {4 1 0} 0} {nb {5 1 0} 0} {outb {6 2 0} 1}}]
}

# ---- top-level helpers: Metal4 runs across, Metal5 down, 0.3 um wide ------------------------------
# via pads 0.38 um square, for the 0.144 um2 area rule where a pad stands alone
proc v3 {x y} { via v3 $x $y; R m4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}] }
proc v4 {x y} { via v4 $x $y; R m4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
                R m5 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}] }
proc h4 {x1 x2 y} { R m4 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}] }
proc d5 {x y1 y2} { R m5 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}] }
# an instance of cell at (x, y); its pins' x in the top cell come back through pin
# (mirror 1 flips it left to right in its own outline)
proc place {inst cell x y {mirror 0}} {
    global AT
    box values [g $x] [g $y] [g $x] [g $y]
    getcell $cell
    if {$mirror} { sideways }
    identify $inst
    set AT($inst) [list $cell [g $x] [g $y] $mirror]
}
proc pin {inst net {k 0}} {
    global AT PINS
    lassign $AT($inst) cell x y mirror
    set px [lindex $PINS($cell,$net) $k]
    if {$mirror} {
        set px [expr {$::CW($cell) - $px}]
    }
    return [g [expr {$x + $px}]]
}
proc rowy {inst} { global AT; return [lindex $AT($inst) 2] }
# a net down from one row to the next: Metal4 landing at the source pin, Metal5 down, Metal4 along
# to the sink pin; the Metal5 drop sits at the source pin's x, so routes of one level differ only
# in their Metal4 runs, which the placement makes equal. With early 1 the Metal4 run is taken in
# the source row and the drop lands on the sink pin, for runs that would pass over the fine units
proc drop {from fnet to tnet {early 0}} {
    set ys [expr {[rowy $from] + 0.9}]
    set yd [expr {[rowy $to] + 6.4}]
    set x1 [pin $from $fnet]; set x2 [pin $to $tnet]
    if {$early} {
        # across the middle of the source row, 3.5 um from the f1 bus above row 4 (1.25 um away,
        # x3[1] alone had 1.4 fF to f1, and the carry into code 64 at ss was 2.5 ps longer)
        set ys [expr {[rowy $from] + 3.2}]
        v3 $x1 $ys; h4 $x1 $x2 $ys; v4 $x2 $ys; d5 $x2 $ys $yd; v4 $x2 $yd; v3 $x2 $yd
    } else {
        v3 $x1 $ys; v4 $x1 $ys; d5 $x1 $ys $yd; v4 $x1 $yd; v3 $x2 $yd; h4 $x1 $x2 $yd
    }
}
# a top-level port: a Metal4 pad on a pin with the port's label
proc port4 {name n x y} {
    v3 $x $y
    box values [g [expr {$x - 0.1}]] [g [expr {$y - 0.1}]] [g [expr {$x + 0.1}]] [g [expr {$y + 0.1}]]
    label $name c m4
    port make $n
}

# ---- supply grid ------------------------------------------------------------------------------------
# Every row's rails are Metal1 with Metal2 over them, stitched by a Via1 cut every micron, and run
# from the straps at the left end to those at the right. TopMetal1 straps run down the whole block,
# vss and vdd alternating every half tap, and meet their own rail of every row through a stack of six
# cuts a level from Metal2 to Metal5 and two TopVia1 cuts; the level above feeds the straps. One
# rail at 0.44 um carries 0.44 mA (1 mA/um for Metal1), against about 2.7 mA that the chain row
# draws, so no rail may carry a row's current to its ends.
set GRID(strap) 3.0
set GRID(cuts) 6
# heights in a row: Metal1 and Metal2 rail, Metal3, Metal4 and Metal5 pads, cut centre. The pads
# keep 0.22 um from the pins' Metal3 (up to 0.60 and from 6.60), from the Metal4 landings at 6.4
# and from the fine nodes' Metal4 buses in the gaps
array set RAIL {
    vss {0.00 0.44  0.00 0.38  0.06 0.39  -0.25 0.37  0.22}
    vdd {6.70 7.14  6.82 7.14  6.81 7.14   6.81 7.43  6.97}
}

# a top-level shape of layer within space of the box. No stack comes within 1 um of the fine
# nodes' wiring on any layer: with Metal4 and Metal5 pads beside their buses, f1 took 3.5 fF more
# of the supplies than f2, and both nodes' fixed load sets how the fine span tracks a tap
proc blocked {layer x1 y1 x2 y2 space} {
    foreach shape $::SHAPES {
        lassign $shape l a b c d tag
        set gap [expr {$tag eq "fine" ? 1.0 : $space}]
        if {($l eq $layer || $tag eq "fine") && $a < $x2 + $gap && $x1 < $c + $gap && $b < $y2 + $gap && $y1 < $d + $gap} { return 1 }
    }
    return 0
}

# A via stack on net's rail of the row at y0, under a strap: parts is a list of {xc cuts
# v5s}, each an array of cuts a level from Metal2 to Metal5 centred at xc with its Metal5 pad
# reaching its TopVia1 cuts at v5s. Returns the stack's lines for dcdl_supply.txt, or nothing
# where the top level's wiring leaves no room.
proc stack {net y0 parts joins} {
    global RAIL
    lassign $RAIL($net) r0 r1 m3a m3b m4a m4b m5a m5b yc
    set shapes {}
    foreach part $parts {
        lassign $part xc cuts v5s
        set half [expr {($cuts * 0.42 - 0.22) / 2.0 + 0.05}]
        set a [expr {$xc - $half}]; set b [expr {$xc + $half}]
        foreach v $v5s { set a [expr {min($a, $v - 0.31)}]; set b [expr {max($b, $v + 0.31)}] }
        if {[blocked m3 [expr {$xc - $half}] [expr {$y0 + $m3a}] [expr {$xc + $half}] [expr {$y0 + $m3b}] 0.22]} { return {} }
        if {[blocked m4 [expr {$xc - $half}] [expr {$y0 + $m4a}] [expr {$xc + $half}] [expr {$y0 + $m4b}] 0.22]} { return {} }
        if {[blocked m5 $a [expr {$y0 + $m5a}] $b [expr {$y0 + $m5b}] 0.25]} { return {} }
        foreach j $joins { if {$j > $a - 0.25 && $j < $b + 0.25} { return {} } }
        lappend shapes [list $xc $cuts $v5s $half $a $b]
    }
    set y3 [expr {$y0 + ($m3a + $m3b) / 2.0}]; set y4 [expr {$y0 + ($m4a + $m4b) / 2.0}]
    set y5 [expr {$y0 + ($m5a + $m5b) / 2.0}]; set yv [expr {$y0 + $yc}]
    set lines {}
    foreach shape $shapes {
        lassign $shape xc cuts v5s half a b
        R m3 [expr {$xc - $half}] [expr {$y0 + $m3a}] [expr {$xc + $half}] [expr {$y0 + $m3b}]
        R m4 [expr {$xc - $half}] [expr {$y0 + $m4a}] [expr {$xc + $half}] [expr {$y0 + $m4b}]
        R m5 $a [expr {$y0 + $m5a}] $b [expr {$y0 + $m5b}]
        for {set i 0} {$i < $cuts} {incr i} {
            set x [expr {$xc - $half + 0.15 + 0.42 * $i}]
            foreach v {v2 v3 v4} { via $v $x $yv }
        }
        foreach v $v5s { R v5 [expr {$v - 0.31}] [expr {$y0 + $m5a}] [expr {$v + 0.31}] [expr {$y0 + $m5b}] }
        lappend lines [format "via v2 %.3f %.3f %d" $xc $yv $cuts] \
            [format "wire m3 %.3f %.3f %.3f %.3f %.3f" [expr {$xc - $half}] $y3 [expr {$xc + $half}] $y3 [expr {$m3b - $m3a}]] \
            [format "via v3 %.3f %.3f %d" $xc $yv $cuts] \
            [format "wire m4 %.3f %.3f %.3f %.3f %.3f" [expr {$xc - $half}] $y4 [expr {$xc + $half}] $y4 [expr {$m4b - $m4a}]] \
            [format "via v4 %.3f %.3f %d" $xc $yv $cuts] \
            [format "wire m5 %.3f %.3f %.3f %.3f %.3f" $a $y5 $b $y5 [expr {$m5b - $m5a}]]
        foreach v $v5s { lappend lines [format "via v5 %.3f %.3f 1" $v $y5] }
    }
    return $lines
}

# A stack of six cuts a level centred on the strap, or, where a route between rows crosses the rail
# at the strap's centre, two of three cuts a level on either side of it; both are symmetric about
# the strap, so a mux whose two inputs mirror each other keeps them equal.
proc stacks {net y0 xs joins} {
    set lines [stack $net $y0 [list [list $xs $::GRID(cuts) [list [expr {$xs - 0.42}] [expr {$xs + 0.42}]]]] $joins]
    if {![llength $lines]} {
        set lines [stack $net $y0 [list [list [expr {$xs - 1.04}] 3 [expr {$xs - 0.78}]] \
                                        [list [expr {$xs + 1.04}] 3 [expr {$xs + 0.78}]]] $joins]
    }
    return $lines
}

# the grid over rows at heights y (row -> y) between xl and xr, on a lattice of pitch (the taps')
# from base, and its description for the supply measurement (pitar/supply_grid.py) in
# dcdl_supply.txt
proc supply_grid {ylist xl xr base pitch} {
    global GRID RAIL AT
    array set Y $ylist
    set out [open dcdl_supply.txt w]
    puts $out "# generated by layout/dcdl.tcl: the drawn delay line's supply wiring and its loads, in um"

    # straps, from the lowest row's vss pads to the highest row's vdd pads
    set ybot [expr {$Y(4) + [lindex $RAIL(vss) 6] - 0.35}]
    set ytop [expr {$Y(0) + [lindex $RAIL(vdd) 7] + 0.35}]

    # the cells' own rail joins, which the stacks keep clear of
    foreach inst [array names AT] {
        lassign $AT($inst) cell x y mirror
        if {![info exists ::RAILJOIN($cell)]} continue
        foreach j $::RAILJOIN($cell) {
            lassign $j net jx
            if {$mirror} { set jx [expr {$::CW($cell) - $jx}] }
            foreach r [array names Y] { if {abs($Y($r) - $y) < 0.01} { lappend joins($r,$net) [expr {$x + $jx}] } }
        }
    }

    # Straps every half tap from the first tap's output, vss and vdd alternating, so that every tap
    # sees the same straps and stacks over it, and every mux of a level has a vdd strap on its axis
    # of symmetry (on a 5 um pitch the first-level mux outputs' wiring spread by 0.5 fF). The routes between rows
    # leave the taps and the muxes on those axes too, and so cross the rails under the straps.
    set half [expr {$pitch / 2.0}]
    set straps {}
    set m [expr {int(ceil(($xl + $GRID(strap) / 2.0 - $base) / $half))}]
    for {} {$base + $m * $half <= $xr} {incr m} {
        lappend straps [list [expr {$m % 2 ? "vdd" : "vss"}] [g [expr {$base + $m * $half}]]]
    }

    # rails run over every row's full width, so that the last mux of a level sees the same rails
    # under its routes as the others
    set x1 [expr {[lindex $straps end 1] + $GRID(strap) / 2.0}]

    # A strap over the fine nodes' wiring stops 1 um above it: over their buses the straps added
    # 2.0 fF to f1 and 1.4 fF to f2
    set drawn 0; set missed {}
    foreach strap $straps {
        lassign $strap net xs
        set y0 $ybot
        foreach shape $::SHAPES {
            lassign $shape l a b c d tag
            if {$tag eq "fine" && $a < $xs + $GRID(strap) / 2.0 + 1.0 && $c > $xs - $GRID(strap) / 2.0 - 1.0} {
                set y0 [expr {max($y0, $d + 1.0)}]
            }
        }
        R m6 [expr {$xs - $GRID(strap) / 2.0}] $y0 [expr {$xs + $GRID(strap) / 2.0}] $ytop
        puts $out [format "wire grid %s m6 %.3f %.3f %.3f %.3f %.3f" $net $xs $y0 $xs $ytop $GRID(strap)]
        puts $out [format "pin %s m6 %.3f %.3f" $net $xs [expr {$y0 + 0.1}]]
        puts $out [format "pin %s m6 %.3f %.3f" $net $xs [expr {$ytop - 0.1}]]
        foreach r [lsort [array names Y]] {
            if {$Y($r) + [lindex $RAIL($net) 6] - 0.32 < $y0} continue
            if {![info exists joins($r,$net)]} { set joins($r,$net) {} }
            set lines [stacks $net $Y($r) $xs $joins($r,$net)]
            if {[llength $lines]} {
                incr drawn
                foreach line $lines {
                    lassign $line kind layer
                    puts $out "$kind $r $net [lrange $line 1 end]"
                }
            } else {
                lappend missed "$net strap at $xs, row $r"
            }
        }
    }
    puts "supply grid: [llength $straps] straps, $drawn stacks drawn, [llength $missed] left out: $missed"

    # rails: Metal1 over the whole width, and Metal2 over it with a Via1 cut every micron, except
    # beside the fine nodes' buses, which the rows' rails there flank on Metal1 alone
    foreach r [lsort [array names Y]] {
        foreach net {vss vdd} {
            lassign $RAIL($net) r0 r1 m3a m3b m4a m4b m5a m5b yc
            set ya [expr {$Y($r) + $r0}]; set yb [expr {$Y($r) + $r1}]
            set ym [expr {($ya + $yb) / 2.0}]
            R m1 $xl $ya $x1 $yb
            puts $out [format "wire %s %s m1 %.3f %.3f %.3f %.3f %.3f" $r $net $xl $ym $x1 $ym [expr {$r1 - $r0}]]
            set pieces [list [list $xl $x1]]
            foreach shape $::SHAPES {
                lassign $shape l a b c d tag
                if {$tag ne "fine" || $b > $yb + 1.0 || $d < $ya - 1.0} continue
                set kept {}
                foreach piece $pieces {
                    lassign $piece p q
                    if {$c + 1.0 <= $p || $a - 1.0 >= $q} { lappend kept $piece; continue }
                    if {$a - 1.0 > $p + 1.0} { lappend kept [list $p [expr {$a - 1.0}]] }
                    if {$c + 1.0 < $q - 1.0} { lappend kept [list [expr {$c + 1.0}] $q] }
                }
                set pieces $kept
            }
            foreach piece $pieces {
                lassign $piece p q
                R m2 $p $ya $q $yb
                puts $out [format "wire %s %s m2 %.3f %.3f %.3f %.3f %.3f" $r $net $p $ym $q $ym [expr {$r1 - $r0}]]
                for {set x [expr {$p + 0.5}]} {$x < $q - 0.4} {set x [expr {$x + 1.0}]} {
                    set clear 1
                    foreach j $joins($r,$net) { if {abs($j - $x) < 0.45} { set clear 0 } }
                    if {!$clear} continue
                    via v1 $x [expr {$Y($r) + $yc}]
                    puts $out [format "via %s %s v1 %.3f %.3f 1" $r $net $x [expr {$Y($r) + $yc}]]
                }
            }
        }
    }

    # loads: each cell's current, spread over its width; the chain's by its taps
    foreach inst [lsort [array names AT]] {
        lassign $AT($inst) cell x y mirror
        set row ""
        foreach r [array names Y] { if {abs($Y($r) - $y) < 0.01} { set row $r } }
        set parts {}
        if {$cell eq "dcdl_chain"} {
            set gx $::GX($cell)
            lappend parts [list chain.input [lindex $gx 0 0] [lindex $gx 1 1]]
            for {set k 0} {$k < 16} {incr k} {
                lappend parts [list chain.tap$k [lindex $gx [expr {2 + 4 * $k}] 0] [lindex $gx [expr {5 + 4 * $k}] 1]]
            }
            lappend parts [list chain.tail [lindex $gx end 0] [lindex $gx end 1]]
        } else {
            lappend parts [list [string range $inst 1 end] 0 $::CW($cell)]
        }
        foreach part $parts {
            lassign $part group a b
            foreach net {vss vdd} {
                lassign $RAIL($net) r0 r1
                puts $out [format "load %s %s %s %.3f %.3f %.3f" $group $row $net [expr {$x + $a}] [expr {$x + $b}] [expr {$y + ($r0 + $r1) / 2.0}]]
            }
        }
    }
    close $out

    # supply ports on the first strap of each net
    foreach {net number} {vdd 15 vss 16} {
        foreach strap $straps {
            lassign $strap sn xs
            if {$sn eq $net} break
        }
        box values [g [expr {$xs - 0.5}]] [g [expr {$ytop - 2.0}]] [g [expr {$xs + 0.5}]] [g [expr {$ytop - 1.0}]]
        label $net c m6
        port make $number
    }
}

# ---- the delay line ---------------------------------------------------------------------------------
proc top {} {
    global W H AT
    load dcdl -silent
    select top cell
    erase
    set ::RECORD 1
    set pitch 8.0            ;# rows 0.7 um apart: a tie's p+ keeps clear of the n-well below
    for {set r 0} {$r < 5} {incr r} { set Y($r) [expr {(4 - $r) * $pitch}] }

    # row 0, the chain
    place xchain dcdl_chain 0.0 $Y(0)
    set xend $W(chain)

    # mux rows: each cell centred between the two pins that feed it, and mirror-symmetric, so
    # the two routes into it are mirror images. Level 1 sits under its tap pair, so all 16
    # tap-to-mux routes are the same 2.5 um drop and the same 0.09 um run on Metal4
    set src {}
    for {set k 0} {$k < 16} {incr k} { lappend src [list xchain b$k] }
    foreach lvl {1 2 3 4} {
        set next {}
        for {set j 0} {$j < [llength $src] / 2} {incr j} {
            lassign [lindex $src [expr {2 * $j}]] i0 n0
            lassign [lindex $src [expr {2 * $j + 1}]] i1 n1
            set c [expr {([pin $i0 $n0] + [pin $i1 $n1]) / 2.0}]
            set m xmux$lvl.$j
            place $m dcdl_mux$lvl [expr {$c - $W(mux$lvl) / 2.0}] $Y($lvl)
            # the last level's runs are taken in row 3, so that no switching net passes over
            # the fine units in row 4
            drop $i0 $n0 $m a0 [expr {$lvl == 4}]
            drop $i1 $n1 $m a1 [expr {$lvl == 4}]
            lappend next [list $m y]
        }
        set src $next
    }

    # select buffers at the left of each mux row, their buses on Metal4: selp to s, selb to sb
    foreach lvl {1 2 3 4} {
        set b [expr {$lvl - 1}]
        place xsel$b dcdl_sel [expr {-1.0 - $W(sel)}] $Y($lvl)
        set yp [expr {$Y($lvl) + 2.0}]; set yb [expr {$Y($lvl) + 2.6}]
        set xs [list [pin xsel$b selp]]; v3 [pin xsel$b selp] $yp
        set xb [list [pin xsel$b selb]]; v3 [pin xsel$b selb] $yb
        foreach m [lsort [array names AT xmux$lvl.*]] {
            foreach k {0 1} {
                lappend xs [pin $m s $k];  v3 [pin $m s $k] $yp
                lappend xb [pin $m sb $k]; v3 [pin $m sb $k] $yb
            }
        }
        h4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $yp
        h4 [tcl::mathfunc::min {*}$xb] [tcl::mathfunc::max {*}$xb] $yb
    }

    # row 4 after the last mux: driver to f1, seven fine units on f1 and f2, driver to f2, splitter;
    # the fine units 1 um apart at one pitch, so each sees the same wiring on f1 and f2
    set x [expr {[lindex $AT(xmux4.0) 1] + $W(mux4) + 1.0}]
    place xdrive0 dcdl_drive $x $Y(4); set x [expr {$x + $W(drive) + 1.0}]
    for {set k 0} {$k < 7} {incr k} {
        place xfine$k dcdl_fine $x $Y(4) [expr {$k % 2}]; set x [expr {$x + $W(fine) + 1.0}]
    }
    place xdrive1 dcdl_drive $x $Y(4); set x [expr {$x + $W(drive) + 1.0}]
    place xsplit dcdl_split $x $Y(4); set x4end [expr {$x + $W(split)}]
    # x4 leaves the last mux below the row, so that it passes over neither half of the mux (the
    # carry into code 64 at ss did not move with it)
    set yx [expr {$Y(4) - 1.0}]
    foreach {inst net} {xmux4.0 y xdrive0 a} {
        set x [pin $inst $net]
        R m3 [expr {$x - 0.13}] [expr {$yx - 0.2}] [expr {$x + 0.13}] [expr {$Y(4) + 0.9}]
        v3 $x $yx
    }
    h4 [pin xmux4.0 y] [pin xdrive0 a] $yx
    # The fine nodes' fixed wiring slows them at ss more than it slows the taps, so it sets how well
    # the fine span tracks a tap (without it the span at ss was 1.00 of a tap, against 0.77), and
    # f2 is f1 inverted, so charge between them counts twice (9.6 fF with the buses 0.3 um apart
    # took the span at ss from 0.89 to 0.77). The f1 bus runs in the gap above the row and f2's
    # below it, over no other net, with their pins' Metal3 carried out to them
    set y1 [expr {$Y(4) + $H + 0.35}]; set y2 [expr {$Y(4) - 0.35}]
    set f1 [list [pin xdrive0 y] [pin xdrive1 a]]; set f2 [list [pin xdrive1 y] [pin xsplit a]]
    for {set k 0} {$k < 7} {incr k} { lappend f1 [pin xfine$k f1]; lappend f2 [pin xfine$k f2] }
    set ::TAG fine
    foreach x $f1 { R m3 [expr {$x - 0.13}] [expr {$Y(4) + 6.4}] [expr {$x + 0.13}] [expr {$y1 + 0.2}]; v3 $x $y1 }
    foreach x $f2 { R m3 [expr {$x - 0.13}] [expr {$y2 - 0.2}] [expr {$x + 0.13}] [expr {$Y(4) + 0.9}]; v3 $x $y2 }
    h4 [tcl::mathfunc::min {*}$f1] [tcl::mathfunc::max {*}$f1] $y1
    h4 [tcl::mathfunc::min {*}$f2] [tcl::mathfunc::max {*}$f2] $y2
    set ::TAG ""

    # rows: n-well and ties run the whole row, over the gaps between cells
    set xl [expr {-1.0 - $W(sel)}]
    for {set r 0} {$r < 5} {incr r} {
        set a [expr {$r == 0 ? 0.0 : $xl}]
        set e [expr {$r == 0 ? $xend : ($r == 4 ? $x4end : [lindex $AT(xmux$r.[expr {(1 << (4 - $r)) - 1}]) 1] + $W(mux$r))}]
        R nwell $a [expr {$Y($r) + 3.0}] $e [expr {$Y($r) + $H}]
    }

    # ports, in the schematic's order, on Metal4 pads over their pins (supplies on their straps)
    port4 in 1 [pin xchain in] [expr {$Y(0) + 4.5}]
    for {set b 0} {$b < 4} {incr b} { port4 sel$b [expr {2 + $b}] [pin xsel$b a] [expr {$Y([expr {$b + 1}]) + 4.5}] }
    for {set k 0} {$k < 7} {incr k} { port4 fine$k [expr {6 + $k}] [pin xfine$k en] [expr {$Y(4) + 5.2}] }
    # the splitter's outb is the line's out, as in the schematic
    port4 out 13 [pin xsplit outb] [expr {$Y(4) + 5.2}]
    port4 outb 14 [pin xsplit out] [expr {$Y(4) + 5.2}]

    set ::RECORD 0
    supply_grid [array get Y] [expr {$xl - 8.0}] [expr {$x4end + 8.0}] \
        [pin xchain b0] [expr {[pin xchain b1] - [pin xchain b0]}]
    save dcdl
}

# a build that stops on an error leaves no GDS and no closing line, and the Makefile fails on that;
# a script that sets dcdl_cells_only before sourcing this file gets the procedures alone
if {[info exists dcdl_cells_only]} return
if {[catch {
    leaf_cells
    top
    writeall force
    gds write dcdl.gds
} problem]} {
    puts "Error: $problem"
    puts $::errorInfo
    quit -noprompt
}
puts "DCDL LAYOUT WRITTEN"
quit -noprompt
