# ---------------------------------------------------------------------------
# pass.tcl: the drawn pass device with the IMON sense fingers
# ---------------------------------------------------------------------------
# units:  um; grid 5 nm

drc off
snap internal
cellname create pass
load pass

# wiring scheme
#   devices  one kit generator cell a row, 104 fingers of 10 um in one
#            diffusion: dummy, pass, sense pair, pass, dummy; its own guard
#            ring (tap for LU.b) tied to the VSS bar on the left
#   metal2   stripe risers down into the channel below the row; gate risers
#            up into the channel above
#   metal3   per channel: VG track, VOUT bus, VIN bus, SD track
#   metal4   VG lanes at both edges (the comb fed from both ends), SD lane
#   metal7   VIN and VOUT straps over the array (TopMetal2), via stacks down
#            to their buses
set GRID   0.005
set W      10.0   ;# finger width
set L      0.45
set NF     104    ;# 100 pass, 2 sense, 2 dummy fingers a row
set ROWS   20
# pass fingers left of the sense pair in row k, even (a sense finger lies
# between VOUT and SD): a + a' = 100 for rows k and 19 - k, so each pair of
# rows is point-symmetric about the array's centre and the forty sense
# fingers share the array's centroid
set SENSE  {2 6 12 16 22 26 32 36 42 46 54 58 64 68 74 78 84 88 94 98}
set BUS    2.4    ;# VIN, VOUT bus height: room for the TopVia2 stack
set TRACK  0.4    ;# VG and SD track height
set SP     0.5    ;# metal3 space in a channel
set VSSX   {0.3 1.3}
set SDLANE 2.3
set VGL    3.5    ;# left VG lane
set X0     5.5    ;# left edge of the rows' boxes
set RAIL   0.6    ;# ring tie width
set STRAPS {VOUT VIN VOUT VIN}
set SGAP   6.0    ;# strap to strap: TM2.bR asks 5 um beside a strap over 5 um wide
set GATESTEP 10   ;# a gate riser every ten fingers

proc g {v} { return [expr {round($v / $::GRID) * $::GRID}] }
proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
proc via {type x y {h 0.2}} { rect $type [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc pin {layer x y text} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $text FreeSans 0.4 0 0 0 c $layer
    port make
}

# ------------------------------------------------------------------ row cell
# stripe nets of row k, left to right: dummy (VOUT both sides), a pass
# fingers, the sense pair on one SD stripe, 100 - a pass fingers, dummy
proc stripes {a} {
    set s {VOUT VOUT}
    for {set i 0} {$i < $a} {incr i} { lappend s [expr {[lindex $s end] eq "VOUT" ? "VIN" : "VOUT"}] }
    lappend s SD VOUT
    for {set i 0} {$i < 100 - $a} {incr i} { lappend s [expr {[lindex $s end] eq "VOUT" ? "VIN" : "VOUT"}] }
    lappend s VOUT
    if {[llength $s] != $::NF + 1 || [lindex $s end-1] ne "VOUT"} { error "row with a = $a: odd finger count" }
    return $s
}

set cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w $W l $L nf $NF \
    guard 1 topc 1 botc 0 conn_gates 1 viasrc 90 viadrn 90 set_y_to_guard 1.2]
load $cell
save $cell
select top cell
lassign [box values] bx1 by1 bx2 by2
set stripex {}; set gatex {}
set f [open $cell.mag]
foreach line [split [read $f] \n] {
    if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ \d+ (\S+)} $line -> layer x y t]} {
        if {[regexp {^[DS]\d+$} $t]} { lappend stripex [list [string range $t 1 end] [expr {$x * $GRID}]]; set stripey [expr {$y * $GRID}] }
        if {$t eq "G"} { lappend gatex [expr {$x * $GRID}]; set gatey [expr {$y * $GRID}] }
    }
}
close $f
load pass
set stripex [lmap p [lsort -integer -index 0 $stripex] {lindex $p 1}]
set gatex [lsort -real $gatex]
# the generator labels stripes 0 to NF - 1; the last lies one pitch on
lappend stripex [expr {2 * [lindex $stripex end] - [lindex $stripex end-1]}]
if {[llength $stripex] != $NF + 1 || [llength $gatex] != $NF} { error "row cell: [llength $stripex] stripes, [llength $gatex] gates" }
set ROWH [expr {$by2 - $by1}]
set OX [expr {$X0 - $bx1}]   ;# cell origin x

# ------------------------------------------------------------------ channels
# channel k lies below row k (k = 0 .. ROWS); bottom to top: VG track of
# row k-1, VOUT bus, VIN bus, SD track of row k
set y 0.0
for {set k 0} {$k <= $ROWS} {incr k} {
    set y [expr {$y + 0.8}]
    if {$k > 0} {
        set vgy($k) [g [expr {$y + $TRACK / 2}]]
        set y [expr {$y + $TRACK + $SP}]
    }
    if {$k < $ROWS} {
        set busy($k,VOUT) [g [expr {$y + $BUS / 2}]]
        set y [expr {$y + $BUS + $SP}]
        set busy($k,VIN) [g [expr {$y + $BUS / 2}]]
        set y [expr {$y + $BUS + $SP}]
        set busy($k,SD) [g [expr {$y + $TRACK / 2}]]
        set y [expr {$y + $TRACK + 0.8}]
        set rowy($k) [g $y]
        set y [expr {$y + $ROWH}]
    }
}
set YTOP [g [expr {$y + 0.8}]]
set XS0 [expr {$OX + [lindex $stripex 0]}]
set XS1 [expr {$OX + [lindex $stripex end]}]
set XR  [expr {$X0 + $bx2 - $bx1}]
set VGR [expr {$XR + 2.0}]     ;# right VG lane

