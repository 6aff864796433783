# SIZES
# Finger width and length of each device family, as in cells/sha.spice. Finger counts go with
# the units in the rows below, and a matched device is always split into equal units.
array set size {
    bias     {sg13_hv_nmos 7 2}
    tail     {sg13_hv_nmos 7 2}
    pair     {sg13_hv_nmos 8 2}
    cas      {sg13_hv_nmos 8 1}
    refdiode {sg13_hv_nmos 16 2}
    casdiode {sg13_hv_nmos 8 1}
    sense    {sg13_hv_nmos 10 1}
    swn      {sg13_hv_nmos 8 0.45}
    dmn      {sg13_hv_nmos 8 0.45}
    src      {sg13_hv_pmos 10 2}
    fix      {sg13_hv_pmos 10 2}
    casp     {sg13_hv_pmos 8 1}
    lddiode  {sg13_hv_pmos 8 1}
    mir      {sg13_hv_pmos 12 5}
    mirc     {sg13_hv_pmos 8 1}
    load     {sg13_hv_pmos 8 1}
    loadc    {sg13_hv_pmos 9 0.5}
    swp      {sg13_hv_pmos 8 0.4}
    dmp      {sg13_hv_pmos 8 0.4}
}

# Capacitor units: side of one cap_cmim unit (the generator draws on a 0.01 um grid) and units
# per net or half
set hold_unit 22.4
set hold_units 2
set match_unit 28.81
set match_units 4
set ref_unit 25.79
set ref_units 2
set filter_units 2

# rppd lengths (w = 0.5)
array set resistor {Rtail 22.4 Rcas 147 Rcasp 146 Rcash 147 Rcasph 146 Rfilt 64}

# GENERATOR GEOMETRY
# Measured from the kit's MOS generator with a guard ring: finger pitch, the guard ring's
# diffusion from the device centre, and the gate strap and ring metal above the diffusion.
proc pitch {l} { expr {$l + 0.38} }
proc half_width {nf l} { expr {$nf * [pitch $l] / 2.0 + 0.66} }
proc half_height {w} { expr {$w / 2.0 + 0.74} }
set unit_gap 0.5
set track_pitch 0.8
set track_clearance 1.3
set lane_pitch 1.0

# PRIMITIVES
proc g {value} { expr {round($value * 200.0) / 200.0} }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [g $x0] [g $y0] [g $x1] [g $y1]
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.3}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

set metal {m1 m2 m3 m4 m5 m6 m7}

