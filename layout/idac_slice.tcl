# idac_slice and its bit variants: one branch's driver and test-mux channel at the array's column pitch

# slice width: the array's column pitch, a source half's diffusion plus 0.6 um
set width 4.64

# Rows from the bottom edge (decoder side) to the top edge (array side). Each row is a
# sequence of rails, track zones and device bands; a band's gates face its g zone. Zone
# tracks are numbered from the band outwards (n, p) or upwards (g).
set rows {
    master  {{rail VDDD} {zone p} {band p} {zone g} {band n} {zone n}}
    latch   {{rail VSS} {zone n} {band n} {zone g} {band p} {zone p} {rail VDDD}}
    drivers {{zone p} {band p} {zone g} {band n} {zone n} {rail VSS}}
    mux     {{zone n} {band n} {zone g} {band p} {zone p} {rail VDDD}}
    switch  {{zone g} {band p} {zone p} {edge}}
}

# Device columns of each row: x, then the NMOS and the PMOS as {w l left right gate}, each
# terminal NET:TRACK in its zone, or a supply that goes to its row's rail. A column whose
# two gates share a net is joined by one strap.
set columns(master) {
    {0.715 {0.5 0.13 D:2   NM:1 CLK:2} {1 0.13 D:2   NM:1 CKB:0}}
    {1.785 {0.5 0.13 MB:0  VSS  NM:0}  {1 0.13 MB:0  VDDD NM:0}}
    {2.855 {0.5 0.13 M:3   VSS  MB:1}  {1 0.13 M:3   VDDD MB:1}}
    {3.925 {0.3 0.13 M:3   NM:1 CKB:3} {0.3 0.13 M:3 NM:1 CLK:0}}
}
set columns(latch) {
    {0.715 {0.5 0.13 M:2   N1:1 CKB:0} {1 0.13 M:2   N1:1 CLK:2}}
    {1.785 {0.5 0.13 QB:0  VSS  N1:0}  {1 0.13 QB:0  VDDD N1:0}}
    {2.855 {0.5 0.13 Q:0   VSS  QB:1}  {1 0.13 Q:0   VDDD QB:1}}
    {3.925 {0.3 0.13 Q:0   N1:1 CLK:1} {0.3 0.13 Q:0 N1:1 CKB:3}}
}
set columns(drivers) {
    {0.715 {0.5 0.13 CKB:0 VSS CLK:2} {1 0.13 CKB:0 VDDD CLK:2}}
    {2.14  {1 0.13 GON:0 VSS Q:0}     {0.3 0.5 GON:0 VDDD Q:0}}
    {3.74  {1 0.13 GDM:1 VSS QB:1}    {0.3 0.5 GDM:1 VDDD QB:1}}
}
set columns(mux) {
    {0.715 {0.5 0.13 TSELB:0 VSS T:2}     {1 0.13 TSELB:0 VDDD T:2}}
    {1.785 {1 0.13 DMP:0 DUMP:1 TSELB:0}  {1 0.13 DMP:0 DUMP:1 T:2}}
    {3.40  {1 0.13 DMP:0 TEST:2 T:0}      {2 1 DMP:0 TEST:2 TSELB:3}}
}
# switch widths are filled in by each variant
set columns(switch) {
    {1.16 {} {SW 0.3 OUT:1 C:0 GON:0}}
    {3.48 {} {SW 0.3 DMP:2 C:0 GDM:1}}
}

# Each cell and its switch width (um): 1 um a uA for a unit, 2 um a uA for the bits,
# so bit 3 is a unit slice. Every variant takes the widest one's band, so all abut.
set variants {idac_slice 4 idac_slice_bit0 0.5 idac_slice_bit1 1 idac_slice_bit2 2}
set switch_band [tcl::mathfunc::max {*}[dict values $variants]]

# lines through the slice, joined by abutment
set buses {
    {CLK latch g 2}
    {DUMP mux n 1} {DUMP mux p 1}
    {TEST mux n 2} {TEST mux p 2}
    {OUT switch p 1}
}

