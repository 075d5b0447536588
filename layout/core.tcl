# core: drawn power path
#
# Run from the output folder: magic -dnull -noconsole -rcfile <sky130A.magicrc> core.tcl
# Writes core.gds. Units are um; x = 0 is the axis between the coil ends.
#
# Straps are sized by the conservative rule of 1 um of width per mA on every metal layer (met1's
# rule applied to met2 and met3, which are as thick or thicker): the coil-end and VOUT straps on
# met3 are at least 30 um wide wherever the 30 mA of inrush flows along them.

set pitch 0.79 ;# finger pitch of the generators at L 0.5

# ------------------------------------------------------------------------------------------------
# drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A kit device from its generator, centred on (cx, cy); mirrored about its own vertical axis if asked.
proc device {name kind cx cy mirror args} {
    box values 0 0 0 0
    magic::gencell sky130::$kind $name guard 0 {*}$args
    select cell $name
    if {$mirror} {sideways}
    set b [box values]
    set w [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    set h [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
    move to [format %.3f [expr {$cx - $w / 2.0}]]um [format %.3f [expr {$cy - $h / 2.0}]]um
    select clear
}

# A via1 with met1 and met2 carried 0.06 um past it along dir (y or x)
proc via1 {x1 y1 x2 y2 {dir y}} {
    set gx [expr {$dir eq "x" ? 0.06 : 0}]
    set gy [expr {$dir eq "y" ? 0.06 : 0}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]
    }
    rect via1 $x1 $y1 $x2 $y2
}

# x of each source/drain column of an nf-finger device of pitch p centred on cx
proc columns {cx nf p} {
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$cx + ($k - $nf / 2.0) * $p}]
    }
    return $xs
}

# Columns of one parity (0 even, 1 odd) joined to a met2 plate y1..y2, the plate to met3 by via2
# between them; x1..x2 is the plate's extent.
proc plate {xs parity x1 x2 y1 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    set k 0
    foreach x $xs {
        if {$k % 2 == $parity} {
            via1 [expr {$x - 0.13}] [expr {$y1 + 0.1}] [expr {$x + 0.13}] [expr {$y2 - 0.1}]
        } else {
            rect via2 [expr {$x - 0.2}] [expr {$y1 + 0.1}] [expr {$x + 0.2}] [expr {$y2 - 0.1}]
        }
        incr k
    }
}

# A tap ring of width w centred on the rectangle x1 y1 x2 y2: tap, contact, li, mcon and met1.
proc ring {tap contact x1 y1 x2 y2 {w 0.6}} {
    set h [expr {$w / 2.0}]
    foreach {a b c d} [list \
            [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}] \
            [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}] \
            [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}] \
            [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]] {
        rect $tap $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    set c 0.09
    foreach {a b cc d} [list \
            [expr {$x1 - $c}] [expr {$y1 - $c}] [expr {$x2 + $c}] [expr {$y1 + $c}] \
            [expr {$x1 - $c}] [expr {$y2 - $c}] [expr {$x2 + $c}] [expr {$y2 + $c}] \
            [expr {$x1 - $c}] [expr {$y1 - $c}] [expr {$x1 + $c}] [expr {$y2 + $c}] \
            [expr {$x2 - $c}] [expr {$y1 - $c}] [expr {$x2 + $c}] [expr {$y2 + $c}]] {
        rect $contact $a $b $cc $d
        rect viali $a $b $cc $d
    }
}

# met1 (at x, y) up to met3: via1 and via2 side by side on a met2 patch
proc stack {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 1.25}] [expr {$y + 0.3}]
    via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x + 0.65}] [expr {$y - 0.2}] [expr {$x + 1.05}] [expr {$y + 0.2}]
}

proc label_port {name layer x y n} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $n
}

cellname create core
load core
snap internal

# ------------------------------------------------------------------------------------------------
# floorplan

set xpass 22.355  ;# centre of MP1 (-) and MP2 (+), and of MN1 and MN2 below them
set yn -22.0      ;# centre of the clamp row

# ------------------------------------------------------------------------------------------------
# pass row: MP1 | MPD | MP2, then MS1, in one n-well on VB

device XMP1 sky130_fd_pr__pfet_g5v0d10v5 -$xpass 0 0 w 10 l 0.5 nf 48
device XMPD sky130_fd_pr__pfet_g5v0d10v5 0 0 0 w 10 l 0.5 nf 1
device XMP2 sky130_fd_pr__pfet_g5v0d10v5 $xpass 0 1 w 10 l 0.5 nf 48
device XMS1 sky130_fd_pr__pfet_g5v0d10v5 46 0 0 w 2 l 1 nf 1

