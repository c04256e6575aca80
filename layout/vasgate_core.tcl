# ------------------------------------------------------------------
# vasgate_core.tcl  drawn core, regulators and subtracting mirror
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set gds  $root/build/layout/vasgate_core.gds
file mkdir [file dirname $gds]

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------
# Each entry is one generator instance: name, type, w, l, drain, gate,
# source and bulk. Every instance has one finger. Rows are drawn from
# the bottom up, and neighbours on one bulk net share one well.

# drain regulator OTA, nets local to one copy get its prefix
# The input pair and the loads are split in halves and placed ABBA. A
# 4 um load half falls in another model bin than the whole 8 um device,
# so the schematic must give the loads nf=2 to simulate what is drawn.
proc ota_rows {p inp inn out ib} {
    set tail ${p}tail
    return [list \
        [list \
            [list ${p}xsinkp1 nfet_01v8 2 16 ${p}fp ${p}bn VSS VSS] \
            [list ${p}xsinkn1 nfet_01v8 2 16 ${p}fn ${p}bn VSS VSS] \
            [list ${p}xsinkp2 nfet_01v8 2 16 ${p}fp ${p}bn VSS VSS] \
            [list ${p}xsinkn2 nfet_01v8 2 16 ${p}fn ${p}bn VSS VSS] \
            [list ${p}xsinkp3 nfet_01v8 2 16 ${p}fp ${p}bn VSS VSS] \
            [list ${p}xsinkn3 nfet_01v8 2 16 ${p}fn ${p}bn VSS VSS]] \
        [list \
            [list ${p}xdion   nfet_01v8 2    16  ${p}bn  ${p}bn  VSS      VSS] \
            [list ${p}xsinkc  nfet_01v8 2    16  ${p}cp  ${p}bn  VSS      VSS] \
            [list ${p}xdioc1  nfet_01v8 0.42 16  ${p}cn  ${p}cn  ${p}cnm  VSS] \
            [list ${p}xdioc2  nfet_01v8 0.42 16  ${p}cnm ${p}cn  VSS      VSS] \
            [list ${p}xcasnp  nfet_01v8 4    1   ${p}dp  ${p}cn  ${p}fp   VSS] \
            [list ${p}xcasnn  nfet_01v8 4    1   $out    ${p}cn  ${p}fn   VSS] \
            [list ${p}xinvn   nfet_01v8 0.5  0.5 ${p}enn EN      VSS      VSS] \
            [list ${p}xoffbn  nfet_01v8 1    0.5 ${p}bn  ${p}enn VSS      VSS] \
            [list ${p}xoffcn  nfet_01v8 1    0.5 ${p}cn  ${p}enn VSS      VSS] \
            [list ${p}xoffdp  nfet_01v8 1    0.5 ${p}dp  ${p}enn VSS      VSS] \
            [list ${p}xoffout nfet_01v8 1    0.5 $out    ${p}enn VSS      VSS]] \
        [list \
            [list ${p}xinp_a  pfet_01v8 20   2   ${p}fp  $inp    $tail    $tail] \
            [list ${p}xinn_a  pfet_01v8 20   2   ${p}fn  $inn    $tail    $tail] \
            [list ${p}xinn_b  pfet_01v8 20   2   ${p}fn  $inn    $tail    $tail] \
            [list ${p}xinp_b  pfet_01v8 20   2   ${p}fp  $inp    $tail    $tail] \
            [list ${p}xtail1  pfet_01v8 5    2   $tail   $ib     VDDA     VDDA] \
            [list ${p}xtail2  pfet_01v8 5    2   $tail   $ib     VDDA     VDDA] \
            [list ${p}xbias   pfet_01v8 5    2   $ib     $ib     VDDA     VDDA] \
            [list ${p}xrefn   pfet_01v8 5    2   ${p}bn  $ib     VDDA     VDDA] \
            [list ${p}xtail3  pfet_01v8 5    2   $tail   $ib     VDDA     VDDA] \
            [list ${p}xtail4  pfet_01v8 5    2   $tail   $ib     VDDA     VDDA] \
            [list ${p}xrefc   pfet_01v8 5    4   ${p}cn  $ib     VDDA     VDDA] \
            [list ${p}xcaspp  pfet_01v8 4    1   ${p}dp  ${p}cp  ${p}ap   VDDA] \
            [list ${p}xloadp_a pfet_01v8 4   8   ${p}ap  ${p}dp  VDDA     VDDA] \
            [list ${p}xloadn_a pfet_01v8 4   8   ${p}an  ${p}dp  VDDA     VDDA] \
            [list ${p}xloadn_b pfet_01v8 4   8   ${p}an  ${p}dp  VDDA     VDDA] \
            [list ${p}xloadp_b pfet_01v8 4   8   ${p}ap  ${p}dp  VDDA     VDDA] \
            [list ${p}xcaspn  pfet_01v8 4    1   $out    ${p}cp  ${p}an   VDDA] \
            [list ${p}xoffcp  pfet_01v8 1    0.5 ${p}cp  EN      VDDA     VDDA] \
            [list ${p}xdiop   pfet_01v8 1.68 1   ${p}cp  ${p}cp  ${p}cpm  VDDA] \
            [list ${p}xdiopt  pfet_01v8 0.42 5   ${p}cpm ${p}cp  VDDA     VDDA] \
            [list ${p}xinvp   pfet_01v8 1    0.5 ${p}enn EN      VDDA     VDDA] \
            [list ${p}xoffib  pfet_01v8 1    0.5 $ib     EN      VDDA     VDDA]]]
}

