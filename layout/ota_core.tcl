# ----------------------------------------------------------------------
# ota_core.tcl            Magic layout of the OTA core with boosters
# ----------------------------------------------------------------------

# ---------------------------------------------------------------- devices
# Sizes as in the schematics: W is the total width, spread over ng fingers.

set devices {
    xota {
        XM1   n 224u  1u    56  TAIL  VBN   VSS   VSS
        XM2   n 120u  0.2u  48  XPN   INP   TAIL  VSS
        XM3   n 120u  0.2u  48  XPP   INN   TAIL  VSS
        XM4   p 240u  0.3u  60  XPP   VBP   VDD   VDD
        XM5   p 240u  0.3u  60  XPN   VBP   VDD   VDD
        XM6   p 360u  0.2u  30  OUTP  GPP   XPP   VDD
        XM7   p 360u  0.2u  30  OUTN  GPN   XPN   VDD
        XM8   n 160u  0.3u  30  OUTP  GNP   XNP   VSS
        XM9   n 160u  0.3u  30  OUTN  GNN   XNN   VSS
        XM10  n 150u  1u    30  XNP   VCMFB VSS   VSS
        XM11  n 150u  1u    30  XNN   VCMFB VSS   VSS
    }
    xbp {
        XMB0  n 16u   2u    4   IB    IB    VSS   VSS
        XMC0  p 1u    1.5u  1   VBNC  VBP   VDD   VDD
        XMC1  n 1.74u 1u    1   VBNC  VBNC  YC    VSS
        XMC2  n 5.1u  2u    1   YC    YC    VSS   VSS
        XMSP  p 0.15u 10u   1   SU    VBNC  VDD   VDD
        XMSN  n 1u    1u    1   SU    VBNC  VSS   VSS
        XMSU  n 0.3u  1u    1   VBP   SU    VSS   VSS
        XMR0  n 8u    2u    2   XR    IB    VSS   VSS
        XMR1  n 8u    1u    2   VBP   VBNC  XR    VSS
        XMP0  p 2u    1.5u  2   VBP   VBP   VDD   VDD
        XMC3  n 4u    2u    1   VBPC  IB    VSS   VSS
        XMC4  p 1u    0.2u  1   VBPC  VBPC  NQ    VDD
        XMC5  p 0.38u 2u    1   NQ    VBPC  VDD   VDD
        XMT0  n 88u   2u    22  TC    IB    VSS   VSS
        XMT1  n 88u   1u    11  TAIL  VBNC  TC    VSS
        XM1   n 16u   0.2u  8   FOLDN INP   TAIL  VSS
        XM2   n 16u   0.2u  8   FOLDP INN   TAIL  VSS
        XM3   p 30u   1.5u  30  FOLDP VBP   VDD   VDD
        XM4   p 30u   1.5u  30  FOLDN VBP   VDD   VDD
        XM5   p 16u   0.2u  8   OUTP  VBPC  FOLDP VDD
        XM6   p 16u   0.2u  8   OUTN  VBPC  FOLDN VDD
        XM7   n 76u   1u    19  OUTP  VBNC  SNKP  VSS
        XM8   n 76u   1u    19  OUTN  VBNC  SNKN  VSS
        XM9   n 56u   2u    14  SNKP  IB    VSS   VSS
        XM10  n 56u   2u    14  SNKN  IB    VSS   VSS
        XMS0  n 4u    2u    1   XS    IB    VSS   VSS
        XMS1  n 4u    1u    1   VBS   VBNC  XS    VSS
        XMS2  p 2u    0.5u  1   VBS   VBS   VDD   VDD
        XMCA  p 4u    0.5u  2   CMA   VBS   VDD   VDD
        XMCB  p 4u    0.5u  2   CMB   VBS   VDD   VDD
        XMSA1 p 16u   1u    4   VSS   OUTP  CMA   CMA
        XMSA2 p 16u   1u    4   CMC   VREF  CMA   CMA
        XMSB1 p 16u   1u    4   VSS   OUTN  CMB   CMB
        XMSB2 p 16u   1u    4   CMC   VREF  CMB   CMB
        XMD   n 4u    1u    2   CMC   CMC   VSS   VSS
        XM11  n 8u    1u    4   SNKP  CMC   VSS   VSS
        XM12  n 8u    1u    4   SNKN  CMC   VSS   VSS
    }
    xbn {
        XMB0  p 8u    3u    4   IB    IB    VDD   VDD
        XMR0  p 4u    3u    2   VBN   IB    VDD   VDD
        XMP0  n 2u    2u    2   VBN   VBN   VSS   VSS
        XMC3  p 2u    3u    1   VBNC  IB    VDD   VDD
        XMC4  n 5u    0.5u  1   VBNC  VBNC  YC    VSS
        XMC5  n 1u    2u    1   YC    YC    VSS   VSS
        XMC0  n 1u    2u    1   VBPC  VBN   VSS   VSS
        XMC1  p 2u    0.5u  1   VBPC  VBPC  NQP   VDD
        XMC2  p 0.33u 2u    1   NQP   VBPC  VDD   VDD
        XMT0  p 36u   3u    18  TAIL  IB    VDD   VDD
        XM1   p 8u    0.4u  4   FOLDN INP   TAIL  TAIL
        XM2   p 8u    0.4u  4   FOLDP INN   TAIL  TAIL
        XM3   n 20u   2u    20  FOLDP VBN   VSS   VSS
        XM4   n 20u   2u    20  FOLDN VBN   VSS   VSS
        XM5   n 40u   0.5u  10  OUTP  VBNC  FOLDP VSS
        XM6   n 40u   0.5u  10  OUTN  VBNC  FOLDN VSS
        XM7   p 26u   0.5u  13  OUTP  VBPC  SRCP  VDD
        XM8   p 26u   0.5u  13  OUTN  VBPC  SRCN  VDD
        XM9   p 16u   3u    8   SRCP  IB    VDD   VDD
        XM10  p 16u   3u    8   SRCN  IB    VDD   VDD
        XMCA  n 1u    2u    1   CMA   VBN   VSS   VSS
        XMCB  n 1u    2u    1   CMB   VBN   VSS   VSS
        XMSA1 n 8u    1u    4   VDD   OUTP  CMA   VSS
        XMSA2 n 8u    1u    4   CMC   VREF  CMA   VSS
        XMSB1 n 8u    1u    4   VDD   OUTN  CMB   VSS
        XMSB2 n 8u    1u    4   CMC   VREF  CMB   VSS
        XMD   p 2u    0.5u  1   CMC   CMC   VDD   VDD
        XM11  p 6u    0.5u  3   SRCP  CMC   VDD   VDD
        XM12  p 6u    0.5u  3   SRCN  CMC   VDD   VDD
    }
}