# Via n joins metal n and n + 1, with 0.4 um pads so that a stack meets the metal area rules
proc via {n x y} {
    global metal
    set lower [lindex $metal [expr {$n - 1}]]
    set upper [lindex $metal $n]
    rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via$n [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

proc port_label {name layer x y} {
    box [g [expr {$x - 0.1}]] [g [expr {$y - 0.1}]] [g [expr {$x + 0.1}]] [g [expr {$y + 0.1}]]
    label $name c $layer
    select area label
    port make
    select clear
}

# Places a generated cell with its centre at (cx, cy), upside down when flip is 1 and mirrored
# left to right when mirror is 1
proc place {name generator parameters cx cy {flip 0} {mirror 0}} {
    box 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$parameters
    select cell $name
    if {$flip} { upsidedown }
    if {$mirror} { sideways }
    select cell $name
    set bbox [box values]
    set dx [g [expr {$cx - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]]
    set dy [g [expr {$cy - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]]
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
}

# ROWS
# A row is a list of units, left to right, centred on x = 0. A unit is {tag family fingers drain
# gate source}; {dummy family fingers} is a dummy tied to the guard ring, {gap width} adds space,
# and {tie} joins the rings on either side and takes them to the row's ring net on a track.
# Orientation up puts the gates' tracks above the row and the drains' and sources' below it.
# One row of a matched pair: units of the given fingers in the order given (p and n), with
# dummies at both ends
proc pair_row {family fingers dummy p n order} {
    set row [list [list dummy $family $dummy]]
    foreach side $order {
        lassign [expr {$side eq "p" ? $p : $n}] tag drain gate source
        lappend row [list $tag $family $fingers $drain $gate $source]
    }
    lappend row [list dummy $family $dummy]
}

set ivp {ivp ivdp inp tailiv}
set ivn {ivn ivdn inn tailiv}
set vip {vip vidp holdp tailvi}
set vin {vin vidn holdn tailvi}
set rows [list \
    pmir1  up   {{dummy mir 1} {mirp mir 5 pcp mirp vdd} {outp mir 5 pop mirp vdd}
                 {outn mir 5 pon mirn vdd} {mirn mir 5 pcn mirn vdd} {dummy mir 1}} \
    pmir2  down {{dummy mir 1} {mirn mir 5 pcn mirn vdd} {outn mir 5 pon mirn vdd}
                 {outp mir 5 pop mirp vdd} {mirp mir 5 pcp mirp vdd} {dummy mir 1}} \
    pmirc  down {{dummy mirc 2} {mircp mirc 14 mirp vcasph pcp} {outcp mirc 14 outp vcasph pop}
                 {outcn mirc 14 outn vcasph pon} {mircn mirc 14 mirn vcasph pcn} {mircn mirc 14 mirn vcasph pcn}
                 {outcn mirc 14 outn vcasph pon} {outcp mirc 14 outp vcasph pop} {mircp mirc 14 mirp vcasph pcp}
                 {dummy mirc 2}} \
    pload  up   {{dummy load 2} {loadp load 6 loadcp loopin vdd} {loadn load 6 loadcn loopin vdd}
                 {loadn load 6 loadcn loopin vdd} {loadp load 6 loadcp loopin vdd} {dummy load 2} {gap 2}
                 {dummy loadc 2} {loadcp loadc 4 inp vcasp loadcp} {loadcn loadc 4 inn vcasp loadcn}
                 {loadcn loadc 4 inn vcasp loadcn} {loadcp loadc 4 inp vcasp loadcp} {dummy loadc 2}} \
    pmisc  up   {{casph casp 2 vcasph vcasph rcasph} {casp casp 2 vcasp vcasp rcasp} {srccash src 1 vcasnh vbp vdd}
                 {srccas src 1 vcasn vbp vdd} {bp src 1 vbp vbp vdd} {srcref src 4 vref vbp vdd}
                 {fix fix 7 loopout vbp vdd} {lddiode lddiode 6 loopout loopout vdd}} \
    nmisc  down {{refdiode refdiode 16 vref vref rtail} {casdiode casdiode 2 vcasn vcasn rcas}
                 {casdiodeh casdiode 2 vcasnh vcasnh rcash} {gap 2}
                 {dummy sense 2} {sensep sense 4 vdd inp atail} {refp sense 4 loopout vref atail}
                 {sensen sense 4 vdd inn atail} {refn sense 4 loopout vref atail} {refn sense 4 loopout vref atail}
                 {sensen sense 4 vdd inn atail} {refp sense 4 loopout vref atail} {sensep sense 4 vdd inp atail}
                 {dummy sense 2}} \
    ivc    up   {{dummy cas 2} {ivcp cas 14 inp vcasn ivdp} {ivcn cas 14 inn vcasn ivdn}
                 {ivcn cas 14 inn vcasn ivdn} {ivcp cas 14 inp vcasn ivdp} {dummy cas 2}} \
    iv1    down [pair_row pair 14 2 $ivp $ivn {p n n p}] \
    iv2    up   [pair_row pair 14 2 $ivp $ivn {n p p n}] \
    iv3    down [pair_row pair 14 2 $ivp $ivn {p n n p}] \
    iv4    up   [pair_row pair 14 2 $ivp $ivn {n p p n}] \
    nbias  down {{sinkch bias 1 vcasph biasvi vss} {bias bias 1 ibias ibias vss} {sinkp bias 1 vbp ibias vss}
                 {atail tail 10 atail ibias vss} {atail tail 10 atail ibias vss} {sinkc bias 1 vcasp ibias vss}} \
    tail   up   {{dummy tail 2} {tailiv tail 14 tailiv ibias vss} {tailvi tail 14 tailvi biasvi vss}
                 {tailvi tail 14 tailvi biasvi vss} {tailiv tail 14 tailiv ibias vss} {dummy tail 2}} \
    vic    up   {{dummy cas 2} {vicp cas 14 mirp vcasnh vidp} {vicn cas 14 mirn vcasnh vidn}
                 {vicn cas 14 mirn vcasnh vidn} {vicp cas 14 mirp vcasnh vidp} {dummy cas 2}} \
    vi1    down [pair_row pair 14 2 $vip $vin {p n n p}] \
    vi2    up   [pair_row pair 14 2 $vip $vin {n p p n}] \
    vi3    down [pair_row pair 14 2 $vip $vin {p n n p}] \
    vi4    up   [pair_row pair 14 2 $vip $vin {n p p n}] \
    switch down {{crosspn swp 4 inn vdd holdp} {swpp swp 4 inp phb holdp} {dmpp dmp 2 holdp ph holdp} {gap 3}
                 {crossnn swn 2 inn vss holdp} {swnp swn 2 inp ph holdp} {dmnp dmn 1 holdp phb holdp} {tie}
                 {dmnn dmn 1 holdn phb holdn} {swnn swn 2 inn ph holdn} {crossnp swn 2 inp vss holdn} {gap 3}
                 {dmpn dmp 2 holdn ph holdn} {swpn swp 4 inn phb holdn} {crosspp swp 4 inp vdd holdn}} \
]

# The switches right of centre are mirrored, so that the p and n transmission gates and their
# dummies are mirror images. The cross units are off copies of the switches from the other input,
# which give each held gate the same stripe capacitance to both inputs.
set mirrored_rows {switch}

# STACK
# Rows from top to bottom, each with the tracks of its gate side and of its drain and source
# side, nearest first. Nets on facing tracks of two rows are joined by trunks below. The vss
# tracks between the held gates and the inputs shield the held charge from the input's swing.
set stack {
    pmir1  {mirp mirn}            {vdd pcp pop pon pcn}
    pmir2  {mirp mirn}            {vdd pcp pop pon pcn}
    pmirc  {vcasph}               {pcp pop pon pcn mirp outp outn mirn}
    pload  {loopin vcasp}         {vdd loadcp loadcn inp inn}
    pmisc  {vcasph vdd vbp vcasp loopout} {vcasph rcasph vcasnh vdd vbp vcasp rcasp vref vcasn loopout}
    nmisc  {vcasnh vss vref vcasn inp inn} {vcasnh rcash vdd loopout vref vcasn atail rcas rtail}
    ivc    {vcasn}                {ivdp ivdn inp inn}
    iv1    {inp inn}              {ivdp ivdn tailiv}
    iv2    {inp inn}              {ivdp ivdn tailiv}
    iv3    {inp inn}              {ivdp ivdn tailiv}
    iv4    {inp inn}              {ivdp ivdn tailiv}
    nbias  {biasvi vss ibias}     {vcasph vdd atail vbp vcasp ibias vss}
    tail   {biasvi vss ibias}     {tailiv tailvi vss}
    vic    {vcasnh}               {vidp vidn mirp mirn}
    vi1    {holdp holdn}          {vidp vidn tailvi}
    vi2    {holdp holdn}          {vidp vidn tailvi}
    vi3    {holdp holdn}          {vidp vidn tailvi}
    vi4    {holdp holdn}          {vidp vidn tailvi}
    switch {ph phb vss vdd}       {inp inn vss holdp holdn vss}
}

# TRUNKS
# Metal4 verticals that join a net's tracks: {net lane ends...}. Lane -k lies k lanes left of the
# rows and +k right of them. An end is row.gate or row.sd (that row's track of the net), or top
# or bottom (the edge of the rows, for a port).
set inputs {pload.sd nmisc.gate ivc.sd iv1.gate iv2.gate iv3.gate iv4.gate switch.sd}
set trunks [list \
    [list inp -1 {*}$inputs] \
    [list inp +2 {*}$inputs] \
    [list inn +1 {*}$inputs] \
    [list inn -2 {*}$inputs] \
    {mirp -3 pmir1.gate pmir2.gate pmirc.sd vic.sd} \
    {mirn +3 pmir1.gate pmir2.gate pmirc.sd vic.sd} \
    {outp -4 pmirc.sd top} \
    {outn +4 pmirc.sd top} \
    {pcp -5 pmir1.sd pmir2.sd pmirc.sd} \
    {pcn +5 pmir1.sd pmir2.sd pmirc.sd} \
    {pop -6 pmir1.sd pmir2.sd pmirc.sd} \
    {pon +6 pmir1.sd pmir2.sd pmirc.sd} \
    {vcasp -7 pload.gate pmisc.gate pmisc.sd nbias.sd} \
    {vcasph -12 pmirc.gate pmisc.gate pmisc.sd nbias.sd} \
    {biasvi -12 nbias.gate tail.gate} \
    {vbp -8 pmisc.gate pmisc.sd nbias.sd} \
    {loopin -9 pload.gate top} \
    {ibias -10 nbias.gate nbias.sd tail.gate bottom} \
    {loopout +7 pmisc.gate pmisc.sd nmisc.sd top} \
    {vref +8 pmisc.sd nmisc.sd nmisc.gate} \
    {vcasn +9 pmisc.sd nmisc.sd nmisc.gate ivc.gate} \
    {vcasnh +12 pmisc.sd nmisc.sd nmisc.gate vic.gate} \
    {atail +10 nmisc.sd nbias.sd} \
    {ivdp -5 ivc.sd iv1.sd iv2.sd iv3.sd iv4.sd} \
    {ivdn +5 ivc.sd iv1.sd iv2.sd iv3.sd iv4.sd} \
    {tailiv -6 iv1.sd iv2.sd iv3.sd iv4.sd tail.sd} \
    {tailiv +6 iv1.sd iv2.sd iv3.sd iv4.sd tail.sd} \
    {tailvi -11 tail.sd vi1.sd vi2.sd vi3.sd vi4.sd} \
    {tailvi +11 tail.sd vi1.sd vi2.sd vi3.sd vi4.sd} \
    {vidp -5 vic.sd vi1.sd vi2.sd vi3.sd vi4.sd} \
    {vidn +5 vic.sd vi1.sd vi2.sd vi3.sd vi4.sd} \
    {ph -5 switch.gate bottom} \
    {phb +5 switch.gate bottom} \
]

# GEOMETRY OF THE STACK
proc family {key} {
    global size
    return $size($key)
}

proc unit_width {item} {
    set kind [lindex $item 0]
    if {$kind eq "gap"} { return [lindex $item 1] }
    if {$kind eq "tie"} { return 1.2 }
    lassign [family [lindex $item 1]] generator w l
    return [expr {2.0 * [half_width [lindex $item 2] $l]}]
}

proc unit_height {item} {
    set kind [lindex $item 0]
    if {$kind eq "gap" || $kind eq "tie"} { return 0 }
    lassign [family [lindex $item 1]] generator w l
    return [half_height $w]
}

array set orient {}
array set items {}
foreach {name way list} $rows {
    set orient($name) $way
    set items($name) $list
}

# Row centres and track heights, from the top down
set last ""
set row_order {}
array set track_y {}
foreach {name gate_tracks sd_tracks} $stack {
    lappend row_order $name
    if {$orient($name) eq "up"} {
        set upper [list gate $gate_tracks]
        set lower [list sd $sd_tracks]
    } else {
        set upper [list sd $sd_tracks]
        set lower [list gate $gate_tracks]
    }
    foreach net [lreverse [lindex $upper 1]] {
        set last [expr {$last eq "" ? -$track_clearance : $last - $track_pitch}]
        set track_y($name.[lindex $upper 0].$net) $last
    }
    if {$last eq ""} { set last 0.0 }
    set half 0.0
    foreach item $items($name) {
        set half [expr {max($half, [unit_height $item])}]
    }
    set row_y($name) [expr {$last - $track_clearance - $half}]
    set last [expr {$row_y($name) - $half - $track_clearance + $track_pitch}]
    foreach net [lindex $lower 1] {
        set last [expr {$last - $track_pitch}]
        set track_y($name.[lindex $lower 0].$net) $last
    }
}
set stack_top 0.0
set stack_bottom [expr {$last - $track_clearance}]

# Row widths and the lanes beside them
set reach 0.0
foreach name $row_order {
    set width 0.0
    set first 1
    foreach item $items($name) {
        if {!$first} { set width [expr {$width + $unit_gap}] }
        set width [expr {$width + [unit_width $item]}]
        set first 0
    }
    set row_width($name) $width
    set reach [expr {max($reach, $width / 2.0)}]
}
set lane_start [expr {$reach + 1.5}]
proc lane_x {lane} {
    global lane_start lane_pitch
    set sign [expr {$lane < 0 ? -1 : 1}]
    return [expr {$sign * ($lane_start + (abs($lane) - 1) * $lane_pitch)}]
}
set lanes_used 0
foreach trunk $trunks { set lanes_used [expr {max($lanes_used, abs([lindex $trunk 1]))}] }
set vss_x [expr {$lane_start + $lanes_used * $lane_pitch + 1.2}]
set vdd_x [expr {$vss_x + 2.6}]
set power_width 1.6

# DRAWING
random seed 1
load sha
array set track_x {}
set centres {}

proc track_of {name side net} {
    global track_y
    if {![info exists track_y($name.$side.$net)]} {
        error "row $name has no $side track for $net"
    }
    return $track_y($name.$side.$net)
}

proc reach_track {name side net x from} {
    global track_x
    set y [track_of $name $side $net]
    vwire m2 $x $from $y
    via 2 $x $y
    lappend track_x($name.$side.$net) $x
}

proc ring_net {generator} {
    expr {[string match *nmos $generator] ? "vss" : "vdd"}
}

# Draws one row: the units, their gate and drain/source stubs, dummies, ring bridges and ties
proc draw_row {name} {
    global items orient row_y row_width unit_gap centres ring_ends mirrored_rows
    set yc $row_y($name)
    set s [expr {$orient($name) eq "up" ? 1 : -1}]
    set flip [expr {$s < 0}]
    set x [expr {-$row_width($name) / 2.0}]
    set index 0
    set previous ""
    set pending_tie ""
    set ends {}
    foreach item $items($name) {
        set kind [lindex $item 0]
        set width [unit_width $item]
        set cx [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $unit_gap}]
        if {$kind eq "gap"} { set previous ""; continue }
        if {$kind eq "tie"} { set pending_tie $cx; continue }

        lassign [family [lindex $item 1]] generator w l
        set nf [lindex $item 2]
        set p [pitch $l]
        set hw [half_width $nf $l]
        set mirror [expr {[lsearch $mirrored_rows $name] >= 0 && $cx > 0}]
        set direction [expr {$mirror ? -1 : 1}]
        place $name.$index $generator [list w $w l $l nf $nf guard 1 conn_gates 1 topc 1 botc 1 \
            viagate 0 viasrc +90 viadrn +90] $cx $yc $flip $mirror
        incr index
        set ring [ring_net $generator]

        # ring bridges and ties
        set left_ring [expr {$cx - $hw + 0.07}]
        if {$previous ne "" && [lindex $previous 0] eq $ring} {
            hwire m1 $yc [lindex $previous 1] [expr {$cx - $hw + 0.23}] 0.4
            if {$pending_tie ne ""} {
                via 1 $pending_tie $yc
                reach_track $name gate $ring $pending_tie $yc
            }
        }
        set pending_tie ""
        if {[llength $ends] == 0} { lappend ends [list $ring $left_ring] }
        set previous [list $ring [expr {$cx + $hw - 0.23}]]
        set ends [list [lindex $ends 0] [list $ring [expr {$cx + $hw - 0.07}]]]

        if {$kind eq "dummy"} {
            rect m1 [expr {$cx - $hw + 0.07}] [expr {$yc - $w / 2.0 - 0.67}] \
                [expr {$cx + $hw - 0.07}] [expr {$yc + $w / 2.0 + 0.67}]
            continue
        }
        lassign [lrange $item 3 5] drain gate source
        lappend centres [list $kind $cx $yc [expr {$nf * $w * $l}]]

        # gate: a via on the middle finger, or on the two middle fingers
        if {$nf % 2} { set fingers [list [expr {($nf - 1) / 2}]] } else {
            set fingers [list [expr {$nf / 2 - 1}] [expr {$nf / 2}]]
        }
        foreach f $fingers {
            set fx [expr {$cx + $direction * ($f + 0.5 - $nf / 2.0) * $p}]
            rect m1 [expr {$fx - 0.15}] [expr {$yc + $s * ($w / 2.0 + 0.09)}] \
                [expr {$fx + 0.15}] [expr {$yc + $s * ($w / 2.0 + 0.30)}]
            rect via1 [expr {$fx - 0.1}] [expr {$yc + $s * ($w / 2.0 + 0.095)}] \
                [expr {$fx + 0.1}] [expr {$yc + $s * ($w / 2.0 + 0.295)}]
            reach_track $name gate $gate $fx [expr {$yc + $s * ($w / 2.0 + 0.05)}]
        }

        # drains on even columns, sources on odd ones
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$cx + $direction * ($k - $nf / 2.0) * $p}]
            set net [expr {$k % 2 ? $source : $drain}]
            reach_track $name sd $net $sx [expr {$yc - $s * ($w / 2.0 - 0.6)}]
        }
    }
    set ring_ends($name) $ends
}

