# coordinates in um, y = 0 at the bottom of the switch row's diffusions,
# on Magic's 5 nm internal grid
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

# one nfet finger, gate contact below (bottom) or above (top) its diffusion;
# the generator centres the cell on its box, so it is placed by its diffusion
proc finger {name width x bottom contact} {
    box values 0 0 0 0
    if {$contact eq "bottom"} {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $width l 0.15 nf 1 guard 0 topc 0
        set centre [expr {$bottom + ($width + 0.13 - 0.44) / 2.0}]
    } else {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $width l 0.15 nf 1 guard 0 botc 0
        set centre [expr {$bottom + ($width + 0.44 - 0.13) / 2.0}]
    }
    place $name $x $centre
}

proc via1 {x y} {
    rect [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

# via1 to via3 on one spot, with pads that meet metal3's and metal4's minimum area
proc stack {x y} {
    via1 $x $y
    rect [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
    rect [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
    rect [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paint m3
    paint m4
}

proc tap {x1 x2 y} {
    rect $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    sky130::subconn_draw
    sky130::mcon_draw
}

proc pin {name number layer x1 y1 x2 y2} {
    rect $x1 $y1 $x2 $y2
    label $name c $layer
    port make $number
}

proc net {name layer x1 y1 x2 y2} {
    rect $x1 $y1 $x2 $y2
    label $name c $layer
}

file delete -force lenif_packet.mag
load lenif_packet

# switch row: precharge switch and its canceller, dump T-switch, canceller on iin
finger precharge 1 0 0 bottom
finger precharge_cancel 0.5 1.2 0 bottom
finger dump_cp 4 2.4 0 bottom
finger dump_iin 4 2.84 0 bottom
finger dump_iin_cancel 2 3.9 0 top

# The two dump fingers share the middle diffusion, which keeps the T-switch's
# middle node to one diffusion. Their gate pads are too close for two poly
# pads, so poly, local interconnect and metal1 are filled in between.
rect 2.565 -0.44 2.675 -0.11
paint poly
rect 2.565 -0.36 2.675 -0.19
paint li
rect 2.545 -0.39 2.695 -0.16
paint m1

# middle clamp and its canceller, above the middle diffusion
finger middle_clamp 0.5 1.8 6.1 top
finger middle_cancel 2 2.84 4.6 top

# cp: precharge drain, canceller and dump source, then up to the top plate
rect 0.105 0.15 2.295 0.35
paint m1
rect 1.05 0.15 1.35 1.3
paint m1
stack 1.2 1.1
net cp metal1 0.105 0.15 0.6 0.35

# middle: shared diffusion up to the clamp and its canceller
rect 2.505 3.9 2.735 4.7
paint m1
rect 1.905 6.2 3.175 6.45
paint m1
net middle metal1 2.505 3.9 2.735 4.7

# iin: dump drain to its canceller and out to the right
rect 2.945 0.85 4.9 1.15
paint m1
via1 4.7 1.0

# vpre and vref out to the left
rect -1.0 0.4 -0.105 0.65
paint m1
via1 -0.85 0.52
rect -1.0 6.2 1.695 6.45
paint m1
via1 -0.85 6.32

# ph2_b: clamp and canceller pads along the top, down to the iin canceller
rect 1.655 6.76 4.9 6.99
paint m1
rect 3.755 2.16 4.045 6.99
paint m1
via1 4.7 6.87

# ph1, ph1_b and ph2 straight down from their pads, away from iin
foreach x {0 1.2 2.62} {
    rect [expr {$x - 0.13}] -0.66 [expr {$x + 0.13}] -0.16
    paint m1
    via1 $x -0.52
    rect [expr {$x - 0.13}] -1.5 [expr {$x + 0.13}] -0.4
    paint m2
}

# substrate taps below the row and above the clamp, tied on metal3 to the
# capacitor's bottom plate
tap -1.2 6.2 -2.0
tap -1.2 6.2 7.6
foreach y {-2.0 7.6} {
    via1 5.8 $y
    rect 5.66 [expr {$y - 0.14}] 5.94 [expr {$y + 0.14}]
    sky130::via2_draw
}

# Cp above the switches. A contact coverage of 30% keeps metal4 off most of
# the plate, because Magic counts metal4 over the bottom plate again on top
# of the device's own capacitance.
set cap_x 2.4
set cap_y 19.8
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 packet w 22.4 l 22.4 ccov 30
place packet $cap_x $cap_y
rect 0.9 0.8 1.5 [expr {$cap_y - 10.5}]
paint m4
rect 5.5 -2.3 6.1 [expr {$cap_y - 11.2}]
paint m3

pin vss 1 metal3 5.5 2.0 6.1 3.0
pin vref 2 metal2 -0.98 6.2 -0.72 6.44
pin vpre 3 metal2 -0.98 0.4 -0.72 0.64
pin iin 4 metal2 4.57 0.88 4.83 1.12
pin ph1 5 metal2 -0.13 -1.5 0.13 -1.1
pin ph1_b 6 metal2 1.07 -1.5 1.33 -1.1
pin ph2 7 metal2 2.49 -1.5 2.75 -1.1
pin ph2_b 8 metal2 4.57 6.75 4.83 6.99

select top cell
drc style drc(full)
drc check
drc catchup
puts "drc errors: [drc list count total]"

cellname delete "(UNNAMED)"
writeall force
gds write lenif_packet
quit -noprompt
