# ---------------------------------------------------------------------------
# core.tcl: the drawn core, error amplifier, variable bias and buffer
# ---------------------------------------------------------------------------
# units:  um; grid 5 nm

drc off
snap internal
cellname create core
load core

# wiring scheme
#   devices  kit generators in rows; NMOS rows on a VSS rail, PMOS rows on AUX;
#            each device in its own guard ring (tap for LU.b, well tie)
#   metal1   rails, bars
#   metal2   source/drain risers, down into the channel below the row
#   metal3   one track per net in each channel
#   metal4   gate risers, up into the channel above the row; lanes at the left
#            edge joining a net's tracks across channels
#   metal5   wires from the lanes to the MIM column on the right
set GRID     0.005
set GAP      0.6   ;# ring to ring in a row
set PITCH    0.8   ;# track pitch
set NARROW   4.0   ;# fingers narrower than this get their via below the diffusion
set RAIL     1.0   ;# rail height
set VSSX     {0.3 2.0}
set AUXX     {2.6 4.4}
set VSSC     [expr {([lindex $VSSX 0] + [lindex $VSSX 1]) / 2}]
set AUXC     [expr {([lindex $AUXX 0] + [lindex $AUXX 1]) / 2}]
set LANE0    5.6   ;# first lane
set LANEP    1.0   ;# lane pitch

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

# ------------------------------------------------------------------ devices
# name  model  w  l  nf  stripe nets (D S alternating from the left, or one
# net a stripe)  gate net.  w is a finger's width; schematic total = w nf.
# Generator options common to every MOS
set MOSOPT {guard 1 topc 1 botc 0 conn_gates 1 viasrc 90 viadrn 90 set_y_to_guard 1.2}

# row A, NMOS: error-amplifier sinks
set rowA {n VSS {
    {DA1   sg13_hv_nmos 10 4 1  {VSS VSS} VSS}
    {M9M10 sg13_hv_nmos 10 4 8  {XA VSS XB VSS XA VSS XB VSS XA} VBN_BOOST}
    {DA2   sg13_hv_nmos 10 4 1  {VSS VSS} VSS}
    {M7M8  sg13_hv_nmos 8.4 8 4 {XA VSS XB VSS XA} VBN}
    {M5    sg13_hv_nmos 4 1 1   {AMPOUT XA} VCN}
    {M6    sg13_hv_nmos 4 1 1   {XD XB} VCN}
    {M7B   sg13_hv_nmos 4.8 2 6 {XA S7B} VBN}
    {M8B   sg13_hv_nmos 4.8 2 6 {XB S8B} VBN}
    {MS7B  sg13_hv_nmos 4 0.45 1 {S7B VSS} BOOST}
    {MS8B  sg13_hv_nmos 4 0.45 1 {S8B VSS} BOOST}
    {MHD   sg13_hv_nmos 2 1 1     {HD VSS} HS}
    {MHI   sg13_hv_nmos 10 1 2    {VG VSS VG} HS}
    {MHF2  sg13_hv_nmos 0.3 20 1  {HF VSS} VBNB}
}}
# M9M10: drains XA, XB, XA, XB, XA on one gate: fingers ABBAABBA (R8)
# M7M8:  drains XA, XB, XA on one gate: fingers ABBA (design failures, F51)
# MHD, MHI: the hand-over sink's mirror at the row's end, HS's gates in
# the channel above, where WN and WP reach only the window's inverters
# MHF1 (row B), MHF2 (row A): MHF in two 20 um halves, one at each row's end

