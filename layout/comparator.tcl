# Comparator layout for Magic with the kit's rc file (make build/gds/comparator.gds)

set out [expr {[info exists env(LAYOUT_GDS)] ? $env(LAYOUT_GDS) : "build/gds/comparator.gds"}]
cellname rename (UNNAMED) comparator
load comparator
snap internal

# Drawing primitives, in um

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Device placement
# Each device is drawn with both gate contacts and no vias of its own, since
# the generator's vias on narrow devices break M1.b, M2.b and V1.b. The
# table gives the source/drain and gate contact offsets and the half height.

array set shape {
    n,0.15,0.13 {0.285 0.37 0.52}   n,0.5,0.13 {0.255 0.47 0.62}   n,3,0.3 {0.34 1.72 1.87}
    p,0.15,0.9  {0.67 0.305 0.46}   p,2.25,0.2 {0.29 1.345 1.495}  p,0.5,0.13 {0.255 0.47 0.62}
    p,0.25,0.36 {0.4 0.345 0.495}
    p,0.3,0.13  {0.255 0.37 0.52}   p,0.15,0.13 {0.285 0.37 0.52}  p,0.15,0.36 {0.4 0.305 0.46}
    p,0.6,0.13  {0.255 0.52 0.67}   n,0.3,0.13  {0.255 0.37 0.52}
}

# nets of each device: drain gate source
proc mos {name kind w l x y nets} {
    global shape device
    lassign $shape($kind,$w,$l) ds gy hy
    set model [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    box 0 0 0 0
    magic::gencell sg13g2::$model $name w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    delete
    box [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}] \
        [expr {$x - ($x2 - $x1) / 2.0}] [expr {$y - ($y2 - $y1) / 2.0}]
    magic::gencell sg13g2::$model $name w $w l $l nf 1 viasrc 0 viadrn 0 viagate 0
    select clear
    set device($name) [list $x $y $ds $gy $hy {*}$nets]
}

# Terminal escapes
# A drain or source leaves its contact sideways on Metal1 and turns up or
# down outside the gate contact; a gate leaves its upper or lower contact.
# The escape ends in a via to Metal2 at level y, or on a rail with no via.

proc escape {name term y {via 1}} {
    global device
    lassign $device($name) x0 y0 ds gy hy
    if {$term eq "G"} {
        set x $x0
        set sign [expr {$y > $y0 ? 1 : -1}]
        rect metal1 [expr {$x - 0.08}] [expr {$y0 + $sign * $gy}] [expr {$x + 0.08}] $y
        # the unused gate contact alone is under the Metal1 minimum area
        rect metal1 [expr {$x - 0.15}] [expr {$y0 - $sign * ($gy - 0.08)}] [expr {$x + 0.15}] [expr {$y0 - $sign * ($gy + 0.3)}]
    } else {
        set side [expr {$term eq "D" ? -1 : 1}]
        set reach [expr {max($ds, 0.25) + 0.2}]
        set x [expr {$x0 + $side * $reach}]
        rect metal1 [expr {$x0 + $side * $ds}] [expr {$y0 - 0.08}] [expr {$x + $side * 0.08}] [expr {$y0 + 0.08}]
        rect metal1 [expr {$x - 0.08}] $y0 [expr {$x + 0.08}] $y
    }
    if {$via} { via1 $x $y }
    return $x
}

# A stub runs on Metal2 from an escape via to a Metal3 track. A short one
# is lengthened past its via to meet the Metal2 minimum area.
proc stub {x y track} {
    set end [expr {abs($track - $y) < 0.6 ? $y + ($y > $track ? 1 : -1) * (0.6 - abs($track - $y)) : $y}]
    rect metal2 [expr {$x - 0.1}] $end [expr {$x + 0.1}] $track
    via2 $x $track
}

proc track {y x1 x2} {
    rect metal3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}