# ---------------------------------------------------------------- instances
# Pins of each cell and the core nets they meet, as in spice/ota_core.spice.

set instances {
    xota {INP INN OUTP OUTN XPP XPN XNP XNN GPP GPN GNP GNN VCMFB VBN VBP VDD VSS}
         {INP INN OUTP OUTN XPP XPN XNP XNN GPP GPN GNP GNN VCMFB VBN VBP VDD VSS}
    xbp  {INP INN OUTP OUTN IB VREF VDD VSS}
         {XPN XPP GPP GPN IBP VCP VDD VSS}
    xbn  {INP INN OUTP OUTN IB VREF VDD VSS}
         {XNN XNP GNP GNN IBN VCN VDD VSS}
}

set ports {INP INN OUTP OUTN VCMFB VBN VBP VCP VCN IBN IBP VDD VSS}

# ---------------------------------------------------------------- floorplan
# Blocks from left to right with the height of their lowest row. Each
# booster is a column beside the cascodes whose gates it drives. The sense
# pairs, sense mirror and start-up of booster_p stand in a short column on
# the outside.

set blocks {
    pbias     20.0
    pbooster   0.0
    ota        0.0
    nbooster   0.0
}

# High-impedance nets get the tracks next to their devices.

set quiet {XPP XPN XNP XNN GPP GPN GNP GNN xbp_FOLDP xbp_FOLDN xbn_FOLDP xbn_FOLDN
           xbp_SNKP xbp_SNKN xbn_SRCP xbn_SRCN}