# row B, NMOS: bias diodes, buffer sinks, replica, RT
set rowB {n VSS {
    {MW1N  sg13_hv_nmos 0.5 1 1   {WIN VSS} VRAMP}
    {MW2N  sg13_hv_nmos 0.5 0.45 1 {WINB VSS} WIN}
    {MW3N  sg13_hv_nmos 0.5 0.45 1 {WN VSS} WINB}
    {MW4N  sg13_hv_nmos 0.5 0.45 1 {WP VSS} WN}
    {MBN   sg13_hv_nmos 2 2 1     {VBN VSS} VBN}
    {MBN2  sg13_hv_nmos 2 2 1     {VCP VSS} VBN}
    {MCN   sg13_hv_nmos 0.5 9 1   {VCN VSS} VCN}
    {MINVN sg13_hv_nmos 0.5 0.45 1 {BOOSTB VSS} BOOST}
    {MBNB  sg13_hv_nmos 2 2 1     {VBNB VSS} VBNB}
    {MNT   sg13_hv_nmos 2 2 1     {TN VSS} VBNB}
    {MNTB  sg13_hv_nmos 13.3 2.5 2 {VSS TN VSS} VBN_BOOST}
    {MNS   sg13_hv_nmos 2 2 6     {TNS VSS} VBNB}
    {MNSW  sg13_hv_nmos 2 0.45 1  {TN TNS} BOOST}
    {MN1   sg13_hv_nmos 10 1 1    {DPS TN} AMPOUT}
    {MN2   sg13_hv_nmos 10 1 1    {DP2 TN} FB}
    {DNS   sg13_hv_nmos 2 1 1     {DNS VSS} DNS}
    {DN2   sg13_hv_nmos 2 1 1     {DN2 VSS} DN2}
    {MN2M  sg13_hv_nmos 2 1 1     {DPS VSS} DN2}
    {MNO   sg13_hv_nmos 8 1 1     {VG VSS} DNS}
    {MDTN  sg13_hv_nmos 0.85 4 1  {GB VSS} VBNB}
    {MDTN2 sg13_hv_nmos 4.25 4 3 {YW VSS YW VSS} VBNB}
    {MSWN  sg13_hv_nmos 2 0.45 1  {GB YW} WN}
    {MIBN  sg13_hv_nmos 0.5 0.45 1 {BOOSTN VSS} BOOST}
    {M13   sg13_hv_nmos 10 0.45 2 {RD VOUT RD} VG}
    {MNB   sg13_hv_nmos 13.3 2.5 2 {VSS VBN_BOOST VSS} VBN_BOOST}
    {RT    rppd 0.5 19 0 GT GB}
    {MHS   sg13_hv_nmos 0.5 0.45 1 {HD HS} WN}
    {MHF1  sg13_hv_nmos 0.3 20 1  {HS HF} VBNB}
}}
# RT: bottom end GT, top end GB, straight, bar 0 (R13)
# MDTN2: three 4.25 um fingers, MDTN's length, beside it
# MW1N-MW4N, MW1P-MW4P: the window's inverters at the rows' lane ends, so
# that VRAMP's new tracks stay short (the ramp's slope is I / C at VRAMP)

# rows C and D, PMOS: input pair as a cross-quad with dummies, then the
# tail and the load mirror.  M17 = M17a + M17b, M18 = M18a + M18b.
set rowC {p AUX {
    {DC1   sg13_hv_pmos 10 1 1  {AUX AUX} AUX}
    {M17a  sg13_hv_pmos 10 1 2  {XA TAIL XA} FBE}
    {M18a  sg13_hv_pmos 10 1 2  {XB TAIL XB} VREF_I}
    {DC2   sg13_hv_pmos 10 1 1  {AUX AUX} AUX}
    {M18B  sg13_hv_pmos 10 1 4  {XB TAIL} VRAMP}
    {M15   sg13_hv_pmos 10 1 4  {TAIL RS} RD}
    {M16   sg13_hv_pmos 4.8 2 1 {TAIL AUX} IB_EA}
    {M16B  sg13_hv_pmos 4.8 2 4 {TAILB AUX} IB_EA}
    {MSW   sg13_hv_pmos 2 0.45 1 {TAIL TAILB} BOOSTB}
    {MINVP sg13_hv_pmos 1 0.45 1 {BOOSTB AUX} BOOST}
}}
set rowD {p AUX {
    {DD1   sg13_hv_pmos 10 1 1  {AUX AUX} AUX}
    {M18b  sg13_hv_pmos 10 1 2  {XB TAIL XB} VREF_I}
    {M17b  sg13_hv_pmos 10 1 2  {XA TAIL XA} FBE}
    {DD2   sg13_hv_pmos 10 1 1  {AUX AUX} AUX}
    {M1M2  sg13_hv_pmos 8 2 8   {YA AUX YB AUX YA AUX YB AUX YA} XD}
    {M3a   sg13_hv_pmos 8 1 2   {YA AMPOUT YA} VCP}
    {M4a   sg13_hv_pmos 8 1 2   {YB XD YB} VCP}
    {M4b   sg13_hv_pmos 8 1 2   {YB XD YB} VCP}
    {M3b   sg13_hv_pmos 8 1 2   {YA AMPOUT YA} VCP}
}}
# M1M2: one gate and source, drains YA YB YA YB YA: fingers ABBAABBA
# M3a M4a M4b M3b: ABBA

