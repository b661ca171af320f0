# idac_array: 18 units, the split section and dummies, drawn with the kit's PMOS generator

# device sizes (um), w per finger
set src_w 4.2; set src_l 3.36                ;# each half of a source device
set cas_w 5;   set cas_l 0.4;  set cas_nf 2  ;# unit cascode
set spl_w 6;   set spl_l 5                   ;# split cascode branch
set dmp_w 4;   set dmp_l 0.3;  set dmp_nf 16 ;# dump holder

# split branches, row 0 at the bottom: bits 3 to 0, D for dump. The rows next to the tap ring
# hold dump branches only; bits 3 to 1 are point-symmetric about the centre, bit 0 beside it.
set split_map {
    {D D D D D D D D D D D D D D D D}
    {D D 3 D 2 3 D 1 0 D 3 2 D 3 D D}
    {D D 3 D 2 3 D D 1 D 3 2 D 3 D D}
    {D D D D D D D D D D D D D D D D}
}

# Row 0 holds the first halves of units 0 to 17 and then of the split's four sources;
# row 1 holds the second halves, each turned about the centre from its first.
set units 18
set split_sources 4

# generator geometry: contact strips l + 0.38 apart, diffusion 0.15 past the outer strips,
# and with the gate contact below only, the diffusion centre 0.095 above the cell origin
set pitch_extra 0.38
set dy 0.095

# metal2 track pitch
set track 0.48

source [file join [file dirname [info script]] paint.tcl]

# wires 0.26 wide, 0.15 past their end points so that end vias keep their enclosure
proc hline {layer x1 x2 y} {rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.13}]}
proc vline {layer x y1 y2} {rect $layer [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.15}]}

