# ============================================================================
# core.tcl            Magic layout of comparator, sink and sample-and-hold
# ============================================================================

# Coordinates in um. Metal 1 belongs to the devices, metal 2 runs mostly
# across, metal 3 mostly up, metal 4 carries the capacitor top plates and
# the preamplifier outputs. Fingers that share a diffusion sit L + 0.29 apart,
# where their contacts coincide.

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# Via n (1 to 3) centred on x y. The metal below and above get their end
# enclosure along the direction given (h or v), as the kit's via procs do.
proc via {n x y {below h} {above v}} {
    set size [dict get {1 0.26 2 0.28 3 0.32} $n]
    set h    [expr {$size / 2.0}]
    rect [dict get {1 via1 2 via2 3 via3} $n] \
        [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    foreach {layer base extra dir} [dict get {
        1 {m1 0 0.05 below m2 0 0.05 above}
        2 {m2 0 0.05 below m3 0.025 0.025 above}
        3 {m3 0 0.05 below m4 0.005 0 above}
    } $n] {
        set d  [set $dir]
        set dx [expr {$h + $base + ($d eq "h" ? $extra : 0)}]
        set dy [expr {$h + $base + ($d eq "v" ? $extra : 0)}]
        rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

proc stack {x y top {below h}} {
    for {set n 1} {$n <= $top} {incr n} {
        via $n $x $y [expr {$n == 1 ? $below : "v"}] v
    }
}

# Substrate (psc) or well (nsc) tap from x1 y1 to x2 y2 on metal 1; the
# contact row is 0.17 um across, diffusion and li extend along it
proc tap {contact x1 y1 x2 y2} {
    set diff [dict get {psc psd nsc nsd} $contact]
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        set along {1 0}
        set y1 [expr {$y - 0.085}]
        set y2 [expr {$y + 0.085}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        set along {0 1}
        set x1 [expr {$x - 0.085}]
        set x2 [expr {$x + 0.085}]
    }
    lassign $along ax ay
    foreach {layer grow across} [list $contact 0 0 mcon 0 0 li 0.08 0 $diff 0.12 0 m1 0.06 0.03] {
        set gx [expr {$ax * $grow + $ay * $across}]
        set gy [expr {$ay * $grow + $ax * $across}]
        rect $layer [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]
    }
}

proc pin {net layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net FreeSans 0.2um 0 0 0 c $layer
    port make
}

# ----------------------------------------------------------------------------
# Devices: each size drawn once by the kit's generator, placed by the centre
# of its diffusion (a gate contact on one side only moves it off the origin)
# ----------------------------------------------------------------------------
proc device {cell type params} {
    global centre
    cellname create $cell
    load $cell
    sky130::sky130_fd_pr__${type}_draw \
        [dict merge [sky130::sky130_fd_pr__${type}_defaults] $params]
    box values -50um -50um 50um 50um
    select area ndiff,pdiff,ndiffc,pdiffc
    if {[catch {lassign [select bbox] x1 y1 x2 y2}] || $x1 eq ""} {
        set centre($cell) {0 0}
    } else {
        set centre($cell) [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
    }
    select clear
    load core_parts
}

proc place {cell x y} {
    global centre
    lassign $centre($cell) dx dy
    set x [grid [expr {$x - $dx}]]
    set y [grid [expr {$y - $dy}]]
    getcell $cell child 0 0 parent ${x}um ${y}um
}

cellname create core_parts
load core_parts

device pair_in   nfet_01v8_lvt  {w 5 l 1 guard 0}
device mirror    nfet_01v8_lvt  {w 4 l 2 guard 0 botc 0}
device load      pfet_01v8_lvt  {w 4 l 3 guard 0}
device cross     pfet_01v8_lvt  {w 1.6 l 3 guard 0}
device logic_n   nfet_01v8      {w 0.42 l 0.15 guard 0 botc 0}
device logic_p   pfet_01v8      {w 0.42 l 0.15 guard 0 topc 0}
device latch_a   nfet_01v8_lvt  {w 2 l 0.3 guard 0 botc 0}
device latch_b   nfet_01v8_lvt  {w 2 l 0.3 guard 0 topc 0}
device clock_n   nfet_01v8      {w 2 l 0.15 guard 0 botc 0}
device cross_na  nfet_01v8      {w 1.5 l 0.3 guard 0 botc 0}
device cross_nb  nfet_01v8      {w 1.5 l 0.3 guard 0 topc 0}
device cross_p   pfet_01v8      {w 1 l 0.3 guard 0 topc 0}
device charge_p  pfet_01v8      {w 0.42 l 0.15 guard 0 botc 0}
device nand_n    nfet_01v8      {w 0.84 l 0.15 guard 0 botc 0}
device switch_n  nfet_01v8_lvt  {w 0.42 l 0.15 guard 0 topc 0}
device sink_low  nfet_01v8      {w 0.5 l 2 guard 0 topc 0}
device sink_up   nfet_01v8      {w 2 l 0.5 guard 0 botc 0}
device floor     nfet_01v8      {w 4 l 0.5 guard 0 topc 0}
device enable_n  nfet_01v8_lvt  {w 1 l 0.15 guard 0 botc 0}
device switch_p  pfet_01v8_lvt  {w 0.42 l 0.35 guard 0 botc 0}
device hold_cap  cap_mim_m3_1   {w 9 l 9}

# ----------------------------------------------------------------------------
# Preamplifier
# ----------------------------------------------------------------------------
# Input pair: two rows of four fingers, A B B A over B A A B, so both
# halves share one centroid. A is MINP (VTHR), B is MINN (BUS). Contacts
# run OUTN TAIL OUTP TAIL OUTN on the upper row, OUTP and OUTN swapped on the
# lower. A dummy on its own diffusion ends each row, tied to VSS.
for {set i 1} {$i < 5} {incr i} {
    place pair_in [expr {1.5 + 1.29 * $i}] 32.7
    place pair_in [expr {1.5 + 1.29 * $i}] 26.3
}
proc pair_contact {j} { return [expr {0.855 + 1.29 * $j}] }

# drains and tails, one track each over a row
foreach {y net contacts from to} {
    34.2 OUTN {1 5}  1.5   7.305
    32.7 TAIL {2 4}  3.435 6.015
    31.2 OUTP {3}    4.725 8.08
    27.8 OUTP {1 5}  2.145 8.08
    26.3 TAIL {2 4}  3.435 6.015
    24.8 OUTN {3}    1.5   4.725
} {
    foreach j $contacts { via 1 [pair_contact $j] $y v h }
    wire m2 0.3 $from $y $to $y
}
foreach {x y1 y2} {1.5 24.8 34.2  8.08 27.8 31.2  4.725 26.3 32.7} {
    via 2 $x $y1
    via 2 $x $y2
}

# gates: VTHR on the upper pads of A, BUS on the lower pads of B
foreach {y fingers from to} {
    35.475 {1 4} 2.79 6.66
    29.925 {2 3} 4.08 6.4
    29.075 {2 3} 3.0  5.37
    23.525 {1 4} 2.79 6.66
} {
    foreach i $fingers { via 1 [expr {1.5 + 1.29 * $i}] $y h h }
    wire m2 0.3 $from $y $to $y
}
via 2 3.0 35.475
via 2 3.0 29.075
via 2 6.4 29.925
via 2 6.4 23.525
wire m3 0.4 3.0 29.075 3.0 45.6
pin VTHR m3 3.0 45.4

# dummies: gate, source and drain joined on metal 1 to the substrate ties
tap psc -0.6 17.9 -0.6 35.2
tap psc  9.9 23.0  9.9 35.2
foreach {x y edge tie} {0.9 32.7 1 -0.6  8.55 32.7 1 9.9  0.9 26.3 -1 -0.6  8.55 26.3 -1 9.9} {
    place pair_in $x $y
    set pad [expr {$y + 2.775 * $edge}]
    rect m1 [expr {$x - 0.76}] [expr {$pad - 0.115}] [expr {$x + 0.76}] [expr {$pad + 0.115}]
    rect m1 [expr {$x - 0.76}] [expr {min($pad, $y + 2.4 * $edge)}] \
        [expr {$x + 0.76}] [expr {max($pad, $y + 2.4 * $edge)}]
    wire m1 0.23 $tie $pad $x $pad
    wire m1 0.23 $tie [expr {$y + 2.5 * $edge}] $tie $pad
}

# Tail mirror: BIASN | MREF | VSS | MTAIL | TAIL
place mirror 1.29 20.5
place mirror 3.58 20.5
tap psc -0.6 17.9 23.6 17.9
wire m1 0.23 23.6 17.9 23.6 31.9
wire m1 0.23 2.435 17.9 2.435 20.5
wire m2 0.3 1.29 22.775 3.58 22.775
via 1 1.29 22.775 h h
via 1 3.58 22.775 h h
via 1 0.145 21.6 v h
wire m2 0.3 0.145 21.6 0.145 22.775
wire m2 0.3 0.145 22.775 1.29 22.775
stack 4.725 20.5 2 v
wire m3 0.4 4.725 20.5 4.725 32.7

# Enable: MOFF grounds BIASN, MENABLE passes IBIAS, MINVN and MINVP make EN_N
place logic_n 7.6  21.6
place logic_n 9.0  21.6
place logic_n 10.5 21.6
place logic_p 10.5 14.4
wire m2 0.26 0.145 21.6 8.78 21.6
via 1 7.38 21.6 v v
via 1 8.78 21.6 v v
wire m1 0.23 7.82  17.9 7.82  21.6
wire m1 0.23 10.72 17.9 10.72 21.6
via 1 9.22 21.6 v v
wire m2 0.26 9.22 21.6 9.6 21.6
pin IB_AMP m2 9.5 21.6

# EN to MENABLE, MINVN and MINVP gates
foreach x {9.0 10.5} {
    via 1 $x 22.085 h h
    wire m2 0.3 $x 22.085 $x 22.7
}
wire m2 0.3 9.0 22.7 11.0 22.7
via 2 11.0 22.7
wire m3 0.4 11.0 22.7 11.0 13.87
via 2 11.0 13.87
via 1 10.5 13.87 h h
wire m2 0.3 10.5 13.87 11.0 13.87
pin EN_AMP m2 9.8 22.7

# EN_N from the inverter drains to MOFF's gate
via 1 7.6 22.085 h h
wire m2 0.3 7.6 22.085 7.6 23.4
wire m2 0.3 7.6 23.4 10.28 23.4
via 2 10.28 23.4
stack 10.28 21.6 2 v
stack 10.28 14.4 2 v
wire m3 0.4 10.28 23.4 10.28 14.4
wire m1 0.23 10.72 14.4 10.72 15.5

# BUS from the sample-and-hold to the pair
wire m3 0.4 6.4 16.6 6.4 29.925
via 2 6.4 16.6

# Loads: OUTN | MLOADN | VDDA | MLOADP | OUTP over the cross pair
# OUTN | MCROSSN | VDDA | MCROSSP | OUTP
rect nwell -2.9 35.9 24.2 45.0
foreach x {3.145 6.435} {
    place cross $x 37.3
    place load  $x 41.54
}
foreach {x net} {1.5 OUTN 4.79 VDDA 8.08 OUTP} {
    stack $x 37.3 2 v
    stack $x 41.54 2 v
}
tap nsc -2.5 44.6 23.8 44.6
wire m1 0.23 23.8 39.3 23.8 44.6
stack 4.79 44.6 2
wire m3 0.4 4.79 37.3 4.79 44.6
wire m3 0.4 1.5 24.8 1.5 41.54
wire m3 0.4 8.08 27.8 8.08 43.86
foreach {xg y xm} {3.145 36.18 8.08  6.435 38.42 1.5  3.145 39.22 1.5  6.435 43.86 8.08} {
    via 1 $xg $y h h
    wire m2 0.3 $xg $y $xm $y
    via 2 $xm $y
}

# ----------------------------------------------------------------------------
# StrongARM latch and its SR latch
# ----------------------------------------------------------------------------
# Input pair interleaved A B B A (A is MINP, B is MINN) on one diffusion:
# DRAINP TAIL DRAINN TAIL DRAINP. The clock device sits below, the NMOS
# cross pair above, the PMOS cross pair and precharge devices in the well.
# Metal 3 up the block: DRAINP 13.0, SET_N 14.2, RESET_N 15.8, DRAINN 17.0,
# CLK 17.8.
place latch_a 14.115 27.0
place latch_b 14.705 27.0
place latch_b 15.295 27.0
place latch_a 15.885 27.0
foreach {y net contacts from to} {
    27.6 DRAINP {13.82 16.18} 13.0  16.18
    27.0 TAIL   {14.41 15.59} 14.41 15.59
    26.4 DRAINN {15.0}        15.0  17.0
} {
    foreach x $contacts { via 1 $x $y v h }
    wire m2 0.3 $from $y $to $y
}
via 2 13.0 27.6
via 2 15.0 27.0
via 2 17.0 26.4

# inputs from the preamplifier on metal 4
foreach {y fingers m3} {28.275 {14.115 15.885} 8.08  25.725 {14.705 15.295} 1.5} {
    foreach x $fingers { via 1 $x $y h h }
    wire m2 0.3 12.2 $y [lindex $fingers end] $y
    via 2 12.2 $y
    via 3 12.2 $y
    rect m3 11.95 [expr {$y - 0.25}] 12.45 [expr {$y + 0.25}]
    via 3 $m3 $y
    wire m4 0.4 $m3 $y 12.2 $y
}

# clock device: TAIL to VSS
place clock_n 15.22 21.0
stack 15.0 21.0 2 v
wire m3 0.4 15.0 21.0 15.0 27.0
wire m1 0.23 15.44 17.9 15.44 21.0
via 1 15.22 22.275 h h
wire m2 0.3 15.22 22.275 17.8 22.275
via 2 17.8 22.275
pin CMP_CLK m2 16.6 22.275

# NMOS cross pair: MNCROSSP on DRAINP, MNCROSSN on DRAINN
place cross_na 13.295 31.0
place cross_nb 16.705 31.0
stack 13.0 31.0 2 v
stack 17.0 31.0 2 v
wire m3 0.4 13.0 27.6 13.0 40.5
wire m3 0.4 17.0 26.4 17.0 40.5
foreach {pad y strip y_strip m3} {13.295 32.025 16.41 31.4 15.8  16.705 29.975 13.59 30.6 14.2} {
    via 1 $pad $y h h
    wire m2 0.3 $pad $y $strip $y
    wire m2 0.3 $strip $y $strip $y_strip
    via 1 $strip $y_strip v v
    via 2 $m3 $y
}
wire m3 0.4 14.2 29.975 14.2 40.5
wire m3 0.4 15.8 32.025 15.8 40.5

# PMOS cross pair: SET_N | MPCROSSP | VDDA | MPCROSSN | RESET_N
place cross_p 14.705 38.2
place cross_p 15.295 38.2
foreach {strip m3} {14.41 14.2  15.59 15.8} {
    via 1 $strip 38.2 v h
    wire m2 0.3 $strip 38.2 $m3 38.2
    via 2 $m3 38.2
}
wire m1 0.23 15.0 38.2 15.0 39.3
via 1 15.295 37.38 h h
wire m2 0.3 15.295 37.38 14.2 37.38
via 2 14.2 37.38
wire m1 0.23 14.705 37.38 14.705 36.6

# precharge: DRAINP, SET_N, RESET_N and DRAINN each to VDDA
foreach {x drain supply} {13.22 13.0 13.44  14.42 14.2 14.64  15.58 15.8 15.36  16.78 17.0 16.56} {
    place charge_p $x 40.5
    via 1 $x 41.03 h h
    stack $drain 40.5 2 v
    wire m1 0.23 $supply 39.3 $supply 40.5
}
wire m2 0.3 13.22 41.03 17.8 41.03
via 2 17.8 41.03
wire m3 0.4 17.8 22.275 17.8 41.03
tap nsc 13.0 39.3 23.8 39.3

# SR latch: one device a column, gates joined on metal 1 from NMOS to PMOS.
# Columns: QB (MQSTACK, MQHOLD), SET_N (MQSETN, MQSET),
# RESET_N (MQBRESETN, MQBRESET), Q (MQBSTACK, MQBHOLD).
foreach x {19.6 20.6 21.6 22.6} {
    place nand_n  $x 33.0
    place logic_p $x 37.8
    wire m1 0.23 $x 33.695 $x 37.27
}
tap psc 18.8 31.9 23.6 31.9
foreach {x1 x2 y} {19.82 20.38 33.0  21.82 22.38 33.0  20.82 21.38 33.0  19.82 20.38 37.8  21.82 22.38 37.8} {
    wire m1 0.23 $x1 $y $x2 $y
}
rect m1 20.705 31.9 21.495 33.0
foreach x {19.38 20.82 21.38 22.82} { wire m1 0.23 $x 37.8 $x 39.3 }
foreach {n_strip p_strip m3 net} {19.38 19.82 18.9 CMP  22.82 22.38 23.3 CMP_N} {
    via 1 $n_strip 33.0 v h
    wire m2 0.3 $n_strip 33.0 $m3 33.0
    wire m1 0.23 $p_strip 37.8 $p_strip 38.5
    via 1 $p_strip 38.5 v h
    wire m2 0.3 $p_strip 38.5 $m3 38.5
    via 2 $m3 33.0
    via 2 $m3 38.5
    wire m3 0.4 $m3 33.0 $m3 38.5
    pin $net m3 $m3 36.0
}
foreach {y from column} {34.2 14.2 20.6  35.0 23.3 19.6  35.8 18.9 22.6  36.6 15.8 21.6} {
    via 2 $from $y
    via 1 $column $y v h
    wire m2 0.3 $from $y $column $y
}
via 1 14.705 36.6 v h
wire m2 0.3 14.705 36.6 15.8 36.6

# ----------------------------------------------------------------------------
# Sample-and-hold: the two capacitors side by side, a gate above each
# ----------------------------------------------------------------------------
foreach {x_cap net gate gate_n} {
     6.00  VS  SHS  SHS_N
    18.10  VR  SHR  SHR_N
} {
    place hold_cap $x_cap 5.0
    set x [expr {$x_cap - 0.9}]
    place switch_n $x 12.455
    place switch_p $x 13.72

    # top plate up to the gate
    rect m4 [expr {$x - 0.03}] 9.0 [expr {$x + 0.57}] 11.4
    via 3 [expr {$x + 0.27}] 11.15
    wire m3 0.3 [expr {$x + 0.27}] 11.15 [expr {$x + 0.27}] 12.455
    via 1 [expr {$x + 0.22}] 12.455 v v
    via 2 [expr {$x + 0.27}] 12.455
    via 1 [expr {$x + 0.32}] 13.72 v v
    wire m2 0.3 [expr {$x + 0.27}] 12.455 [expr {$x + 0.27}] 13.72
    pin $net m3 [expr {$x + 0.27}] 11.8

    # bus side
    via 1 [expr {$x - 0.22}] 12.455 v v
    via 1 [expr {$x - 0.32}] 13.72 v v
    wire m2 0.3 [expr {$x - 0.27}] 12.455 [expr {$x - 0.27}] 13.72
    via 2 [expr {$x - 0.27}] 13.72
    wire m3 0.3 [expr {$x - 0.27}] 13.72 [expr {$x - 0.27}] 16.6
    via 2 [expr {$x - 0.27}] 16.6

    # gates
    via 1 $x 11.97 h h
    wire m2 0.3 [expr {$x - 1.5}] 11.97 $x 11.97
    via 1 $x 14.25 h h
    wire m2 0.3 [expr {$x - 1.5}] 14.25 $x 14.25
    pin $gate   m2 [expr {$x - 1.4}] 11.97
    pin $gate_n m2 [expr {$x - 1.4}] 14.25
}
rect nwell 2.6 13.2 34.0 16.2
tap nsc 3.0 15.5 33.6 15.5
tap psc 3.0 11.0 28.2 11.0
wire m2 0.3 4.83 16.6 29.435 16.6
pin BUS m2 12.0 16.6

# ----------------------------------------------------------------------------
# Sink
# ----------------------------------------------------------------------------
# Self-cascode mirror, both halves interleaved A B B A (A the reference, B
# the output). Lower halves M3, M5 on one diffusion:
# REF_MID | M3 | VSS | M5 | OUT_MID | M5 | VSS | M3 | REF_MID.
# Upper halves M2, M4 above, each source straight over its lower drain.
foreach x {26.0 28.29 30.58 32.87} {
    place sink_low $x 1.2
    via 1 $x 0.675 h h
}
foreach x {25.25 29.04 29.83 33.62} {
    place sink_up $x 4.5
    via 1 $x 5.775 h h
}
foreach x {24.855 29.435 34.015} { wire m1 0.23 $x 1.2 $x 4.5 }
via 1 24.855 1.2 v h
via 1 34.015 1.2 v h
wire m2 0.3 24.855 1.2 34.015 1.2

# channel between the halves: VSS, GATE (reference drains), BUS
foreach {y net strips from to} {
    2.0 VSS  {27.145 31.725} 27.145 34.6
    2.5 GATE {25.645 33.225} 24.25   33.225
    3.0 BUS  {28.645 30.225} 28.645 30.225
} {
    foreach x $strips {
        wire m1 0.23 $x $y $x [expr {$y < 2.2 ? 1.2 : 4.5}]
        via 1 $x $y v h
    }
    wire m2 0.3 $from $y $to $y
}
wire m2 0.3 24.25 0.675 32.87 0.675
wire m2 0.3 24.25 5.775 33.62 5.775
foreach y {0.675 2.5 5.775 12.2} { via 2 24.25 $y }
wire m3 0.4 24.25 0.675 24.25 12.2
via 1 34.6 2.0 v h
wire m1 0.23 34.6 -0.5 34.6 11.0

# Bus floor M9: VDDA | M9 | BUS | M9 | VDDA, gates shared with M4's
foreach x {29.04 29.83} { place floor $x 8.05 }
foreach x {28.645 30.225} { wire m1 0.23 $x 8.05 $x 15.5 }
via 2 29.435 3.0
stack 29.435 8.05 2 v
wire m3 0.4 29.435 3.0 29.435 16.6
via 2 29.435 16.6

# Enable: M1 passes IBIAS, M6 grounds GATE, M7 and M8 make EN_N
place logic_n  25.3 12.2
place enable_n 27.3 12.2
place logic_n  32.0 12.2
place logic_p  32.0 14.4
tap psc 31.2 11.0 34.6 11.0
wire m1 0.23 25.08 11.0 25.08 12.2
wire m1 0.23 31.78 11.0 31.78 12.2
wire m1 0.23 31.78 14.4 31.78 15.5
wire m1 0.23 32.0 12.685 32.0 13.87
via 1 25.52 12.2 v v
via 1 27.08 12.2 v v
wire m2 0.26 24.25 12.2 27.08 12.2
via 1 27.52 12.2 v v
wire m2 0.26 27.52 12.2 28.0 12.2
pin IB_SINK m2 27.9 12.2

# EN to M1, M7, M8; EN_N to M6
via 1 27.3 12.975 h v
wire m2 0.3 27.3 12.975 27.3 13.3
via 1 32.0 13.3 v h
wire m2 0.3 27.3 13.3 32.0 13.3
pin EN_SINK m2 30.0 13.3
via 1 32.22 12.2 v h
via 1 32.22 14.4 v h
wire m2 0.3 32.22 12.2 32.8 12.2
wire m2 0.3 32.8 12.2 32.8 14.4
via 1 25.3 12.685 h h
wire m2 0.3 25.3 12.685 25.3 14.4
wire m2 0.3 25.3 14.4 32.8 14.4

# ----------------------------------------------------------------------------
# Supplies: VSS and VDDA up the left side
# ----------------------------------------------------------------------------
tap psc 0.8 -0.5 34.6 -0.5

# capacitor bottom plates down to the rail
foreach x {1.5 4.0 8.0 11.0 13.2 16.0 20.0 22.9} {
    wire m3 0.4 $x 0.5 $x -0.5
    stack $x -0.5 2
}
wire m2 0.3 -1.4 -0.5 22.9 -0.5

# taps of the sample-and-hold and the comparator to the spines
wire m1 0.23 -1.4 11.0 3.0 11.0
wire m1 0.23 -2.2 15.5 3.0 15.5
foreach {x y} {-1.4 -0.5  -1.4 11.0  -1.4 17.9  -2.2 15.5  -2.2 44.6} {
    stack $x $y 2
}
wire m1 0.23 -1.4 17.9 -0.6 17.9
wire m3 0.4 -1.4 -0.5 -1.4 17.9
wire m3 0.4 -2.2 15.5 -2.2 44.6
pin VSS  m2 10.0 -0.5
pin VDDA m3 -2.2 30.0

# ----------------------------------------------------------------------------
# One flat cell
# ----------------------------------------------------------------------------
flatten core
load core
save core
gds write core
quit -noprompt
