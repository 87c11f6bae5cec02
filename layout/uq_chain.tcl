set root [pwd]
set out $root/build/layout
file mkdir $out
cd $out
snap internal
drc off

# RULES (internal units of 5 nm)
set channel_gap 120
set track_width 80
set power_width 200
set track_space 60
set abut_gap 300
set ring_gap 64
set cell_margin 150
set globals {VDDA VSSA VCTRL NB PD TLINE} ;# VSSA shields VCTRL from VDDA
set shielded {VCM} ;# below the lanes, between VSSA tracks
set power_nets {VSSA VDDA}

# NETLISTS
proc read_subckt {file} {
    set text [read [open $file]]
    regsub -all {\n\+} $text " " text
    set devices {}
    foreach line [split $text "\n"] {
        if {![regexp {^X} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set params {}
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {$params eq ""} {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        dict set devices [lindex $words 0] [list $model $nodes $params]
    }
    return $devices
}

foreach leaf {uq_ota uq_ota_tune uq_buf uq_zcd_dummy} {
    set netlist($leaf) [read_subckt $root/build/xschem/$leaf.spice]
}
foreach level {uq_section uq_chain} {
    set netlist($level) [read_subckt $root/spice/$level.sp]
}

# DEVICE GENERATION
proc paintbox {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc read_rects {file} {
    set rects {}
    set layer ""
    foreach line [split [read [open $file]] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [list $x1 $y1 $x2 $y2]
        }
    }
    return $rects
}

proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

proc rects_over {rects layer under} {
    set found {}
    foreach rect [dict get $rects $layer] {
        foreach other [concat {*}[lmap name $under {
                expr {[dict exists $rects $name] ? [dict get $rects $name] : {}}}]] {
            if {[overlaps $rect $other]} {
                lappend found $rect
                break
            }
        }
    }
    return [lsort -integer -index 0 $found]
}

# Returns the cell name, its extent, its ring kind and the landing points of
# each terminal: {terminal layer x1 x2 ytop}. Gate and resistor heads also
# get a riser to a via stack above the device, kept in "paint".
set generated {}
proc device {model params} {
    global generated
    set key [list $model $params]
    if {[dict exists $generated $key]} {return [dict get $generated $key]}

    load scratch
    set before [cellname list allcells]
    box values 0 0 0 0
    magic::gencell sky130::$model device[dict size $generated] {*}$params
    set name ""
    foreach cell [cellname list allcells] {
        if {[lsearch $before $cell] < 0} {set name $cell}
    }
    writeall force $name
    set rects [read_rects $name.mag]

    set xs {}
    set ys {}
    dict for {layer list} $rects {
        if {$layer in {checkpaint}} continue
        foreach rect $list {
            lappend xs [lindex $rect 0] [lindex $rect 2]
            lappend ys [lindex $rect 1] [lindex $rect 3]
        }
    }
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
    set ymin [tcl::mathfunc::min {*}$ys]
    set ymax [tcl::mathfunc::max {*}$ys]
    set stack [expr {$ymax + 60}]
    set terms {}
    set paint {}
    set ring none
    set left {}
    set right {}

    foreach kind {psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont} {
        if {![dict exists $rects $kind]} continue
        set ring $kind
        # Thick-oxide taps overhang their contacts, so ring spacing counts
        # from the tap diffusion.
        set sides [concat [dict get $rects $kind] [dict get $rects [string map {cont ""} $kind]]]
        set left [lindex [lsort -integer -index 0 $sides] 0]
        set right [lindex [lsort -integer -index 2 $sides] end]
        set vias [rects_over $rects viali $kind]
        lassign [lindex $vias 0] x1 y1 x2 y2
        lappend terms [list bulk metal1 [expr {$x1 - 6}] [expr {$x2 + 6}] $y1]
    }

    if {[string match *fet* $model]} {
        set stripes [rects_over $rects viali {ndiffc pdiffc mvndiffc mvpdiffc}]
        set index 0
        foreach stripe $stripes {
            lassign $stripe x1 y1 x2 y2
            lappend terms [list [expr {$index % 2 ? "d" : "s"}] metal1 \
                [expr {$x1 - 6}] [expr {$x2 + 6}] $y1]
            incr index
        }
        set gates [rects_over $rects viali polycont]
        set gx1 [tcl::mathfunc::min {*}[lmap r $gates {lindex $r 0}]]
        set gx2 [tcl::mathfunc::max {*}[lmap r $gates {lindex $r 2}]]
        lassign [lindex $gates 0] - gy1 - gy2
        lappend paint [list metal1 [expr {$gx1 - 12}] [expr {$gy1 - 6}] [expr {$gx2 + 12}] [expr {$gy2 + 6}]]
        set center [expr {($gx1 + $gx2) / 2}]
        lappend paint [list metal1 [expr {$center - 23}] $gy1 [expr {$center + 23}] $stack]
        lappend terms [list g metal3 [expr {$center - 30}] [expr {$center + 30}] $stack]
    } elseif {[string match *res* $model]} {
        set heads [lsort -integer -index 1 [rects_over $rects viali xpolycontact]]
        lassign [lindex $heads 0] x1 y1 x2 y2
        lappend terms [list r2 metal1 [expr {$x1 - 6}] [expr {$x2 + 6}] $y1]
        lassign [lindex $heads end] x1 y1 x2 y2
        set center [expr {($x1 + $x2) / 2}]
        lappend paint [list metal1 [expr {$center - 23}] $y1 [expr {$center + 23}] $stack]
        lappend terms [list r1 metal3 [expr {$center - 30}] [expr {$center + 30}] $stack]
    } else {
        lassign [lindex [dict get $rects mimcapcontact] 0] x1 y1 x2 y2
        set center [expr {($x1 + $x2) / 2}]
        lappend terms [list c0 metal4 [expr {$center - 40}] [expr {$center + 40}] [expr {$y1 + 40}]]
        lassign [lindex [dict get $rects via3] 0] x1 y1 x2 y2
        lappend terms [list c1 metal4 [expr {$x1 - 16}] [expr {$x2 + 16}] $y1]
    }

    set result [dict create name $name xmin $xmin xmax $xmax ymin $ymin ymax $ymax \
        ring $ring left $left right $right terms $terms paint $paint]
    dict set generated $key $result
    return $result
}

proc microns {args} {
    format %.3f [expr [join $args]]
}

# The generator takes the width of one finger.
proc mos_params {params w nf} {
    list w [microns double($w) / $nf] l [dict get $params l] nf $nf topc 1 botc 0 viagl 100
}

proc single {cell name prefix nets} {
    global netlist
    lassign [dict get $netlist($cell) $name] model nodes params
    set nodes [lmap node $nodes {net_of $node $prefix $nets}]
    if {[string match *fet* $model]} {
        lassign $nodes drain gate source bulk
        set generator [mos_params $params [dict get $params w] [dict get $params nf]]
        return [list [list $model $generator [dict create d $drain g $gate s $source bulk $bulk]]]
    } elseif {[string match *res* $model]} {
        set generator [list l [dict get $params l] viagl 100]
        return [list [list $model $generator [dict create r1 [lindex $nodes 0] r2 [lindex $nodes 1] bulk VSSA]]]
    }
    set generator [list w [dict get $params w] l [dict get $params l]]
    return [list [list $model $generator [dict create c0 [lindex $nodes 0] c1 [lindex $nodes 1]]]]
}

proc net_of {node prefix nets} {
    if {[dict exists $nets $node]} {return [dict get $nets $node]}
    return $prefix.$node
}

# Common-centroid pair: each device split into equal single-finger units in
# ABBA order, with a dummy of the same size at both ends.
proc pair {cell first second prefix nets} {
    global netlist
    lassign [dict get $netlist($cell) $first] model nodes_a params
    lassign [dict get $netlist($cell) $second] - nodes_b -
    set nodes_a [lmap node $nodes_a {net_of $node $prefix $nets}]
    set nodes_b [lmap node $nodes_b {net_of $node $prefix $nets}]
    set nf [dict get $params nf]
    set count [expr {$nf == 1 ? 2 : $nf}]
    set unit [expr {double([dict get $params w]) / $count}]
    set generator [mos_params $params $unit 1]
    set bulk [lindex $nodes_a 3]
    set dummy [list $model $generator [dict create d $bulk g $bulk s $bulk bulk $bulk]]
    set a [list $model $generator [dict create d [lindex $nodes_a 0] g [lindex $nodes_a 1] s [lindex $nodes_a 2] bulk $bulk]]
    set b [list $model $generator [dict create d [lindex $nodes_b 0] g [lindex $nodes_b 1] s [lindex $nodes_b 2] bulk $bulk]]
    set units [list $dummy]
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2} {lappend units $b $a} else {lappend units $a $b}
    }
    lappend units $dummy
    return $units
}

# OTA and buffer rows
proc ota_row {cell prefix nets mirrored} {
    set tails [concat [single $cell XMF1 $prefix $nets] [single $cell XMT1 $prefix $nets]]
    set input [pair $cell XM1 XM2 $prefix $nets]
    set cascode [pair $cell XM5 XM6 $prefix $nets]
    set load [pair $cell XM3 XM4 $prefix $nets]
    if {$mirrored} {
        return [concat $load $cascode $input [lreverse $tails]]
    }
    return [concat $tails $input $cascode $load]
}

# ROW BUILDER
# Every cell is one row of devices over a channel of metal 2 tracks, one a
# net. Drains, sources and rings drop to their track on metal 1, gates and
# resistor heads on metal 3, capacitor plates on metal 4, so two nets never
# cross on one layer. Global nets and TLINE run the full width so that cells
# abut, and the cell's input and output share TLINE from either edge. An
# empty name leaves that side of TLINE out.
# VCM runs under the lanes between two VSSA shields, so that only its own gate
# drops cross other nets. Drops that crossed it put IF ripple on every
# section's reference, most of it from the dummy detectors' inner nodes.
# A split pair {left right} ends the track of left at its last drop and runs
# right on from its first drop, at the same height.
proc build_row {cell units tline_in tline_out {names {}} {split {}}} {
    global abut_gap ring_gap cell_margin globals shielded power_nets channel_gap track_width power_width track_space

    foreach unit $units {
        device {*}[lrange $unit 0 1]
    }
    load $cell

    set x 0
    set previous {}
    set drops {}
    foreach unit $units {
        lassign $unit model generator nets
        set geometry [device $model $generator]
        if {$previous eq ""} {
            set origin [expr {$cell_margin - [dict get $geometry xmin]}]
        } elseif {[dict get $previous ring] ne "none" && [dict get $previous ring] eq [dict get $geometry ring]} {
            # Rings of one kind sit close enough for their wells to merge.
            # Shared ring sides would misalign the contact arrays.
            set origin [expr {$x + [lindex [dict get $previous right] 2] + $ring_gap - [lindex [dict get $geometry left] 0]}]
        } else {
            set origin [expr {$x + [dict get $previous xmax] + $abut_gap - [dict get $geometry xmin]}]
        }
        set base [expr {-[dict get $geometry ymin]}]
        box values 0 0 0 0
        getcell [dict get $geometry name] child 0 0 parent $origin $base
        foreach shape [dict get $geometry paint] {
            lassign $shape layer x1 y1 x2 y2
            paintbox $layer [expr {$x1 + $origin}] [expr {$y1 + $base}] [expr {$x2 + $origin}] [expr {$y2 + $base}]
        }
        foreach term [dict get $geometry terms] {
            lassign $term name layer x1 x2 ytop
            lappend drops [list [dict get $nets $name] $layer [expr {$x1 + $origin}] [expr {$x2 + $origin}] [expr {$ytop + $base}]]
        }
        set x $origin
        set previous $geometry
    }
    set right [expr {$x + [dict get $previous xmax] + $cell_margin}]

    # TRACK SPANS
    set spans {}
    foreach drop $drops {
        lassign $drop net layer x1 x2
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $x1)}] [expr {max($hi, $x2)}]]
        } else {
            dict set spans $net [list $x1 $x2]
        }
    }

    # TRACK PLACES
    set y [expr {-$channel_gap}]
    set track {}
    foreach net $globals {
        set width [expr {$net in $power_nets ? $power_width : $track_width}]
        set y [expr {$y - $width / 2}]
        dict set track $net [list $y $width]
        set y [expr {$y - $width / 2 - $track_space}]
    }
    if {$tline_out ne ""} {
        dict set track $tline_out [dict get $track TLINE]
    }
    set jog 0
    if {$tline_in ne $tline_out && [dict exists $spans $tline_in] && [dict exists $spans $tline_out]
            && [lindex [dict get $spans $tline_in] 1] + 200 > [lindex [dict get $spans $tline_out] 0]} {
        # The input interleaves with the output (a lone buffer), so it takes
        # a lane of its own and joins its TLINE stub at the left edge.
        set jog 1
        dict set spans $tline_in [list 40 [lindex [dict get $spans $tline_in] 1]]
    } elseif {$tline_in ne ""} {
        dict set track $tline_in [dict get $track TLINE]
    }
    set lanes {}
    foreach net [lsort [dict keys $spans]] {
        if {[dict exists $track $net] || $net in [dict values $split]} continue
        lassign [dict get $spans $net] lo hi
        set lane 0
        while {$lane < [llength $lanes] && [lindex $lanes $lane] > $lo - 200} {incr lane}
        if {$lane == [llength $lanes]} {lappend lanes $hi} else {lset lanes $lane $hi}
        dict set track $net [list [expr {$y - $track_width / 2 - $lane * ($track_width + $track_space)}] $track_width]
    }

    # SHIELDED TRACKS
    # The first cell built sets their height for every cell, so it must be
    # the one with the deepest lanes.
    set lowest [tcl::mathfunc::min {*}[lmap {net place} $track {
        expr {[lindex $place 0] - [lindex $place 1] / 2}}]]
    if {![info exists ::floor]} {
        set ::floor [expr {$lowest - $track_space}]
    } elseif {$lowest - $track_space < $::floor} {
        error "$cell has lanes below the VCM shield"
    }
    set shield [expr {$::floor - $track_width / 2}]
    set y [expr {$::floor - $track_width - $track_space}]
    foreach net $shielded {
        dict set track $net [list [expr {$y - $track_width / 2}] $track_width]
        set y [expr {$y - $track_width - $track_space}]
    }
    set base_shield [expr {$y - $track_width / 2}]
    set ::shields [list $shield $base_shield]
    dict for {before after} $split {
        dict set track $after [dict get $track $before]
    }

    # TRACKS
    foreach net [dict keys $track] {
        lassign [dict get $track $net] center width
        set top [expr {$center + $width / 2}]
        set bottom [expr {$center - $width / 2}]
        if {[dict exists $split $net]} {
            paintbox metal2 0 $bottom [expr {[lindex [dict get $spans $net] 1] + 40}] $top
        } elseif {$net in [dict values $split]} {
            paintbox metal2 [expr {[lindex [dict get $spans $net] 0] - 40}] $bottom $right $top
        } elseif {$net eq $tline_in && $net eq $tline_out} {
            paintbox metal2 0 $bottom $right $top
        } elseif {$net in $globals || $net in $shielded} {
            if {$net eq "TLINE"} continue
            paintbox metal2 0 $bottom $right $top
        } elseif {$net eq $tline_in} {
            if {[dict exists $spans $net]} {
                paintbox metal2 0 $bottom [expr {[lindex [dict get $spans $net] 1] + 40}] $top
            }
        } elseif {$net eq $tline_out} {
            set start [expr {[dict exists $spans $net] ? [lindex [dict get $spans $net] 0] - 40 : 0}]
            paintbox metal2 $start $bottom $right $top
        } else {
            lassign [dict get $spans $net] lo hi
            paintbox metal2 [expr {$lo - 40}] $bottom [expr {$hi + 40}] $top
        }
    }

    foreach level $::shields {
        paintbox metal2 0 [expr {$level - $track_width / 2}] $right [expr {$level + $track_width / 2}]
    }

    set ::tracks($cell) $track
    set ::spans($cell) $spans

    foreach net $names {
        lassign [dict get $track $net] center width
        set start [expr {[lindex [dict get $spans $net] 0] - 40}]
        box values $start [expr {$center - $width / 2}] [expr {$start + 80}] [expr {$center + $width / 2}]
        label $net c metal2
    }

    if {$jog} {
        set upper [lindex [dict get $track TLINE] 0]
        set lower [lindex [dict get $track $tline_in] 0]
        paintbox metal2 0 [expr {$upper - $track_width / 2}] 120 [expr {$upper + $track_width / 2}]
        paintbox metal3 42 [expr {$lower - 38}] 118 [expr {$upper + 38}]
        foreach level [list $upper $lower] {
            paintbox via2 52 [expr {$level - 28}] 108 [expr {$level + 28}]
        }
    }

    # DROPS
    # The first ground drop of a cell goes on down to tie both shields.
    set tied 0
    foreach drop $drops {
        lassign $drop net layer x1 x2 ytop
        set center [lindex [dict get $track $net] 0]
        set middle [expr {($x1 + $x2) / 2}]
        if {$net eq "VSSA" && $layer eq "metal1" && !$tied} {
            set tied 1
            paintbox metal1 $x1 [expr {$base_shield - 32}] $x2 $center
            foreach level $::shields {
                paintbox metal1 [expr {$middle - 32}] [expr {$level - 32}] [expr {$middle + 32}] [expr {$level + 32}]
                paintbox via1 [expr {$middle - 26}] [expr {$level - 26}] [expr {$middle + 26}] [expr {$level + 26}]
                paintbox metal2 [expr {$middle - 32}] [expr {$level - 32}] [expr {$middle + 32}] [expr {$level + 32}]
            }
        }
        switch $layer {
            metal1 {
                paintbox metal1 $x1 [expr {$center - 32}] $x2 $ytop
                paintbox metal1 [expr {$middle - 32}] [expr {$center - 32}] [expr {$middle + 32}] [expr {$center + 32}]
                paintbox via1 [expr {$middle - 26}] [expr {$center - 26}] [expr {$middle + 26}] [expr {$center + 26}]
                paintbox metal2 [expr {$middle - 32}] [expr {$center - 32}] [expr {$middle + 32}] [expr {$center + 32}]
            }
            metal3 {
                paintbox metal1 [expr {$middle - 32}] [expr {$ytop - 32}] [expr {$middle + 32}] [expr {$ytop + 32}]
                paintbox via1 [expr {$middle - 26}] [expr {$ytop - 26}] [expr {$middle + 26}] [expr {$ytop + 26}]
                paintbox metal2 [expr {$middle - 38}] [expr {$ytop - 38}] [expr {$middle + 38}] [expr {$ytop + 38}]
                paintbox via2 [expr {$middle - 28}] [expr {$ytop - 28}] [expr {$middle + 28}] [expr {$ytop + 28}]
                paintbox metal3 [expr {$middle - 38}] [expr {$ytop - 38}] [expr {$middle + 38}] [expr {$ytop + 38}]
                paintbox metal3 $x1 [expr {$center - 38}] $x2 $ytop
                paintbox metal3 [expr {$middle - 38}] [expr {$center - 38}] [expr {$middle + 38}] [expr {$center + 38}]
                paintbox via2 [expr {$middle - 28}] [expr {$center - 28}] [expr {$middle + 28}] [expr {$center + 28}]
            }
            metal4 {
                paintbox metal4 $x1 [expr {$center - 50}] $x2 $ytop
                paintbox metal3 [expr {$middle - 50}] [expr {$center - 50}] [expr {$middle + 50}] [expr {$center + 50}]
                paintbox via3 [expr {$middle - 32}] [expr {$center - 32}] [expr {$middle + 32}] [expr {$center + 32}]
                paintbox via2 [expr {$middle - 28}] [expr {$center - 28}] [expr {$middle + 28}] [expr {$center + 28}]
            }
        }
    }
    return $right
}