# mirror main devices and cascodes, ABBAABBA between dummies
proc mirror_rows {} {
    set order {in out out in in out out in}
    set main  [list [list xmain_dl pfet_01v8 3.5 11 VDDA VDDA VDDA VDDA]]
    set casc  [list [list xcas_dl  pfet_01v8 20  1  VDDA VDDA VDDA VDDA]]
    set count(in) 0
    set count(out) 0
    foreach side $order {
        set k [incr count($side)]
        set drain [expr {$side eq "in" ? "mirror_in" : "SUM"}]
        lappend main [list xmain_${side}$k pfet_01v8 3.5 11 m_src_$side m_gate VDDA VDDA]
        lappend casc [list xcas_${side}$k  pfet_01v8 20  1  $drain m_gate m_src_$side m_src_$side]
    }
    lappend main [list xmain_dr pfet_01v8 3.5 11 VDDA VDDA VDDA VDDA]
    lappend casc [list xcas_dr  pfet_01v8 20  1  VDDA VDDA VDDA VDDA]
    foreach dev {
        {xbias_in    pfet_01v8 2    4    IBF       IBF    VDDA VDDA}
        {xbias_copy  pfet_01v8 2    4    m_nbias   IBF    VDDA VDDA}
        {xsleep_ibf  pfet_01v8 0.42 0.15 IBF       EN     VDDA VDDA}
        {xsleep_gate pfet_01v8 0.42 0.15 m_gate    EN     VDDA VDDA}
        {xsleep_in   pfet_01v8 0.42 4    mirror_in EN     VDDA VDDA}
        {xsleep_sin  pfet_01v8 0.42 4    m_src_in  EN     VDDA VDDA}
        {xsleep_sout pfet_01v8 0.42 4    m_src_out EN     VDDA VDDA}
        {xinv_p      pfet_01v8 0.42 0.15 m_en_n    EN     VDDA VDDA}
        {xsleep_p    pfet_01v8 0.42 0.15 en_n      EN     VDDA VDDA}
    } {
        lappend casc $dev
    }
    return [list $main $casc]
}

