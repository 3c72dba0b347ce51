# circuit values still moving, kept equal to xschem/detector.sch and xschem/ota.sch
set rd_length 3500
set rpf_length 4400
set rpf_segments 23
set rs1_length 400
set rsd_length 1400
set rs_segment 100
set mt_length 12
set mcl_device nfet_01v8_lvt
set mcl_width 20
set cl_side 4
set load_width 2
set load_fingers 11
set load_length 20

drc off
snap internal
units microns

# drawing helpers, all in um

proc um {value} {
    format %.3fum [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hbar {layer y x1 x2 {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vbar {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# cut, its least size, and the metals below and above with their margins
array set cuts {
    mcon {0.17 locali 0 metal1 0.06}
    via1 {0.26 metal1 0.03 metal2 0.03}
    via2 {0.28 metal2 0.045 metal3 0.11}
    via3 {0.32 metal3 0.11 metal4 0.11}
}

proc via {cut x y {width 0} {height 0}} {
    lassign $::cuts($cut) size lower lower_margin upper upper_margin
    set half_width [expr {max($width, $size) / 2.0}]
    set half_height [expr {max($height, $size) / 2.0}]
    foreach {layer margin} [list $lower $lower_margin $upper $upper_margin] {
        rect $layer [expr {$x - $half_width - $margin}] [expr {$y - $half_height - $margin}] \
            [expr {$x + $half_width + $margin}] [expr {$y + $half_height + $margin}]
    }
    rect $cut [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# levels: 0 li, 1 metal1, 2 metal2, 3 metal3, 4 metal4
proc stack {x y from to {width 0} {height 0}} {
    for {set level $from} {$level < $to} {incr level} {
        via [lindex {mcon via1 via2 via3} $level] $x $y $width $height
    }
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# kit devices, placed by their centre
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x1 + $x - ($x1 + $x2) / 2.0}]] [um [expr {$y1 + $y - ($y1 + $y2) / 2.0}]]
    select clear
}

proc ring {name} {
    lrange [cellname list property [instance list celldef $name] FIXED_BBOX] 2 3
}

proc mos {name device x y w l {nf 1} args} {
    place $name $device $x $y w $w l $l nf $nf {*}$args
    lassign [ring $name] ring_x ring_y
    set ::dev($name) [dict create x $x y $y w $w l $l nf $nf ring_x $ring_x ring_y $ring_y]
}

# The kit's generators put the stripes at a pitch of l + 0.29 and the gate
# contacts 0.51 um inside the guard ring; these numbers follow from that.

# source and drain stripes on metal1, counted from the left
proc sd {name k} {
    dict with ::dev($name) {}
    expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}
}

proc gate_y {name side} {
    dict with ::dev($name) {}
    expr {$y + $side * ($ring_y - 0.51)}
}

# metal1 across the gate contacts of all fingers
proc gate_bar {name side} {
    dict with ::dev($name) {}
    hbar metal1 [gate_y $name $side] [expr {[sd $name 0] + 0.165}] [expr {[sd $name $nf] - 0.165}] 0.23
}

# a stripe tied to the gate contact beside it, for diodes and dummies
proc tie {name k side} {
    dict with ::dev($name) {}
    set stripe [sd $name $k]
    set inward [expr {$k == 0 ? 1 : -1}]
    rect metal1 [expr {$stripe - $inward * 0.115}] $y \
        [expr {$stripe + $inward * 0.5}] [expr {[gate_y $name $side] + $side * 0.115}]
}

# contacts along one side of a guard ring (n, s, e or w), under metal1
proc tap {name side {inset 0.4}} {
    dict with ::dev($name) {}
    switch $side {
        n - s {
            set ring_side [expr {$side eq "n" ? $y + $ring_y : $y - $ring_y}]
            via mcon $x $ring_side [expr {2 * ($ring_x - $inset)}] 0.17
        }
        e - w {
            set ring_side [expr {$side eq "e" ? $x + $ring_x : $x - $ring_x}]
            via mcon $ring_side $y 0.17 [expr {2 * ($ring_y - $inset)}]
        }
    }
}

proc resistor {name x y l nx args} {
    place $name res_high_po_0p35 $x $y l $l nx $nx {*}$args
    lassign [ring $name] ring_x ring_y
    set ::dev($name) [dict create x $x y $y l $l nx $nx ring_x $ring_x ring_y $ring_y]
}

proc head_x {name k} {
    dict with ::dev($name) {}
    expr {$x + ($k - ($nx - 1) / 2.0) * 0.83}
}

proc head_y {name side} {
    dict with ::dev($name) {}
    expr {$y + $side * ($l / 2.0 + 1.0)}
}

# metal1 from the head of segment k to that of segment k + 1, at the top (1) or bottom (-1)
proc link {name k side} {
    hbar metal1 [head_y $name $side] [expr {[head_x $name $k] - 0.125}] [expr {[head_x $name [expr {$k + 1}]] + 0.125}] 0.6
}

# count segments in series from segment first, the first join on side and the rest alternating
proc chain {name first count side} {
    for {set k $first} {$k < $first + $count - 1} {incr k} {
        link $name $k $side
        set side [expr {-$side}]
    }
}

# segments joined at alternate ends, so that both free ends lie at the bottom
proc serpentine {name} {
    chain $name 0 [dict get $::dev($name) nx] 1
}

# MIM array; its bottom plates are joined into one sheet of metal3. The
# generator spaces the units by 3.06 um across and 1.6 um down and puts each
# bottom-plate strap on metal4 at the right side of its unit.
proc mim {name x y w l {nx 1} {ny 1} {flip 0}} {
    place $name cap_mim_m3_1 $x $y w $w l $l nx $nx ny $ny
    if {$flip} {
        select cell $name
        sideways
        lassign [box values] x1 y1 x2 y2
        move to [um [expr {$x1 + $x - ($x1 + $x2) / 2.0}]] [um [expr {$y1 + $y - ($y1 + $y2) / 2.0}]]
        select clear
    }
    set pitch_x [expr {$w + 3.06}]
    set pitch_y [expr {$l + 1.6}]
    set half_x [expr {($nx * $pitch_x - 1.2) / 2.0}]
    set half_y [expr {($ny * $pitch_y - 1.2) / 2.0}]
    set ::dev($name) [dict create x $x y $y w $w l $l nx $nx ny $ny flip $flip \
        pitch_x $pitch_x pitch_y $pitch_y half_x $half_x half_y $half_y]
    rect metal3 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# centre of the top plate in column i and row j, counted from the lower left
proc plate_x {name i} {
    dict with ::dev($name) {}
    if {$flip} { set i [expr {$nx - 1 - $i}] }
    set offset [expr {-$half_x + $i * $pitch_x + 0.2 + $w / 2.0}]
    expr {$flip ? $x - $offset : $x + $offset}
}

proc plate_y {name j} {
    dict with ::dev($name) {}
    expr {$y - $half_y + $j * $pitch_y + 0.2 + $l / 2.0}
}

# metal4 from every column's top plate to a bar beyond the top (1) or bottom (-1) edge
proc top_bar {name side} {
    dict with ::dev($name) {}
    set row [expr {$side > 0 ? $ny - 1 : 0}]
    set bar [expr {$y + $side * ($half_y + 1.5)}]
    for {set i 0} {$i < $nx} {incr i} {
        vbar metal4 [plate_x $name $i] [plate_y $name $row] [expr {$bar + $side * 0.5}] 1.0
    }
    hbar metal4 $bar [expr {[plate_x $name 0] - 0.5}] [expr {[plate_x $name [expr {$nx - 1}]] + 0.5}] 1.0
    return $bar
}

# detector

cellname create detector
load detector
cellname delete (UNNAMED)
box values 0 0 0 0

# feedback capacitor, open to the right so that VG enters from the side
set cf_unit [expr {round(158.0 / 6 * 200) / 200.0}]
mim cf 87.57 83.19 $cf_unit $cf_unit 6 6 1
top_bar cf 1
pin VSS metal3 170 160

# front row: common gate, cascode and output clamp
mos mn1 nfet_01v8_lvt 181.5 6.5 5 0.5 2
mos mn2 nfet_01v8_lvt 185.5 6.5 4 0.5 1
set mcl_fingers [expr {max(1, int(ceil($mcl_width / 5.0)))}]
set mcl_x [expr {188.55 + $mcl_fingers * 0.395 + 0.655}]
mos mcl $mcl_device $mcl_x 6.5 [expr {double($mcl_width) / $mcl_fingers}] 0.5 $mcl_fingers
set hub [expr {$mcl_x + [dict get $dev(mcl) ring_x] + 0.085}]

# SRC from the bottom edge onto the middle stripe, narrow where it crosses the gates; N1 on the outer ones
vbar metal2 [sd mn1 1] 0 3.0 1.2
vbar metal2 [sd mn1 1] 2.8 6.3 0.32
via via1 [sd mn1 1] 5.2 0.26 1.8
pin SRC metal2 [sd mn1 1] 0.3
via via1 [sd mn1 0] 7.8 0.26 1.6
via via1 [sd mn1 2] 7.8 0.26 1.6
via via1 [sd mn2 0] 7.65 0.26 1.3
hbar metal2 7.8 [expr {[sd mn1 0] - 0.16}] [expr {[sd mn2 0] + 0.16}] 1.66

# VG: gate contacts up, then left into the plate of Cf
gate_bar mn1 1
set vg_x 178.355
vbar metal1 181.05 [gate_y mn1 1] 10.65 0.3
hbar metal1 10.5 [expr {$vg_x - 0.16}] 181.2 0.3
stack $vg_x 10.5 1 4
hbar metal4 10.5 174.2 [expr {$vg_x + 0.27}] 0.8
pin VG metal4 175.5 10.5

# DET_OUT along the row on metal2, MCL with alternate stripes on VDD
via via1 [sd mn2 1] 7.65 0.26 1.3
for {set k 0} {$k <= $mcl_fingers} {incr k} {
    if {$k % 2} {
        via via1 [sd mcl $k] 5.2 0.26 1.0
        vbar metal2 [sd mcl $k] 1.0 5.5 0.32
    } else {
        via via1 [sd mcl $k] 7.65 0.26 1.3
    }
}
set mp2_x [expr {$hub + 5.5}]
mos mp2 pfet_01v8_lvt $mp2_x 6.5 5 0.5 2
via via1 [sd mp2 1] 7.65 0.26 1.3
set det_x 218.675
hbar metal2 7.65 [expr {[sd mn2 1] - 0.16}] [expr {$det_x + 0.2}] 1.36
stack $det_x 7.65 2 4

# clamp gate
gate_bar mcl 1
vbar metal1 $mcl_x [gate_y mcl 1] 11.2 0.3
pin VREF metal1 $mcl_x 11.0

# substrate taps of the front row
tap mn1 s
tap mn2 s
tap mcl s
foreach name {mn1 mn2 mcl} {
    dict with dev($name) {}
    rect metal1 [expr {$x - $ring_x + 0.34}] 2.2 [expr {$x + $ring_x - 0.34}] [expr {$y - $ring_y}]
}
hbar metal1 2.45 176.4 $hub 0.5
stack 176.6 2.45 1 3
hbar metal3 2.45 174.8 176.85 0.5

# supply rail
hbar metal2 1.15 187.5 [expr {max(350, 232 + ($load_length - 10) / 2.0 + ($load_fingers - 0.5) * ($load_length + 1.9))}] 1.5
pin VDD metal2 300 1.15

# boost pair, MB2 from VG and MB1 from DET_OUT
mos mb2 nfet_01v8_lvt [expr {$vg_x + 0.645}] 15 0.42 1
set mb1_x [expr {$hub + 1.05}]
mos mb1 nfet_01v8 $mb1_x 15 0.42 1
via via1 $vg_x 15
vbar metal2 $vg_x 10.5 15 0.32
tie mb2 1 1
via via1 [sd mb2 1] 15
via via1 [sd mb1 0] 15
hbar metal2 15 [sd mb2 1] [sd mb1 0] 0.32
vbar metal2 $mb1_x 7.65 14.3 0.32
via via1 $mb1_x 14.1
rect metal1 [expr {$mb1_x - 0.15}] 14.0 [expr {$mb1_x + 0.15}] 14.55
stack [sd mb1 1] 15 1 3
vbar metal3 [sd mb1 1] 1.15 15 0.5
stack [sd mb1 1] 1.15 2 3

# their taps go up to the bottom plate of CVB
foreach {name x} [list mb2 [expr {$vg_x - 0.155}] mb1 [expr {$mb1_x - 0.5}]] {
    tap $name n
    vbar metal1 $x 15.9 16.9 0.3
    stack $x 16.75 1 3
    vbar metal3 $x 16.75 18.5 0.5
}

# cascode gate: RVB from VBNC and the bypass CVB
mim cvb 188 28 20 20 1 1 1
hbar metal3 20 175 177.2 0.5
gate_bar mn2 1
vbar metal1 [dict get $dev(mn2) x] [gate_y mn2 1] 16.45 0.3
stack [dict get $dev(mn2) x] 16.3 1 4
vbar metal4 [dict get $dev(mn2) x] 16.3 19.5 0.8
resistor rvb 203.5 28 12.5 8
serpentine rvb
stack [head_x rvb 0] [head_y rvb -1] 1 4
hbar metal4 [head_y rvb -1] 198.0 [head_x rvb 0] 0.8
pin VBNC metal1 [head_x rvb 7] [head_y rvb -1]
tap rvb w
stack [expr {203.5 - [dict get $dev(rvb) ring_x]}] 30 1 3
hbar metal3 30 198.8 [expr {203.5 - [dict get $dev(rvb) ring_x]}] 0.5

# output load: CL, and the damping resistor to VSS
set cl_x [expr {216.43 - ($cl_side + 1.86) / 2.0}]
set cl_left [expr {$cl_x - ($cl_side + 1.86) / 2.0}]
mim cl $cl_x 12 $cl_side $cl_side 1 1 1
hbar metal3 17.5 198.5 [expr {$cl_left + 1.18}] 1.0
vbar metal3 [expr {$cl_left + 0.93}] [expr {12 + ($cl_side + 0.4) / 2.0 - 0.5}] 18.0 0.5
hbar metal4 12 [expr {$cl_x + ($cl_side + 1.86) / 2.0 - 1.0}] [expr {$det_x + 0.4}] 0.8
set rd_segments [expr {2 * int(ceil($rd_length / 380.0))}]
set rd_segment [expr {double($rd_length) / $rd_segments}]
set rd_x [expr {$det_x - ($rd_segments - 1) * 0.415}]
set rd_y [expr {40.6 + $rd_segment / 2.0 + 2.645}]
resistor rd $rd_x $rd_y $rd_segment $rd_segments
serpentine rd
stack $det_x [head_y rd -1] 1 4
vbar metal4 $det_x 7.65 [head_y rd -1] 0.8
pin DET_OUT metal4 $det_x 30
tap rd s
vbar metal1 [head_x rd 0] [head_y rd -1] [expr {$rd_y - [dict get $dev(rd) ring_y]}] 0.25
set rd_ground [expr {$rd_x - [dict get $dev(rd) ring_x] + 0.7}]
stack $rd_ground [expr {$rd_y - [dict get $dev(rd) ring_y]}] 1 3
hbar metal3 [expr {$rd_y - [dict get $dev(rd) ring_y]}] 174.8 $rd_ground 0.5

# MP2 cascode: N2 on the outer stripes, IBDC gate
via via1 [sd mp2 0] 5.1 0.26 1.6
via via1 [sd mp2 2] 5.1 0.26 1.6
hbar metal2 5.1 [expr {[sd mp2 0] - 0.16}] 223.2 1.86
vbar metal2 223 5.1 10 0.4
gate_bar mp2 1
set ibdc_x [expr {$mp2_x + 0.4}]
vbar metal1 $ibdc_x [gate_y mp2 1] 17.5 0.3
via via1 $ibdc_x 17.5
hbar metal2 17.5 [expr {$ibdc_x - 0.16}] 333.2 0.3
pin IBDC metal2 210 17.5
via mcon [expr {$mp2_x - 0.7}] [expr {6.5 - [dict get $dev(mp2) ring_y]}] 0.6 0.17
rect metal1 [expr {$mp2_x - 1.0}] 0.9 [expr {$mp2_x - 0.4}] [expr {6.5 - [dict get $dev(mp2) ring_y] + 0.145}]
via via1 [expr {$mp2_x - 0.7}] 1.15

# load mirror: MPD's two fingers on either side of MP1's middle one, a dummy at each end
set roles {dummy mp1 mp1 mp1 mpd mp1 mpd mp1 mp1 mp1 dummy}
set load_pitch [expr {$load_length + 1.9}]
set load_start [expr {232 + ($load_length - 10) / 2.0}]
set load_end [expr {$load_start + ([llength $roles] - 2) * $load_pitch}]
hbar metal2 10 222.8 [expr {$load_end + ($load_length + 0.29) / 2.0 + 0.16}] 0.6
hbar metal1 3.3 242.0 $load_end 0.4

# sources on metal4 buses along the row, S1 below SD, each over every finger
array set source_bus {mp1 5.9 mpd 7.1}

# the row's n-well carried under MP1's gate line, so that VBPF's wiring
# couples to VDD and not to the substrate. It ends inside the end dummies,
# so that every finger of MP1 and MPD has the same well edges.
set well_inset 4.0
rect nwell [expr {$load_start + $well_inset}] 2.6 \
    [expr {$load_start + ([llength $roles] - 1) * $load_pitch - $well_inset}] 5.0
for {set k 0} {$k < [llength $roles]} {incr k} {
    set name load$k
    set x [expr {$load_start + $k * $load_pitch}]
    set role [lindex $roles $k]
    mos $name pfet_01v8 $x 6.5 $load_width $load_length
    set source [sd $name 0]
    if {$role eq "dummy"} {
        set ring_top [expr {6.5 + [dict get $dev($name) ring_y]}]
        via via1 $source 6.5 0.26 0.6
        vbar metal2 $source 1.0 6.8 0.32
        via mcon [expr {$source + 0.845}] $ring_top 2.2 0.17
        via via1 [expr {$source + 0.545}] $ring_top
        rect metal2 [expr {$source - 0.155}] 6.3 [expr {$source + 0.845}] [expr {$ring_top + 0.17}]
    } else {
        # ring to VDD on its west side, so that the source is free for S1 or SD
        set ring_west [expr {$x - [dict get $dev($name) ring_x]}]
        via mcon $ring_west 5.3
        via via1 $ring_west 5.3
        vbar metal2 $ring_west 1.0 5.46 0.32
        stack $source $source_bus($role) 1 4
    }
    switch $role {
        mp1 {
            via via1 [sd $name 1] 6.5 0.26 0.6
            vbar metal2 [sd $name 1] 6.5 10 0.32
            vbar metal1 $x 3.3 [gate_y $name -1] 0.3
        }
        mpd {
            tie $name 1 1
            vbar metal1 $x [gate_y $name 1] 12.65 0.3
            via via1 $x 12.5
            set mpd_x $x
        }
        dummy {
            via via1 [sd $name 1] 6.5 0.26 0.6
            vbar metal2 [sd $name 1] 1.0 6.8 0.32
            tie $name 0 -1
        }
    }
}

# source resistors in one array over an n-well on VDD, RS1's segments in the
# middle and RSD's in two halves either side, so that their ratio holds along
# both axes. The halves have an odd count and meet over RS1's top heads.
set rs1_segments [expr {int(round($rs1_length / double($rs_segment)))}]
set rsd_half [expr {int(round($rsd_length / (2.0 * $rs_segment)))}]
set rs_x 455
# the ring lies 2.69 um beyond the segments' ends; its foot is put at 13.5
set rs_y [expr {13.5 + $rs_segment / 2.0 + 2.69}]
resistor rs $rs_x $rs_y $rs_segment [expr {$rs1_segments + 2 * $rsd_half}] n_guard 1
set rs1_first $rsd_half
set rsd_second [expr {$rsd_half + $rs1_segments}]
set rs_last [expr {$rsd_second + $rsd_half - 1}]
chain rs 0 $rsd_half 1
chain rs $rs1_first $rs1_segments 1
chain rs $rsd_second $rsd_half -1
foreach k [list [expr {$rsd_half - 1}] $rsd_second] {
    via via1 [head_x rs $k] [head_y rs 1]
}
hbar metal2 [head_y rs 1] [expr {[head_x rs [expr {$rsd_half - 1}]] - 0.16}] [expr {[head_x rs $rsd_second] + 0.16}] 0.32

# VDD ends and ring to the rail
tap rs s
set rs_foot [expr {$rs_y - [dict get $dev(rs) ring_y]}]
foreach k [list $rs1_first $rs_last] {
    vbar metal1 [head_x rs $k] [head_y rs -1] $rs_foot 0.25
}
set rs_supply [expr {$rs_x + 6.0}]
stack $rs_supply $rs_foot 1 3
vbar metal3 $rs_supply 1.15 $rs_foot 0.5
stack $rs_supply 1.15 2 3

# S1 and SD down to their buses
set sd_x [head_x rs 0]
set s1_x [head_x rs [expr {$rsd_second - 1}]]
foreach {role end_x} [list mpd $sd_x mp1 $s1_x] {
    stack $end_x [head_y rs -1] 1 3
    vbar metal3 $end_x $source_bus($role) [head_y rs -1] 0.5
    via via3 $end_x $source_bus($role)
    hbar metal4 $source_bus($role) [expr {[sd load1 0] - 0.27}] [expr {$end_x + 0.27}] 0.54
}

# gate filter resistor from IBD at its foot to VBPF at its head, in an
# n-well on VDD so that its charge follows the supply
set rpf_segment [expr {double($rpf_length) / $rpf_segments}]
set rpf_top [expr {$rpf_segments - 1}]
resistor rpf 370 [expr {31.2 + $rpf_segment / 2.0 + 1.0}] $rpf_segment $rpf_segments n_guard 1
serpentine rpf
set rpf_west [expr {370 - [dict get $dev(rpf) ring_x]}]
hbar metal2 12.5 262 [expr {max([head_x rpf 0], $mpd_x) + 0.16}] 0.32
pin IBD metal2 262 12.5
via via1 [head_x rpf 0] [head_y rpf -1]
vbar metal2 [head_x rpf 0] 12.5 [head_y rpf -1] 0.32
tap rpf w
stack $rpf_west 50 1 3
hbar metal3 50 320 $rpf_west 0.5

# VBPF to MP1's gates
set vbpf_x 242.22
stack $vbpf_x 20 1 4
vbar metal3 $vbpf_x 3.3 20 0.5
stack $vbpf_x 3.3 1 3

# MIM of the VBPF filter, VDD below and VBPF above
mim cpf 276 74 20 20 4 4

# the VDD plate carried under VBPF's metal4 bars, as a shield from the substrate
set sheet [dict get $dev(cpf) half_x]
rect metal3 [expr {276 - $sheet}] [expr {74 - $sheet - 2.5}] [expr {276 + $sheet}] [expr {74 + $sheet + 2.5}]
rect metal3 [expr {276 + $sheet - 1}] [expr {74 + $sheet + 0.5}] [expr {[head_x rpf $rpf_top] + 1.0}] [expr {74 + $sheet + 2.5}]
set bar [top_bar cpf -1]
vbar metal4 $vbpf_x 20 $bar 0.8
# MOS gate under CPF in three rows, each within latch-up reach of its ring:
# top gate contacts to VBPF, stripes and rings to VDD
foreach {name y} {mcf0 44 mcf1 72 mcf2 100} {
    mos $name pfet_01v8 276 $y 24 19 4 botc 0
    gate_bar $name 1
    via via1 [expr {[sd $name 4] - 1.0}] [gate_y $name 1]
    set foot [expr {$y - [dict get $dev($name) ring_y]}]
    tap $name s
    for {set k 0} {$k <= 4} {incr k} {
        vbar metal1 [sd $name $k] $foot [expr {$y - 11.5}] 0.3
    }
    via via1 250 $foot
}
vbar metal2 [expr {[sd mcf0 4] - 1.0}] [gate_y mcf0 1] [gate_y mcf2 1] 0.32
vbar metal1 250 26.8 [expr {44 - [dict get $dev(mcf0) ring_y]}] 0.4
vbar metal2 250 26.8 [expr {100 - [dict get $dev(mcf2) ring_y]}] 0.32
stack 250 26.8 1 3
set gate_top [gate_y mcf2 1]
hbar metal2 $gate_top [expr {[sd mcf2 4] - 1.16}] [expr {[head_x rpf $rpf_top] + 0.16}] 0.32
vbar metal2 [head_x rpf $rpf_top] $gate_top [head_y rpf 1] 0.32
set top [top_bar cpf 1]
hbar metal4 $top [expr {[plate_x cpf 3] + 0.5}] [head_x rpf $rpf_top] 1.0
vbar metal4 [head_x rpf $rpf_top] [head_y rpf 1] $top 0.8
stack [head_x rpf $rpf_top] [head_y rpf 1] 1 4
stack 321 1.15 2 3
vbar metal3 321 1.15 32 0.5

# IBDC diode MPC and its bypass CPC
mos mpc pfet_01v8 230 25.5 0.42 20
tie mpc 0 1
via via1 [sd mpc 0] 25.5
vbar metal2 [sd mpc 0] 17.5 25.5 0.32
stack [sd mpc 1] 25.5 1 3
vbar metal3 [sd mpc 1] 25.5 32 0.5
via mcon 236 [expr {25.5 + [dict get $dev(mpc) ring_y]}] 6.0 0.17
stack 236 [expr {25.5 + [dict get $dev(mpc) ring_y]}] 1 3
vbar metal3 236 [expr {25.5 + [dict get $dev(mpc) ring_y]}] 32 0.5
mim cpc 333 38 10 10
hbar metal3 38 321 327.5 0.5
stack 333 17.5 2 4
vbar metal4 333 17.5 34 0.8

writeall force
gds write detector

# OTA

cellname create ota
load ota
box values 0 0 0 0
set centre 18

# supply rails
hbar metal2 1.25 0 36 1.5
pin VSS metal2 1 1.25
hbar metal2 25 0 36 1.5
pin VDD metal2 1 25

# NMOS mirror, common centroid: M3 diode and M4 output as two fingers each
set roles {dummy m3 m4 m4 m3 dummy}
for {set k 0} {$k < 6} {incr k} {
    set name mirror$k
    set x [expr {$centre + ($k - 2.5) * 5.9}]
    set role [lindex $roles $k]
    mos $name nfet_01v8 $x 5 0.5 4
    via via1 [sd $name 0] 5
    vbar metal2 [sd $name 0] 1.0 5.16 0.32
    via mcon [expr {$x - 1.9}] 3.965 1.4 0.17
    via via1 [expr {$x - 2.0}] 3.965
    rect metal2 [expr {$x - 2.3}] 3.8 [expr {$x - 1.84}] 5.16
    switch $role {
        m3 {
            tie $name 1 1
            vbar metal1 $x [gate_y $name 1] 6.95 0.3
        }
        m4 {
            via via1 [sd $name 1] 5
            vbar metal2 [sd $name 1] 5 9.5 0.32
            vbar metal1 $x [gate_y $name 1] 6.95 0.3
        }
        dummy {
            via via1 [sd $name 1] 5
            vbar metal2 [sd $name 1] 1.0 5.16 0.32
            tie $name 0 -1
        }
    }
}

# DA: gates of both and the diode's drains
hbar metal1 6.8 [expr {$centre - 1.5 * 5.9 - 0.15}] [expr {$centre + 1.5 * 5.9 + 0.15}] 0.3
set da_x [expr {$centre - 1.5 * 5.9}]
stack $da_x 6.8 1 3
vbar metal3 $da_x 6.8 8.0 0.5

# tracks: DA on metal3, OUT on metal2 and INP on metal1 below the pair, TAIL on metal2 and INN on metal1 above it
hbar metal3 8.0 [expr {$da_x - 0.25}] [expr {$centre + 1.5 * 3.9 + 1.145 + 0.25}] 0.5
hbar metal2 9.5 [expr {$centre - 0.5 * 3.9 + 1.145 - 0.16}] [expr {$centre + 0.5 * 5.9 + 2.145 + 0.16}] 0.3
pin OUT metal2 [expr {$centre + 3}] 9.5
hbar metal1 11.5 [expr {$centre - 1.5 * 3.9 - 0.15}] [expr {$centre + 1.5 * 3.9 + 0.15}] 0.3
pin INP metal1 $centre 11.5
hbar metal2 16 [expr {$centre - 2.5 * 3.9 - 1.4}] [expr {$centre + 2.5 * 3.9 + 1.3}] 0.4
hbar metal1 17 [expr {$centre - 0.5 * 3.9 - 0.15}] [expr {$centre + 0.5 * 3.9 + 0.15}] 0.3
pin INN metal1 $centre 17

# PMOS input pair, common centroid: M1 and M2 as two fingers each
set roles {dummy m1 m2 m2 m1 dummy}
for {set k 0} {$k < 6} {incr k} {
    set name pair$k
    set x [expr {$centre + ($k - 2.5) * 3.9}]
    set role [lindex $roles $k]
    mos $name pfet_01v8_lvt $x 13.5 1 2
    via via1 [sd $name 0] 13.5
    vbar metal2 [sd $name 0] 13.34 16 0.32
    via mcon [expr {$x - 1.1}] 14.83 1.0 0.17
    via via1 [expr {$x - 1.2}] 14.83
    rect metal2 [expr {$x - 1.36}] 13.34 [expr {$x - 1.0}] 15.0
    switch $role {
        m1 {
            stack [sd $name 1] 13.5 1 3
            vbar metal3 [sd $name 1] 8.0 13.5 0.5
            vbar metal1 $x 11.5 [gate_y $name -1] 0.3
        }
        m2 {
            via via1 [sd $name 1] 13.5
            vbar metal2 [sd $name 1] 9.5 13.5 0.32
            vbar metal1 $x [gate_y $name 1] 17.0 0.3
        }
        dummy {
            via via1 [sd $name 1] 13.5
            vbar metal2 [sd $name 1] 13.34 16 0.32
            tie $name 0 -1
        }
    }
}

# tail source
mos mt pfet_01v8 $centre 21 0.42 $mt_length
via via1 [sd mt 1] 21
vbar metal2 [sd mt 1] 16 21 0.32
via via1 [sd mt 0] 21
vbar metal2 [sd mt 0] 21 25 0.32
gate_bar mt 1
vbar metal1 $centre [gate_y mt 1] 23.8 0.3
pin VBPO metal1 $centre 23.6
via mcon [expr {$centre - 3.0}] [expr {21 + [dict get $dev(mt) ring_y]}] 2.0 0.17
via via1 [expr {$centre - 3.0}] [expr {21 + [dict get $dev(mt) ring_y]}]
vbar metal2 [expr {$centre - 3.0}] [expr {21 + [dict get $dev(mt) ring_y]}] 25 0.32

writeall force
gds write ota
quit -noprompt