# vertical straps on metal3: net, x, and the two ends (ROW:ZONE:TRACK, ROW:rail:NET, bottom, top)
set straps {
    {VDDD  0.24 master:rail:VDDD mux:rail:VDDD}
    {CKB   0.72 master:g:0   drivers:n:0}
    {MB    1.20 master:p:0   master:n:0}
    {M     1.68 master:p:3   latch:p:2}
    {NM    2.16 master:p:1   master:n:1}
    {D     2.64 bottom       master:n:2}
    {TSELB 0.72 mux:n:0      mux:p:0}
    {QB    1.20 latch:n:0    drivers:g:1}
    {DUMP  1.20 mux:n:1      mux:p:1}
    {GDM   1.68 drivers:p:1  drivers:n:1}
    {N1    2.16 latch:n:1    latch:p:1}
    {GON   2.16 drivers:p:0  switch:g:0}
    {C     2.16 switch:p:0   top}
    {VSS   2.64 latch:rail:VSS drivers:rail:VSS}
    {DMP   2.64 mux:n:0      switch:p:2}
    {Q     3.12 latch:n:0    drivers:g:0}
    {GDM   3.12 drivers:n:1  switch:g:1}
    {CLK   3.60 master:g:0   drivers:g:2}
    {TEST  3.60 mux:n:2      mux:p:2}
    {T     4.08 bottom       mux:g:2}
}

# spacings (um): rail to its first track, track pitch, outer track to band, band to g track
set rail_gap 0.7
set track 0.48
set band_gap 0.4
set gate_gap 0.5

source [file join [file dirname [info script]] paint.tcl]