# ---------------------------------------------------------------- rows
# Rows of each block from the bottom up: block, cell, body net and units.
# A unit DEV:N takes N fingers of DEV, DEV alone takes them all, and -:N is
# a dummy of N fingers sized as the first device of the row and tied to
# the body net. Each current mirror's reference stands in the row of its
# branches or the next one. Rows that share a pair of P and N nets start
# with the P device and with the N device in turn along the signal path,
# so that neither side gets the longer tracks.

set rows {
    pbias    xbp  p CMA  {-:1 XMSA1:2 XMSA2:2 XMSA2:2 XMSA1:2 -:1}
    pbias    xbp  p CMB  {-:1 XMSB1:2 XMSB2:2 XMSB2:2 XMSB1:2 -:1}
    pbias    xbp  p VDD  {-:1 XMCA XMS2 XMCB -:1}
    pbias    xbp  p VDD  {XMSP}
    pbias    xbp  n VSS  {XMSN XMSU}

    pbooster xbp  n VSS  {-:1 XMT0:11 XMR0 XMB0 XMT1 XMC3 XMS0 XMT0:11 -:1}
    pbooster xbp  n VSS  {-:1 XM10:3 XM9:4 XM9:3 XM10:4 XM12:2 XM11:2 XMD XM11:2 XM12:2
                          XM10:4 XM9:3 XM9:4 XM10:3 -:1}
    pbooster xbp  n VSS  {-:1 XM7:5 XM8:5 XM8:5 XM7:5 XMR1 XMC1 XMC2 XMS1
                          XM7:4 XM8:4 XM8:5 XM7:5 -:1}
    pbooster xbp  p VDD  {-:1 XM6:2 XM5:2 XM5:2 XM6:2 XMC4 XMC5 XM6:2 XM5:2 XM5:2 XM6:2 -:1}
    pbooster xbp  p VDD  {-:1 XM3:7 XM4:8 XMP0 XM4:8 XM3:7 -:1}
    pbooster xbp  p VDD  {-:1 XM4:7 XM3:8 XMC0 XM3:8 XM4:7 -:1}
    pbooster xbp  n VSS  {-:1 XM2:2 XM1:2 XM1:2 XM2:2 XM2:2 XM1:2 XM1:2 XM2:2 -:1}

    ota      xota n VSS  {-:2 XM1:8 XM1:8 XM1:8 XM1:8 XM1:8 XM1:8 XM1:8 -:2}
    ota      xota n VSS  {-:2 XM2:12 XM3:12 XM3:12 XM2:12 -:2}
    ota      xota n VSS  {-:2 XM3:12 XM2:12 XM2:12 XM3:12 -:2}
    ota      xota n VSS  {-:2 XM10:5 XM11:5 XM11:5 XM10:5 XM10:5 XM11:5 XM11:5 XM10:5
                          XM10:5 XM11:5 XM11:5 XM10:5 -:2}
    ota      xota n VSS  {-:2 XM9:5 XM8:5 XM8:5 XM9:5 XM9:5 XM8:5 XM8:5 XM9:5
                          XM9:5 XM8:5 XM8:5 XM9:5 -:2}
    ota      xota p VDD  {-:2 XM5:10 XM4:10 XM4:10 XM5:10 XM5:10 XM4:10 XM4:10 XM5:10
                          XM5:10 XM4:10 XM4:10 XM5:10 -:2}
    ota      xota p VDD  {-:2 XM6:5 XM7:5 XM7:5 XM6:5 XM6:5 XM7:5 XM7:5 XM6:5
                          XM6:5 XM7:5 XM7:5 XM6:5 -:2}

    nbooster xbn  p VDD  {-:1 XMT0:9 XMR0 XMB0 XMC3 XMT0:9 -:1}
    nbooster xbn  p VDD  {-:1 XM10:1 XM9:2 XM9:2 XM10:3 XM12:1 XM11:1 XM12:1 XMD XM11:1 XM12:1
                          XM11:1 XM10:3 XM9:2 XM9:2 XM10:1 -:1}
    nbooster xbn  p VDD  {-:1 XM7:5 XM8:4 XM8:4 XM7:2 XMC1 XMC2 XM7:2 XM8:2 XM8:3 XM7:4 -:1}
    nbooster xbn  n VSS  {-:1 XM6:5 XM5:5 XMC4 XMC5 XM5:5 XM6:5 -:1}
    nbooster xbn  n VSS  {-:1 XM3:5 XM4:5 XMP0 XM4:5 XM3:5 -:1}
    nbooster xbn  n VSS  {-:1 XM4:5 XM3:5 XMCA XMC0 XMCB XM3:5 XM4:5 -:1}
    nbooster xbn  p TAIL {-:1 XM2:1 XM1:1 XM1:1 XM2:1 XM2:1 XM1:1 XM1:1 XM2:1 -:1}
    nbooster xbn  n VSS  {-:1 XMSA1:2 XMSB1:2 XMSA2:2 XMSB2:2 XMSA2:2 XMSB2:2
                          XMSA1:2 XMSB1:2 -:1}
}