# row E, PMOS: bias, replica mirrors (K2-K5), buffer input and mirrors
set rowE {p AUX {
    {MBP   sg13_hv_pmos 4 2 1     {IB_EA AUX} IB_EA}
    {MBP2  sg13_hv_pmos 2 2 1     {VBN AUX} IB_EA}
    {MBP3  sg13_hv_pmos 2 2 1     {VCN AUX} IB_EA}
    {MCP   sg13_hv_pmos 1 2.5 1   {VCP AUX} VCP}
    {MVB   sg13_hv_pmos 4 2 1     {IB_VB AUX} IB_VB}
    {MLIM  sg13_hv_pmos 10 0.5 8  {RS AUX} IB_VB}
    {MR    sg13_hv_pmos 10 1 1    {RD RS} RD}
    {MK2   sg13_hv_pmos 10 1 3    {VBN_BOOST RS} RD}
    {MPTB  sg13_hv_pmos 10 1 1    {TP RS} RD}
    {MBPB  sg13_hv_pmos 4 2 1     {IB_BUF AUX} IB_BUF}
    {MBPB2 sg13_hv_pmos 4 2 1     {VBNB AUX} IB_BUF}
    {MPT   sg13_hv_pmos 4 2 1     {TP AUX} IB_BUF}
    {MP1   sg13_hv_pmos 10 1 1    {DNS TP} AMPOUT}
    {MP2   sg13_hv_pmos 10 1 1    {DN2 TP} FB}
    {DPS   sg13_hv_pmos 4 1 2     {DPS AUX DPS} DPS}
    {DP2   sg13_hv_pmos 4 1 1     {DP2 AUX} DP2}
    {MP2M  sg13_hv_pmos 4 1 1     {DNS AUX} DP2}
    {MDT   sg13_hv_pmos 10 0.45 4 {GB AUX} GB}
    {MIBP  sg13_hv_pmos 1 0.45 1  {BOOSTN AUX} BOOST}
    {MHR   sg13_hv_pmos 10 0.45 8 {HD AUX} GB}
}}
# MR, MK2, MPTB (and M15 in row C) sit beside each other, same orientation

# row F, PMOS: output stage and transient pull-up, at the VG edge
set rowF {p AUX {
    {MW1P  sg13_hv_pmos 1.5 1 1   {WIN AUX} VRAMP}
    {MW2P  sg13_hv_pmos 1 0.45 1  {WINB AUX} WIN}
    {MW3P  sg13_hv_pmos 1 0.45 1  {WN AUX} WINB}
    {MW4P  sg13_hv_pmos 1 0.45 1  {WP AUX} WN}
    {MPO   sg13_hv_pmos 8 1 4     {VG AUX VG AUX VG} DPS}
    {MPT2  sg13_hv_pmos 20 0.45 40 {VG AUX} GT}
    {MPTS  sg13_hv_pmos 2 0.45 1  {GT AUX} BOOSTN}
    {MDT2  sg13_hv_pmos 20 0.45 30 {XW AUX} GB}
    {MSWP  sg13_hv_pmos 4 0.45 1  {XW GB} WP}
}}
# MDT2: MPT2's 20 um fingers, beside it
set ROWS [list $rowA $rowB $rowC $rowD $rowE $rowF]

# MIM column: name w top-plate net bottom-plate net
set CAPS {
    {CFT 74   GT    VOUT}
    {CC  44.7 AMPOUT VSS}
    {TBC 26   AMPOUT VBN_BOOST}
    {CGB 26   GB    AUX}
    {CHS 26   HS    VSS}
}

# port order of the schematic
set PORTS {AUX VSS VOUT FBE VREF_I VRAMP BOOST VG AMPOUT VBN_BOOST IB_EA IB_BUF IB_VB FB}
# lanes: ports, nets in more than one channel, and the MIM nets
set LANES {VOUT FBE VREF_I VRAMP BOOST VG AMPOUT VBN_BOOST IB_EA IB_BUF HS IB_VB FB
           XA XB XD VBN VCN VCP TAIL RS RD TP TN DPS DNS DP2 DN2 VBNB GB GT BOOSTN BOOSTB YA YB WIN WINB WN WP HD HF}
# HS's lane between two bias lanes, away from WN, WP and HD