# via cut with its landings: odd metals vertical, even horizontal, 0.05 past the cut's ends
proc via {x y layer} {
    set n [string index $layer end]
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    foreach m [list $n [expr {$n + 1}]] {
        if {$m % 2} {
            rect metal$m [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
        } else {
            rect metal$m [expr {$x - 0.15}] [expr {$y - 0.13}] [expr {$x + 0.15}] [expr {$y + 0.13}]
        }
    }
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# one generated cell per kind and size, shared by every slice
proc device {kind w l} {
    global devices
    set key $kind/$w/$l
    if {![info exists devices($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::sg13_lv_$kind new w $w l $l nf 1 guard 0 topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0
        set devices($key) [instance list celldef new]
        select cell new
        delete
    }
    return $devices($key)
}

# diffusion centre at x y; turn 180 puts the gate contact above
proc place {def x y turn} {
    if {$turn} {
        getcell $def 180 child 0 0 parent [um $x] [um [expr {$y + 0.095}]]
    } else {
        getcell $def child 0 0 parent [um $x] [um [expr {$y - 0.095}]]
    }
}

# Places the rows upwards from y = 0.4, keeping each rail's and track's y in ry and ty.
proc floorplan {} {
    global rows columns switch_band rail_gap track band_gap gate_gap ry ty band top
    array unset ry
    array unset ty
    array unset band
    set y 0.4
    set last rail
    foreach {row items} $rows {
        # tracks each zone needs
        foreach zone {n g p} {set count($zone) 0}
        foreach column $columns($row) {
            foreach spec [lrange $column 1 2] kind {n p} {
                foreach terminal [lrange $spec 2 4] zone [list $kind $kind g] {
                    if {[regexp {:(\d+)$} $terminal -> t]} {set count($zone) [expr {max($count($zone), $t + 1)}]}
                }
            }
        }
        foreach item $items {
            lassign $item what name
            switch $what {
                rail {
                    set y [expr {$last eq "zone" ? $y + $rail_gap : $y}]
                    set ry($row,$name) $y
                    set last rail
                }
                zone {
                    set n $count($name)
                    if {$last eq "rail"} {set first [expr {$y + $rail_gap}]} else {set first [expr {$y + ($name eq "g" ? $gate_gap : $band_gap)}]}
                    # outer zones count from the band, so a zone below its band counts down
                    set below [expr {$name ne "g" && [lsearch -exact $items [list band $name]] > [lsearch -exact $items $item]}]
                    for {set t 0} {$t < $n} {incr t} {
                        set k [expr {$below ? $n - 1 - $t : $t}]
                        set ty($row,$name,$k) [expr {$first + $t * $track}]
                    }
                    set y [expr {$first + ($n - 1) * $track}]
                    set last zone
                }
                band {
                    set height 0
                    foreach column $columns($row) {
                        set spec [lindex $column [expr {$name eq "n" ? 1 : 2}]]
                        if {[llength $spec]} {
                            set w [lindex $spec 0]
                            if {$w eq "SW"} {set w $switch_band}
                            set height [expr {max($height, $w)}]
                        }
                    }
                    set gate_above [expr {[lsearch -exact $items {zone g}] > [lsearch -exact $items $item]}]
                    set bottom [expr {$y + ($gate_above ? $band_gap : $gate_gap)}]
                    set band($row,$name) [list $bottom [expr {$bottom + $height}] $gate_above]
                    set y [expr {$bottom + $height}]
                    set last band
                }
                edge {
                    set top [expr {$y + 0.6}]
                }
            }
        }
    }
}

# terminal y of NET:TRACK in a row's zone, or of a supply's rail
proc terminal_y {row zone terminal} {
    global ty ry rows
    if {[regexp {^(\w+):(\d+)$} $terminal -> net t]} {return [list $net $ty($row,$zone,$t)]}
    foreach {name items} $rows {
        if {$name ne $row} continue
        foreach item $items {if {$item eq [list rail $terminal]} {return [list $terminal $ry($row,$terminal)]}}
    }
    # a row without that rail takes the nearest one of the rows around it
    foreach key [array names ry *,$terminal] {lappend ys $ry($key)}
    set band_y [lindex [band_edges $row $zone] 0]
    set best [lindex $ys 0]
    foreach y $ys {if {abs($y - $band_y) < abs($best - $band_y)} {set best $y}}
    return [list $terminal $best]
}

proc band_edges {row kind} {global band; return $band($row,$kind)}

# Draws one slice cell with switches of width sw.
proc slice {cell sw} {
    global rows columns buses straps width switch_band ry ty band top segments
    if {[cellname list self] ne $cell} {
        load $cell -silent
    }
    array unset segments

    # devices and their straps to the zone tracks
    foreach {row items} $rows {
        foreach column $columns($row) {
            set x [lindex $column 0]
            set gate_tracks {}
            foreach spec [lrange $column 1 2] kind {n p} {
                if {![llength $spec]} continue
                lassign $spec w l left right gate
                if {$w eq "SW"} {set w $sw}
                lassign [band_edges $row $kind] bottom top_edge gate_above
                # diffusion's gate side on the band's gate edge
                if {$gate_above} {
                    set yc [expr {$top_edge - $w / 2.0}]
                    set gate_y [expr {$top_edge + 0.22}]
                } else {
                    set yc [expr {$bottom + $w / 2.0}]
                    set gate_y [expr {$bottom - 0.22}]
                }
                place [device [expr {$kind eq "n" ? "nmos" : "pmos"}] $w $l] $x $yc $gate_above
                set pitch [expr {$l / 2.0 + 0.19}]
                foreach terminal [list $left $right] xs [list [expr {$x - $pitch}] [expr {$x + $pitch}]] {
                    lassign [terminal_y $row $kind $terminal] net y
                    set end [expr {$gate_above ? $yc - $w / 2.0 + 0.07 : $yc + $w / 2.0 - 0.07}]
                    rect metal1 [expr {$xs - 0.13}] $end [expr {$xs + 0.13}] $y
                    if {$net ni {VSS VDDD}} {
                        via $xs $y via1
                        lappend segments($net,$y) $xs
                    }
                }
                lassign [terminal_y $row g $gate] net y
                lappend gate_tracks [list $net $y $gate_y]
            }
            # gates: one strap from pad to pad where both share a net
            if {[llength $gate_tracks] == 2 && [lindex $gate_tracks 0 0] eq [lindex $gate_tracks 1 0]} {
                lassign $gate_tracks a b
                rect metal1 [expr {$x - 0.13}] [lindex $a 2] [expr {$x + 0.13}] [lindex $b 2]
                set gate_tracks [list $a]
            }
            foreach g $gate_tracks {
                lassign $g net y pad
                rect metal1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] $y
                via $x $y via1
                lappend segments($net,$y) $x
            }
        }
    }

    # buses run edge to edge
    foreach bus $buses {
        lassign $bus net row zone t
        lappend segments($net,$ty($row,$zone,$t)) 0 $width
    }

    # metal3 straps, with a via wherever a track of their own net lies between the ends
    set bottom_edge 0
    foreach strap $straps {
        lassign $strap net x from to
        set ends {}
        foreach end [list $from $to] {
            if {$end eq "bottom"} {lappend ends $bottom_edge; continue}
            if {$end eq "top"} {lappend ends $top; continue}
            lassign [split $end :] row zone t
            if {$zone eq "rail"} {
                lappend ends $ry($row,$t)
            } else {
                lappend ends $ty($row,$zone,$t)
            }
        }
        lassign $ends y1 y2

        # a supply's strap lands on every rail of its net that it crosses
        foreach key [array names ry *,$net] {
            set y $ry($key)
            if {$y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} {
                via $x $y via1
                via $x $y via2
                rect metal2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
            }
        }
        rect metal3 [expr {$x - 0.13}] [expr {$y1 - ($y1 == $bottom_edge ? 0 : 0.15)}] \
            [expr {$x + 0.13}] [expr {$y2 + ($y2 == $top ? 0 : 0.15)}]
        foreach key [array names segments $net,*] {
            set y [lindex [split $key ,] 1]
            if {$y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} {
                via $x $y via2
                lappend segments($key) $x
            }
        }
    }

    # metal2 tracks, each at least the metal's minimum area, and no two on one track closer than 0.21
    foreach key [lsort [array names segments]] {
        lassign [split $key ,] net y
        set x1 [expr {[tcl::mathfunc::min {*}$segments($key)] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$segments($key)] + 0.15}]
        if {$x2 - $x1 < 0.6} {
            set middle [expr {($x1 + $x2) / 2}]
            set x1 [expr {$middle - 0.3}]
            set x2 [expr {$middle + 0.3}]
        }
        set x1 [expr {max($x1, 0)}]
        set x2 [expr {min($x2, $width)}]
        foreach {other span} [array get spans *,$y] {
            lassign $span o1 o2
            if {$x1 < $o2 + 0.21 && $x2 > $o1 - 0.21} {error "$cell: $net and [lindex [split $other ,] 0] meet on the track at $y"}
        }
        set spans($net,$y) [list $x1 $x2]
        rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    }

    # rails with their taps
    foreach key [array names ry] {
        lassign [split $key ,] row net
        set y $ry($key)
        rect metal1 0 [expr {$y - 0.2}] $width [expr {$y + 0.2}]
        # The n-taps stop 0.25 short of the edges, inside the n-well's enclosure.
        if {$net eq "VSS"} {set diff psd; set contact psc; set inset 0} else {set diff nsd; set contact nsc; set inset 0.25}
        rect $diff $inset [expr {$y - 0.15}] [expr {$width - $inset}] [expr {$y + 0.15}]
        rect $contact [expr {$inset + 0.2}] [expr {$y - 0.08}] [expr {$width - $inset - 0.2}] [expr {$y + 0.08}]
    }

    # n-wells: each PMOS band to the VDDD rail beside it, across the full width
    foreach key [array names band *,p] {
        set row [lindex [split $key ,] 0]
        lassign $band($key) b t
        lassign [terminal_y $row p VDDD] net y
        rect nwell 0 [expr {min($b - 0.31, $y - 0.4)}] $width [expr {max($t + 0.31, $y + 0.4)}]
    }

    # ports, in the order of the slice's subcircuit
    pin C metal3 2.16 [expr {$top - 0.1}]
    pin CLK metal2 0.2 $ty(latch,g,2)
    pin D metal3 2.64 0.1
    pin T metal3 4.08 0.1
    pin DMP metal3 2.64 $ty(switch,p,2)
    pin OUT metal2 0.2 $ty(switch,p,1)
    pin DUMP metal2 0.2 $ty(mux,n,1)
    pin TEST metal2 0.2 $ty(mux,n,2)
    pin VDDD metal1 0.1 $ry(latch,VDDD)
    pin VSS metal1 0.1 $ry(latch,VSS)

    select top cell
    puts "$cell: [box width] x [box height]"
}

# Draw the first cell into Magic's start-up cell, so that writeall leaves no unnamed cell behind.
floorplan
cellname rename (UNNAMED) [lindex $variants 0]
dict for {cell sw} $variants {slice $cell $sw}
writeall force
quit -noprompt