# ---------------------------------------------------------------- geometry
# Lengths in um. Tracks run on Metal3, straps on Metal2, spines on Metal4
# and bridges between blocks on Metal5.

set unit_gap      0.60
set track_width   0.30
set supply_width  1.00
set track_space   0.40
set quiet_space   1.00
set tap_gap       0.50
set device_gap    0.30
set gate_gap      0.80
set tap_height    0.30
set well_margin   0.50
set row_gap       1.50
set block_gap     4.00
set spine_space   2.00
set bridge_space  2.00
set strap_width   0.20
set supplies      {VDD VSS}

# ---------------------------------------------------------------- helpers

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc microns {value} {
    return [expr {[string trimright $value u] * 1.0}]
}

proc net_width {net} {
    global supplies supply_width track_width
    if {[lsearch $supplies $net] >= 0} {return $supply_width}
    return $track_width
}

# Net order in a track band, from the band's outer edge in.
proc band_order {nets first} {
    global supplies quiet
    set ranked {}
    foreach net $nets {
        if {$net eq $first} {
            set rank 0
        } elseif {[lsearch $supplies $net] >= 0} {
            set rank 1
        } elseif {[lsearch $quiet $net] >= 0} {
            set rank 3
        } else {
            set rank 2
        }
        lappend ranked [list $rank $net]
    }
    set order {}
    foreach item [lsort -integer -index 0 $ranked] {lappend order [lindex $item 1]}
    return $order
}

# Tracks of a band from the bottom up, wider apart next to a quiet net.
# Gate tracks carry no current and are all drawn narrow.
proc band {y nets side} {
    global quiet track_space quiet_space track_width
    upvar track_y track_y track_half track_half
    set previous ""
    foreach net $nets {
        set half [expr {($side eq "gate" ? $track_width : [net_width $net]) / 2.0}]
        if {$previous ne ""} {
            set apart [expr {[lsearch $quiet $net] >= 0 || [lsearch $quiet $previous] >= 0}]
            set y [expr {$y + ($apart ? $quiet_space : $track_space)}]
        }
        set track_y($net,$side) [expr {$y + $half}]
        set track_half($net,$side) $half
        set y [expr {$y + 2.0 * $half}]
        set previous $net
    }
    return $y
}

# First free position from a preferred one, stepping out both ways.
proc free_slot {preferred taken half space} {
    for {set step 0} {$step < 4000} {incr step} {
        set offset [expr {($step + 1) / 2 * 0.05 * ($step % 2 ? 1 : -1)}]
        set position [expr {$preferred + $offset}]
        set clear 1
        foreach other $taken {
            lassign $other other_position other_half
            if {abs($position - $other_position) < $half + $other_half + $space} {
                set clear 0
                break
            }
        }
        if {$clear} {return $position}
    }
    error "no free slot near $preferred"
}

# ---------------------------------------------------------------- net names
# Inner nets of a cell take the instance name as prefix (xbp_VBP), as in
# the flattened schematic.

foreach {cell pins nets} $instances {
    foreach pin $pins net $nets {set netmap($cell,$pin) $net}
}