# ------------------------------------------------------------------ build
# a generated cell: its box and labels, in its own coordinates
proc make {model w l nf} {
    if {$model eq "rppd"} {
        set cell [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0]
    } else {
        # narrow fingers: no metal2 on the contacts, which would crowd the
        # gate pad; their via sits below the diffusion instead
        set opt $::MOSOPT
        if {$w < $::NARROW} { lappend opt viasrc 0 viadrn 0 }
        set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf {*}$opt]
    }
    load $cell
    save $cell
    select top cell
    set box [box values]
    set labels {}
    set f [open $cell.mag]
    foreach line [split [read $f] \n] {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> x1 y1 x2 y2 t]} {
            lappend labels [list $t [expr {($x1+$x2)*$::GRID/2}] [expr {($y1+$y2)*$::GRID/2}]]
        }
    }
    close $f
    load core
    return [list $cell $box $labels]
}

# first pass: generate each device, find row heights and terminal offsets
set lanex [dict create]
set i 0
foreach net $LANES { dict set lanex $net [expr {$LANE0 + $i * $LANEP}]; incr i }
set X0 [expr {$LANE0 + [llength $LANES] * $LANEP + 1.0}]

set rowinfo {}
foreach row $ROWS {
    lassign $row type rail devs
    set x $X0
    set placed {}
    set height 0
    foreach d $devs {
        lassign $d name model w l nf sd gate
        lassign [make $model $w $l $nf] cell bb labels
        lassign $bb bx1 by1 bx2 by2
        # origin so that the box's lower left sits at (x, 0)
        set ox [expr {$x - $bx1}]
        set oy [expr {-$by1}]
        lappend placed [list $name $model $nf $sd $gate $cell $ox $oy $labels $w]
        set height [expr {max($height, $by2 - $by1)}]
        set x [expr {$x + $bx2 - $bx1 + $GAP}]
    }
    lappend rowinfo [list $type $rail $placed $height [expr {$x - $GAP}]]
}

# terminals of a placed device, relative to its row's baseline:
#   down: {net x y ?yvia?}  stripes, into the channel below; yvia for a
#                           narrow finger's via below its diffusion
#   up:   {net x y}         gate or resistor top, into the channel above
#   ring: y of the guard ring
proc terminals {p} {
    lassign $p name model nf sd gate cell ox oy labels w
    set down {}; set up {}; set ring {}
    if {$model eq "rppd"} {
        foreach lb $labels {
            lassign $lb t lx ly
            if {$t eq "R2"} { lappend down [list $sd [expr {$ox+$lx}] [expr {$oy+$ly}]] }
            if {$t eq "R1"} { lappend up [list $gate [expr {$ox+$lx}] [expr {$oy+$ly}]] }
        }
        return [list $down $up $ring]
    }
    set gs {}
    foreach lb $labels {
        lassign $lb t lx ly
        # stripe 0 is labelled D or D0, stripe 1 S or S1
        if {$t in {D D0}} { set x0 [expr {$ox+$lx}]; set y0 [expr {$oy+$ly}] }
        if {$t in {S S1}} { set x1 [expr {$ox+$lx}] }
        if {$t eq "G"} { lappend gs [list [expr {$ox+$lx}] [expr {$oy+$ly}]] }
        if {$t eq "B"} { set ring [expr {$oy+$ly}] }
    }
    set pitch [expr {$x1 - $x0}]
    for {set k 0} {$k <= $nf} {incr k} {
        if {[llength $sd] == 2} {
            set net [lindex $sd [expr {$k % 2}]]
        } else {
            set net [lindex $sd $k]
        }
        if {$w < $::NARROW} {
            lappend down [list $net [expr {$x0 + $k*$pitch}] $y0 [expr {$oy - $w / 2 - 0.45}]]
        } else {
            lappend down [list $net [expr {$x0 + $k*$pitch}] $y0]
        }
    }
    set gs [lsort -real -index 0 $gs]
    lappend up [concat $gate [lindex $gs [expr {[llength $gs] / 2}]]]
    return [list $down $up $ring]
}

# nets wanted in each channel: channel k lies below row k (k = 0 .. rows)
set nrows [llength $rowinfo]
for {set k 0} {$k <= $nrows} {incr k} { set chan($k) {} }
for {set k 0} {$k < $nrows} {incr k} {
    lassign [lindex $rowinfo $k] type rail placed
    foreach p $placed {
        lassign [terminals $p] down up
        foreach t $down { set n [lindex $t 0]; if {$n ne $rail && [lsearch $chan($k) $n] < 0} { lappend chan($k) $n } }
        foreach t $up   { set n [lindex $t 0]; if {[lsearch $chan([expr {$k+1}]) $n] < 0} { lappend chan([expr {$k+1}]) $n } }
    }
}

