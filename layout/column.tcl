# Column of the sram16x16 macro, from the sense amplifier at the bottom to the precharge at the top.
# Run by Magic in the output folder (make layout); writes column.mag with its subcells, and column.gds.

set here [file dirname [file normalize [info script]]]
foreach block {bitcell precharge write_driver sense_amp} {
    source [file join $here $block.tcl]
}

drc off
snap internal

# blocks
bitcell::draw
precharge::draw
write_driver::draw
sense_amp::draw

proc place {cell name y {flipped 0}} {
    box 0um ${y}um 0um ${y}um
    getcell $cell
    identify $name
    if {$flipped} {
        upsidedown
        select cell $name
        set bottom [lindex [box values] 1]
        set target [expr {round($y * 200)}]
        move n [expr {($target - $bottom) / 200.0}]um
    }
    select clear
}

# A label lands on the metal of the top cell only, so each one gets a small patch of its layer
# over the block's own wire.
proc pin {name layer x y} {
    set left [expr {max(0.0, $x - 0.1)}]
    box ${left}um [expr {$y - 0.1}]um [expr {$left + 0.2}]um [expr {$y + 0.1}]um
    paint $layer
    label $name c $layer
    port make
}

load column
edit

# stack
# The sense amplifier stands upside down, with its input pair next to the write driver, so
# the bit lines stop at the input pair.
set y 0
place sense_amp Xsa $y 1
set sense_y $y
set y [expr {$y + $sense_amp::height}]
place write_driver Xwd $y
set driver_y $y
set y [expr {$y + $write_driver::height}]
set array_y $y
set y [expr {$y + [bitcell::place_array $y]}]
place precharge Xpre $y
set precharge_y $y
set y [expr {$y + $precharge::height}]

# ports, in the order of the column subcircuit
for {set row 0} {$row < 16} {incr row} {
    lassign [lindex $bitcell::wl_pins $row] layer x offset
    pin wl$row $layer $x [expr {$array_y + $offset}]
}
foreach {name block origin} [list pre_n precharge $precharge_y wen write_driver $driver_y \
        din write_driver $driver_y] {
    lassign [dict get [set ${block}::pins] $name] layer x offset
    pin $name $layer $x [expr {$origin + $offset}]
}
foreach name {sae dout} {
    lassign [dict get $sense_amp::pins $name] layer x offset
    pin $name $layer $x [expr {$sense_y + $sense_amp::height - $offset}]
}
set middle [expr {$array_y + 8 * $bitcell::height}]
pin bl metal2 1.45 $middle
pin blb metal2 4.55 $middle
pin vdd metal2 3.00 $middle
pin vss metal2 0.20 $middle

select top cell
puts "column: 6.00 x [format %.2f $y] um"
writeall force
gds write column.gds
quit -noprompt