# via cuts with landings along each metal's direction: odd metals vertical, even horizontal
proc via {x y args} {
    foreach v $args {
        set n [string index $v end]
        rect $v [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        foreach m [list $n [expr {$n + 1}]] {
            if {$m % 2} {vline metal$m $x $y $y} else {hline metal$m $x $x $y}
        }
    }
    # a stack's metal2 landing needs the minimum area
    if {"via1" in $args && "via2" in $args} {vline metal2 $x [expr {$y - 0.13}] [expr {$y + 0.13}]}
}

# strap end tied to a ring line at x, from the side dir
proc tie {x y dir} {
    set xv [expr {$x + $dir * 0.6}]
    via $xv $y via1
    rect metal1 $x [expr {$y - 0.13}] $xv [expr {$y + 0.13}]
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# one generated cell per size; its first instance goes, copies come from getcell
proc device {w l nf} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_pmos new w $w l $l nf $nf guard 0 topc 0 botc 1 \
        conn_gates 1 viasrc 0 viadrn 0
    set def [instance list celldef new]
    select cell new
    delete
    return $def
}

# diffusion centre at x y; turn 180 puts the gate contact above
proc place {def x y {turn 0}} {
    global dy
    if {$turn} {
        getcell $def 180 child 0 0 parent [um $x] [um [expr {$y + $dy}]]
    } else {
        getcell $def child 0 0 parent [um $x] [um [expr {$y - $dy}]]
    }
}

# contact strip k of a device centred at x (k = 0 is a drain, odd k are sources)
proc strip {x l nf k {turn 0}} {
    global pitch_extra
    set side [expr {$turn ? -1 : 1}]
    return [expr {$x + $side * ($k - $nf / 2.0) * ($l + $pitch_extra)}]
}

proc diff_width {l nf} {global pitch_extra; return [expr {$nf * ($l + $pitch_extra) + 0.3}]}

# gate contact band beyond the diffusion edge, metal2 and metal1
proc gate_m2 {y w turn} {set s [expr {$turn ? 1 : -1}]; list [expr {$y + $s * ($w / 2.0 + 0.075)}] [expr {$y + $s * ($w / 2.0 + 0.365)}]}
proc gate_m1 {y w turn} {set s [expr {$turn ? 1 : -1}]; list [expr {$y + $s * ($w / 2.0 + 0.115)}] [expr {$y + $s * ($w / 2.0 + 0.325)}]}

# Draw into Magic's start-up cell, so that writeall leaves no unnamed cell behind.
cellname rename (UNNAMED) idac_array
set src [device $src_w $src_l 1]
set cas [device $cas_w $cas_l $cas_nf]
set spl [device $spl_w $spl_l 1]
set dmp [device $dmp_w $dmp_l $dmp_nf]

# source block, centred on the origin
set ncol [expr {$units + $split_sources}]
set px [expr {max([diff_width $src_l 1], [diff_width $cas_l $cas_nf]) + 0.6}]
set ntrack [expr {$units + 1}]
set y0 [expr {-($ntrack * $track / 2.0 + 0.6 + $src_w / 2.0)}]
set py [expr {$src_w + 1.0}]
proc col_x {c} {global px ncol; expr {($c - ($ncol - 1) / 2.0) * $px}}
proc track_y {t} {global track ntrack; expr {($t - ($ntrack - 1) / 2.0) * $track}}

set src_left  [expr {[col_x -1] - [diff_width $src_l 1] / 2.0 - 0.8}]
set src_right [expr {-$src_left}]
set src_bottom [expr {$y0 - $py - $src_w / 2.0 - 0.325 - 0.8}]
set src_top [expr {-$src_bottom}]
set outer_left [expr {$src_left - 1.2}]
set outer_bottom [expr {$src_bottom - 1.2}]

# halves and dummies
for {set c -1} {$c <= $ncol} {incr c} {
    set x [col_x $c]
    foreach row {-2 -1 1 2} {
        set turn [expr {$row > 0}]
        set y [expr {$row > 0 ? -$y0 + ($row - 1) * $py : $y0 + ($row + 1) * $py}]
        place $src $x $y $turn
        if {abs($row) == 1 && $c >= 0 && $c < $ncol} continue
        # dummy: drain, gate and source joined, then tied to the ring
        set d [strip $x $src_l 1 0 $turn]
        set s [strip $x $src_l 1 1 $turn]
        lassign [gate_m1 $y $src_w $turn] g1 g2
        set edge [expr {$turn ? $y + $src_w / 2.0 - 0.07 : $y - $src_w / 2.0 + 0.07}]
        rect metal1 [expr {$d - 0.13}] $g1 [expr {$s + 0.13}] $g2
        rect metal1 [expr {$d - 0.13}] $edge [expr {$d + 0.13}] $g2
        rect metal1 [expr {$s - 0.13}] $edge [expr {$s + 0.13}] $g2
        if {abs($row) == 2} {
            rect metal1 [expr {$x - 0.3}] $g2 [expr {$x + 0.3}] [expr {$row > 0 ? $src_top : $src_bottom}]
        } else {
            set outer [expr {$c < 0 ? min($d, $s) : max($d, $s)}]
            set ring [expr {$c < 0 ? $src_left : $src_right}]
            rect metal1 $outer [expr {$y - 0.3}] $ring [expr {$y + 0.3}]
        }
    }
}
box [um $src_left] [um $src_bottom] [um $src_right] [um $src_top]
sg13g2::nwell_draw

# source straps: VDD to every source, VBP along the gate contacts
foreach turn {0 1} {
    set y [expr {$turn ? -$y0 : $y0}]
    set yv [expr {$turn ? $y + $src_w / 4.0 : $y - $src_w / 4.0}]
    hline metal2 [strip [col_x -1] $src_l 1 1 $turn] [strip [col_x $ncol] $src_l 1 1 $turn] $yv
    for {set c -1} {$c <= $ncol} {incr c} {
        via [strip [col_x $c] $src_l 1 1 $turn] $yv via1
    }
    lassign [gate_m2 $y $src_w $turn] g1 g2
    rect metal2 [expr {[col_x 0] - $src_l / 2.0 + 0.11}] $g1 [expr {[col_x [expr {$ncol - 1}]] + $src_l / 2.0 - 0.11}] $g2
    set vbp_y($turn) [expr {($g1 + $g2) / 2.0}]
}
vline metal3 [col_x 0] [expr {$outer_bottom - 0.39}] $vbp_y(1)
via [col_x 0] $vbp_y(0) via2
via [col_x 0] $vbp_y(1) via2

# drains to the channel: one track a device, the split's halves share the last
set y_drain(0) [expr {$y0 + $src_w / 4.0}]
set y_drain(1) [expr {-$y0 - $src_w / 4.0}]
for {set c 0} {$c < $ncol} {incr c} {
    set xa [strip [col_x $c] $src_l 1 0 0]
    set xb [strip [col_x [expr {$ncol - 1 - $c}]] $src_l 1 0 1]
    set t [expr {$c < $units ? $c : $units}]
    set yt [track_y $t]
    via $xa $y_drain(0) via1 via2
    via $xb $y_drain(1) via1 via2
    vline metal3 $xb $y_drain(1) $yt
    via $xa $yt via2
    via $xb $yt via2
    hline metal2 $xa $xb $yt
    if {$c >= $units} {vline metal3 $xa $y_drain(0) $yt}
}
set split_source_x [strip [col_x [expr {$ncol - 1}]] $src_l 1 0 0]
set split_source_y [track_y $units]

# unit cascodes above, in the order of row 0
set cas_bottom [expr {$src_top + 1.0}]
set yc [expr {$cas_bottom + $cas_w / 2.0}]
set ys [expr {$yc - $cas_w / 4.0}]
set yd [expr {$yc + $cas_w / 4.0}]
lassign [gate_m2 $yc $cas_w 0] vbc1 vbc2
set vbc_y [expr {($vbc1 + $vbc2) / 2.0}]
for {set k 0} {$k < $units} {incr k} {
    set x [strip [col_x $k] $src_l 1 0]
    place $cas $x $yc
    for {set f 0} {$f <= $cas_nf} {incr f} {
        via [strip $x $cas_l $cas_nf $f] [expr {$f % 2 ? $ys : $yd}] via1
    }
    hline metal2 [strip $x $cas_l $cas_nf 1] [strip $x $cas_l $cas_nf [expr {$cas_nf - 1}]] $ys
    hline metal2 [strip $x $cas_l $cas_nf 0] [strip $x $cas_l $cas_nf $cas_nf] $yd
    via $x $ys via1 via2
    vline metal3 $x $y_drain(0) $ys
    set c_x($k) [strip $x $cas_l $cas_nf $cas_nf]
    via $c_x($k) $yd via2
}

# split section, right of the source block
set spx [expr {[diff_width $spl_l 1] + 0.6}]
set spy [expr {$spl_w + 1.2}]
set split_left $src_right
set vbc_x [expr {$split_left + 0.8}]
proc split_x {j} {global split_left spx; expr {$split_left + 1.6 + ($j + 0.5) * $spx}}
set ncols [llength [lindex $split_map 0]]
set nets {S D 0 1 2 3}
set right_x [expr {[split_x $ncols] - $spx / 2.0 + 0.6}]
foreach n $nets {
    set net_x($n) $right_x
    set right_x [expr {$right_x + 0.6}]
}
set split_right [expr {$right_x + 0.6}]
set top [expr {max($yc + $cas_w / 2.0, $outer_bottom + 1.0 + ([llength $split_map] + 1) * $spy) + 0.8}]

set i 0
foreach row $split_map {
    set yb [expr {$outer_bottom + 1.0 + $i * $spy}]
    set y [expr {$yb + $spl_w / 2.0}]
    foreach n $nets t {0 1 2 3 4 5} {set net_y($n) [expr {$y + ($t - 2.5) * $track}]}
    set start [dict create]
    set j 0
    foreach bit $row {
        set x [split_x $j]
        place $spl $x $y
        set d [strip $x $spl_l 1 0]
        set s [strip $x $spl_l 1 1]
        via $s $net_y(S) via1
        via $d $net_y($bit) via1
        foreach {n xs} [list S $s $bit $d] {
            if {![dict exists $start $n]} {dict set start $n $xs}
        }
        incr j
    }
    dict for {n xs} $start {
        hline metal2 $xs $net_x($n) $net_y($n)
        via $net_x($n) $net_y($n) via2
        lappend net_rows($n) $net_y($n)
    }
    lassign [gate_m2 $y $spl_w 0] g1 g2
    rect metal2 $vbc_x $g1 [expr {[split_x [expr {$ncols - 1}]] + $spl_l / 2.0 - 0.11}] $g2
    via $vbc_x [expr {($g1 + $g2) / 2.0}] via2
    lappend vbc_rows [expr {($g1 + $g2) / 2.0}]
    # VDD between the C tracks and the next row's VBC strap
    set yv [expr {$yb + $spl_w + 0.3}]
    hline metal2 [expr {$split_left + 0.3}] [expr {$split_right - 0.6}] $yv
    tie $split_right $yv -1
    incr i
}

# dump holder above the split rows
set yb [expr {$outer_bottom + 1.0 + $i * $spy}]
set y [expr {$yb + $dmp_w / 2.0}]
set x [expr {[split_x 0] - $spx / 2.0 + 0.3 + [diff_width $dmp_l $dmp_nf] / 2.0}]
place $dmp $x $y
set ds_y [expr {$y - 0.5}]
set dump_y [expr {$y + 0.5}]
for {set f 0} {$f <= $dmp_nf} {incr f} {
    via [strip $x $dmp_l $dmp_nf $f] [expr {$f % 2 ? $ds_y : $dump_y}] via1
}
hline metal2 [strip $x $dmp_l $dmp_nf 1] $net_x(D) $ds_y
via $net_x(D) $ds_y via2
lappend net_rows(D) $ds_y
set dump_x [strip $x $dmp_l $dmp_nf $dmp_nf]
hline metal2 [strip $x $dmp_l $dmp_nf 0] $dump_x $dump_y
via $dump_x $dump_y via2
vline metal3 $dump_x $dump_y [expr {$top + 0.39}]
lassign [gate_m2 $y $dmp_w 0] g1 g2
set vss_x [strip $x $dmp_l $dmp_nf 0.5]
via $vss_x [expr {($g1 + $g2) / 2.0}] via2
vline metal3 $vss_x [expr {($g1 + $g2) / 2.0}] [expr {$top + 0.39}]

# split verticals: sources, dump branches, bits to the top edge
lappend net_rows(S) $split_source_y
foreach n {S D} {
    vline metal3 $net_x($n) [tcl::mathfunc::min {*}$net_rows($n)] [tcl::mathfunc::max {*}$net_rows($n)]
}
foreach n {0 1 2 3} {
    vline metal3 $net_x($n) [tcl::mathfunc::min {*}$net_rows($n)] [expr {$top + 0.39}]
}
via $split_source_x $split_source_y via3
via $net_x(S) $split_source_y via3
hline metal4 $split_source_x $net_x(S) $split_source_y

# VBC: cascode strap to the split's vertical
lappend vbc_rows $vbc_y
rect metal2 [expr {$outer_left - 0.39}] $vbc1 [expr {$split_left - 0.6}] $vbc2
via [expr {$split_left - 0.6}] $vbc_y via2
hline metal3 [expr {$split_left - 0.6}] $vbc_x $vbc_y
vline metal3 $vbc_x [tcl::mathfunc::min {*}$vbc_rows] [tcl::mathfunc::max {*}$vbc_rows]

# VDD between VBC and the C lines
hline metal2 [expr {$outer_left + 0.6}] [expr {$split_left - 0.6}] $yc
tie $outer_left $yc 1

# unit outputs to the top edge
for {set k 0} {$k < $units} {incr k} {
    vline metal3 $c_x($k) $yd [expr {$top + 0.39}]
}

# outer tap ring
box [um $outer_left] [um $outer_bottom] [um $split_right] [um $top]
sg13g2::nwell_draw
rect metal1 $outer_left -0.3 $src_left 0.3
rect metal1 -0.3 $outer_bottom 0.3 $src_bottom

# ports, in the order of spice/idac_array.sp
set pin_y [expr {$top + 0.26}]
for {set k 0} {$k < $units} {incr k} {pin C$k metal3 $c_x($k) $pin_y}
foreach n {0 1 2 3} {pin CB$n metal3 $net_x($n) $pin_y}
pin DUMP metal3 $dump_x $pin_y
pin VBP metal3 [col_x 0] [expr {$outer_bottom - 0.26}]
pin VBC metal2 [expr {$outer_left - 0.26}] $vbc_y
pin VDD metal2 [expr {$outer_left + 1.5}] $yc
pin VSS metal3 $vss_x $pin_y

select top cell
puts "idac_array: [box width] x [box height]"
writeall force
quit -noprompt