set rows [list {
    {xcas_s      nfet_01v8_lvt 20   0.5  SUM       gate_s    DS     VSS}
    {xcas_r      nfet_01v8_lvt 20   0.5  mirror_in gate_r    DR     VSS}
    {xreset      nfet_01v8_lvt 1.5  0.15 OUT       RESET     SUM    VSS}
    {xreset_off  nfet_01v8_lvt 1.5  0.15 OUT       en_n      SUM    VSS}
    {xsleep_n    nfet_01v8     0.42 0.15 en_n      EN        VSS    VSS}
    {xfollow     nfet_01v8_lvt 10   1    VDDA      mirror_in m_gate VSS}
    {xinv_n      nfet_01v8     0.42 0.15 m_en_n    EN        VSS    VSS}
    {xsleep_bias nfet_01v8     0.42 0.15 m_nbias   m_en_n    VSS    VSS}
    {xbias_diode nfet_01v8     1    4    m_nbias   m_nbias   VSS    VSS}
    {xbias_sink  nfet_01v8     4    4    m_gate    m_nbias   VSS    VSS}
}]
lassign [mirror_rows] mains cascodes
lappend rows $cascodes $mains
lappend rows {*}[ota_rows s_ VD DSS gate_s IBS]
lappend rows {*}[ota_rows r_ VD DRS gate_r IBR]

# rows inside one guard ring: mirror with reset switches, then each OTA
set blocks {{0 2} {3 5} {6 8}}

# name, w, l, top plate, bottom plate, rows it stands beside
set caps {
    {xcomp   48 48 mirror_in VDDA {0 1}}
    {xcomp_s 32 32 gate_s    VSS  {5}}
    {xcomp_r 32 32 gate_r    VSS  {8}}
}

set ports {VDDA VSS EN VD IBS IBR IBF DS DSS DR DRS SUM OUT RESET}

# sensitive nets, closest to the devices first
set quiet {SUM DS mirror_in DR m_gate gate_r DRS DSS VD gate_s}

# switching nets
set noisy {EN RESET OUT en_n m_en_n s_enn r_enn}

# ------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------
# Coordinates are in um on the 5 nm grid.