proc core_net {cell net} {
    global netmap
    if {[info exists netmap($cell,$net)]} {return $netmap($cell,$net)}
    return ${cell}_$net
}

foreach {cell table} $devices {
    foreach {name kind width length fingers drain gate source body} $table {
        set device($cell,$name) [list $kind [microns $width] [microns $length] $fingers \
            [core_net $cell $drain] [core_net $cell $gate] [core_net $cell $source] \
            [core_net $cell $body]]
        set left($cell,$name) $fingers
    }
}

# ---------------------------------------------------------------- units

drc off
load ota_core -quiet
box values 0 0 0 0

set unit_count 0
set row_list {}

foreach {row_block cell kind body units} $rows {
    set body [core_net $cell $body]
    set first ""
    foreach unit $units {
        set name [lindex [split $unit :] 0]
        if {$name ne "-"} {set first $name; break}
    }
    set placed {}
    foreach unit $units {
        lassign [split $unit :] name count
        if {$name eq "-"} {
            lassign $device($cell,$first) type width length fingers
            set finger_width [expr {$width / $fingers}]
            set terminals [list $body $body $body]
        } else {
            lassign $device($cell,$name) type width length fingers drain gate source bulk
            if {$type ne $kind || $bulk ne $body} {error "$cell $name does not fit its row"}
            set finger_width [expr {$width / $fingers}]
            if {$count eq ""} {set count $fingers}
            set left($cell,$name) [expr {$left($cell,$name) - $count}]
            set terminals [list $drain $gate $source]
        }
        lappend placed [list $type [snap $finger_width] $length $count $terminals]
    }
    lappend row_list [list $row_block $cell $kind $body $placed]
}

foreach key [array names left] {
    if {$left($key) != 0} {error "device $key has $left($key) fingers not placed"}
}

# ---------------------------------------------------------------- rows

set generator(n) sg13g2::sg13_lv_nmos
set generator(p) sg13g2::sg13_lv_pmos

set tracks {}
set block_x 0.0

