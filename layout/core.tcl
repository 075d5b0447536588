# core: drawn power path, every device of ip/core.spice
#
# Run from the output folder: magic -dnull -noconsole -rcfile <sky130A.magicrc> core.tcl
# Writes core.gds. Units are um; x = 0 is the axis between the coil ends.
#
# Floorplan, north to south:
#   collector ring (VOUT) round the n-well on VB with its n+ ring:
#     MX | ME1 | MA1 | MP1 | MPD | MP2 | MA2 | ME2, the limiter's PMOS (the mirror MLM | MLO, the
#     driver's pull-up MLP under MLM) at the west end, MIP and MS1 at the east end
#   west of the rings: CH (the peak hold) and CLC (the limiter's Miller capacitor)
#   NMOS row in the p+ ring on GND: comparator | ML1 | MW1/MC1 | MQ1 | MN1 | MN2 | MQ2 | MW2/MC2 |
#     ML2 | MCL, MIR, MIN, CCD; the comparator from the west: the native followers MF1 over MF2
#     with the replica MFR under them, the native pair MLA over MLB, the VREF-biased units MLT1,
#     MLT2, MSH, MSR stacked (sources east, on GND) with their enables MLTE | MSHE | MSRE in a row
#     under them on the CD track, then MRE, MLS and MLK; VGW's sink MXR above MN1
#   limiter block in the same p+ ring: the divider capacitors in two rows (X1 above X2) and the 26
#     res_high_po units as one serpentine AC1 - X1 - RE - X2 - AC2 (400 um strips, the six of
#     425 um between X1 and X2 reaching 25 um further west)
# Long nets: CDB, VREF and VGW on met1 between the n+ ring and the collector ring; CD (met2) and
# LG (met1) along the south edge of the NMOS row; VB on met2 from the n+ ring west to the
# followers; X1, X2 and RE on met3 and AC1, AC2 on met4 down the west side.
#
# Straps are sized by the conservative rule of 1 um of width per mA on every metal layer (met1's
# rule applied to met2 and met3, which are as thick or thicker): the coil-end and VOUT straps on
# met3 are at least 30 um wide wherever the 30 mA of inrush flows along them, and the limiter
# NMOS (10 mA) sit under the coil-end straps' full height.

set pitch 0.79 ;# finger pitch of the generators at L 0.5

# ------------------------------------------------------------------------------------------------
# drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# wires of width w along y (hw) or along x (vw), centred on the given line
proc hw {layer y x1 x2 {w 0.3}} {rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]}
proc vw {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}