# CELLS
# The detector load has the deepest lanes, so it is built first. Capacitors
# go first in it, then the substrate-ringed devices, then the n-well ones. Its
# tap runs only as far as C1, because every drop that crossed the tap fed an
# amplified copy of it back, which the real detectors outside do not do.
set detector [dict create IN T PD PD VDDA VDDA VSSA VSSA]
set order {}
foreach kind {cap {nfet res} pfet} {
    dict for {name device} $netlist(uq_zcd_dummy) {
        foreach pattern $kind {
            if {[string match *${pattern}* [lindex $device 0]]} {lappend order $name}
        }
    }
}
set units {}
foreach name $order {
    lappend units {*}[single uq_zcd_dummy $name detector $detector]
}
set cell_width(uq_detector_load) [build_row uq_detector_load $units T ""]

set common [dict create VCTRL VCTRL NB NB VDDA VDDA VSSA VSSA]
set tune [ota_row uq_ota_tune tune [dict merge $common {INP VCM INN IN OUT X}] 0]
set capacitor [single uq_section XC1 section {OUT X IN IN}]
set load [ota_row uq_ota load [dict merge $common {INP VCM INN X OUT X}] 1]
set buffer [ota_row uq_buf buffer [dict merge $common {IN X OUT OUT}] 0]
set cell_width(uq_stage) [build_row uq_stage [concat $tune $capacitor $load $buffer] IN OUT X]