foreach {block block_y} $blocks {
    set y $block_y
    set block_right $block_x
    set block_x0($block) $block_x

    foreach row $row_list {
        lassign $row row_block cell kind body placed
        if {$row_block ne $block} continue

        # track order
        set drain_nets [list $body]
        set source_nets {}
        set gate_nets {}
        foreach unit $placed {
            lassign [lindex $unit 4] drain gate source
            if {[lsearch $drain_nets $drain] < 0} {lappend drain_nets $drain}
            if {[lsearch $source_nets $source] < 0} {lappend source_nets $source}
            if {[lsearch $gate_nets $gate] < 0} {lappend gate_nets $gate}
        }
        set drain_nets [band_order $drain_nets $body]
        set source_nets [lreverse [band_order $source_nets $body]]
        set gate_nets [lreverse [band_order $gate_nets $body]]
        set row_bottom $y
        set tap_y [expr {$y + $tap_height / 2.0}]
        set y [expr {$tap_y + $tap_height / 2.0 + $tap_gap}]

        # drain tracks below
        set y [band $y $drain_nets drain]
        set device_y [expr {$y + $device_gap}]

        # devices
        set x $block_x
        set top $device_y
        set straps {}
        set gate_risers {}
        foreach unit $placed {
            lassign $unit type finger_width length count terminals
            lassign $terminals drain gate source
            incr unit_count
            # Fingers under 0.3 um get a dogbone, which the generator's own gate
            # contact would short, so their poly is contacted further up here.
            set dogbone [expr {$finger_width < 0.3}]
            # Wide fingers take one Via1 at the foot of each drain stripe and at
            # the head of each source stripe. Drains are strapped down and
            # sources up, so no two straps of a unit run side by side.
            set split [expr {$finger_width >= 1.0}]
            set drain_via [lindex {100 +1} $split]
            set source_via [lindex {100 -1} $split]
            box values [snap $x]um [snap $device_y]um [snap $x]um [snap $device_y]um
            magic::gencell $generator($type) unit$unit_count w $finger_width l $length nf $count \
                guard 0 topc [expr {!$dogbone}] botc 0 conn_gates 1 full_metal 1 doports 0 \
                viasrc $source_via viadrn $drain_via viagate 0
            select cell unit$unit_count
            lassign [box values] llx lly urx ury
            select clear

            # The generator starts each cell at its box and puts the first drain
            # on the left. A PMOS cell is bounded by its own well, 0.31 um out.
            set pitch [expr {$length + ($dogbone ? 0.44 : 0.38)}]
            set diffusion_y [expr {$lly + ($type eq "p" ? 0.31 : 0.18)}]
            set gate_top [expr {$diffusion_y + $finger_width}]
            set centre_y [expr {$diffusion_y + $finger_width / 2.0}]
            set foot_y [expr {$split ? $diffusion_y + 0.4 : $centre_y}]
            set head_y [expr {$split ? $gate_top - 0.4 : $centre_y}]
            set first_x [expr {$llx + ($type eq "p" ? 0.31 : 0.0) + 0.15}]
            for {set stripe 0} {$stripe <= $count} {incr stripe} {
                set stripe_x [expr {$first_x + $stripe * $pitch}]
                if {$stripe % 2 == 0} {
                    lappend straps [list $stripe_x $foot_y $drain drain]
                } else {
                    lappend straps [list $stripe_x $head_y $source source]
                }
                if {$finger_width < 0.5} {
                    rect m1 [expr {$stripe_x - 0.13}] [expr {$centre_y - 0.3}] \
                        [expr {$stripe_x + 0.13}] [expr {$centre_y + 0.1}]
                }
            }

            # gate contact, carried up on Metal1 past the source straps
            set gate_x [expr {$first_x + $pitch / 2.0}]
            if {$dogbone} {
                set gate_y [expr {$gate_top + 0.5}]
                rect poly [expr {$gate_x - $length / 2.0}] $gate_top \
                    [expr {$gate_x + $length / 2.0}] [expr {$gate_y + 0.15}]
                rect pc [expr {$gate_x - 0.08}] [expr {$gate_y - 0.08}] \
                    [expr {$gate_x + 0.08}] [expr {$gate_y + 0.08}]
            } else {
                set gate_y [expr {$gate_top + 0.22}]
            }
            rect m1 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.105}] \
                [expr {$gate_x + 0.15}] [expr {$gate_y + 0.35}]
            lappend gate_risers [list $gate_x $gate_y $gate]
            set ury [expr {max($ury, $gate_y + 0.35)}]
            if {$ury > $top} {set top $ury}
            set x [expr {$urx + $unit_gap}]
        }
        set row_right [expr {$x - $unit_gap}]

        # body tap along the foot of the row
        set tap_left [expr {$block_x - 1.2}]
        set tap_right [expr {$row_right + 1.2}]
        if {$kind eq "n"} {
            set diffusion psd
            set contact psc
        } else {
            set diffusion nsd
            set contact nsc
        }
        rect $diffusion $tap_left [expr {$tap_y - 0.15}] $tap_right [expr {$tap_y + 0.15}]
        rect $contact [expr {$tap_left + 0.07}] [expr {$tap_y - 0.08}] \
            [expr {$tap_right - 0.07}] [expr {$tap_y + 0.08}]
        rect m1 [expr {$tap_left + 0.02}] [expr {$tap_y - 0.13}] \
            [expr {$tap_right - 0.02}] [expr {$tap_y + 0.13}]
        foreach tap_x [list [expr {$tap_left + 0.4}] [expr {$tap_right - 0.4}]] {
            rect via1 [expr {$tap_x - 0.1}] [expr {$tap_y - 0.1}] [expr {$tap_x + 0.1}] [expr {$tap_y + 0.1}]
            lappend straps [list $tap_x [expr {$tap_y - 0.15}] $body drain]
        }
        if {$kind eq "p"} {
            rect nwell [expr {$tap_left - $well_margin}] [expr {$tap_y - 0.15 - $well_margin}] \
                [expr {$tap_right + $well_margin}] [expr {$top + $well_margin}]
        }

        # source tracks above, then gate tracks
        set y [band [expr {$top + $tap_gap + 0.2}] $source_nets source]
        set y [band [expr {$y + $gate_gap}] $gate_nets gate]

        # straps to the source and drain tracks
        foreach strap $straps {
            lassign $strap strap_x strap_y net side
            set half $track_half($net,$side)
            set track $track_y($net,$side)
            rect m2 [expr {$strap_x - $strap_width / 2.0}] [expr {min($track - $half, $strap_y)}] \
                [expr {$strap_x + $strap_width / 2.0}] [expr {max($track + $half, $strap_y)}]
            rect via2 [expr {$strap_x - 0.1}] [expr {$track - 0.1}] \
                [expr {$strap_x + 0.1}] [expr {$track + 0.1}]
            lappend track_ends($net,$side) $strap_x
        }

        # gate risers with stacked vias at their tracks
        foreach riser $gate_risers {
            lassign $riser riser_x riser_y net
            set track $track_y($net,gate)
            rect m1 [expr {$riser_x - 0.15}] $riser_y [expr {$riser_x + 0.15}] [expr {$track + 0.15}]
            rect m2 [expr {$riser_x - 0.15}] [expr {$track - 0.15}] [expr {$riser_x + 0.15}] [expr {$track + 0.35}]
            foreach via {via1 via2} {
                rect $via [expr {$riser_x - 0.1}] [expr {$track - 0.1}] \
                    [expr {$riser_x + 0.1}] [expr {$track + 0.1}]
            }
            lappend track_ends($net,gate) $riser_x
        }

        # record this row's tracks
        foreach side {drain source gate} {
            foreach net [set ${side}_nets] {
                if {![info exists track_ends($net,$side)]} continue
                set ends [lsort -real $track_ends($net,$side)]
                lappend tracks [list $net $block $track_y($net,$side) $track_half($net,$side) \
                    [lindex $ends 0] [lindex $ends end]]
                unset track_ends($net,$side)
            }
        }
        array unset track_y
        array unset track_half
        puts "row $block $kind $body: y [snap $row_bottom] to [snap $y], x [snap $block_x] to [snap $row_right]"
        set y [expr {$y + $row_gap}]
        if {$row_right > $block_right} {set block_right $row_right}
    }
    set block_x [expr {$block_right + 2 * (1.2 + $well_margin) + $block_gap}]
}