# coil-end plates below, VOUT plates above; MP2 mirrors MP1
set mp1 [columns -$xpass 48 $pitch]
set mp2 [lreverse [columns $xpass 48 $pitch]]
plate $mp1 0 -41.6 -3.1 -4.9 -0.25
plate $mp1 1 -41.6 -3.1 0.25 4.9
plate $mp2 0 3.1 41.6 -4.9 -0.25
plate $mp2 1 3.1 41.6 0.25 4.9

# shared gate
rect metal1 -41.6 5.205 41.6 5.6
rect metal1 -41.6 -5.6 41.6 -5.205
via1 -41.5 5.27 -41.2 5.55
rect metal2 -49.0 5.2 -41.1 5.7

# MPD: drain to DET on a met2 strip to the north edge, source to VOUT
rect metal2 -0.545 -4.9 -0.245 13.0
via1 -0.525 -4.8 -0.265 4.8
rect metal2 0.245 0.25 1.2 4.9
via1 0.265 0.35 0.525 4.8
rect via2 0.75 0.35 1.15 4.8

# MS1: VOUT on a met2 line south to MCL's gate, VB to the ring, gate CD on a met2 line south
rect metal2 45.205 -25.05 45.505 2.6
via1 45.225 -0.9 45.485 -0.1
rect metal2 45.1 1.7 45.6 2.6
rect via2 45.15 1.8 45.55 2.5
rect metal1 46.53 -0.5 49.3 0.5
rect metal2 45.85 -28.8 46.15 1.5
rect metal1 45.6 1.205 46.4 1.46
via1 45.87 1.2 46.13 1.46

# VB ring round the pass well
rect nwell -43.75 -7.75 49.75 7.75
ring mvnsd mvnsc -43 -7 49 7

# ------------------------------------------------------------------------------------------------
# collector ring, on VOUT: the electrons that a coil end injects below ground land on the output
# capacitor; on VB, a weak rail of a few uA, they would pull the well down and help trigger the
# p+/n-well/p-sub/n+ thyristor

rect nwell -48.25 10.25 54.25 12.25
rect nwell -48.25 -12.25 54.25 -10.25
rect nwell -48.25 -12.25 -46.25 12.25
rect nwell 52.25 -12.25 54.25 12.25
ring mvnsd mvnsc -47.25 -11.25 53.25 11.25
via1 45.205 -11.4 45.505 -11.1

# ------------------------------------------------------------------------------------------------
# clamp row: MN1 | MN2, mirrored, cross-coupled; drains above, sources below

device XMN1 sky130_fd_pr__nfet_g5v0d10v5 -$xpass $yn 0 w 10 l 0.5 nf 40
device XMN2 sky130_fd_pr__nfet_g5v0d10v5 $xpass $yn 1 w 10 l 0.5 nf 40
set mn1 [columns -$xpass 40 $pitch]
set mn2 [lreverse [columns $xpass 40 $pitch]]
plate $mn1 1 -38.45 -6.26 [expr {$yn + 0.25}] [expr {$yn + 4.9}]
plate $mn1 0 -38.45 -6.26 [expr {$yn - 4.9}] [expr {$yn - 0.25}]
plate $mn2 1 6.26 38.45 [expr {$yn + 0.25}] [expr {$yn + 4.9}]
plate $mn2 0 6.26 38.45 [expr {$yn - 4.9}] [expr {$yn - 0.25}]

# gate bars
foreach {a b} {-38.45 -6.26 6.26 38.45} {
    rect metal1 $a [expr {$yn + 5.16}] $b [expr {$yn + 5.5}]
    rect metal1 $a [expr {$yn - 5.5}] $b [expr {$yn - 5.16}]
}
# MN1's gate to AC2, across the axis on met2
via1 -7.0 [expr {$yn + 5.2}] -6.6 [expr {$yn + 5.46}] x
rect metal2 -7.1 [expr {$yn + 5.2}] 8.5 [expr {$yn + 5.75}]
rect via2 7.9 [expr {$yn + 5.3}] 8.4 [expr {$yn + 5.65}]
# MN2's gate to AC1, one track higher
via1 10.0 [expr {$yn + 5.2}] 10.4 [expr {$yn + 5.46}] x
rect metal2 9.9 [expr {$yn + 5.2}] 10.5 [expr {$yn + 7.3}]
rect metal2 -10.5 [expr {$yn + 6.7}] 10.5 [expr {$yn + 7.3}]
rect via2 -10.4 [expr {$yn + 6.8}] -10.0 [expr {$yn + 7.2}]

# ------------------------------------------------------------------------------------------------
# natives beside the well: MW (coil end to VB) above MC (coil end to CD), one pair each side