# ------------------------------------------------------------------ rows
for {set k 0} {$k < $ROWS} {incr k} {
    set oy [expr {$rowy($k) - $by1}]
    box [g $OX]um [g $oy]um [g $OX]um [g $oy]um
    getcell $cell child 0 0
    identify row$k
    set nets [stripes [lindex $SENSE $k]]
    # stripes down to their bus or track
    foreach net $nets x $stripex {
        set x [expr {$OX + $x}]
        set yb $busy($k,$net)
        rect metal2 [expr {$x - 0.1}] $yb [expr {$x + 0.1}] [expr {$oy + $stripey}]
        via via2 $x $yb
        if {$net eq "SD"} { set sdx $x }
    }
    # SD track to the SD lane
    rect metal3 [expr {$SDLANE - 0.2}] [expr {$busy($k,SD) - $TRACK / 2}] [expr {$sdx + 0.2}] [expr {$busy($k,SD) + $TRACK / 2}]
    via via3 $SDLANE $busy($k,SD)
    # VIN and VOUT buses over the stripes
    foreach net {VIN VOUT} {
        rect metal3 [expr {$XS0 - 0.3}] [expr {$busy($k,$net) - $BUS / 2}] [expr {$XS1 + 0.3}] [expr {$busy($k,$net) + $BUS / 2}]
    }
    # gate risers up to the VG track above
    set yg $vgy([expr {$k + 1}])
    for {set i [expr {$GATESTEP / 2}]} {$i < $NF} {incr i $GATESTEP} {
        set x [expr {$OX + [lindex $gatex $i]}]
        rect metal2 [expr {$x - 0.15}] [expr {$oy + $gatey}] [expr {$x + 0.15}] $yg
        via via2 $x $yg
    }
    # guard ring to the VSS bar, at the row's middle
    set ym [expr {$rowy($k) + $ROWH / 2}]
    rect metal1 [lindex $VSSX 0] [expr {$ym - $RAIL / 2}] [expr {$X0 + 0.5}] [expr {$ym + $RAIL / 2}]
}

# VG tracks, lane to lane
for {set k 1} {$k <= $ROWS} {incr k} {
    rect metal3 [expr {$VGL - 0.2}] [expr {$vgy($k) - $TRACK / 2}] [expr {$VGR + 0.2}] [expr {$vgy($k) + $TRACK / 2}]
    via via3 $VGL $vgy($k)
    via via3 $VGR $vgy($k)
}

# lanes and the VSS bar, to the top edge for the port labels
set ylo $vgy(1)
rect metal4 [expr {$VGL - 0.25}] [expr {$ylo - 0.25}] [expr {$VGL + 0.25}] $YTOP
rect metal4 [expr {$VGR - 0.25}] [expr {$ylo - 0.25}] [expr {$VGR + 0.25}] $YTOP
rect metal4 [expr {$SDLANE - 0.25}] [expr {$busy(0,SD) - 0.25}] [expr {$SDLANE + 0.25}] $YTOP
rect metal1 [lindex $VSSX 0] 0 [lindex $VSSX 1] $YTOP
pin metal4 $VGL [expr {$YTOP - 0.3}] VG
pin metal4 $SDLANE [expr {$YTOP - 0.3}] SD
pin metal1 [expr {([lindex $VSSX 0] + [lindex $VSSX 1]) / 2}] [expr {$YTOP - 0.5}] VSS

# ------------------------------------------------------------------ straps
# TopMetal2 straps over the stripes, each with a via stack (via3 to
# TopVia2) where it crosses a bus of its own net
set n [llength $STRAPS]
set sw [expr {($XS1 - $XS0 - ($n - 1) * $SGAP) / $n}]
set i 0
foreach net $STRAPS {
    set x1 [expr {$XS0 + $i * ($sw + $SGAP)}]
    set x2 [expr {$x1 + $sw}]
    rect metal7 $x1 0 $x2 $YTOP
    for {set k 0} {$k < $ROWS} {incr k} {
        set yb $busy($k,$net)
        set y1 [expr {$yb - $BUS / 2}]; set y2 [expr {$yb + $BUS / 2}]
        foreach v {via3 via4} { rect $v $x1 $y1 $x2 $y2 }
        # TopVia1 inside TopMetal1 by 0.42 (TV1.d); Magic sets TopVia2's 0.5
        rect via6 $x1 $y1 $x2 $y2
        rect via5 [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$y2 - 0.35}]
    }
    pin metal7 [expr {($x1 + $x2) / 2}] [expr {$YTOP - 1.0}] $net
    incr i
}

# one thick-oxide region over every row
select top cell
property MASKHINTS_THKOX "[g $X0] [g 0] [g $XR] [g $YTOP]"

save pass
gds write pass.gds
# LEF abstract: each labelled piece a pin, the rest one OBS a layer;
# written in this run, as generated cells are never saved as .mag
lef write pass.lef -hide
select top cell
lassign [box values] x1 y1 x2 y2
puts "pass: [format %.2f [expr {$x2 - $x1}]] um x [format %.2f [expr {$y2 - $y1}]] um"
quit -noprompt