# ---------------------------------------------------------------- spines
# A net gets a Metal4 spine in each block where it has two tracks or more,
# or where it leaves the block. The spine stands where the tracks overlap,
# at the end that faces the other blocks of the net.

foreach track $tracks {
    lassign $track net block
    lappend net_tracks($net) $track
    if {![info exists net_blocks($net)] || [lsearch $net_blocks($net) $block] < 0} {
        lappend net_blocks($net) $block
    }
}

# bridge heights
set bridges {}
foreach net [lsort [array names net_blocks]] {
    if {[llength $net_blocks($net)] < 2} continue
    set low -1e9
    set high 1e9
    foreach block $net_blocks($net) {
        set ys {}
        foreach track $net_tracks($net) {
            if {[lindex $track 1] eq $block} {lappend ys [lindex $track 2]}
        }
        set low [expr {max($low, [tcl::mathfunc::min {*}$ys])}]
        set high [expr {min($high, [tcl::mathfunc::max {*}$ys])}]
    }
    set half [expr {[net_width $net] / 2.0}]
    set bridge_y($net) [free_slot [expr {round(($low + $high) / 0.1) * 0.05}] $bridges $half $bridge_space]
    lappend bridges [list $bridge_y($net) $half]
}

# spine places
foreach net [lsort [array names net_blocks]] {
    set half [expr {[net_width $net] / 2.0}]
    foreach block $net_blocks($net) {
        set ys {}
        set lows {}
        set highs {}
        foreach track $net_tracks($net) {
            lassign $track - track_block track_y - low high
            if {$track_block ne $block} continue
            lappend ys $track_y
            lappend lows $low
            lappend highs $high
        }
        set bridged [info exists bridge_y($net)]
        if {[llength $ys] < 2 && !$bridged} continue
        if {$bridged} {lappend ys $bridge_y($net)}
        set bottom [expr {min([tcl::mathfunc::min {*}$ys] - $half, [tcl::mathfunc::max {*}$ys] - 0.25)}]
        set top [expr {max([tcl::mathfunc::max {*}$ys] + $half, $bottom + 0.5)}]

        set inner [tcl::mathfunc::max {*}$lows]
        set outer [tcl::mathfunc::min {*}$highs]
        if {$inner > $outer} {lassign [list $inner $outer] outer inner}
        set position [lsearch $net_blocks($net) $block]
        if {!$bridged} {
            set preferred [expr {($inner + $outer) / 2.0}]
        } elseif {$position == 0} {
            set preferred $outer
        } elseif {$position == [llength $net_blocks($net)] - 1} {
            set preferred $inner
        } else {
            set preferred [expr {($inner + $outer) / 2.0}]
        }
        set preferred [expr {round($preferred / 0.05) * 0.05}]

        set taken {}
        foreach other [array names spine_at $block,*] {
            lassign $spine_at($other) other_x other_half other_bottom other_top
            if {$other_bottom < $top + $spine_space && $bottom < $other_top + $spine_space} {
                lappend taken [list $other_x $other_half]
            }
        }
        set spine_x [free_slot $preferred $taken $half $spine_space]
        set spine_at($block,$net) [list $spine_x $half $bottom $top]
        rect m4 [expr {$spine_x - $half}] $bottom [expr {$spine_x + $half}] $top
    }
}