set buffer [ota_row uq_buf buffer [dict merge $common {IN IN OUT OUT}] 0]
set cell_width(uq_input) [build_row uq_input $buffer IN OUT]

set cell_width(uq_tap_load) [build_row uq_tap_load [single uq_chain XC0 tap {T0 T VSSA VSSA}] T T]

set filter [dict create VCM VCM VCM5 VCM5 VSSA VSSA]
set units [concat {*}[lmap name {XRF1 XRF2 XRF3 XRF4 XCF} {single uq_chain $name filter $filter}]]
set cell_width(uq_vcm_filter) [build_row uq_vcm_filter $units "" "" VCM5 {VCM VCM5}]

# CHAIN
# One stage a row, each row below the one before. Every tap leaves its row
# where its stage ends, runs back through the channel above the next row and
# enters that row from the left, so that T1 to T4 carry the same wire. The
# return runs in the middle of the channel, clear of the VCM track above and
# of the detector tops below. The global tracks meet vertical straps at the
# left edge.
set rows {
    {uq_input uq_tap_load}
    {uq_stage uq_detector_load}
    {uq_stage uq_detector_load}
    {uq_stage uq_detector_load}
    {uq_stage uq_vcm_filter}
    {uq_stage uq_tap_load}
}
set channel 2000
set turn_x -300