foreach name $row_order { draw_row $name }

# POWER LANES
# vss and vdd run down both sides. Each row's outer guard rings reach them on metal1.
proc power_lane_x {net side} {
    global vss_x vdd_x
    set x [expr {$net eq "vss" ? $vss_x : $vdd_x}]
    return [expr {$side eq "left" ? -$x : $x}]
}

foreach name $row_order {
    lassign $ring_ends($name) left right
    foreach {end side} [list $left left $right right] {
        lassign $end net edge
        set lane [power_lane_x $net $side]
        hwire m1 $row_y($name) $edge $lane 0.4
        stack 1 4 $lane $row_y($name)
    }
}

# TRACKS AND TRUNKS
foreach trunk $trunks {
    set ends [lassign $trunk net lane]
    set x [lane_x $lane]
    set ys {}
    foreach end $ends {
        if {$end eq "top"} { lappend ys $stack_top; continue }
        if {$end eq "bottom"} { lappend ys $stack_bottom; continue }
        lassign [split $end .] name side
        set y [track_of $name $side $net]
        lappend ys $y
        via 3 $x $y
        lappend track_x($name.$side.$net) $x
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {[info exists lane_use($lane)]} {
        foreach {other other_low other_high} $lane_use($lane) {
            if {$low < $other_high + 1.0 && $high > $other_low - 1.0} {
                error "trunks of $net and $other overlap in lane $lane"
            }
        }
    }
    lappend lane_use($lane) $net $low $high
    vwire m4 $x $low $high 0.4
}

# Power nets on tracks go to both lanes
foreach key [array names track_y] {
    lassign [split $key .] name side net
    if {$net ne "vss" && $net ne "vdd"} { continue }
    foreach side_name {left right} {
        set x [power_lane_x $net $side_name]
        via 3 $x $track_y($key)
        lappend track_x($key) $x
    }
}


# CAPACITORS
# Two rows of cap_cmim units below the stack share one horizontal gap. The hold capacitors sit
# in the middle as a checkerboard, and the matching capacitor's units flank them, also as a
# checkerboard of its two halves. Each unit's top plate reaches a metal3 wire in the gap through
# a topmetal1 tab and a via stack.
set row_gap 8.0
set hold_plate [expr {$hold_unit + 1.2}]
set match_plate [expr {$match_unit + 1.2}]
set ref_plate [expr {$ref_unit + 1.2}]
set gap_y [expr {$stack_bottom - 4.0 - $match_plate - $row_gap / 2.0}]
set hold_wire(holdp) [expr {$gap_y - 1.5}]
set hold_wire(holdn) [expr {$gap_y + 1.5}]
set match_wire $gap_y
set hold_centre_gap 6.0
set hold_column_gap 4.0
set block_gap 5.0
set match_column_gap 3.0

# Places one unit and its tab; returns nothing
proc cap_unit {name unit cx cy wire_y tab_x} {
    place $name cap_cmim [list w $unit l $unit] $cx $cy
    set edge [expr {$wire_y > $cy ? $cy + $unit / 2.0 - 0.5 : $cy - $unit / 2.0 + 0.5}]
    vwire m6 $tab_x $edge $wire_y 2.0
    rect m6 [expr {$tab_x - 1.0}] [expr {$wire_y - 1.0}] [expr {$tab_x + 1.0}] [expr {$wire_y + 1.0}]
    rect m5 [expr {$tab_x - 0.8}] [expr {$wire_y - 0.8}] [expr {$tab_x + 0.8}] [expr {$wire_y + 0.8}]
    rect via5 [expr {$tab_x - 0.45}] [expr {$wire_y - 0.45}] [expr {$tab_x + 0.45}] [expr {$wire_y + 0.45}]
    stack 3 5 $tab_x $wire_y
}

proc row_centre {row plate} {
    global gap_y row_gap
    set offset [expr {$row_gap / 2.0 + $plate / 2.0}]
    expr {$row ? $gap_y + $offset : $gap_y - $offset}
}

# hold capacitors: holdp where row + column is even
set hold_columns $hold_units
set hold_half [expr {$hold_centre_gap / 2.0 + ($hold_columns / 2) * $hold_plate + ($hold_columns / 2 - 1) * $hold_column_gap}]
set hold_xs {}
for {set j 0} {$j < $hold_columns} {incr j} {
    set k [expr {$j - $hold_columns / 2}]
    if {$k < 0} {
        set x [expr {-$hold_centre_gap / 2.0 - $hold_plate / 2.0 + ($k + 1) * ($hold_plate + $hold_column_gap)}]
    } else {
        set x [expr {$hold_centre_gap / 2.0 + $hold_plate / 2.0 + $k * ($hold_plate + $hold_column_gap)}]
    }
    lappend hold_xs $x
}
set hold_wire_x(holdp) {}
set hold_wire_x(holdn) {}
for {set row 0} {$row < 2} {incr row} {
    set cy [row_centre $row $hold_plate]
    for {set j 0} {$j < $hold_columns} {incr j} {
        set x [lindex $hold_xs $j]
        set net [expr {($row + $j) % 2 ? "holdn" : "holdp"}]
        set tab_x [expr {$net eq "holdp" ? $x - 2.0 : $x + 2.0}]
        cap_unit hold.$row.$j $hold_unit $x $cy $hold_wire($net) $tab_x
        lappend hold_wire_x($net) $tab_x
        lappend centres [list $net $x $cy [expr {$hold_unit * $hold_unit}]]
    }
}
set hold_trunk_x(holdp) -1.5
set hold_trunk_x(holdn) 1.5
foreach net {holdp holdn} {
    set x $hold_trunk_x($net)
    set wire $hold_wire($net)
    lappend hold_wire_x($net) $x
    hwire m3 $wire [expr {[tcl::mathfunc::min {*}$hold_wire_x($net)] - 0.2}] [expr {[tcl::mathfunc::max {*}$hold_wire_x($net)] + 0.2}]
    via 3 $x $wire
    foreach end {vi1.gate vi2.gate vi3.gate vi4.gate switch.sd} {
        set y [track_of {*}[split $end .] $net]
        via 3 $x $y
        lappend track_x($end.$net) $x
    }
    vwire m4 $x $wire [track_of vi1 gate $net] 0.4
}

# matching capacitor: half 1 where row + column is even, half 2 elsewhere
set match_columns $match_units
set match_xs {}
for {set j 0} {$j < $match_columns} {incr j} {
    set k [expr {$j < $match_columns / 2 ? $match_columns / 2 - 1 - $j : $j - $match_columns / 2}]
    set x [expr {$hold_half + $block_gap + $match_plate / 2.0 + $k * ($match_plate + $match_column_gap)}]
    lappend match_xs [expr {$j < $match_columns / 2 ? -$x : $x}]
}
for {set row 0} {$row < 2} {incr row} {
    set cy [row_centre $row $match_plate]
    for {set j 0} {$j < $match_columns} {incr j} {
        set x [lindex $match_xs $j]
        set half [expr {($row + $j) % 2 ? "match2" : "match1"}]
        cap_unit match.$row.$j $match_unit $x $cy $match_wire $x
        lappend centres [list $half $x $cy [expr {$match_unit * $match_unit}]]
    }
}

# inn reaches the matching capacitor on the inner lanes of both sides
set match_reach [expr {$hold_half + $block_gap}]
foreach {lane side} {-2 -1 +1 1} {
    set x [lane_x $lane]
    set from [expr {$side * $match_reach}]
    hwire m3 $match_wire $from [expr {$x - $side * 0.2}]
    via 3 $x $match_wire
    vwire m4 $x $match_wire [track_of switch sd inn] 0.4
}
foreach side {-1 1} {
    set inner [expr {$side * ($match_reach + $match_plate / 2.0)}]
    set outer [expr {$side * ($match_reach + $match_plate / 2.0 + ($match_columns / 2 - 1) * ($match_plate + $match_column_gap))}]
    hwire m3 $match_wire $inner $outer
}

# reference capacitor, below the others
set ref_y [expr {$gap_y - $row_gap / 2.0 - $match_plate - 6.0 - $ref_plate / 2.0}]
set ref_wire [expr {$ref_y - $ref_plate / 2.0 - 3.0}]
set ref_xs {}
for {set j 0} {$j < $ref_units} {incr j} {
    set x [expr {($j - ($ref_units - 1) / 2.0) * ($ref_plate + 4.0)}]
    cap_unit ref.$j $ref_unit $x $ref_y $ref_wire $x
    lappend ref_xs $x
}
set vref_x [lane_x +8]
hwire m3 $ref_wire [expr {[lindex $ref_xs 0] - 0.2}] [expr {$vref_x + 0.2}]
via 3 $vref_x $ref_wire
vwire m4 $vref_x $ref_wire [track_of nmisc gate vref] 0.4

# filter capacitor of the V-I tail's gate, one unit each side of the reference units, on a wire
# below theirs that reaches biasvi's lane
set filter_wire [expr {$ref_wire - 3.0}]
set filter_xs {}
for {set j 0} {$j < $filter_units} {incr j} {
    set side [expr {$j % 2 ? 1 : -1}]
    set x [expr {$side * ([lindex $ref_xs end] + ($j / 2 + 1) * ($ref_plate + 4.0))}]
    cap_unit filter.$j $ref_unit $x $ref_y $filter_wire $x
    lappend filter_xs $x
}
set biasvi_x [lane_x -12]
hwire m3 $filter_wire [expr {$biasvi_x - 0.2}] [expr {[tcl::mathfunc::max {*}$filter_xs] + 0.2}]
via 3 $biasvi_x $filter_wire

# BOTTOM PLATES
# Metal5 straps along the rows' outer edges and the blocks' sides
proc plate_straps {x0 x1 top bottom} {
    rect m5 $x0 [expr {$top - 0.5}] $x1 [expr {$top + 1.0}]
    rect m5 $x0 [expr {$bottom - 1.0}] $x1 [expr {$bottom + 0.5}]
}
set hold_top [expr {$gap_y + $row_gap / 2.0 + $hold_plate}]
set hold_bottom [expr {$gap_y - $row_gap / 2.0 - $hold_plate}]
set match_top [expr {$gap_y + $row_gap / 2.0 + $match_plate}]
set match_bottom [expr {$gap_y - $row_gap / 2.0 - $match_plate}]
set match_outer [expr {$match_reach + $match_columns / 2 * ($match_plate + $match_column_gap) - $match_column_gap}]
plate_straps -$hold_half $hold_half $hold_top $hold_bottom
foreach side {-1 1} {
    set edge [expr {$side * $hold_half}]
    rect m5 [expr {$edge - $side * 0.5}] [expr {$hold_bottom - 1.0}] [expr {$edge + $side * 1.0}] [expr {$hold_top + 1.0}]
    plate_straps [expr {$side * $match_reach}] [expr {$side * $match_outer}] $match_top $match_bottom
    set edge [expr {$side * $match_outer}]
    rect m5 [expr {$edge - $side * 0.5}] [expr {$match_bottom - 1.0}] [expr {$edge + $side * 1.0}] [expr {$match_top + 1.0}]
    set lane [expr {$side * $vdd_x}]
    hwire m5 [expr {$match_top + 0.25}] $edge $lane 1.5
    via 4 $lane [expr {$match_top + 0.25}]

    # hold plates to the switch row's vss track
    set x [expr {$side * ($hold_half - 3.0)}]
    via 4 $x [expr {$hold_top + 0.25}]
    set y [track_of switch gate vss]
    vwire m4 $x [expr {$hold_top + 0.25}] $y 0.4
    via 3 $x $y
}
set ref_top [expr {$ref_y + $ref_plate / 2.0}]
set ref_half [expr {[tcl::mathfunc::max {*}$ref_xs {*}$filter_xs] + $ref_plate / 2.0}]
rect m5 -$ref_half [expr {$ref_top - 0.5}] $ref_half [expr {$ref_top + 1.0}]
hwire m5 [expr {$ref_top + 0.25}] -$vss_x $vss_x 1.5
foreach side {-1 1} { via 4 [expr {$side * $vss_x}] [expr {$ref_top + 0.25}] }
set layout_bottom [expr {$filter_wire - 3.0}]

# RESISTORS
# Vertical rppd bars outside the supply lanes, each with its near end on its net's track
# The far end goes to a supply lane, or to a trunk lane given as {lane k}. Returns its height.
proc resistor {name length x near_y direction far_net} {
    global track_x resistor_reach
    set offset [expr {$length / 2.0 + 0.28}]
    set cy [expr {$near_y - $direction * $offset}]
    place $name rppd [list w 0.5 l $length bar 0 vias 0] $x $cy
    stack 1 3 $x $near_y
    set far_y [expr {$cy - $direction * $offset}]
    lappend resistor_reach [expr {$cy + $offset + 1.5}] [expr {$cy - $offset - 1.5}]
    set side [expr {$x < 0 ? "left" : "right"}]
    if {[lindex $far_net 0] eq "lane"} {
        set lane [lane_x [lindex $far_net 1]]
    } else {
        set lane [power_lane_x $far_net $side]
    }
    stack 1 2 $x $far_y
    hwire m2 $far_y $x $lane
    stack 2 4 $lane $far_y
    set ring [expr {$x < 0 ? $x + 0.81 : $x - 0.81}]
    set vss [power_lane_x vss $side]
    hwire m1 $cy $ring $vss 0.4
    stack 1 4 $vss $cy
    return $far_y
}
foreach {name row offset end} {
    Rcas nmisc -3.0 vss
    Rtail nmisc 3.0 vss
    Rcasp pmisc -6.0 vdd
    Rcash nmisc 6.0 vss
    Rcasph pmisc 9.0 vdd
} {
    set net [string tolower $name]
    set x [expr {$offset < 0 ? -$vdd_x + $offset : $vdd_x + $offset}]
    resistor $name $resistor($name) $x [track_of $row sd $net] 1 $end
    lappend track_x($row.sd.$net) $x
}

# Rfilt runs from ibias's track down to biasvi's lane, which continues below the rows to the
# filter capacitor's wire
set y [track_of tail gate ibias]
set far [resistor Rfilt $resistor(Rfilt) [expr {-$vdd_x - 9.0}] $y 1 {lane -12}]
lappend track_x(tail.gate.ibias) [expr {-$vdd_x - 9.0}]
vwire m4 $biasvi_x [tcl::mathfunc::min $far $filter_wire] [track_of tail gate biasvi] 0.4

# SUPPLY LANES AND TRACKS
set layout_top [tcl::mathfunc::max [expr {$stack_top + 1.0}] {*}$resistor_reach]
set layout_bottom [tcl::mathfunc::min $layout_bottom {*}$resistor_reach]
foreach net {vss vdd} {
    foreach side {left right} {
        vwire m4 [power_lane_x $net $side] $layout_bottom $layout_top $power_width
    }
}
foreach key [array names track_y] {
    if {![info exists track_x($key)]} { error "track $key has nothing on it" }
    set xs $track_x($key)
    hwire m3 $track_y($key) [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
}

# PORTS
port_label vdd m4 [expr {-$vdd_x}] [expr {$layout_top - 0.5}]
port_label vss m4 [expr {-$vss_x}] [expr {$layout_top - 0.5}]
port_label inp m4 [lane_x -1] [track_of iv1 gate inp]
port_label inn m4 [lane_x +1] [track_of iv1 gate inn]
port_label outp m4 [lane_x -4] [expr {$stack_top - 0.3}]
port_label outn m4 [lane_x +4] [expr {$stack_top - 0.3}]
port_label loopin m4 [lane_x -9] [expr {$stack_top - 0.3}]
port_label loopout m4 [lane_x +7] [expr {$stack_top - 0.3}]
port_label ibias m4 [lane_x -10] [expr {$stack_bottom + 0.3}]
port_label ph m4 [lane_x -5] [expr {$stack_bottom + 0.3}]
port_label phb m4 [lane_x +5] [expr {$stack_bottom + 0.3}]

# CENTROIDS
# Area-weighted centre of each half of every matched group, for the symmetry test
set groups {
    iv_pair         ivp     ivn
    vi_pair         vip     vin
    tails           tailiv  tailvi
    iv_cascodes     ivcp    ivcn
    vi_cascodes     vicp    vicn
    mirror_inputs   mirp    mirn
    mirror_outputs  outp    outn
    mirror_ratio_p  mirp    outp
    mirror_ratio_n  mirn    outn
    mirror_cascodes mircp   mircn
    output_cascodes outcp   outcn
    loads           loadp   loadn
    load_cascodes   loadcp  loadcn
    sense_pair      sensep  sensen
    reference_pair  refp    refn
    hold_capacitors holdp   holdn
    match_halves    match1  match2
}
proc centroid {tag} {
    global centres
    set sx 0.0; set sy 0.0; set total 0.0
    foreach entry $centres {
        lassign $entry name x y weight
        if {$name ne $tag} { continue }
        set sx [expr {$sx + $x * $weight}]
        set sy [expr {$sy + $y * $weight}]
        set total [expr {$total + $weight}]
    }
    if {$total == 0} { error "no unit is tagged $tag" }
    return [format "%.3f %.3f" [expr {$sx / $total}] [expr {$sy / $total}]]
}
file mkdir build/layout
set report [open build/layout/centroids.txt w]
foreach {group p n} $groups {
    set line "centroid $group $p [centroid $p] $n [centroid $n]"
    puts $line
    puts $report $line
}
close $report

# OUTPUT
gds write build/layout/sha.gds
quit -noprompt