# ---------------------------------------------------------------- tracks

foreach track $tracks {
    lassign $track net block track_y half low high
    set start [expr {$low - 0.2}]
    set end [expr {$high + 0.2}]
    if {[info exists spine_at($block,$net)]} {
        lassign $spine_at($block,$net) spine_x spine_half
        set start [expr {min($start, $spine_x - $spine_half)}]
        set end [expr {max($end, $spine_x + $spine_half)}]
        set via_half [expr {min($half, $spine_half) - 0.05}]
        rect via3 [expr {$spine_x - $via_half}] [expr {$track_y - $via_half}] \
            [expr {$spine_x + $via_half}] [expr {$track_y + $via_half}]
    }
    set end [expr {max($end, $start + 0.5)}]
    rect m3 $start [expr {$track_y - $half}] $end [expr {$track_y + $half}]
    if {![info exists label_box($net)] || $track_y < [lindex $label_box($net) 1]} {
        set label_box($net) [list [expr {$start + 0.05}] [expr {$track_y - $half + 0.05}] \
            [expr {$start + 0.25}] [expr {$track_y + $half - 0.05}]]
    }
}

# ---------------------------------------------------------------- bridges
# Metal5 joins the spines of a net that leaves its block.

foreach net [lsort [array names bridge_y]] {
    set half [expr {[net_width $net] / 2.0}]
    set xs {}
    foreach block $net_blocks($net) {
        set spine_x [lindex $spine_at($block,$net) 0]
        lappend xs $spine_x
        set via_half [expr {$half - 0.05}]
        rect via4 [expr {$spine_x - $via_half}] [expr {$bridge_y($net) - $via_half}] \
            [expr {$spine_x + $via_half}] [expr {$bridge_y($net) + $via_half}]
    }
    rect m5 [expr {[tcl::mathfunc::min {*}$xs] - $half}] [expr {$bridge_y($net) - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $half}] [expr {$bridge_y($net) + $half}]
}

# ---------------------------------------------------------------- labels
# Every net is labelled on Metal3, and the ports in the order of the subcircuit.

set index 0
foreach net [lsort [array names label_box]] {
    lassign $label_box($net) x1 y1 x2 y2
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $net c metal3
}
foreach net $ports {
    if {![info exists label_box($net)]} {error "port $net is not drawn"}
    lassign $label_box($net) x1 y1 x2 y2
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    incr index
    port make $index
}

# ---------------------------------------------------------------- output

select top cell
puts "ota_core: [llength $row_list] rows, $unit_count units, bounding box [box values] um"
writeall force
gds write ota_core.gds
quit -noprompt