foreach cell [lsort -unique [concat {*}$rows]] {
    load $cell
    select top cell
    set extent($cell) [box values]
}

load uq_chain
set places {}
set offsets {}
set bottoms {}
set ends {}
set exits {}
set y 0
foreach row $rows {
    set top [tcl::mathfunc::max {*}[lmap cell $row {lindex $extent($cell) 3}]]
    if {$offsets ne ""} {
        set y [expr {[lindex $offsets end] + [lindex $bottoms end] - $channel - $top}]
    }
    set x 0
    set exit ""
    foreach cell $row {
        if {$cell in {uq_detector_load uq_vcm_filter} && $exit eq ""} {set exit $x}
        box values 0 0 0 0
        getcell $cell child 0 0 parent $x $y
        lappend places [list $cell $x $y]
        set x [expr {$x + $cell_width($cell)}]
    }
    lappend offsets $y
    lappend bottoms [tcl::mathfunc::min {*}[lmap cell $row {lindex $extent($cell) 1}]]
    lappend ends $x
    lappend exits [expr {$exit eq "" ? $x : $exit}]
}

proc via2_at {x y} {
    paintbox metal2 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    paintbox metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    paintbox via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# TAP TURNS
set tap_y [lindex [dict get $tracks(uq_input) TLINE] 0]
foreach upper [lrange $offsets 0 end-1] lower [lrange $offsets 1 end] \
        bottom [lrange $bottoms 0 end-1] exit [lrange $exits 0 end-1] {
    set from [expr {$upper + $tap_y}]
    set to [expr {$lower + $tap_y}]
    set middle [expr {$upper + $bottom - $channel / 2}]
    paintbox metal3 [expr {$exit - 40}] [expr {$middle - 40}] [expr {$exit + 40}] [expr {$from + 40}]
    paintbox metal2 [expr {$turn_x - 40}] [expr {$middle - 40}] [expr {$exit + 40}] [expr {$middle + 40}]
    paintbox metal3 [expr {$turn_x - 40}] [expr {$to - 40}] [expr {$turn_x + 40}] [expr {$middle + 40}]
    paintbox metal2 [expr {$turn_x - 40}] [expr {$to - 40}] 40 [expr {$to + 40}]
    foreach {x y} [list $exit $from $exit $middle $turn_x $middle $turn_x $to] {
        via2_at $x $y
    }
}

# DUMMY SECTION REFERENCE
# The filter ends its row, and a jumper past the end of the last row takes
# VCM5 down to that row's VCM track, which no strap touches.
set vcm_y [lindex [dict get $tracks(uq_input) VCM] 0]
set jumper [expr {[lindex $ends 4] - 100}]
if {[lindex $ends 5] + 200 > $jumper} {error "last row reaches the VCM5 jumper"}
set from [expr {[lindex $offsets 4] + $vcm_y}]
set to [expr {[lindex $offsets 5] + $vcm_y}]
paintbox metal3 [expr {$jumper - 40}] [expr {$to - 40}] [expr {$jumper + 40}] [expr {$from + 40}]
paintbox metal2 [expr {[lindex $ends 5] - 40}] [expr {$to - 40}] [expr {$jumper + 40}] [expr {$to + 40}]
via2_at $jumper $from
via2_at $jumper $to

# GLOBAL STRAPS
# VSSA runs next to the tap descents and VCM farthest from them, beside
# VCTRL. The VSSA strap also takes both shields of every row.
set strap_nets {VSSA VDDA PD NB VCTRL VCM}
set cursor [expr {$turn_x - 200}]
foreach net $strap_nets {
    set width [expr {$net in $power_nets ? $power_width : $track_width}]
    set strap($net) [list [expr {$cursor - $width}] $cursor]
    set cursor [expr {$cursor - $width - 100}]
}
set left [expr {$cursor - 100}]
set levels {}
foreach net $strap_nets {
    lappend levels {*}[lmap {center width} [dict get $tracks(uq_input) $net] {list $net $center $width}]
}
foreach level $::shields {
    lappend levels [list VSSA $level $track_width]
}
set high [expr {[lindex $offsets 0] + [tcl::mathfunc::max {*}[lmap level $levels {lindex $level 1}]] + 100}]
set low [expr {[lindex $offsets end] + [tcl::mathfunc::min {*}[lmap level $levels {lindex $level 1}]] - 100}]
foreach net $strap_nets {
    lassign $strap($net) x1 x2
    paintbox metal3 $x1 $low $x2 $high
}
foreach offset $offsets {
    foreach level $levels {
        lassign $level net center width
        if {$net eq "VCM" && $offset == [lindex $offsets end]} continue
        set y [expr {$offset + $center}]
        paintbox metal2 $left [expr {$y - $width / 2}] 40 [expr {$y + $width / 2}]
        lassign $strap($net) x1 x2
        via2_at [expr {($x1 + $x2) / 2}] $y
    }
}

# PORTS
proc port_label {name x y width} {
    paintbox metal2 $x [expr {$y - $width / 2}] [expr {$x + 100}] [expr {$y + $width / 2}]
    label $name c metal2
    port make
}

foreach net {VSSA VDDA VCTRL NB VCM PD} {
    lassign [dict get $tracks(uq_input) $net] center width
    port_label $net $left [expr {[lindex $offsets 0] + $center}] $width
}
port_label INB 0 [expr {[lindex $offsets 0] + $tap_y}] $track_width
foreach tap {T0 T1 T2 T3 T4} exit [lrange $exits 0 4] offset [lrange $offsets 0 4] {
    port_label $tap [expr {$exit - 200}] [expr {$offset + $tap_y}] $track_width
}

# OUTPUT
select top cell
writeall force
gds write uq_chain.gds
lassign [box values] x1 y1 x2 y2
puts "chain size [expr {($x2 - $x1) * 0.005}] x [expr {($y2 - $y1) * 0.005}] um"
quit -noprompt