# second pass: stack channels and rows from y = 0 upward
set y 0.0
for {set k 0} {$k <= $nrows} {incr k} {
    # channel k: margin over the gate vias below, tracks, rail of row k
    set y [expr {$y + 1.0}]
    set n [llength $chan($k)]
    set i 0
    foreach net [lreverse $chan($k)] { set track($k,$net) [g [expr {$y + $i * $PITCH}]]; incr i }
    set y [expr {$y + $n * $PITCH + 0.4}]
    if {$k == $nrows} { break }
    set railbot($k) [g $y]
    set y [expr {$y + $RAIL + 0.6}]
    set rowy($k) [g $y]
    set railtop($k) [expr {$railbot($k) + $RAIL}]
    set rowtop [expr {$y + [lindex $rowinfo $k 3]}]
    set stack($k) [g [expr {$rowtop + 0.5}]]
    set y [expr {$rowtop + 0.5}]
}
set YTOP [expr {$y + 1.0}]

# lane reach: lowest and highest track of each lane net
proc reach {net y} {
    global lanelo lanehi
    if {![info exists lanelo($net)] || $y < $lanelo($net)} { set lanelo($net) $y }
    if {![info exists lanehi($net)] || $y > $lanehi($net)} { set lanehi($net) $y }
}

# track extents
array set tlo {}; array set thi {}
proc span {k net x} {
    global tlo thi
    if {![info exists tlo($k,$net)] || $x < $tlo($k,$net)} { set tlo($k,$net) $x }
    if {![info exists thi($k,$net)] || $x > $thi($k,$net)} { set thi($k,$net) $x }
}

# place and wire each row
set XR 0
for {set k 0} {$k < $nrows} {incr k} {
    lassign [lindex $rowinfo $k] type rail placed height xend
    set ry $rowy($k)
    set XR [expr {max($XR, $xend)}]
    foreach p $placed {
        lassign $p name model nf sd gate cell ox oy
        box [g $ox]um [g [expr {$ry + $oy}]]um [g $ox]um [g [expr {$ry + $oy}]]um
        getcell $cell child 0 0
        identify $name
        lassign [terminals $p] down up ring
        foreach t $down {
            lassign $t net x ly stub
            set ly [expr {$ry + $ly}]
            if {$stub ne ""} {
                set ys [expr {$ry + $stub}]
                rect metal1 [expr {$x-0.1}] [expr {$ys-0.15}] [expr {$x+0.1}] $ly
                via via1 $x $ys 0.15
                set ly $ys
            }
            if {$net eq $rail} {
                set yr [expr {$railbot($k) + $RAIL / 2}]
                rect metal2 [expr {$x-0.1}] $yr [expr {$x+0.1}] $ly
                via via1 $x $yr 0.18
            } else {
                set yt $track($k,$net)
                rect metal2 [expr {$x-0.1}] $yt [expr {$x+0.1}] $ly
                via via2 $x $yt
                span $k $net $x
            }
        }
        foreach t $up {
            lassign $t net x ly
            set ly [expr {$ry + $ly}]
            set ys $stack($k)
            set yt $track([expr {$k+1}],$net)
            rect metal2 [expr {$x-0.15}] $ly [expr {$x+0.15}] $ys
            via via2 $x $ys
            via via3 $x $ys
            rect metal4 [expr {$x-0.15}] $ys [expr {$x+0.15}] $yt
            via via3 $x $yt
            span [expr {$k+1}] $net $x
        }
    }
}

# rails: NMOS rows to the VSS bar, PMOS rows to the AUX bar; wells
for {set k 0} {$k < $nrows} {incr k} {
    lassign [lindex $rowinfo $k] type rail placed height xend
    set r1 $railbot($k)
    set r2 $railtop($k)
    if {$type eq "n"} {
        rect metal1 [lindex $VSSX 0] $r1 $xend $r2
    } else {
        rect metal1 [expr {[lindex $AUXX 0] + 0.1}] $r1 $xend $r2
        via via1 $AUXC [expr {($r1 + $r2) / 2}] 0.3
        # one well over the row
        rect nwell [expr {$X0 - 0.2}] $rowy($k) [expr {$xend + 0.2}] [expr {$rowy($k) + $height}]
    }
    # each guard ring down to the rail
    foreach p $placed {
        lassign [terminals $p] down up ring
        if {$ring eq ""} { continue }
        lassign $p name model nf sd gate cell ox oy
        rect metal1 [expr {$ox - 0.4}] $r2 [expr {$ox + 0.4}] [expr {$rowy($k) + $ring}]
    }
}

