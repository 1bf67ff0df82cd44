# Layout drawing procedures

# Draw in microns
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc tag {text layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $text center $layer
}

proc place {device name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$device $name {*}$args
}

# Stack metals low to high with their cuts inset
proc stack {x1 y1 x2 y2 low high} {
    set metals {metal1 metal2 metal3 metal4 metal5 metal6}
    set vias {via1 via2 via3 via4 via5}
    for {set level $low} {$level <= $high} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 5 ? 0.42 : 0.06}]
        rect [lindex $vias [expr {$level - 1}]] [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}
