# painting on a 5 nm grid, shared by the layout scripts

proc um {v} {return [format %.3fum [expr {round($v * 200) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
