# coordinates in um about the pair's centre, on Magic's 5 nm internal grid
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

proc via1 {x y} {
    rect [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    rect [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc pin {name number layer x1 y1 x2 y2} {
    rect $x1 $y1 $x2 $y2
    label $name c $layer
    port make $number
}

file delete -force lenif_comp_pair.mag
load lenif_comp_pair
box values 0 0 0 0

# fingers vint vth vth vint; diffusions drain_int tail drain_th tail drain_int
magic::gencell sky130::sky130_fd_pr__nfet_01v8 pair w 2 l 0.25 nf 4 guard 0
place pair 0 0

# end dummies on diffusions of their own, tied to vss
foreach {name x} {dummy_left -1.94 dummy_right 1.94} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 2 l 0.25 nf 1 guard 0
    place $name $x 0
    rect [expr {$x - 0.385}] -3.3 [expr {$x + 0.385}] 3.3
    paint m1
}

# substrate taps above and below
foreach y {3.3 -3.3} {
    rect -3.0 [expr {$y - 0.13}] 3.0 [expr {$y + 0.13}]
    sky130::subconn_draw
    sky130::mcon_draw
}

# drain and tail straps, both drains the same length
foreach x {-1.08 1.08} { via1 $x 0.6 }
foreach x {-0.54 0.54} { via1 $x 0 }
via1 0 -0.6
foreach y {0.6 0 -0.6} {
    rect -1.21 [expr {$y - 0.15}] 1.21 [expr {$y + 0.15}]
    paint m2
}

# gate contacts alternate top and bottom, so each input crosses on metal3
rect -0.415 1.16 -0.125 1.93
paint m1
via1 -0.27 1.75
rect -0.40 1.60 2.79 1.90
paint m2
rect 0.665 1.16 0.955 2.53
paint m1
via1 0.81 2.35
rect -2.79 2.20 0.94 2.50
paint m2
rect -0.955 -1.93 -0.665 -1.16
paint m1
via1 -0.81 -1.75
rect -2.79 -1.90 -0.68 -1.60
paint m2
rect 0.125 -2.53 0.415 -1.16
paint m1
via1 0.27 -2.35
rect 0.14 -2.50 2.79 -2.20
paint m2

foreach {x y1 y2} {-2.60 -1.75 2.35 2.60 -2.35 1.75} {
    via2 $x $y1
    via2 $x $y2
    rect [expr {$x - 0.19}] [expr {min($y1, $y2) - 0.19}] [expr {$x + 0.19}] [expr {max($y1, $y2) + 0.19}]
    paint m3
}

pin vint 1 metal3 -2.79 -0.15 -2.41 0.15
pin vth 2 metal3 2.41 -0.15 2.79 0.15
pin drain_int 3 metal2 -0.4 0.45 0.4 0.75
pin drain_th 4 metal2 -0.4 -0.75 0.4 -0.45
pin tail 5 metal2 -0.4 -0.15 0.4 0.15
pin vss 6 metal1 -2.0 3.2 2.0 3.4

select top cell
drc style drc(full)
drc check
drc catchup
puts "drc errors: [drc list count total]"

cellname delete "(UNNAMED)"
writeall force
gds write lenif_comp_pair
quit -noprompt
