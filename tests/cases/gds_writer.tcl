# Small GDSII writer for the tests of layout/rules.tcl, coordinates in um on a 1 nm grid.
#
#   gds::write PATH {CELL ELEMENTS CELL ELEMENTS ...}
#
# where ELEMENTS is a list made by gds::rect, gds::polygon, gds::path, gds::sref and gds::aref.

namespace eval gds {}

proc gds::record {type code {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $code]$data
}

proc gds::name {text} {
    if {[string length $text] % 2} { append text "\0" }
    return $text
}

proc gds::real8 {value} {
    if {$value == 0} { return [binary format II 0 0] }
    set sign [expr {$value < 0 ? 1 : 0}]
    set value [expr {abs(double($value))}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 72057594037927936.0))}]
    set word [expr {($sign << 63) | ($exponent << 56) | $mantissa}]
    return [binary format II [expr {($word >> 32) & 0xffffffff}] [expr {$word & 0xffffffff}]]
}

proc gds::xy {points} {
    set numbers {}
    foreach value $points { lappend numbers [expr {round($value * 1000.0)}] }
    return [gds::record 0x10 3 [binary format I* $numbers]]
}

proc gds::layer {layer} {
    lassign $layer number datatype
    return [gds::record 0x0d 2 [binary format S $number]][gds::record 0x0e 2 [binary format S $datatype]]
}

proc gds::polygon {layer points} {
    lappend points {*}[lrange $points 0 1]
    return [gds::record 0x08 0][gds::layer $layer][gds::xy $points][gds::record 0x11 0]
}

proc gds::rect {layer x1 y1 x2 y2} {
    return [gds::polygon $layer [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]]
}

proc gds::path {layer width points {type 0}} {
    return [gds::record 0x09 0][gds::layer $layer][gds::record 0x21 2 [binary format S $type]][gds::record 0x0f 3 [binary format I [expr {round($width * 1000.0)}]]][gds::xy $points][gds::record 0x11 0]
}

proc gds::transform {angle reflect} {
    if {!$reflect && $angle == 0} { return "" }
    set text [gds::record 0x1a 1 [binary format S [expr {$reflect ? 0x8000 : 0}]]]
    if {$angle != 0} { append text [gds::record 0x1c 5 [gds::real8 $angle]] }
    return $text
}

proc gds::sref {cell x y {angle 0} {reflect 0}} {
    return [gds::record 0x0a 0][gds::record 0x12 6 [gds::name $cell]][gds::transform $angle $reflect][gds::xy [list $x $y]][gds::record 0x11 0]
}

proc gds::aref {cell columns rows x y column_pitch row_pitch} {
    set points [list $x $y [expr {$x + $columns * $column_pitch}] $y $x [expr {$y + $rows * $row_pitch}]]
    return [gds::record 0x0b 0][gds::record 0x12 6 [gds::name $cell]][gds::record 0x13 2 [binary format SS $columns $rows]][gds::xy $points][gds::record 0x11 0]
}

proc gds::stream {cells} {
    set date [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set text [gds::record 0x00 2 [binary format S 600]]
    append text [gds::record 0x01 2 $date] [gds::record 0x02 6 [gds::name tests]]
    append text [gds::record 0x03 5 [gds::real8 0.001][gds::real8 1e-9]]
    foreach {cell elements} $cells {
        append text [gds::record 0x05 2 $date] [gds::record 0x06 6 [gds::name $cell]]
        append text {*}$elements [gds::record 0x07 0]
    }
    append text [gds::record 0x04 0]
    return $text
}

proc gds::write {path cells} {
    set file [open $path wb]
    puts -nonewline $file [gds::stream $cells]
    close $file
}