# tracks, from the lane (or bar) to the farthest terminal
for {set k 0} {$k <= $nrows} {incr k} {
    foreach net $chan($k) {
        set yt $track($k,$net)
        if {$net eq "VSS"} {
            set xl $VSSC
            via via1 $xl $yt; via via2 $xl $yt
        } elseif {$net eq "AUX"} {
            set xl $AUXC
            via via2 $xl $yt
        } elseif {[dict exists $lanex $net]} {
            set xl [dict get $lanex $net]
            via via3 $xl $yt
            reach $net $yt
        } else {
            set xl $tlo($k,$net)
        }
        rect metal3 [expr {$xl - 0.25}] [expr {$yt - 0.15}] [expr {$thi($k,$net) + 0.25}] [expr {$yt + 0.15}]
    }
}

# MIM column, bottom up; top plate out to the left on TopMetal1, down to
# metal5; both plates on metal5 to their lanes
set XC [expr {$XR + 8.0}]
set yc 2.0
foreach c $CAPS {
    lassign $c name w top bot
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $w wmax 75 lmax 75]
    load core
    set h [expr {$w / 2 + 0.6}]
    set cx [expr {$XC + $h}]
    set cy [expr {$yc + $h}]
    box [g $cx]um [g $cy]um [g $cx]um [g $cy]um
    getcell $cell child 0 0
    identify $name
    # top plate
    set xv [expr {$XC - 3.0}]
    rect metal6 [expr {$xv - 1.5}] [expr {$cy - 1.5}] $cx [expr {$cy + 1.5}]
    rect metal5 [expr {$xv - 1.5}] [expr {$cy - 1.5}] [expr {$xv + 1.5}] [expr {$cy + 1.5}]
    via via5 $xv $cy 1.0
    set wires [list [list $top $cy $xv] [list $bot [expr {$yc + 1.0}] [expr {$XC + 0.5}]]]
    foreach wire $wires {
        lassign $wire net yw xw
        if {$net eq "VSS"} {
            set xl $VSSC
            foreach v {via1 via2 via3 via4} { via $v $xl $yw }
        } elseif {$net eq "AUX"} {
            set xl $AUXC
            foreach v {via2 via3 via4} { via $v $xl $yw }
        } else {
            set xl [dict get $lanex $net]
            via via4 $xl $yw
            reach $net $yw
        }
        rect metal5 [expr {$xl - 0.25}] [expr {$yw - 0.2}] $xw [expr {$yw + 0.2}]
    }
    set yc [expr {$yc + $w + 1.2 + 3.0}]
}
set YTOP [expr {max($YTOP, $yc)}]

# lanes, each up to the top edge for its port label
foreach net $LANES {
    set xl [dict get $lanex $net]
    if {![info exists lanelo($net)]} { error "lane $net reaches no track" }
    set top [expr {[lsearch $PORTS $net] >= 0 ? $YTOP - 0.5 : $lanehi($net)}]
    rect metal4 [expr {$xl - 0.2}] [expr {$lanelo($net) - 0.2}] [expr {$xl + 0.2}] [expr {$top + 0.2}]
    if {[lsearch $PORTS $net] >= 0} { pin metal4 $xl $top $net }
}
rect metal1 [lindex $VSSX 0] 0 [lindex $VSSX 1] $YTOP
rect metal2 [lindex $AUXX 0] 0 [lindex $AUXX 1] $YTOP
pin metal1 $VSSC [expr {$YTOP - 0.5}] VSS
pin metal2 $AUXC [expr {$YTOP - 0.5}] AUX

# one thick-oxide region over every device row
select top cell
property MASKHINTS_THKOX "[g [expr {$X0 - 1.0}]] [g 0] [g [expr {$XR + 1.0}]] [g $YTOP]"

save core
gds write core.gds
# LEF abstract: each labelled piece a pin, the rest one OBS a layer;
# written in this run, as the MIM cells are never saved as .mag
lef write core.lef -hide
puts "core: [format %.1f [expr {$XC + 64.0}]] um x [format %.1f $YTOP] um"
quit -noprompt
