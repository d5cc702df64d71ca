drc off
units internal

# Magic keeps 200 internal units to the micron in this kit.
proc internal {value} {
    return [expr {int(round($value * 200))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [internal [expr {min($x0, $x1)}]] [internal [expr {min($y0, $y1)}]] \
        [internal [expr {max($x0, $x1)}]] [internal [expr {max($y0, $y1)}]]
    paint $layer
}
