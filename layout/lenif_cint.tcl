# coordinates in um on Magic's 5 nm internal grid
units internal
snap internal
drc off

proc rect {x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
}

proc place {name x y} {
    select cell $name
    lassign [box values] llx lly urx ury
    move to [expr {round($x * 200) - ($urx - $llx) / 2}] [expr {round($y * 200) - ($ury - $lly) / 2}]
    select clear
}

# the kit's unit is 1.86 um wider than its plate and 0.4 um taller, with the
# bottom plate's metal4 strip on its right; both are offsets from the unit's centre
proc plate_x {side} {
    set width [expr {$side + 1.86}]
    return [list [expr {-$width / 2 + 0.395}] [expr {-$width / 2 + $side + 0.005}]]
}

proc strip_x {side} {
    set width [expr {$side + 1.86}]
    return [list [expr {$width / 2 - 0.5}] [expr {$width / 2 - 0.02}]]
}

proc pin {name number layer x1 y1 x2 y2} {
    rect $x1 $y1 $x2 $y2
    label $name c $layer
    port make $number
}

file delete -force lenif_cint.mag
load lenif_cint

# eight Cint units, 4 columns by 2 rows at the kit's array pitch
set side 22.4
set pitch_x 25.46
set pitch_y 24.0
set half [expr {$side / 2.0}]
lassign [plate_x $side] plate_left plate_right
lassign [strip_x $side] strip_left strip_right
set plate_centre [expr {($plate_left + $plate_right) / 2}]

for {set column 0} {$column < 4} {incr column} {
    for {set row 0} {$row < 2} {incr row} {
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_${column}_${row} w $side l $side
        place unit_${column}_${row} [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]
    }
}

# top plates to iin: a link across the row gap, a stub to the bus above
set top [expr {$pitch_y + $half}]
for {set column 0} {$column < 4} {incr column} {
    set x [expr {$column * $pitch_x + $plate_centre}]
    rect [expr {$x - 1}] [expr {$half - 0.3}] [expr {$x + 1}] [expr {$pitch_y - $half + 0.3}]
    paint m4
    rect [expr {$x - 1}] [expr {$top - 0.3}] [expr {$x + 1}] [expr {$top + 1.5}]
    paint m4
}
set iin_bus [list [expr {-$pitch_x / 2}] [expr {$top + 1.2}] [expr {3.5 * $pitch_x}] [expr {$top + 2.2}]]
rect {*}$iin_bus
paint m4

# bottom plate strips to vint: a link across the row gap, a stub to the bus below
for {set column 0} {$column < 4} {incr column} {
    set x1 [expr {$column * $pitch_x + $strip_left}]
    set x2 [expr {$column * $pitch_x + $strip_right}]
    rect $x1 [expr {$half - 0.2}] $x2 [expr {$pitch_y - $half + 0.2}]
    paint m4
    rect $x1 [expr {-$half - 1.5}] $x2 [expr {-$half + 0.2}]
    paint m4
}

# load beside the array, top plate on vint, bottom plate on vss
set load_side 21
set load_x [expr {3 * $pitch_x + ($side + 1.86) / 2.0 + 1.2 + ($load_side + 1.86) / 2.0}]
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 load w $load_side l $load_side
place load $load_x 0
lassign [plate_x $load_side] load_left load_right
set x [expr {$load_x + ($load_left + $load_right) / 2}]
rect [expr {$x - 1}] [expr {-$half - 2.2}] [expr {$x + 1}] [expr {-$load_side / 2.0 + 0.3}]
paint m4
set vint_bus [list [expr {-$pitch_x / 2}] [expr {-$half - 2.2}] [expr {$x + 1}] [expr {-$half - 1.2}]]
rect {*}$vint_bus
paint m4

# substrate tap beside the load, stacked up to its bottom plate
lassign [strip_x $load_side] load_strip_left load_strip_right
set tap_x [expr {$load_x + ($load_side + 1.86) / 2.0 + 1.0}]
rect [expr {$load_x + $load_strip_left}] -1.2 [expr {$tap_x + 0.7}] 1.2
paint m3
rect [expr {$tap_x - 0.5}] -0.5 [expr {$tap_x + 0.5}] 0.5
sky130::subconn_draw
sky130::mcon_draw
sky130::via1_draw
sky130::via2_draw

pin vss 1 metal4 [expr {$load_x + $load_strip_left}] -2 [expr {$load_x + $load_strip_right}] 2
pin iin 2 metal4 {*}$iin_bus
pin vint 3 metal4 {*}$vint_bus

select top cell
drc style drc(full)
drc check
drc catchup
puts "drc errors: [drc list count total]"

cellname delete "(UNNAMED)"
writeall force
gds write lenif_cint
quit -noprompt