foreach {side ac} {-1 AC1 1 AC2} {
    set cx [expr {45.5 * $side}]
    set mirror [expr {$side > 0}]
    device XMW[expr {$side < 0 ? 1 : 2}] sky130_fd_pr__nfet_05v0_nvt $cx -17.5 $mirror w 1 l 4 nf 1
    device XMC[expr {$side < 0 ? 1 : 2}] sky130_fd_pr__nfet_05v0_nvt $cx -20.5 $mirror w 1 l 4 nf 1
    set xin [expr {$side * 43.355}]
    set xout [expr {$side * 47.645}]
    # drains and gates on the coil end, one bar up to the strap
    set b1 [expr {$side < 0 ? -43.6 : 43.24}]
    set b2 [expr {$side < 0 ? -43.24 : 43.6}]
    rect metal1 $b1 -21.0 $b2 -16.61
    foreach y {-17.5 -20.5} {
        set g1 [expr {$side < 0 ? -44.5 : 43.24}]
        set g2 [expr {$side < 0 ? -43.24 : 44.5}]
        rect metal1 $g1 [expr {$y + 0.2}] $g2 [expr {$y + 0.89}]
    }
    via1 $b1 -19.0 $b2 -18.6
    set p1 [expr {$side < 0 ? -43.7 : 42.6}]
    set p2 [expr {$side < 0 ? -42.6 : 43.7}]
    rect metal2 $p1 -19.1 $p2 -17.6
    set v1 [expr {$side < 0 ? -43.3 : 42.9}]
    set v2 [expr {$side < 0 ? -42.9 : 43.3}]
    rect via2 $v1 -18.2 $v2 -17.8
    # MW's source up to the VB ring
    via1 [expr {$xout - 0.13}] -17.9 [expr {$xout + 0.13}] -17.55
    via1 [expr {$xout - 0.13}] -20.9 [expr {$xout + 0.13}] -20.55
}
# strap extensions over the natives' bars
rect metal3 -44.0 -21.0 -41.6 -7.0
rect metal3 41.6 -21.0 44.0 -7.0
# VB from the west natives: north, then east onto the ring
rect metal2 -47.8 -17.95 -47.5 -6.7
rect metal2 -47.8 -7.3 -42.0 -6.7
via1 -42.6 -7.15 -42.2 -6.85
# VB from the east natives: north onto the ring
rect metal2 47.5 -17.95 47.8 -6.7
via1 47.5 -7.15 47.8 -6.85
# CD from MC1 along the south edge, and from MC2
rect metal2 -47.8 -28.8 -47.5 -20.5
rect metal2 -47.8 -28.8 62.3 -28.2
rect metal2 45.85 -20.65 47.8 -20.35

# ------------------------------------------------------------------------------------------------
# carrier detector: leaker MCL and capacitor CCD on CD

device XMCL sky130_fd_pr__nfet_g5v0d10v5 52 -25.5 0 w 0.42 l 20 nf 1
# gate to VOUT
rect metal1 45.1 -25.15 45.6 -24.5
via1 45.225 -24.95 45.485 -24.6
# drain to CD from below
rect metal2 62.03 -28.8 62.33 -25.3
via1 62.05 -25.63 62.31 -25.37
# source to the GND ring
rect metal1 41.4 -29.8 41.85 -25.3

device XCCD sky130_fd_pr__cap_mim_m3_1 60 -19.5 0 w 10 l 10
# top plate out on met4, down to the CD line
rect metal4 52.0 -20.0 54.6 -19.0
rect metal3 50.5 -20.0 52.8 -19.0
rect via3 52.2 -19.9 52.6 -19.1
rect via2 50.6 -19.7 51.0 -19.3
rect metal2 45.85 -19.75 51.1 -19.25
# bottom plate to the GND ring
rect metal3 65.93 -23.5 68.3 -22.0
rect metal2 66.1 -23.1 68.3 -22.4
rect via2 66.2 -23.0 66.6 -22.5
via1 67.85 -23.0 68.15 -22.5

# GND ring round the NMOS
ring mvpsd mvpsc -50 -29.5 68 -13.75

# ------------------------------------------------------------------------------------------------
# straps on met3

rect metal3 -41.6 -21.8 -3.1 -0.2          ;# AC1: MP1's sources to MN1's drains
rect metal3 3.1 -21.8 41.6 -0.2            ;# AC2
rect metal3 -41.6 0.2 48.0 13.0            ;# VOUT: pass drains, north
rect metal3 -38.5 -30.3 38.5 -22.2         ;# GND: clamp sources, south
foreach x {-30 -10 10 30} {stack $x -29.5}

# ------------------------------------------------------------------------------------------------
# ports, in the order of the schematic

label_port AC1 metal3 -22 -10 1
label_port AC2 metal3 22 -10 2
label_port VOUT metal3 0 10 3
label_port VG metal2 -48.8 5.4 4
label_port VB metal1 -43 0 5
label_port DET metal2 -0.395 12.8 6
label_port GND metal3 0 -28 7

select top cell
drc check
drc catchup
puts "core: [drc list count total] Magic DRC errors"
gds write core.gds
writeall force
quit -noprompt