proc grid {um} { expr {int(round($um * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# m1 to m2, the wider metal runs along x or y
proc via1 {x y {m1dir y}} {
    if {$m1dir eq "y"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square m3 $x $y 0.165
    square via2 $x $y 0.14
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    square m4 $x $y 0.17
    square via3 $x $y 0.16
}

# substrate tap ring, outer edge on x1 y1 x2 y2
proc ring {x1 y1 x2 y2} {
    set band 0.6
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $band}]] \
        [list $x1 [expr {$y2 - $band}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $band}] $y2] \
        [list [expr {$x2 - $band}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect psd $a $b $c $d
        rect locali $a $b $c $d
        rect m1 $a $b $c $d
    }
    set inset [expr {$band / 2.0 - 0.085}]
    foreach side $sides {
        lassign $side a b c d
        if {$c - $a > $d - $b} {
            set cut [list [expr {$a + 0.3}] [expr {$b + $inset}] [expr {$c - 0.3}] [expr {$d - $inset}]]
        } else {
            set cut [list [expr {$a + $inset}] [expr {$b + 0.3}] [expr {$c - $inset}] [expr {$d - 0.3}]]
        }
        rect psc {*}$cut
        rect mcon {*}$cut
    }
}

# instance with its origin at x y
proc place {name device x y args} {
    box position 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] llx lly
    select cell $name
    set dx [expr {[grid $x] + $llx}]
    set dy [expr {[grid $y] + $lly}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
}

# ------------------------------------------------------------------
# Generator geometry
# ------------------------------------------------------------------
# Offsets of a one-finger device with guard 1, from its origin: half
# width and height of the cell boundary, source and drain columns, the
# lower gate contact and the lower ring, which carries metal1 (viagb).

proc outline {type w l} {
    set p [string match pfet* $type]
    set ring [expr {$p ? 0.83 : 0.785}]
    set gate [expr {$p ? 0.32 : 0.275}]
    dict create \
        hw    [expr {$l / 2.0 + 0.715}] \
        hh    [expr {$w / 2.0 + $ring}] \
        sd    [expr {$l / 2.0 + 0.145}] \
        top   [expr {$w / 2.0}] \
        gate  [expr {-($w / 2.0 + $gate)}] \
        ring  [expr {-($w / 2.0 + $ring)}] \
        tap   [expr {-($l / 2.0 + 0.53)}]
}

# space between cell boundaries: merged wells for a shared bulk, else apart
proc spacing {a b} {
    lassign $a type_a bulk_a
    lassign $b type_b bulk_b
    set pa [string match pfet* $type_a]
    set pb [string match pfet* $type_b]
    if {$pa == $pb && $bulk_a eq $bulk_b} { return 0.5 }
    if {$pa && $pb} { return 1.9 }
    return 1.3
}

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

set pitch       0.65
set margin      0.6
set trunk_pitch 0.55

# x placement and pins of every row
set x_rows 0.0
set placed {}
foreach row $rows {
    set x $x_rows
    set previous {}
    set height 0.0
    set devices {}
    foreach dev $row {
        lassign $dev name type w l d g s b
        set o [outline $type $w $l]
        if {$previous ne {}} {
            set x [expr {$x + [spacing $previous [list $type $b]]}]
        }
        set cx [expr {$x + [dict get $o hw]}]
        set x  [expr {$cx + [dict get $o hw]}]
        set previous [list $type $b]
        set height [expr {max($height, 2 * [dict get $o hh])}]
        lappend devices [list $name $type $w $l $cx $d $g $s $b $o]
    }
    lappend row_end $x
    lappend placed [list $devices $height]
}

# channels: c(2k) below row k for gates and rings, c(2k+1) above it for
# sources and drains
set pins {}
set k 0
foreach row $placed {
    lassign $row devices height
    set below [expr {2 * $k}]
    set above [expr {2 * $k + 1}]
    foreach dev $devices {
        lassign $dev name type w l cx d g s b o
        set sd [dict get $o sd]
        lappend pins [list $s $above [expr {$cx - $sd}]]
        lappend pins [list $d $above [expr {$cx + $sd}]]
        lappend pins [list $g $below $cx]
        lappend pins [list $b $below [expr {$cx + [dict get $o tap]}]]
    }
    incr k
}

# tracks, one a net in each channel
foreach pin $pins {
    lassign $pin net channel x
    if {![info exists track($channel,$net)]} {
        set track($channel,$net) [list $x $x]
        lappend channel_nets($channel) $net
        lappend net_channels($net) $channel
    } else {
        lassign $track($channel,$net) lo hi
        set track($channel,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    }
}

# track order
# Quiet nets take the tracks next to their row and the innermost trunks,
# followed by the supplies and bias nets, and switching nets take the
# outermost. A channel below its row fills upwards, so it is sorted the
# other way.
proc rank {net} {
    global quiet noisy
    set k [lsearch -exact $quiet $net]
    if {$k >= 0} { return $k }
    if {$net in {VDDA VSS}} { return 20 }
    if {$net in $noisy} { return 40 }
    return 30
}

proc by_rank {a b} { expr {[rank $a] - [rank $b]} }

foreach channel [array names channel_nets] {
    if {$channel % 2} {
        set channel_nets($channel) [lsort -command by_rank $channel_nets($channel)]
    } else {
        set channel_nets($channel) [lsort -decreasing -command by_rank $channel_nets($channel)]
    }
}

# nets that leave their channel get a trunk in the spine at the left
set trunks {}
foreach cap $caps {
    lassign $cap name w l top bottom
    lappend net_channels($top) cap
    lappend net_channels($bottom) cap
}
foreach net [lsort [array names net_channels]] {
    if {[llength $net_channels($net)] > 1 || $net in $ports} {
        lappend trunks $net
    }
}
set trunks [lsort -decreasing -command by_rank $trunks]
set spine_width [expr {[llength $trunks] * $trunk_pitch + 2.0}]
set k 0
foreach net $trunks {
    set trunk_x($net) [expr {-$spine_width + 1.0 + $k * $trunk_pitch}]
    incr k
}

# y placement: rows with their channels, between guard rings
set ring_gap 2.6
set y 0.0
set k 0
foreach row $placed {
    lassign $row devices height
    foreach block $blocks {
        lassign $block first last
        if {$k == $first} {
            set ring_bottom($first) [expr {$y + 0.7}]
            set y [expr {$y + $ring_gap}]
        }
        if {$k == $last + 1} {
            set ring_top($first) [expr {$y + 1.3}]
            set y [expr {$y + $ring_gap}]
        }
    }
    foreach c [list [expr {2 * $k}] [expr {2 * $k + 1}]] {
        if {![info exists channel_nets($c)]} { set channel_nets($c) {} }
    }
    set below [expr {2 * $k}]
    set above [expr {2 * $k + 1}]
    set region_lo($k) [expr {$y - 0.165}]
    set j 0
    foreach net $channel_nets($below) {
        set track_y($below,$net) [expr {$y + $j * $pitch}]
        incr j
    }
    set base [expr {$y + max(0, $j - 1) * $pitch + $margin}]
    set row_base($k) $base
    set y [expr {$base + $height + $margin}]
    set j 0
    foreach net $channel_nets($above) {
        set track_y($above,$net) [expr {$y + $j * $pitch}]
        incr j
    }
    set region_hi($k) [expr {$y + ($j - 1) * $pitch + 0.165}]
    set y [expr {$y + $j * $pitch + 0.35}]
    incr k
}
set last_block [lindex $blocks end]
set ring_top([lindex $last_block 0]) [expr {$y + 1.3}]

# capacitors right of their rows, clear of the tracks of other rows
# Both plates are tied to the spine on a device band, where no track runs.
foreach cap $caps {
    lassign $cap name w l top bottom beside
    set x 0.0
    set lo 1e9
    set hi -1e9
    foreach k $beside {
        set x  [expr {max($x, [lindex $row_end $k] + 2.5)}]
        set lo [expr {min($lo, $region_lo($k) + 0.6)}]
        set hi [expr {max($hi, $region_hi($k) - 0.6)}]
    }
    if {$hi - $lo < $l + 0.4} { error "$name does not fit beside rows $beside" }
    set cx [expr {$x + $w / 2.0 + 0.93}]
    set cy [expr {($lo + $hi) / 2.0}]
    set plate_lo [expr {$cy - $l / 2.0 - 0.2}]
    set plate_hi [expr {$cy + $l / 2.0 + 0.2}]
    set tabs {}
    foreach k $beside {
        set band_lo [expr {max($row_base($k), $plate_lo) + 0.6}]
        set band_hi [expr {min($row_base($k) + [lindex $placed $k 1], $plate_hi) - 0.6}]
        if {$band_hi - $band_lo >= 2.6} {
            set tabs [list [expr {$band_lo + 0.4}] [expr {$band_lo + 2.2}]]
            break
        }
    }
    if {$tabs eq {}} { error "$name has no device band for its tabs" }
    lappend cap_place [list $name $w $l $top $bottom $cx $cy {*}$tabs]
    foreach block $blocks {
        lassign $block first last
        if {[lindex $beside 0] >= $first && [lindex $beside 0] <= $last} {
            set block_right($first) [expr {$cx + $w / 2.0 + 0.93}]
        }
    }
}

# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

snap internal
box values 0 0 0 0
cellname rename (UNNAMED) vasgate_core
load vasgate_core
snap internal

# devices and their pins
set k 0
foreach row $placed {
    lassign $row devices height
    foreach dev $devices {
        lassign $dev name type w l cx d g s b o
        set cy [expr {$row_base($k) + [dict get $o hh]}]
        place $name $type $cx $cy w $w l $l nf 1 guard 1 viagb 100

        # The upper gate contact of a short gate is below the metal1 area
        # rule on its own, so it is widened.
        rect m1 [expr {$cx - 0.2}] [expr {$cy - [dict get $o gate] - 0.115}] \
                [expr {$cx + 0.2}] [expr {$cy - [dict get $o gate] + 0.115}]
        set sd [dict get $o sd]
        set top [expr {$cy + [dict get $o top] - 0.16}]
        set up_s [list [expr {$cx - $sd}] $top $s [expr {2 * $k + 1}] y]
        set up_d [list [expr {$cx + $sd}] $top $d [expr {2 * $k + 1}] y]
        set down_g [list $cx [expr {$cy + [dict get $o gate]}] $g [expr {2 * $k}] x]
        set down_b [list [expr {$cx + [dict get $o tap]}] [expr {$cy + [dict get $o ring]}] $b [expr {2 * $k}] x]
        foreach stub [list $up_s $up_d $down_g $down_b] {
            lassign $stub px py net channel m1dir
            via1 $px $py $m1dir
            set ty $track_y($channel,$net)
            rect m2 [expr {$px - 0.13}] [expr {min($py, $ty)}] [expr {$px + 0.13}] [expr {max($py, $ty)}]
            via2 $px $ty
        }
    }
    incr k
}

# tracks
foreach key [array names track_y] {
    lassign [split $key ,] channel net
    lassign $track($channel,$net) lo hi
    if {[info exists trunk_x($net)]} {
        set lo [expr {min($lo, $trunk_x($net))}]
        via2 $trunk_x($net) $track_y($key)
        lappend trunk_span($net) $track_y($key)
    }
    set lo [expr {$lo - 0.17}]
    set hi [expr {max($hi + 0.17, $lo + 1.0)}]
    rect m3 $lo [expr {$track_y($key) - 0.15}] $hi [expr {$track_y($key) + 0.15}]
}

# MIM capacitors
# The generator stops at 30 um a side. Its limits are lifted, because
# the kit model takes the 48 um and 32 um plates of the schematic.
foreach cap $cap_place {
    lassign $cap name w l top bottom cx cy y4 y3
    place $name cap_mim_m3_1 $cx $cy w $w l $l wmax 100 lmax 100

    # top plate on metal4
    rect m4 [expr {$trunk_x($top) - 0.3}] [expr {$y4 - 0.4}] \
            [expr {$cx - $w / 2.0 + 0.5}] [expr {$y4 + 0.4}]
    via3 $trunk_x($top) $y4
    via2 $trunk_x($top) $y4
    square m3 $trunk_x($top) $y4 0.25
    lappend trunk_span($top) $y4

    # bottom plate on metal3
    rect m3 [expr {$trunk_x($bottom) - 0.3}] [expr {$y3 - 0.4}] \
            [expr {$cx - $w / 2.0}] [expr {$y3 + 0.4}]
    via2 $trunk_x($bottom) $y3
    lappend trunk_span($bottom) $y3
}

# guard rings on VSS, tied to its trunk along the bottom
foreach block $blocks {
    lassign $block first last
    set x1 [expr {$x_rows - 2.0}]
    set x2 $x1
    for {set k $first} {$k <= $last} {incr k} {
        set x2 [expr {max($x2, [lindex $row_end $k] + 2.0)}]
    }
    if {[info exists block_right($first)]} {
        set x2 [expr {max($x2, $block_right($first) + 1.5)}]
    }
    ring $x1 $ring_bottom($first) $x2 $ring_top($first)
    set y [expr {$ring_bottom($first) + 0.3}]
    rect m1 [expr {$trunk_x(VSS) - 0.3}] [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    via1 $trunk_x(VSS) $y y
    lappend trunk_span(VSS) $y
}

# trunks and port labels
foreach net $trunks {
    set ys [lsort -real $trunk_span($net)]
    set lo [expr {[lindex $ys 0] - 0.3}]
    set hi [expr {[lindex $ys end] + 0.3}]
    rect m2 [expr {$trunk_x($net) - 0.15}] $lo [expr {$trunk_x($net) + 0.15}] $hi
    set port [lsearch -exact $ports $net]
    if {$port >= 0} {
        box values [grid [expr {$trunk_x($net) - 0.15}]] [grid $lo] \
                   [grid [expr {$trunk_x($net) + 0.15}]] [grid [expr {$lo + 0.6}]]
        label $net c m2
        port $net make [expr {$port + 1}]
    }
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

select top cell
puts "vasgate_core: bbox [box values]"
gds write $gds
quit -noprompt
