# drawing helpers in um, shared by the tank and varactor scripts
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc via {kind x y width height} {
    set dx [expr {$width / 2.0}]
    set dy [expr {$height / 2.0}]
    box [expr {$x - $dx}]um [expr {$y - $dy}]um [expr {$x + $dx}]um [expr {$y + $dy}]um
    paint $kind
}

proc place {cell instance x y {transform {}}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 {*}$transform
    identify $instance
}

# one side of a tap ring along a centre line, with contacts, li and m1
proc tap_side {contact diffusion x1 y1 x2 y2} {
    if {$y1 == $y2} {
        box [expr {min($x1, $x2) - 0.085}]um [expr {$y1 - 0.085}]um [expr {max($x1, $x2) + 0.085}]um [expr {$y1 + 0.085}]um
        paint $contact
        sky130::mcon_draw horz
        box grow e 0.12um
        box grow w 0.12um
    } else {
        box [expr {$x1 - 0.085}]um [expr {min($y1, $y2) - 0.085}]um [expr {$x1 + 0.085}]um [expr {max($y1, $y2) + 0.085}]um
        paint $contact
        sky130::mcon_draw vert
        box grow n 0.12um
        box grow s 0.12um
    }
    paint li
    paint $diffusion
}

proc pin {label index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $label c $layer
    port make $index
}