# A kit device from its generator, its bounding box centred on (cx, cy); mirrored about its own
# vertical axis if asked (mirror 1), or turned a quarter clockwise (mirror 2).
proc device {name kind cx cy mirror args} {
    box values 0 0 0 0
    magic::gencell sky130::$kind $name guard 0 {*}$args
    select cell $name
    if {$mirror == 1} {sideways}
    if {$mirror == 2} {clockwise 90}
    set b [box values]
    set w [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    set h [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
    move to [format %.3f [expr {$cx - $w / 2.0}]]um [format %.3f [expr {$cy - $h / 2.0}]]um
    select clear
    return $h
}

# A MOS of nf fingers of width w with its channels centred on (cx, cy). Source and drain columns
# sit at cx + (k - nf/2) (l + 0.29), k = 0 .. nf (cx -+ (l/2 + 0.145) for one finger); each
# finger's gate contacts at cy -+ (w/2 + 0.275) (NMOS) or (w/2 + 0.32) (PMOS), on met1 bars of
# l - 0.04. top/bot 0 leave out that gate contact; the generator then centres the rest, so the
# channel is put back on (cx, cy).
proc mos {name kind cx cy w l {top 1} {bot 1} {nf 1}} {
    set full [expr {$w + ([string match *pfet* $kind] ? 1.0 : 0.88)}]
    set h [device $name sky130_fd_pr__$kind $cx $cy 0 w $w l $l nf $nf topc $top botc $bot]
    set dy [expr {($full - $h) / 2.0 * ($top ? 1 : -1)}]
    if {$top != $bot} {
        select cell $name
        move [expr {$dy > 0 ? "n" : "s"}] [format %.3f [expr {abs($dy)}]]um
        select clear
    }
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

# point vias centred on (x, y): via1 (met1-met2), via2 (met2-met3), via3 (met3-met4)
proc v1 {x y {dir y}} {via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] $dir}
proc v2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc v3 {x y} {
    foreach layer {metal3 metal4} {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# met1 at (x, y) up to met3 (via1, then via2 at x + dx on the same met2); met2 up to met4 likewise
proc v12 {x y {dx 0.6}} {
    rect metal2 [expr {min($x, $x + $dx) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $x + $dx) + 0.25}] [expr {$y + 0.25}]
    v1 $x $y x
    v2 [expr {$x + $dx}] $y
}
proc v23 {x y {dx 0.6}} {
    rect metal3 [expr {min($x, $x + $dx) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $x + $dx) + 0.25}] [expr {$y + 0.25}]
    v2 $x $y
    v3 [expr {$x + $dx}] $y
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

# An n-well ring of width 2w centred on the rectangle x1 y1 x2 y2 (under the collector's tap ring)
proc wellring {x1 y1 x2 y2 {w 1.0}} {
    rect nwell [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] [expr {$y1 + $w}]
    rect nwell [expr {$x1 - $w}] [expr {$y2 - $w}] [expr {$x2 + $w}] [expr {$y2 + $w}]
    rect nwell [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x1 + $w}] [expr {$y2 + $w}]
    rect nwell [expr {$x2 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] [expr {$y2 + $w}]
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

# A row of n MIM units of w x w um (cap_mim_m3_1), met3 from x0, centred on cy. The generator's
# pitch is w + 3.06; each unit's bottom plate comes up to met4 in a strip at its east edge.
# mimx returns the centre of unit i of a row from x0.
proc mimx {x0 w i} {expr {$x0 + ($w + 1.86) / 2.0 + $i * ($w + 3.06)}}
proc mims {name x0 cy w n} {
    set a [mimx $x0 $w 0]
    set b [mimx $x0 $w [expr {$n - 1}]]
    device $name sky130_fd_pr__cap_mim_m3_1 [expr {($a + $b) / 2.0}] $cy 0 w $w l $w nx $n ny 1
}

cellname create core
load core
snap internal

# ------------------------------------------------------------------------------------------------
# floorplan

set xpass 22.355  ;# centre of MP1 (-) and MP2 (+), and of MN1 and MN2 below them
set yn -22.0      ;# centre of the NMOS row
set xml 53.2      ;# centre of ML1 (-) and ML2 (+)
set xq 41.2       ;# centre of MQ1 (-) and MQ2 (+)
set xw 45.8       ;# centre of the well rectifier's natives
set xvb 61.0      ;# n+ ring on VB, x = -+xvb, y = -+7
set xco 65.25     ;# collector ring, x = -+xco, y = -+11.25
set ycdb -8.3     ;# CDB track (met1)
set yref -9.5     ;# VREF track (met1)
set ycd -27.9     ;# CD track (met2)
set ylg -28.5     ;# LG track (met1)
set ygw -10.3     ;# VGW track (met1)
set xgw -114.5    ;# west side of the p+ rings
set xge 83.5      ;# east side of the core's p+ ring

# ------------------------------------------------------------------------------------------------
# pass row: MP1 | MPD | MP2 in one n-well on VB

device XMP1 sky130_fd_pr__pfet_g5v0d10v5 -$xpass 0 0 w 10 l 0.5 nf 48
device XMPD sky130_fd_pr__pfet_g5v0d10v5 0 0 0 w 10 l 0.5 nf 1
device XMP2 sky130_fd_pr__pfet_g5v0d10v5 $xpass 0 1 w 10 l 0.5 nf 48

# coil-end plates below, VOUT plates above; MP2 mirrors MP1
set mp1 [columns -$xpass 48 $pitch]
set mp2 [lreverse [columns $xpass 48 $pitch]]
plate $mp1 0 -41.6 -3.1 -4.9 -0.25
plate $mp1 1 -41.6 -3.1 0.25 4.9
plate $mp2 0 3.1 41.6 -4.9 -0.25
plate $mp2 1 3.1 41.6 0.25 4.9

# shared gate, out to the north edge on met2 (VG)
rect metal1 -41.6 5.205 41.6 5.6
rect metal1 -41.6 -5.6 41.6 -5.205
via1 -41.5 5.27 -41.2 5.55
vw metal2 -41.35 5.2 13.0

# MPD: drain to DET on a met2 strip to the north edge, source to VOUT
rect metal2 -0.545 -4.9 -0.245 13.0
via1 -0.525 -4.8 -0.265 4.8
rect metal2 0.245 0.25 1.2 4.9
via1 0.265 0.35 0.525 4.8
rect via2 0.75 0.35 1.15 4.8

# ------------------------------------------------------------------------------------------------
# active well switches at the coil-end straps, west of MP1 and east of MP2 (from the pass device
# outwards): MA (coil end to WA, gate VGW, one strip of 8 um), ME (WA to VB, gate CDB), and on the
# west side only the diode MX (VB to VGW) that sets VGW one threshold under VB. WA joins MA and ME
# on met1; the coil end joins the pass devices' plate; the VB columns go up to the n+ ring; the
# gates of MA1, MA2 and MX meet VGW's met1 track between the rings (y = ygw), CDB goes down to its
# track.

foreach {s n} {-1 1 1 2} {
    set xa [expr {$s * 42.595}]
    set xe [expr {$s * 44.385}]
    mos XMA$n pfet_g5v0d10v5 $xa 0 8 0.5 0 1
    mos XME$n pfet_g5v0d10v5 $xe 0 4 0.5 0 1
    # WA: MA's outer column to ME's inner column
    rect metal1 [expr {min($s * 42.88, $s * 44.1)}] -0.3 [expr {max($s * 42.88, $s * 44.1)}] 0.3
    # coil end to the plate
    v1 [expr {$s * 42.2}] -2.0
    rect metal2 [expr {min($s * 42.33, $s * 41.6)}] -4.0 [expr {max($s * 42.33, $s * 41.6)}] -0.25
    # ME's VB column up to the ring
    vw metal1 [expr {$s * 44.78}] 1.9 6.7 0.23
    # MA's gate (VGW) down on met2 to VGW's track
    vw metal1 $xa -5.19 -4.205 0.46
    v1 $xa -5.0
    vw metal2 $xa $ygw -5.0
    v1 $xa $ygw
    # ME's gate (CDB) down on met2 to the CDB track
    v1 $xe -2.32
    vw metal2 $xe $ycdb -2.32
    v1 $xe $ycdb
}
# MX: VB column (east) up to the ring, gate to the VGW column (west), and on met1 to MA1's gate
mos XMX pfet_g5v0d10v5 -46.175 0 4 0.5 0 1
vw metal1 -45.78 1.9 6.7 0.23
rect metal1 -46.685 -2.435 -46.175 -1.9
vw metal1 -46.175 -5.15 -2.205 0.46
hw metal1 -5.0 -46.405 -42.365

# ------------------------------------------------------------------------------------------------
# the limiter's PMOS at the west end of the well: the 1:1 mirror MLM (OB, the diode) beside MLO
# (OA), sources facing on a VB line down to the ring, gates joined on their top bars; the driver's
# pull-up MLP (LG) below MLM

mos XMLM pfet_g5v0d10v5 -56.2 2.9 4 4
mos XMLO pfet_g5v0d10v5 -50.7 2.9 4 4
mos XMLP pfet_g5v0d10v5 -56.5 -4.0 2 1 1 0
rect metal1 -58.18 5.105 -48.72 5.335   ;# OB: the two gates
rect metal1 -58.46 4.8 -58.0 5.335      ;# MLM diode
hw metal1 2.9 -54.055 -52.845           ;# MLM and MLO sources
vw metal1 -53.45 -6.7 2.9               ;# VB line down to the ring
rect metal1 -55.97 -4.3 -53.3 -3.7      ;# MLP source
# OA: MLO's drain west on met2, down to MLP's gate; OA, OB and LG leave west on met2 and run down
# to the comparator
v1 -48.555 1.5
hw metal2 1.5 -59.35 -48.555
vw metal2 -56.5 -2.68 1.5
v1 -56.5 -2.68 x
vw metal2 -59.2 -16.0 1.5
v1 -58.345 4.2
hw metal2 4.2 -59.95 -58.345
vw metal2 -59.8 -19.0 4.2
v1 -57.145 -4.2
hw metal2 -4.2 -58.75 -57.145
vw metal2 -58.6 -26.5 -4.2

# ------------------------------------------------------------------------------------------------
# carrier-present enable and carrier-absent well switch at the east end of the well: MIP (CDB)
# under MS1 (VB), gates joined on CD, sources on the VOUT met2 line

mos XMIP pfet_g5v0d10v5 58.8 -2.9 4 1
mos XMS1 pfet_g5v0d10v5 58.8 2.4 2 1 0 1
vw metal1 58.8 -0.695 1.195 0.23
rect metal1 59.33 2.1 60.7 2.7          ;# MS1 to the VB ring
v1 58.155 2.4
v1 58.155 -3.0
vw metal2 58.155 -15.115 3.5
v2 58.155 3.2
v1 58.8 -5.22                           ;# CD
vw metal2 58.8 $ycd -5.22
v1 59.445 -3.0                          ;# CDB
vw metal2 59.445 -20.0 -3.0
v1 59.445 $ycdb

# ------------------------------------------------------------------------------------------------
# n+ ring on VB round the well, then the collector ring on VOUT: the electrons that a coil end
# injects below ground land on the output capacitor; on VB, a weak rail of a few uA, they would
# pull the well down and help trigger the p+/n-well/p-sub/n+ thyristor

rect nwell [expr {-$xvb - 0.75}] -7.75 [expr {$xvb + 0.75}] 7.75
ring mvnsd mvnsc -$xvb -7 $xvb 7
wellring -$xco -11.25 $xco 11.25
ring mvnsd mvnsc -$xco -11.25 $xco 11.25
# to VOUT: the north side up to the VOUT strap, the south side where MS1's VOUT line crosses it
foreach x {-30 -10 10 30} {stack $x 11.25}
v1 58.155 -11.25

# CDB and VREF tracks between the two rings; VREF also out to the north edge on met2
hw metal1 $ycdb -62.65 59.6
hw metal1 $yref -64.15 64.15
hw metal1 $ygw -42.725 42.725
v1 62.5 $yref
vw metal2 62.5 $yref 13.0

# ------------------------------------------------------------------------------------------------
# clamp row: ML1 | MW1/MC1 | MQ1 | MN1 | MN2 | MQ2 | MW2/MC2 | ML2; drains above, sources below

device XMN1 sky130_fd_pr__nfet_g5v0d10v5 -$xpass $yn 0 w 10 l 0.5 nf 40
device XMN2 sky130_fd_pr__nfet_g5v0d10v5 $xpass $yn 1 w 10 l 0.5 nf 40
device XML1 sky130_fd_pr__nfet_g5v0d10v5 -$xml $yn 0 w 10 l 0.5 nf 10
device XML2 sky130_fd_pr__nfet_g5v0d10v5 $xml $yn 1 w 10 l 0.5 nf 10
mos XMQ1 nfet_05v0_nvt -$xq $yn 10 2
mos XMQ2 nfet_05v0_nvt $xq $yn 10 2
set mn1 [columns -$xpass 40 $pitch]
set mn2 [lreverse [columns $xpass 40 $pitch]]
set ml1 [columns -$xml 10 $pitch]
set ml2 [lreverse [columns $xml 10 $pitch]]
foreach xs [list $mn1 $mn2 $ml1 $ml2 [list -42.345 -40.055] [list 42.345 40.055]] {
    set a [expr {min([lindex $xs 0], [lindex $xs end]) - 0.3}]
    set b [expr {max([lindex $xs 0], [lindex $xs end]) + 0.3}]
    plate $xs 1 $a $b [expr {$yn + 0.25}] [expr {$yn + 4.9}]
    plate $xs 0 $a $b [expr {$yn - 4.9}] [expr {$yn - 0.25}]
}

# gate bars: MN1 and MQ1 on AC2, MN2 and MQ2 on AC1
foreach {a b} {-42.85 -6.26 6.26 42.85} {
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
# the limiter NMOS's gates (LG): bottom bars down to the LG track
foreach s {-1 1} {
    rect metal1 [expr {$s * $xml - 3.785}] [expr {$yn - 5.5}] [expr {$s * $xml + 3.785}] [expr {$yn - 5.16}]
    vw metal1 [expr {$s * $xml}] $ylg [expr {$yn - 5.3}]
}

# VGW's sink MXR above MN1, gate contact below: source (west) up to the p+ ring, drain (east) and
# gate (VREF) up on met2 to their tracks

mos XMXR nfet_g5v0d10v5 -27.0 -15.6 0.42 20 0 1
vw metal1 -37.145 -15.6 -14.05 0.23
v1 -16.855 -15.6
vw metal2 -16.855 $ygw -15.6
v1 -16.855 $ygw
v1 -27.0 -16.085
vw metal2 -27.0 -16.085 $yref
v1 -27.0 $yref

# natives beside the well: MW (coil end to VB) above MC (coil end to CD), one pair each side;
# drains and gates on the coil end, one bar to the strap
foreach {s n} {-1 1 1 2} {
    set cx [expr {$s * $xw}]
    mos XMW$n nfet_05v0_nvt $cx -17.5 1 4
    mos XMC$n nfet_05v0_nvt $cx -20.5 1 4
    set xout [expr {$s * 47.945}]
    set b1 [expr {min($s * 43.77, $s * 43.3)}]
    set b2 [expr {max($s * 43.77, $s * 43.3)}]
    rect metal1 $b1 -21.39 $b2 -16.61
    foreach y {-16.725 -18.275 -19.725 -21.275} {
        rect metal1 [expr {min($cx, $s * 43.3)}] [expr {$y - 0.115}] [expr {max($cx, $s * 43.3)}] [expr {$y + 0.115}]
    }
    v12 [expr {$s * 43.535}] -19.0 [expr {$s * 0.6}]
    # MW's source up to the VB ring, MC's down to the CD track
    v1 $xout -17.5
    vw metal2 $xout -17.5 -7.0
    v1 $xout -7.0
    v1 $xout -20.5
    vw metal2 $xout $ycd -20.5
}

# ------------------------------------------------------------------------------------------------
# south tracks: CD on met2 from the comparator to the east, LG on met1

hw metal2 $ycd -84.8 58.95
hw metal1 $ylg -58.75 [expr {$xml + 0.15}]
v1 -58.6 -26.5
vw metal1 -58.6 $ylg -26.5

# ------------------------------------------------------------------------------------------------
# carrier detector at the east end: leaker MCL over the CDB pull-down's reference MIR, the pull-down
# MIN and the capacitor CCD

mos XMCL nfet_g5v0d10v5 71.0 -15.6 0.42 20 1 0
mos XMIR nfet_g5v0d10v5 71.0 -17.2 0.42 20 0 1
mos XMIN nfet_g5v0d10v5 60.845 -20.0 1 1 0 1
# MCL: gate VOUT, drain CD, source GND; MIR: source GND, drain NI
rect metal1 58.0 -15.23 61.1 -15.0
v1 58.155 -15.115
rect metal1 58.67 -15.75 60.97 -15.45
v1 58.8 -15.6
vw metal1 81.145 -17.41 -15.39 0.23
rect metal1 81.03 -16.55 [expr {$xge - 0.3}] -16.25
# NI: MIR's column to MIN's source
rect metal1 60.05 -17.35 60.97 -17.05
vw metal1 60.2 -19.5 -17.05
# MIN: gate CD from the west, drain CDB on met2
rect metal1 58.65 -20.89 60.4 -20.66
v1 58.8 -20.775
v1 61.49 -20.0
hw metal2 -20.0 59.3 61.49
# MIR's gate: VREF from its track
v1 64.0 $yref
vw metal2 64.0 -17.685 $yref
v1 64.0 -17.685
# CCD: top plate (CD) west on met4 to the CD line, bottom plate (GND) to the GND strap on met3
device XCCD sky130_fd_pr__cap_mim_m3_1 71.43 -23.5 0 w 10 l 10
rect metal4 63.35 -24.3 66.5 -23.7
v23 63.0 -24.0
hw metal2 -24.0 58.8 63.0

# ------------------------------------------------------------------------------------------------
# the limiter's comparator, west of ML1, from the west: the peak followers MF1 over MF2 with the
# replica MFR under them (natives, columns on one pitch), the native pair MLA over MLB, then the
# VREF-biased units MLT1, MLT2 (TM), MSH (HM) and MSR (RM) stacked, their sources (east columns)
# on GND through MLS's source line; under them, on the CD track, each sink's enable: MLTE (TL to
# TM), MSHE (H to HM) and MSRE (R to RM), gates on their bottom bars, the sinks' nodes brought
# east on met1 from the west columns and down on met2, TL, H and R down on met2 beside them. Then
# MRE on CD, the driver's pull-down MLS and CDB's MLK at the east end. X1 and X2 come up on met3 at
# the west edge, H and R run on met3 and met2, OA and OB come from the well on met3.

set xf -104.265   ;# centre of MF1 and MF2; their columns VB H VB H at xf -6.435 .. xf +6.435
set xp -92.0      ;# centre of MLA and MLB; columns TL (west) and OA, OB (east)
foreach {k x} {0 -110.7 1 -106.41 2 -102.12 3 -97.83} {set cf$k $x}

mos XMF1 nfet_05v0_nvt $xf -16.0 1 4 1 1 3
mos XMF2 nfet_05v0_nvt $xf -19.0 1 4 1 1 3
mos XMFR nfet_05v0_nvt $cf2 -22.0 1 4 1 1 2
mos XMLA nfet_05v0_nvt $xp -16.0 1 8
mos XMLB nfet_05v0_nvt $xp -19.0 1 8
mos XMLT1 nfet_g5v0d10v5 -76.5 -15.6 0.42 20 1 0
mos XMLT2 nfet_g5v0d10v5 -76.5 -17.2 0.42 20 0 1
mos XMSH nfet_g5v0d10v5 -76.5 -19.2 0.42 20 1 0
mos XMSR nfet_g5v0d10v5 -76.5 -20.8 0.42 20 0 1
mos XMLK nfet_g5v0d10v5 -61.0 -19.5 1 1 1 0
mos XMLS nfet_g5v0d10v5 -65.0 -24.0 0.42 4 1 0
mos XMLTE nfet_g5v0d10v5 -84.5 -25.0 1 1 0 1
mos XMSHE nfet_g5v0d10v5 -81.5 -25.0 1 1 0 1
mos XMSRE nfet_g5v0d10v5 -78.5 -25.0 1 1 0 1
mos XMRE nfet_g5v0d10v5 -72.5 -26.0 2 0.5 1 0

# followers' gates: X1 onto MF1's top bars, X2 onto MF2's bottom bars, from the risers at the
# west edge
hw metal1 -15.225 [expr {$cf0 + 0.165}] [expr {$cf3 - 0.165}] 0.23
hw metal1 -19.775 [expr {$cf0 + 0.165}] [expr {$cf3 - 0.165}] 0.23
# (3.1 um apart: at 0.8 um the two risers put 7.3 fF between X1 and X2, which swing in antiphase)
vw metal3 -110.2 [expr {-55.0 - 0.83 * 10}] -15.225
v12 -109.6 -15.225 -0.6
vw metal3 -113.3 [expr {-55.0 - 0.83 * 15}] -19.775
v12 -112.7 -19.775 -0.6
hw metal1 -19.775 -112.7 [expr {$cf0 + 0.165}] 0.23
# VB: down from the n+ ring on met2 to the followers' and the replica's drain columns, joined
# between MF1 and MF2 on met1
v1 -61.0 -5.0
hw metal2 -5.0 $cf2 -61.0
vw metal2 $cf2 -22.0 -5.0
vw metal2 $cf0 -19.0 -16.0
foreach x [list $cf0 $cf2] {
    foreach y {-16.0 -19.0 -17.5} {v1 $x $y}
}
v1 $cf2 -22.0
hw metal1 -17.5 $cf0 $cf2
# H: the followers' source columns on met2, joined on a met3 line that runs east to MLA's gate
# and MSH's drain, and up to CH
foreach x [list $cf1 $cf3] {
    vw metal2 $x -19.0 -16.0
    v1 $x -16.0
    v1 $x -19.0
    v2 $x -17.5
}
hw metal3 -17.5 $cf1 -82.145
v2 $xp -17.5
vw metal2 $xp -17.5 -16.775
v1 $xp -16.775 x
v2 -82.145 -17.5
vw metal2 -82.145 -25.0 -17.5
v1 -82.145 -25.0
vw metal3 -100.0 -17.5 -12.6
v3 -100.0 -12.6
vw metal4 -100.0 -12.85 -9.0 0.6
# R: the replica's source columns joined on met3, on east under the sinks to MSRE's drain column;
# up on met2 to MLB's gate
v12 $cf1 -22.0 0.6
v12 $cf3 -22.0 -0.6
hw metal3 -22.0 [expr {$cf1 + 0.6}] -79.145
v2 -79.145 -22.0
vw metal2 -79.145 -25.0 -22.0
v1 -79.145 -25.0
hw metal2 -20.8 $cf3 [expr {$xp + 0.15}]
vw metal2 $cf3 -22.0 -20.8
vw metal2 $xp -20.8 -19.775
v1 $xp -19.775 x
# VREF: the four units' gates joined across their channels; MSR's bottom bar west and along under
# the replica to its gate bars
vw metal1 -76.5 -21.4 -15.0 0.23
rect metal1 -87.15 -21.4 -86.4 -21.17
vw metal1 -87.0 -22.89 -21.17
hw metal1 -22.775 [expr {$cf1 + 0.165}] -87.0 0.23
# TL: the pair's source columns east on met1 between its rows, then on met2 over the sinks and
# down to MLTE's drain column
hw metal1 -17.5 [expr {$xp - 4.145}] -87.2
vw metal2 [expr {$xp - 4.145}] -19.0 -16.0
foreach y {-16.0 -19.0 -17.5} {v1 [expr {$xp - 4.145}] $y}
vw metal1 -87.2 -18.35 -17.35
v1 -87.2 -18.2
hw metal2 -18.2 -87.33 -84.995
vw metal2 -85.145 -25.0 -18.05
v1 -85.145 -25.0
# TM, HM and RM: the sinks' west columns (MLT1 and MLT2's joined) east on met1 over the field and
# the channels, then down on met2 to the enables' source columns
vw metal1 -86.645 -17.41 -15.39 0.23
foreach {y x} {-16.4 -83.855 -19.2 -80.855 -20.8 -77.855} {
    hw metal1 $y -86.645 $x 0.23
    v1 $x $y
    vw metal2 $x -25.0 $y
    v1 $x -25.0
}
# GND: the four east columns on met2 down to MLS's source line
vw metal1 -66.355 -17.41 -15.39 0.23
vw metal1 -66.355 -21.01 -18.99 0.23
v1 -66.355 -16.4
v1 -66.355 -20.0
vw metal2 -66.355 -24.75 -16.4
hw metal2 -24.6 -67.3 -66.205
v1 -67.145 -24.6
# VREF from its track, down and west onto MLT1's gate bar
v1 -64.0 $yref
vw metal2 -64.0 -14.6 $yref
hw metal2 -14.6 -67.15 -63.85
vw metal2 -67.0 -15.115 -14.6
v1 -67.0 -15.115
# OA and OB: from the well lines west on met3 to the pair's drains; OA also up to CLC and down to
# MLS's gate
v12 [expr {$xp + 4.145}] -16.0 0.6
v12 [expr {$xp + 4.145}] -19.0 0.6
hw metal3 -16.0 [expr {$xp + 4.745}] -59.2
hw metal3 -19.0 [expr {$xp + 4.745}] -59.8
v2 -59.2 -16.0
v2 -59.8 -19.0
v2 -65.0 -16.0
vw metal2 -65.0 -23.515 -16.0
v1 -65.0 -23.515
# MLK: gate CDB from its track, drain LG to the LG line, source to the ring
v1 -62.5 $ycdb
vw metal2 -62.5 -18.725 $ycdb
hw metal2 -18.725 -62.65 -61.0
v1 -61.0 -18.725
v1 -60.355 -19.7
hw metal2 -19.7 -60.355 -58.6
vw metal1 -61.645 -29.2 -19.0 0.23
# MLS: drain LG to the LG line, source to the ring
v1 -62.855 -24.0
hw metal2 -24.0 -62.855 -58.6
vw metal1 -67.145 -29.2 -23.79 0.23
# MRE: gate CD from the track, source to the ring, drain (RE) west to met3
vw metal2 -72.5 $ycd -24.725
v1 -72.5 -24.725
vw metal1 -72.105 -29.2 -25.0 0.23
# MLTE, MSHE and MSRE: gates CD from the track below, onto their bottom bars
foreach x {-84.5 -81.5 -78.5} {
    vw metal2 $x $ycd -25.775
    v1 $x -25.775
}
rect metal1 -76.03 -26.3 -72.78 -25.7
v12 -75.9 -26.0 -0.7

# CLC, the Miller capacitor, north of the comparator: bottom plate (OA) on met3 down to OA's met3,
# top plate (LG) east on met4 to the LG line
device XCLC sky130_fd_pr__cap_mim_m3_1 -78.07 0.2 1 w 22 l 22
vw metal3 -84.455 -16.0 -10.0
rect metal4 -68.0 -9.8 -58.95 -9.2
v23 -58.6 -9.5 -0.6

# CH, the peak-hold capacitor, west of CLC: top plate (H) from the H line on met4, bottom plate
# (GND) down on met3 to the p+ ring
device XCH sky130_fd_pr__cap_mim_m3_1 -101.0 -2.9 0 w 16 l 16
rect metal3 -109.4 -14.0 -108.2 -10.9
v12 -108.4 -13.75 -0.6

# ------------------------------------------------------------------------------------------------
# p+ ring on GND round the NMOS row and the limiter block (one side shared)

ring mvpsd mvpsc $xgw -29.5 $xge -13.75
ring mvpsd mvpsc $xgw -78.0 321.5 -29.5

# ------------------------------------------------------------------------------------------------
# limiter block: 26 res_high_po units, one strip each, as one serpentine from AC1 (top strip, west
# end) to AC2 (bottom strip, west end); junctions alternate between the ends, X1 and X2 are taken
# at the west end, RE (the strings' common foot) at the east end and brought back on met2. Strip
# j sits at y = -55 - 0.83 j. The ten units of 400 um at either end of the serpentine have their
# heads at x -85.05..-82.945 and 316.945..319.05; the six of 425 um between X1 and X2 (strips 10
# to 15) share the east heads and reach west to -110.05..-107.945, where the X taps sit. The
# junctions of a 400 um and a 425 um strip at the west end run along the longer strip on met1.

proc ys {j} {expr {-55.0 - 0.83 * $j}}
device XR sky130_fd_pr__res_high_po_0p35 117.0 [expr {([ys 0] + [ys 9]) / 2}] 2 w 0.35 l 400 nx 10
device XRM sky130_fd_pr__res_high_po_0p35 104.5 [expr {([ys 10] + [ys 15]) / 2}] 2 w 0.35 l 425 nx 6
device XRB sky130_fd_pr__res_high_po_0p35 117.0 [expr {([ys 16] + [ys 25]) / 2}] 2 w 0.35 l 400 nx 10
for {set j 0} {$j < 25} {incr j} {
    set x1 [expr {$j % 2 ? ($j > 9 && $j < 15 ? -110.05 : -85.05) : 316.945}]
    rect metal1 $x1 [expr {[ys [expr {$j + 1}]] - 0.125}] [expr {$x1 + 2.105}] [expr {[ys $j] + 0.125}]
}
foreach j {10 15} {hw metal1 [ys $j] -110.05 -82.945 0.25}
set yre [expr {([ys 12] + [ys 13]) / 2}]
# taps at the west heads: AC1 and AC2 at the ends, X1 (strip 10) and X2 (strip 15) on their
# risers at the west edge
v1 -84.0 [ys 0] x
hw metal2 [ys 0] -84.0 -74.8
v1 -84.0 [ys 25] x
hw metal2 [ys 25] -84.0 -74.8
v1 -109.0 [ys 10] x
hw metal2 [ys 10] -110.2 -109.0
v2 -110.2 [ys 10]
v1 -109.0 [ys 15] x
hw metal2 [ys 15] -113.3 -109.0
v2 -113.3 [ys 15]
# RE back along the strips
v1 318.0 $yre x
hw metal2 $yre -76.6 318.0
v2 -76.6 $yre
# RE up on met3 to MRE; AC1 and AC2 come down on met4
vw metal3 -76.6 $yre -26.0
v23 -74.8 [ys 0] 0.6
v23 -74.8 [ys 25] -0.6

# the divider capacitors: row A (X1) above row B (X2), each three units of wct um from the coil
# end (CT) then ten of 8 um to GND (CB), met3 from x = -71; cx returns the centre of unit i
set wct 8.38
set xm -71.0
set xcb [expr {$xm + 3 * ($wct + 3.06)}]
proc cx {i} {
    global xm xcb wct
    expr {$i < 3 ? [mimx $xm $wct $i] : [mimx $xcb 8 [expr {$i - 3}]]}
}
set xend [expr {[cx 12] + 4.93}]   ;# east edge of the rows
foreach {r ya ac x ctn cbn} {A -36.5 AC1 X1 XCT1 XCB1 B -47.5 AC2 X2 XCT2 XCB2} {
    mims ${ctn}_ $xm $ya $wct 3
    mims ${cbn}_ $xcb $ya 8 10
    set up [expr {$r eq "A" ? 1 : -1}]
    # the X bus (met4) beyond the row: CT strips and CB top plates
    set yb [expr {$ya + $up * 4.9}]
    hw metal4 $yb [expr {[cx 0] + $wct / 2.0 + 0.43}] [expr {[cx 12] + 1.0}] 0.6
    # the coil-end bus on the other side: CT top plates
    set yc [expr {$ya - $up * 4.95}]
    for {set i 0} {$i < 13} {incr i} {
        set c [cx $i]
        if {$i < 3} {
            set h [expr {$wct / 2.0}]
            rect metal4 [expr {$c + $h + 0.43}] [expr {min($ya + $up * $h, $yb)}] [expr {$c + $h + 0.91}] [expr {max($ya + $up * $h, $yb)}]
            rect metal4 [expr {$c - 2.0}] [expr {min($ya - $up * 3.5, $yc)}] [expr {$c + 1.0}] [expr {max($ya - $up * 3.5, $yc)}]
        } else {
            rect metal4 [expr {$c - 2.0}] [expr {min($ya + $up * 3.5, $yb)}] [expr {$c + 1.0}] [expr {max($ya + $up * 3.5, $yb)}]
        }
        # CB bottom plates joined on met3 (GND)
        if {$i > 3} {rect metal3 [expr {$c - 6.13}] [expr {$ya - 4.2}] [expr {$c - 4.93}] [expr {$ya + 4.2}]}
    }
    # X into the first CT unit's bottom plate: a met3 tab west of the row
    rect metal3 [expr {$xm - 1.2}] [expr {$ya - 0.5}] $xm [expr {$ya + 0.5}]
    v2 [expr {$xm - 0.8}] $ya
}
# X1 and X2 from their risers on met2 to the tabs
hw metal2 -36.5 -110.2 -71.8
v2 -110.2 -36.5
hw metal2 -47.5 -113.3 -71.8
v2 -113.3 -47.5
# AC1: straight into its bus (met4); AC2: its bus starts east of AC1's line, reached on met2
hw metal4 -41.45 -74.2 [expr {[cx 2] + 1.0}] 0.6
hw metal4 -42.55 -73.2 [expr {[cx 2] + 1.0}] 0.6
v23 -74.8 -42.55 -0.6
hw metal2 -42.55 -74.8 -73.8
v23 -73.8 -42.55 0.6
# GND: row A's CB plates up to the GND strap, row B's round the east end of row A
rect metal3 -30.0 -32.3 -20.0 -30.0
rect metal3 [expr {$xend - 0.08}] -48.0 [expr {$xend + 2.42}] -47.0
rect metal3 [expr {$xend + 0.92}] -48.0 [expr {$xend + 2.42}] -28.5

# AC1 and AC2 on met4 from the coil-end straps to the west side
v3 -50.0 -20.0
hw metal4 -20.0 -74.5 -50.0 0.6
vw metal4 -74.2 [ys 0] -20.0 0.6
v3 10.0 -19.0
hw metal4 -19.0 -75.7 10.0 0.6
vw metal4 -75.4 [ys 25] -19.0 0.6

# ------------------------------------------------------------------------------------------------
# straps on met3

rect metal3 -57.5 -21.8 -3.1 -0.2          ;# AC1: MP1's sources, MA1, MQ1, MN1's and ML1's drains
rect metal3 3.1 -21.8 57.5 -0.2            ;# AC2
rect metal3 -41.6 0.2 58.6 13.0            ;# VOUT: pass drains, north
rect metal3 -57.5 -30.3 57.5 -22.2         ;# GND: clamp and limiter sources, south
rect metal3 57.5 -30.3 [expr {$xend + 2.42}] -28.5   ;# GND on to CCD's bottom plate and the block
foreach x {-30 -10 10 30} {stack $x -29.5}

# ------------------------------------------------------------------------------------------------
# ports, in the order of the schematic

label_port AC1 metal3 -22 -10 1
label_port AC2 metal3 22 -10 2
label_port VOUT metal3 0 10 3
label_port VG metal2 -41.35 12.8 4
label_port VB metal1 -$xvb 0 5
label_port DET metal2 -0.395 12.8 6
label_port VREF metal2 62.5 12.8 7
label_port GND metal3 0 -28 8

select top cell
drc check
drc catchup
puts "core: [drc list count total] Magic DRC errors"
gds write core.gds
writeall force
quit -noprompt