# Connect device terminals to one net's track: each item is {device term via_y}
proc net {y items {extent {}}} {
    set xs $extent
    foreach item $items {
        lassign $item name term vy
        set x [escape $name $term $vy]
        stub $x $vy $y
        lappend xs $x
    }
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Riser on Metal4 joining tracks of one net at x
proc riser {x ys} {
    rect metal4 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    foreach y $ys { via3 $x $y }
}

proc rail {name term y} { escape $name $term $y 0 }

# Supply strips: a tap under a Metal1 rail along a row
proc ntap {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect nsc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc ptap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect metal1 $x1 $y1 $x2 $y2
}

proc up {name} { global device; lassign $device($name) x y ds gy hy; return [expr {$y + $hy + 0.35}] }
proc down {name} { global device; lassign $device($name) x y ds gy hy; return [expr {$y - $hy - 0.35}] }

# One wiring channel: tracks maps each net to its Metal3 level, and every
# terminal {device term up|down} is taken to its own net's track. reach
# maps a net to extra x positions its track must cover (risers, ports).
proc channel {tracks terminals {reach {}}} {
    global device
    set xs $reach
    foreach item $terminals {
        lassign $item name term direction
        set net [lindex $device($name) [expr {5 + [lsearch {D G S} $term]}]]
        set vy [$direction $name]
        set x [escape $name $term $vy]
        stub $x $vy [dict get $tracks $net]
        dict lappend xs $net $x
    }
    dict for {net y} $tracks {
        if {[dict exists $xs $net]} {
            track $y [tcl::mathfunc::min {*}[dict get $xs $net]] [tcl::mathfunc::max {*}[dict get $xs $net]]
        }
    }
}

# Rows of devices: {name kind w l x {drain gate source}}
proc row {y devices} {
    foreach item $devices {
        lassign $item name kind w l x nets
        mos $name $kind $w $l $x $y $nets
    }
}

# Terminals of every device in a list that go to a rail at level y
proc rails {names net y} {
    global device
    foreach name $names {
        foreach term {D G S} index {5 6 7} {
            if {[lindex $device($name) $index] eq $net} { rail $name $term $y }
        }
    }
}

# Input pair
# Eight 2.25 um fingers a side in two rows, ABBAABBA over BAABBAAB, with a
# dummy at each end of both rows. The rows are mirror images about y = 0
# with M1 and M2 exchanged, so fp and fn see the same wiring.

set pitch 1.5
set upper {}
set lower {}
foreach kind {dummy A B B A A B B A dummy} column {0 1 2 3 4 5 6 7 8 9} {
    set x [expr {0.75 + $pitch * $column}]
    set nets(A) {fp inp tail}
    set nets(B) {fn inn tail}
    set nets(dummy) {vdd vdd vdd}
    set mirror [dict get {A B B A dummy dummy} $kind]
    lappend upper [list P${column}u p 2.25 0.2 $x $nets($kind)]
    lappend lower [list P${column}d p 2.25 0.2 $x $nets($mirror)]
    if {$kind ne "dummy"} { lappend active $column }
}
row 3.0 $upper
row -3.0 $lower

# Tail source, left of the pair
row 3.0 {{MTAIL p 0.15 0.9 -3.2 {tail tg vdd}}}

# Centre channel of the pair: fp and fn each have a track on both sides of
# the axis, so the lower half repeats the upper with the two nets exchanged.
set upper {}
set lower {}
foreach column $active {
    lappend upper [list P${column}u D down] [list P${column}u S down]
    lappend lower [list P${column}d D up] [list P${column}d S up]
}
channel {fp 0.9 fn 0.45 tail 0} [list {*}$upper {MTAIL D down}] {fp 16.15 fn 16.15}
channel {fn -0.9 fp -0.45 tail 0} $lower {fp 16.15 fn 16.15}

# Pair gates, and the tail gate
set upper {}
set lower {}
foreach column $active {
    lappend upper [list P${column}u G up]
    lappend lower [list P${column}d G down]
}
channel {inp 5.2 inn 5.65} $upper {inp -0.6 inn -1.2}
channel {inn -5.2 inp -5.65} $lower {inp -0.6 inn -1.2}
channel {tg 4.2} {{MTAIL G up}} {tg -4.2}
riser -0.6 {5.2 -5.65}
riser -1.2 {5.65 -5.2}

# Trim bank
# Bit k has 2^k units on each side, bit 4 first. The fp units sit above the
# axis and the fn units below it, side by side between the fp and fn buses.
# Both halves are driven by inverters in rows B' and C', the fp units by
# t<k>b and the fn units by t<k>a.
set upper {}
set lower {}
set unit 0
foreach bit {4 3 2 1 0} {
    for {set index 0} {$index < (1 << $bit)} {incr index} {
        set x [expr {17.5 + 1.8 * $unit}]
        lappend upper [list UB${bit}_$index p 0.25 0.36 $x [list t${bit}b fp t${bit}b]]
        lappend lower [list UA${bit}_$index p 0.25 0.36 $x [list t${bit}a fn t${bit}a]]
        incr unit
    }
}
row 3.0 $upper
row -3.0 $lower
set units_right [expr {17.5 + 1.8 * ($unit - 1)}]

# The bit lines rise to the trim inverters past the end of the buses, so
# that neither bus is crossed by them. The trim pins sit on short risers
# between the inverters and the clock risers.
proc bit_riser {kind bit} {
    global units_right
    if {$kind eq "trim"} { return [expr {49.2 + 0.6 * (4 - $bit)}] }
    return [expr {$units_right + 1.9 + 1.2 * (4 - $bit) + ($kind eq "a" ? 0.6 : 0)}]
}

set bits_upper {}
set bits_lower {}
set gates_upper {}
set gates_lower {}
foreach item $upper { set name [lindex $item 0]; lappend bits_upper [list $name D down] [list $name S down]; lappend gates_upper [list $name G up] }
foreach item $lower { set name [lindex $item 0]; lappend bits_lower [list $name D up] [list $name S up]; lappend gates_lower [list $name G down] }

# bit tracks, and the risers that take them to the trim inverters
foreach bit {4 3 2 1 0} {
    set level [expr {0.3 + 0.41 * $bit}]
    dict set tracks_upper t${bit}b $level
    dict set tracks_lower t${bit}a [expr {-$level}]
    set column [expr {4 - $bit}]
    dict set reach_upper t${bit}b [bit_riser t $bit]
    dict set reach_lower t${bit}a [bit_riser a $bit]
}
channel $tracks_upper $bits_upper $reach_upper
channel $tracks_lower $bits_lower $reach_lower

# Row B above the fp bus and row B' below the fn bus (NMOS), rows C and C'
# outside them (PMOS). Rows B and C are offset by half their 3 um pitch so
# their stubs into the channel between never meet.
set row_b {
    {MR1 n 0.15 0.13 18 {fp clkb vss}}   {MIB n 3 0.3 21 {xb fp vss}}
    {MNB n 0.5 0.13 24 {rb sb xb}}       {MIR0 n 0.15 0.13 27 {r rb vss}}
    {MS3 n 0.15 0.13 30 {outp r vss}}    {MS4 n 0.15 0.13 33 {outp outn vss}}
    {MD3 n 0.15 0.13 36 {rdy s vss}}     {MD4 n 0.15 0.13 39 {rdy r vss}}
    {MG3 n 0.15 0.13 42 {tg clk g1}}     {MG4 n 0.15 0.13 45 {g1 rdy vss}}
    {MCI0 n 0.15 0.13 48 {clkb clk vss}}
}
set row_c {
    {MPB p 0.5 0.13 19.5 {rb sb vdd}}    {MRR p 0.3 0.13 22.5 {rb clk vdd}}
    {MIR1 p 0.3 0.13 25.5 {r rb vdd}}    {MS1 p 0.3 0.13 28.5 {s1 r vdd}}
    {MS2 p 0.3 0.13 31.5 {outp outn s1}} {MD1 p 0.3 0.13 34.5 {d1 s vdd}}
    {MD2 p 0.3 0.13 37.5 {rdy r d1}}     {MG1 p 0.15 0.13 40.5 {tg clk vdd}}
    {MG2 p 0.15 0.13 43.5 {tg rdy vdd}}  {MCI1 p 0.3 0.13 46.5 {clkb clk vdd}}
}
set row_b_lower {
    {MR2 n 0.15 0.13 18 {fn clkb vss}}   {MIA n 3 0.3 21 {xa fn vss}}
    {MNA n 0.5 0.13 24 {sb rb xa}}       {MIS0 n 0.15 0.13 27 {s sb vss}}
    {MS7 n 0.15 0.13 30 {outn s vss}}    {MS8 n 0.15 0.13 33 {outn outp vss}}
    {MTB4N n 0.3 0.13 36 {t4b trim4 vss}} {MTB3N n 0.3 0.13 39 {t3b trim3 vss}}
    {MTB2N n 0.3 0.13 42 {t2b trim2 vss}} {MTB1N n 0.3 0.13 45 {t1b trim1 vss}}
    {MTB0N n 0.3 0.13 48 {t0b trim0 vss}}
    {MTA4N n 0.3 0.13 60 {t4a t4b vss}}  {MTA3N n 0.3 0.13 63 {t3a t3b vss}}
    {MTA2N n 0.3 0.13 66 {t2a t2b vss}}  {MTA1N n 0.3 0.13 69 {t1a t1b vss}}
    {MTA0N n 0.3 0.13 72 {t0a t0b vss}}
}
set row_c_lower {
    {MPA p 0.5 0.13 19.5 {sb rb vdd}}    {MRS p 0.3 0.13 22.5 {sb clk vdd}}
    {MIS1 p 0.3 0.13 25.5 {s sb vdd}}    {MS5 p 0.3 0.13 28.5 {s2 s vdd}}
    {MS6 p 0.3 0.13 31.5 {outn outp s2}} {MTB4P p 0.6 0.13 34.5 {t4b trim4 vdd}}
    {MTB3P p 0.6 0.13 37.5 {t3b trim3 vdd}} {MTB2P p 0.6 0.13 40.5 {t2b trim2 vdd}}
    {MTB1P p 0.6 0.13 43.5 {t1b trim1 vdd}} {MTB0P p 0.6 0.13 46.5 {t0b trim0 vdd}}
    {MTA4P p 0.6 0.13 58.5 {t4a t4b vdd}} {MTA3P p 0.6 0.13 61.5 {t3a t3b vdd}}
    {MTA2P p 0.6 0.13 64.5 {t2a t2b vdd}} {MTA1P p 0.6 0.13 67.5 {t1a t1b vdd}}
    {MTA0P p 0.6 0.13 70.5 {t0a t0b vdd}}
}
row 9.0 $row_b
row 22.0 $row_c
row -9.0 $row_b_lower
row -22.0 $row_c_lower

# fp and fn buses with the reset devices and second-stage gates on them
channel {fp 4.2} [list {*}$gates_upper {MR1 D down} {MIB G down}] {fp 15.25}
channel {fn -4.2} [list {*}$gates_lower {MR2 D up} {MIA G up}] {fn 15.25}
riser 15.4 {4.2 0.9 -0.45}
riser 16.0 {-4.2 -0.9 0.45}

# Channel between rows B and C, and its mirror
proc terminals {devices direction skip} {
    global device
    set list {}
    foreach item $devices {
        set name [lindex $item 0]
        foreach term {D G S} index {5 6 7} {
            set net [lindex $device($name) $index]
            if {$net in $skip} continue
            if {$name in {MR1 MR2} && $term eq "D"} continue
            if {$name in {MIB MIA} && $term eq "G"} continue
            lappend list [list $name $term $direction]
        }
    }
    return $list
}

# The differential nets take mirrored levels, so the latch sides are loaded
# alike, and only the clocks sit next to sb and rb. Nets that switch once
# the latch has decided stay a level away, because their coupling back onto
# sb and rb moved the trip point by millivolts.
set upper_tracks {xb 12.3 rb 12.75 sb 13.2 clk 13.65 clkb 14.1 r 14.55 s1 15.0 d1 15.0
                  outp 15.45 outn 15.9 tg 16.35 rdy 16.8 s 17.25 g1 17.7}
set lower_tracks {xa -12.3 sb -12.75 rb -13.2 clk -13.65 t4a -13.65 clkb -14.1 t3a -14.1
                  s -14.55 t2a -14.55 s2 -15.0 t1a -15.0 outn -15.45 t0a -15.45 outp -15.9
                  t3b -16.35 t2b -16.8 t1b -17.25 t0b -17.7
                  trim4 -18.15 trim3 -18.6 trim2 -19.05 trim1 -19.5 trim0 -19.95 t4b -20.4}
# sb and rb cross right beside the latch, and the outputs a few um further
# on. The clocks and s cross past the logic, s well clear of clkb. The fn
# unit drivers sit past the s riser, and their outputs t<k>a take the levels
# that clk, clkb and s leave free there. Those are over 8 um from the fn bus,
# beyond Magic's fringe halo, because nearer tracks took 0.07 fF of fringe
# from fn that fp does not lose.
set risers {sb 33.0 rb 34.2 outp 38.4 outn 39.6 clk 52.5 clkb 54.0 s 57.0}
set reach_upper [dict create tg 44.4]
set reach_lower {}
dict for {net x} $risers {
    dict set reach_upper $net $x
    dict set reach_lower $net $x
}
# sb and outp run on to the risers of their twins, so each level is as long
# above the axis as below it
foreach {net twin} {sb rb outp outn} {
    dict lappend reach_upper $net [dict get $risers $twin]
    dict lappend reach_lower $net [dict get $risers $twin]
}
foreach bit {4 3 2 1 0} {
    set column [expr {4 - $bit}]
    dict set reach_lower t${bit}b [bit_riser t $bit]
    dict set reach_lower trim$bit [bit_riser trim $bit]
    dict set reach_lower t${bit}a [bit_riser a $bit]
}
channel $upper_tracks [list {*}[terminals $row_b up {vss}] {*}[terminals $row_c down {vdd}]] $reach_upper
channel $lower_tracks [list {*}[terminals $row_b_lower down {vss}] {*}[terminals $row_c_lower up {vdd}]] $reach_lower

foreach net {sb rb s outp outn clk clkb} {
    riser [dict get $risers $net] [list [dict get $upper_tracks $net] [dict get $lower_tracks $net]]
}
# tg reaches the tail device round the outside of row C, clear of the latch
riser 44.4 {16.35 23.7}
track 23.7 -4.2 44.4
riser -4.2 {4.2 23.7}
foreach bit {4 3 2 1 0} {
    set column [expr {4 - $bit}]
    set level [expr {0.3 + 0.41 * $bit}]
    riser [bit_riser t $bit] [list $level [dict get $lower_tracks t${bit}b]]
    riser [bit_riser a $bit] [list [expr {-$level}] [dict get $lower_tracks t${bit}a]]
    set x [bit_riser trim $bit]
    riser $x [list [dict get $lower_tracks trim$bit]]
    rect metal4 [expr {$x - 0.1}] [dict get $lower_tracks trim$bit] [expr {$x + 0.1}] -9.8
}

# Supplies
# Every PMOS row has an N-well tie under its vdd rail and every NMOS row a
# substrate tie under its vss rail. A Metal2 spine at the left joins the vdd
# rails, and the substrate ring around the cell joins the vss rails.
set left -7.6
set right [expr {[bit_riser a 0] + 1.0}]
set top 24.6
set bottom -24.6
# Rows B' and C' run on past the clock risers to hold the fn unit drivers.
foreach sign {1 -1} outer {23.15 23.15} row_end {48.3 72.3} {
    set outer [expr {$sign * $outer}]
    rect nwell -4.9 [expr {$sign * 1.55}] [expr {$units_right + 1.5}] [expr {$sign * 6.45}]
    rect nwell 17.3 [expr {$outer - $sign * 2.05}] $row_end [expr {$outer + $sign * 0.5}]
    ntap -4.6 [expr {$units_right + 1.2}] [expr {$sign * 6.0}]
    ntap 17.6 [expr {$row_end - 0.3}] $outer
    rect metal1 -5.8 [expr {$sign * 6.0 - 0.15}] -4.6 [expr {$sign * 6.0 + 0.15}]
    rect metal1 -5.8 [expr {$outer - 0.15}] 17.6 [expr {$outer + 0.15}]
    via1 -5.5 [expr {$sign * 6.0}]
    via1 -5.5 $outer
    ptap 16.8 [expr {$sign * 11.75 - 0.15}] [expr {$row_end + 0.7}] [expr {$sign * 11.75 + 0.15}]
    rect metal1 $left [expr {$sign * 11.75 - 0.15}] 16.8 [expr {$sign * 11.75 + 0.15}]
}
rect metal2 -5.6 -23.3 -5.4 23.3
rails [lmap item $upper {lindex $item 0}] vdd 6.0
foreach column {0 9} {
    rails P${column}u vdd 6.0
    rails P${column}d vdd -6.0
}
rails MTAIL vdd 6.0
rails [lmap item $row_b {lindex $item 0}] vss 11.75
rails [lmap item $row_b_lower {lindex $item 0}] vss -11.75
rails [lmap item $row_c {lindex $item 0}] vdd 23.15
rails [lmap item $row_c_lower {lindex $item 0}] vdd -23.15

ptap $left $bottom [expr {$left + 0.6}] $top
ptap [expr {$right - 0.6}] $bottom $right $top
ptap $left $bottom $right [expr {$bottom + 0.6}]
ptap $left [expr {$top - 0.6}] $right $top

# Ports, labelled on their metal
proc pin {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}
pin inp metal4 -0.6 0
pin inn metal4 -1.2 0
pin clk metal4 [dict get $risers clk] 0
foreach bit {4 3 2 1 0} {
    pin trim$bit metal4 [bit_riser trim $bit] -10.0
}
pin outp metal4 [dict get $risers outp] 0
pin outn metal4 [dict get $risers outn] 0
pin vdd metal2 -5.5 0
pin vss metal1 [expr {$left + 0.3}] 0

select top cell
gds write $out
quit -noprompt
