# coordinates in um on Magic's 5 nm internal grid; a device with contacts on
# both gate ends has its bounding box centred on its channel
units internal
snap internal
drc off

proc rect {x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    rect $x1 $y1 $x2 $y2
    paint $layer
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

# devices

proc device {name type w l nf x y above below args} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 0 {*}$args
    select cell $name
    lassign [box values] llx lly urx ury

    # without its top pad row the box is shorter (0.31 um on an nfet, 0.19 um on a pfet),
    # so the lost height is added back to keep the channel centred
    set lost 0
    if {[dict exists $args topc] && [dict get $args topc] == 0} {
        set lost [expr {[string match pfet* $type] ? 38 : 62}]
    }
    move to [expr {round($x * 200) - ($urx - $llx) / 2}] [expr {round($y * 200) - ($ury - $lly + $lost) / 2}]
    select clear
    set dev($name) [list $type $w $l $nf $x $y $above $below]
}

proc strip_x {name k} {
    global dev
    lassign $dev($name) type w l nf x
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc finger_x {name k} {
    return [expr {[strip_x $name $k] + ([strip_x $name 1] - [strip_x $name 0]) / 2.0}]
}

# gate pad rows: inner and outer edge of the pad metal1 from the channel centre
proc pad_edges {name} {
    global dev
    lassign $dev($name) type w
    if {[string match pfet* $type]} {
        return [list [expr {$w / 2.0 + 0.205}] [expr {$w / 2.0 + 0.435}]]
    }
    return [list [expr {$w / 2.0 + 0.16}] [expr {$w / 2.0 + 0.39}]]
}

# buses: one metal3 track a net in each channel, drawn once every stub is known
proc stub {channel net x y} {
    global bus busx stubs
    set top $bus($channel,$net)
    rect [expr {$x - 0.14}] [expr {min($y, $top) - 0.13}] [expr {$x + 0.14}] [expr {max($y, $top) + 0.13}]
    paint m2
    lappend stubs [list $x $top $channel,$net]
    if {[info exists busx($channel,$net)]} {
        lassign $busx($channel,$net) low high
        set busx($channel,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set busx($channel,$net) [list $x $x]
    }
}

# a source or drain strip to its net, up or down; close strips alternate their via height
proc strap {name k net dir} {
    global dev
    lassign $dev($name) type w l nf x y above below
    set reach [expr {max(0, $w / 2.0 - 0.3)}]
    if {$l < 0.3 && $k % 2 == 1 && $reach > 0.3} {
        set reach [expr {$reach - 0.5}]
    }
    set sx [strip_x $name $k]
    if {$dir eq "up"} {
        set vy [expr {$y + $reach}]
        set channel $above
    } else {
        set vy [expr {$y - $reach}]
        set channel $below
    }
    via1 $sx $vy
    stub $channel $net $sx $vy
}

# gate fingers joined along one pad row, taken out at via_x beyond the pads
proc gate {name fingers net dir via_x} {
    global dev
    lassign $dev($name) type w l nf x y above below
    lassign [pad_edges $name] inner outer
    set half [expr {$l < 0.3 ? 0.145 : $l / 2.0 - 0.02}]
    set low [expr {min([finger_x $name [lindex $fingers 0]] - $half, $via_x - 0.18)}]
    set high [expr {max([finger_x $name [lindex $fingers end]] + $half, $via_x + 0.18)}]
    if {$dir eq "up"} {
        set y1 [expr {$y + $inner}]
        set y2 [expr {$y + $outer}]
        set vy [expr {$y2 + 0.3}]
        set channel $above
        paint_rect m1 [expr {$via_x - 0.18}] $y1 [expr {$via_x + 0.18}] [expr {$vy + 0.13}]
    } else {
        set y1 [expr {$y - $outer}]
        set y2 [expr {$y - $inner}]
        set vy [expr {$y1 - 0.3}]
        set channel $below
        paint_rect m1 [expr {$via_x - 0.18}] [expr {$vy - 0.13}] [expr {$via_x + 0.18}] $y2
    }
    paint_rect m1 $low $y1 $high $y2

    # the kit's pads on a 0.15 um gate are under metal1's minimum area, so the unused row is widened
    if {$l < 0.3} {
        foreach k $fingers {
            set fx [finger_x $name $k]
            if {$dir eq "up"} {
                paint_rect m1 [expr {$fx - 0.145}] [expr {$y - $outer - 0.2}] [expr {$fx + 0.145}] [expr {$y - $inner}]
            } else {
                paint_rect m1 [expr {$fx - 0.145}] [expr {$y + $inner}] [expr {$fx + 0.145}] [expr {$y + $outer + 0.2}]
            }
        }
    }
    via1 $via_x $vy
    stub $channel $net $via_x $vy
}

# a device whose gate is one net: strips listed from the left, gate out at one end
proc wire {name nets dirs gate_net gate_dir end} {
    global dev
    lassign $dev($name) type w l nf
    for {set k 0} {$k <= $nf} {incr k} {
        strap $name $k [lindex $nets $k] [lindex $dirs $k]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} { lappend fingers $k }
    if {$end eq "left"} {
        set via_x [expr {[strip_x $name 0] - 0.6}]
    } elseif {$end eq "right"} {
        set via_x [expr {[strip_x $name $nf] + 0.6}]
    } else {
        set via_x $end
    }
    gate $name $fingers $gate_net $gate_dir $via_x
}

file delete -force lenif_ota.mag
load lenif_ota

# channel buses, bottom of the cell to the top
array set bus {
    E,vss -32.4 E,ncas -31.6 E,vcn -30.8 E,tail -30.0
    D,vss -25.3 D,vbn -24.5
    C,tail -19.3
    B,vss -14.3 B,vbn -13.5
    A,tail -9.0 A,vcp -8.2 A,vref -7.4 A,vbn -7.4 A,iin -6.6 A,vss -6.6
    M,vcn 6.2 M,vss 7.0 M,ny 7.8 M,nx 8.6 M,vint 9.4 M,xd 10.2
    M,dx 11.4 M,fy 12.8 M,dy 15.6 M,fx 17.0
    V,by 21.8 V,bx 22.6 V,vdd 23.4 V,vcp 24.2 V,pcas 25.0 V,vbp 25.8 V,vcn 26.6
}
set stubs {}
set mirror_y 19.6
set bias_y 29.2

# input row: one 32-finger diffusion, sources on tail
# Metal1 covers a fifth of each strip at its via's end, because full strips put about
# 7 fF from each drain net onto the tail strips beside it.
device input nfet_01v8 10 0.5 32 0 0 M A viasrc -20 viadrn +20 topc 0
set drains {dx fy dy fx fx dy fy dx dx fy dy fx fx dy fy dx}
set gates {iin iin vref vref vref vref iin iin iin iin vref vref vref vref iin iin}
for {set k 0} {$k <= 32} {incr k 2} {
    strap input $k tail down
}
for {set unit 0} {$unit < 16} {incr unit} {
    set k [expr {2 * $unit + 1}]
    strap input $k [lindex $drains $unit] up
    gate input [list [expr {$k - 1}] $k] [lindex $gates $unit] down [strip_x input $k]
}

# end dummies on diffusions of their own, tied to vss
# A dummy on the tail diffusion is extracted with the whole tail net's junction area once more.
# Each sits one diffusion spacing (0.27 um) beyond the row, under metal1 joined to the tap column.
lassign [pad_edges input] inner outer
foreach side {-1 1} name {dummy_left dummy_right} {
    set x [expr {$side * ([strip_x input 32] + 0.145 + 0.27 + 0.145 + 0.395)}]
    device $name nfet_01v8 10 0.5 1 $x 0 M A topc 0
    set x1 [expr {min($x - 0.51 * $side, 14.85 * $side)}]
    set x2 [expr {max($x - 0.51 * $side, 14.85 * $side)}]
    paint_rect m1 $x1 -$outer $x2 4.9
}

# tail in four rows of 24 fingers, facing in pairs across the vss and vbn channels
set tail_rows {
    tail_1 -11.0 A B up
    tail_2 -16.5 B C down
    tail_3 -22.0 C D up
    tail_4 -27.5 D E down
}
foreach {name y above below drain_dir} $tail_rows {
    device $name nfet_01v8 2 2 24 0 $y $above $below
    set source_dir [expr {$drain_dir eq "up" ? "down" : "up"}]
    for {set k 0} {$k <= 24} {incr k} {
        if {$k % 2} {
            strap $name $k tail $drain_dir
        } else {
            strap $name $k vss $source_dir
        }
    }
    set fingers {}
    for {set k 0} {$k < 24} {incr k} { lappend fingers $k }
    gate $name $fingers vbn $source_dir [finger_x $name 0]
    foreach k {12 23} {
        set via_x [finger_x $name $k]
        lassign [pad_edges $name] inner outer
        if {$source_dir eq "up"} {
            set vy [expr {$y + $outer + 0.3}]
            paint_rect m1 [expr {$via_x - 0.18}] [expr {$y + $inner}] [expr {$via_x + 0.18}] [expr {$vy + 0.13}]
        } else {
            set vy [expr {$y - $outer - 0.3}]
            paint_rect m1 [expr {$via_x - 0.18}] [expr {$vy - 0.13}] [expr {$via_x + 0.18}] [expr {$y - $inner}]
        }
        via1 $via_x $vy
        stub [expr {$source_dir eq "up" ? $above : $below}] vbn $via_x $vy
    }
}

# cascode bias pair below the tail
device bias_lower nfet_01v8 0.42 16 1 -8 -34.0 E F
wire bias_lower {vss ncas} {up up} vcn up right
device bias_upper nfet_01v8 0.42 8 1 10 -34.0 E F
wire bias_upper {ncas vcn} {up up} vcn up left

# output mirror and nfet cascodes beside the input row
device cascode_x nfet_01v8 2 0.5 4 17.5 3.0 M A viasrc -40 viadrn -40
wire cascode_x {nx xd nx xd nx} {up up up up up} vcn up right
device mirror_x nfet_01v8 1 0.5 2 21.8 3.0 M A
wire mirror_x {vss nx vss} {up up up} xd up left
device mirror_y nfet_01v8 1 0.5 2 25.0 3.0 M A
wire mirror_y {vss ny vss} {up up up} xd up right
device cascode_y nfet_01v8 2 0.5 4 29.5 3.0 M A viasrc -40 viadrn -40
wire cascode_y {ny vint ny vint ny} {up up up up up} vcn up left
device bias_pfet_sink nfet_01v8 2 2 2 18.0 -3.0 M A
wire bias_pfet_sink {vss vcp vss} {down down down} vbn down right

# cross mirrors: eight two-finger units on a 3.16 um pitch, so that their stubs
# fall between the input row's drain stubs in the channel that both share
set mirror_drains {fx fy fx dx dy fy fy fx}
set mirror_gates {dx dy dx dx dy dy dy dx}
for {set unit 0} {$unit < 8} {incr unit} {
    set name mirror_$unit
    device $name pfet_01v8 2 1 2 [expr {($unit - 3.5) * 3.16}] $mirror_y V M topc 0 viasrc +40 viadrn -40
    wire $name [list vdd [lindex $mirror_drains $unit] vdd] {up down up} \
        [lindex $mirror_gates $unit] down [expr {[strip_x $name 1] + 1.58}]
}
foreach {name x} {mirror_dummy_left -13.6 mirror_dummy_right 13.6} {
    device $name pfet_01v8 2 1 1 $x $mirror_y V M
    wire $name {vdd vdd} {up up} vdd up $x
}

# boost copies, their switches and the fold clamps beside the mirrors
device clamp_x pfet_01v8 0.42 0.8 1 16.5 $mirror_y V M
wire clamp_x {fx vdd} {down up} fx down left
device switch_x pfet_01v8 1.5 0.15 1 19.0 $mirror_y V M
wire switch_x {bx fx} {up down} fy down left
device boost_x pfet_01v8 2 0.15 1 21.2 $mirror_y V M
wire boost_x {vdd bx} {up up} dx down left
device boost_y pfet_01v8 2 0.15 1 23.4 $mirror_y V M
wire boost_y {vdd by} {up up} dy down left
device switch_y pfet_01v8 1.5 0.15 1 25.6 $mirror_y V M
wire switch_y {by fy} {up down} fx down left
device clamp_y pfet_01v8 0.42 0.8 1 28.0 $mirror_y V M
wire clamp_y {fy vdd} {down up} fy down left
device cascode_fx pfet_01v8 1.5 0.5 4 31.5 $mirror_y V M viasrc +40 viadrn +40
wire cascode_fx {fx xd fx xd fx} {down down down down down} vcp up right
device cascode_fy pfet_01v8 1.5 0.5 4 36.5 $mirror_y V M viasrc +40 viadrn +40
wire cascode_fy {fy vint fy vint fy} {down down down down down} vcp up right

# cascode bias pfets above the mirrors
device bias_source pfet_01v8 0.42 16 1 -4 $bias_y W V
wire bias_source {vdd pcas} {down down} vcp down right
device bias_diode pfet_01v8 0.42 1 1 7.5 $bias_y W V
wire bias_diode {pcas vcp} {down down} vcp down right
device bias_sink pfet_01v8 2 2 2 12 $bias_y W V
wire bias_sink {vdd vcn vdd} {down down down} vbp down right

# vertical links on metal2 beyond the devices
proc link {net x channels} {
    global bus busx
    set ys {}
    foreach channel $channels {
        set y $bus($channel,$net)
        lappend ys $y
        lassign $busx($channel,$net) low high
        set busx($channel,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        via2 $x $y
    }
    set ys [lsort -real $ys]
    paint_rect m2 [expr {$x - 0.14}] [expr {[lindex $ys 0] - 0.19}] [expr {$x + 0.14}] [expr {[lindex $ys end] + 0.19}]
}
link tail -28.5 {A C E}
link vss 41.0 {M A B D E}
link vbn 41.8 {A B D}
link vcn 42.6 {E M V}
link vcp 43.4 {A V}

# substrate taps: a column each side and a row below, joined to the vss buses
foreach {x1 y1 x2 y2} {-29.65 -35.65 -29.35 5.0  40.85 -35.65 41.15 5.0  -29.65 -35.65 41.15 -35.35} {
    rect $x1 $y1 $x2 $y2
    sky130::subconn_draw
    sky130::mcon_draw
}
foreach {x1 y1 x2 y2} {-14.85 -6.75 -14.55 5.0  14.55 -6.75 14.85 5.0} {
    rect $x1 $y1 $x2 $y2
    sky130::subconn_draw
    sky130::mcon_draw
}
paint_rect m1 -29.65 -6.75 -14.55 -6.45
via1 14.7 $bus(A,vss)
via2 14.7 $bus(A,vss)
lassign $busx(A,vss) low high
set busx(A,vss) [list 14.7 $high]

# tap rows in the vss channels between the tail rows, tied to the tail's source stubs
foreach y {-13.9 -24.9} {
    rect -27.8 [expr {$y - 0.15}] 27.8 [expr {$y + 0.15}]
    sky130::subconn_draw
    sky130::mcon_draw
    for {set k 0} {$k <= 24} {incr k 2} {
        via1 [strip_x tail_1 $k] $y
    }
}

foreach channel {B D E} {
    set y $bus($channel,vss)
    lassign $busx($channel,vss) low high
    set busx($channel,vss) [list -29.5 $high]
    via1 -29.5 $y
    via2 -29.5 $y
}
foreach y {-32.4 -25.3 -14.3 -6.6 0 4.0} {
    via1 41.0 $y
}
paint_rect m2 40.86 -32.6 41.14 7.2

# n-well over every pfet, with a tap row above joined to vdd at both ends
paint_rect nwell -16.6 17.9 40.5 32.8
rect -16.0 31.85 40.0 32.15
paint nsc
rect -16.08 31.85 40.08 32.15
paint li
rect -16.12 31.85 40.12 32.15
paint nsd
rect -16.0 31.85 40.0 32.15
sky130::mcon_draw
foreach x {-15.5 39.5} {
    via1 $x 32.0
    via2 $x $bus(V,vdd)
    paint_rect m2 [expr {$x - 0.14}] [expr {$bus(V,vdd) - 0.19}] [expr {$x + 0.14}] 32.13
    lassign $busx(V,vdd) low high
    set busx(V,vdd) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# buses and their vias
# stubs of one bus closer than metal2 spacing are bridged and share one via
set last_key ""
set last_x 0
foreach stub_end [lsort -index 2 [lsort -real -index 0 $stubs]] {
    lassign $stub_end x y key
    if {$key eq $last_key && $x - $last_x < 0.56} {
        paint_rect m2 [expr {$last_x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
        continue
    }
    via2 $x $y
    set last_key $key
    set last_x $x
}
foreach key [array names busx] {
    lassign $busx($key) low high
    paint_rect m3 [expr {$low - 0.3}] [expr {$bus($key) - 0.2}] [expr {$high + 0.3}] [expr {$bus($key) + 0.2}]
}

proc bus_pin {name number channel} {
    global bus busx
    lassign $busx($channel,$name) low
    pin $name $number metal3 [expr {$low - 0.3}] [expr {$bus($channel,$name) - 0.2}] \
        [expr {$low + 0.3}] [expr {$bus($channel,$name) + 0.2}]
}
bus_pin vdd 1 V
bus_pin vss 2 E
bus_pin vbn 3 B
bus_pin vbp 4 V
bus_pin vref 5 A
bus_pin iin 6 A
bus_pin vint 7 M

select top cell
drc style drc(full)
drc check
drc catchup
puts "drc errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes]) [lmap b [lrange $boxes 0 2] {lmap v $b {expr {$v / 200.0}}}]"
}

cellname delete "(UNNAMED)"
writeall force
gds write lenif_ota
quit -noprompt
