# ----------------------------------------------------------------------------
# hurvo_core.tcl: Magic script that draws the core from kit generators
# ----------------------------------------------------------------------------
# An RF core about one vertical tank axis (x = 0), top to bottom:
#   - the coil's pads (TopMetal2, LOP left, LON right) at the top edge; from them LOP and LON run
#     down on mirrored TopMetal2 straps over every tank part (TopVia2 arrays onto TopMetal1);
#   - the gain cell (ABBA with dummies) right below the pads: each LOP and LON track of its rows is
#     Metal3 + Metal4 + Metal5 (via arrays along its length) and climbs to TopMetal1 and the strap
#     over its own half; the NMOS sources on a wide VSS track (the VSS pin), the PMOS sources on a
#     wide TAIL track whose Metal5 carries on down as the TAIL sheet;
#   - the tail mirror right below (MT's 40 units, MR and MRB at its centre): vertical Metal4 +
#     Metal5 straps, VDD and TAIL by turns, VDD's up to a TopMetal1 sheet (the VDD pin), TAIL's
#     into the TAIL sheet; CT beside the gain cell's PMOS sources, on that sheet;
#   - the varactor halves back to back (mirror images, their tap lines and VTUNE between them on
#     the axis), the trim capacitors, the three band units (each straddling the axis, CA under the
#     LOP strap, CB under the LON strap). Each MIM's top plate reaches the strap through a TopVia2
#     array; its bottom plate sits over the wide Metal3 track of its net and joins it through Via3
#     and Via4 arrays;
#   - below, the low-frequency blocks (varactor bias ladder and its filter caps, the rest of the
#     tail, turbo) with Metal5 buses above them; the tank's low-frequency ports reach those buses
#     on Metal3 jogs and Metal4 columns at the core's left edge.
# Steps: the device table; the helpers (grid, via arrays, generators, a row of devices with its
# Metal3 channels, a leaf cell with its spine of Metal4 trunks); the leaf cells; the top cell; every
# cell saved and build/layout/hurvo_core.mag and .gds written (`make` then adds EXTBlock and rhigh's
# nSD with layout/extblock.py). Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hurvo_core.tcl
#
# Style: every device sits in a row; a row has a channel of Metal3 tracks below it (gates, sources,
# lower resistor ends) and one above it (drains, upper resistor ends, the row's guard ring). Device
# terminals reach their track by a vertical Metal2 stub and a Via2 bar across the track. A track's
# width is its net's (TW below): the tank's and the supplies' nets are wide. In each leaf cell,
# every net that spans rows has a vertical Metal4 trunk at the cell's left (its spine). MIMs lie over
# the rows.

# ---------------------------------------------------------------------------------------------------
# Device table: one line a drawn device. Sizes equal the schematic's (w, l in um; ng fingers; nseg =
# series segments of one rppd or rhigh, which add up to the schematic's l). Nets are the core's, but
# for a leaf drawn more than once (varh: T, g1..g3; bb: P N B, na nb sg bo), which the top cell maps,
# and RBK: RB as RF sees it, a wire of its own from MRB (RB's 50 uA drop on the way to MNB stays out of PG).
# A finger is drawn on the 5 nm grid: MNS's 530/256 um is drawn 2.07 um (529.9 um, within LVS's 1 %).
#   cell        name   kind  w      l      ng|nseg  nets (MOS: D G S B; resistor: A B; cap_cmim: top bottom)
# ---------------------------------------------------------------------------------------------------
set TABLE {
  gm          MN1    nmos  120    0.25   48   LOP LON VSS VSS      ;# hurvo_gm XMN1
  gm          MN2    nmos  120    0.25   48   LON LOP VSS VSS      ;# hurvo_gm XMN2
  gm          MP1    pmos  240    0.2    60   LOP LON TAIL TAIL    ;# hurvo_gm XMP1
  gm          MP2    pmos  240    0.2    60   LON LOP TAIL TAIL    ;# hurvo_gm XMP2
  varh        CP1    cmim  30     30     1    T g1                 ;# hurvo_var XCP1 (XCN1 in the mirrored half)
  varh        CP2    cmim  27     27     1    T g2                 ;# hurvo_var XCP2 (XCN2)
  varh        CP3    cmim  27     27     1    T g3                 ;# hurvo_var XCP3 (XCN3)
  varh        MP1    nmos  20     1      4    VTUNE g1 VTUNE VSS   ;# hurvo_var XMP1 (XMN1)
  varh        MP2    nmos  16     1      4    VTUNE g2 VTUNE VSS   ;# hurvo_var XMP2 (XMN2)
  varh        MP3    nmos  16     1      4    VTUNE g3 VTUNE VSS   ;# hurvo_var XMP3 (XMN3)
  varh        RP1    rppd  1      15     1    g1 ft1               ;# hurvo_var XRP1 (XRN1)
  varh        RP2    rppd  1      15     1    g2 ft2               ;# hurvo_var XRP2 (XRN2)
  varh        RP3    rppd  1      15     1    g3 ft3               ;# hurvo_var XRP3 (XRN3)
  varb        RL4    rppd  1      11.3   1    VDD tap3             ;# hurvo_var XRL4
  varb        RL3    rppd  1      21.2   1    tap3 tap2            ;# hurvo_var XRL3
  varb        RL2    rppd  1      21.2   1    tap2 tap1            ;# hurvo_var XRL2
  varb        RL1    rppd  1      21     1    tap1 dl              ;# hurvo_var XRL1
  varb        MDL    nmos  20     1      2    dl dl VSS VSS        ;# hurvo_var XMDL
  varb        RT1    rhigh 0.5    270    9    tap1 ft1             ;# hurvo_var XRT1
  varb        RT2    rhigh 0.5    270    9    tap2 ft2             ;# hurvo_var XRT2
  varb        RT3    rhigh 0.5    270    9    tap3 ft3             ;# hurvo_var XRT3
  varb        MBN1   nmos  4      0.13   1    tap1 PON2 ft1 VSS    ;# hurvo_var XMBN1
  varb        MBN2   nmos  4      0.13   1    tap2 PON2 ft2 VSS    ;# hurvo_var XMBN2
  varb        MBN3   nmos  4      0.13   1    tap3 PON2 ft3 VSS    ;# hurvo_var XMBN3
  varb        MIN    nmos  1      0.13   1    pon2b PON2 VSS VSS   ;# hurvo_var XMIN
  varb        MBP1   pmos  8      0.13   1    ft1 pon2b tap1 VDD   ;# hurvo_var XMBP1
  varb        MBP2   pmos  8      0.13   1    ft2 pon2b tap2 VDD   ;# hurvo_var XMBP2
  varb        MBP3   pmos  8      0.13   1    ft3 pon2b tap3 VDD   ;# hurvo_var XMBP3
  varb        MIP    pmos  2      0.13   1    pon2b PON2 VDD VDD   ;# hurvo_var XMIP
  varb        CD1    cmim  70     70     1    ft1 VSS              ;# hurvo_var XCD1
  varb        CD2    cmim  70     70     1    ft2 VSS              ;# hurvo_var XCD2
  varb        CD3    cmim  70     70     1    ft3 VSS              ;# hurvo_var XCD3
  vart        CF1    cmim  10.2   10.2   1    LOP LON              ;# hurvo_var XCF1
  vart        CF2    cmim  10.2   10.2   1    LON LOP              ;# hurvo_var XCF2
  bb          CA     cmim  14.5   14.5   1    P na                 ;# hurvo_bandbit XCA
  bb          CB     cmim  14.5   14.5   1    N nb                 ;# hurvo_bandbit XCB
  bb          MS     nmos  72     0.13   36   na sg nb VSS         ;# hurvo_bandbit XMS
  bb          RA     rppd  0.5    57     8    na bo                ;# hurvo_bandbit XRA
  bb          RB     rppd  0.5    57     8    nb bo                ;# hurvo_bandbit XRB
  bb          RU     rhigh 0.5    36     8    B bo                 ;# hurvo_bandbit XRU (off-state bias divider)
  bb          RD     rhigh 0.5    36     8    bo VSS               ;# hurvo_bandbit XRD
  bb          MIP    pmos  2      0.13   1    sg B VDD VDD         ;# hurvo_bandbit XMIP
  bb          MIN    nmos  1      0.13   1    sg B VSS VSS         ;# hurvo_bandbit XMIN
  tail        MR     pmos  100    1      10   IREF IREF VDD VDD   ;# hurvo_tail XMR
  tail        MT     pmos  4000   1      400  TAIL PG VDD VDD     ;# hurvo_tail XMT (40 x MR, same finger)
  tail        MRB    pmos  100    1      10   RB RB VDD VDD       ;# hurvo_tail XMRB
  tail        MNB    nmos  16.6   1      8    RB nd VSS VSS       ;# hurvo_tail XMNB
  tail        MC4    pmos  10     1      1    nd IREF VDD VDD     ;# hurvo_tail XMC4
  tail        MND2   nmos  2      1      1    nd nd VSS VSS       ;# hurvo_tail XMND2
  tail        RF     rppd  0.5    230.0  12   RBK PG              ;# hurvo_tail XRF (RBK: RB sensed at MRB)
  tail        MCF1   pmos  1000   10     100  PG VDD PG PG        ;# hurvo_tail XMCF1
  tail        MCF2   pmos  1000   10     100  PG VDD PG PG        ;# hurvo_tail XMCF2
  tail        MCF3   pmos  1000   10     100  PG VDD PG PG        ;# hurvo_tail XMCF3
  tail        MCF4   pmos  1000   10     100  PG VDD PG PG        ;# hurvo_tail XMCF4
  tail        MCF5   pmos  1000   10     100  PG VDD PG PG        ;# hurvo_tail XMCF5
  tail        CT     cmim  36.5   36.5   1    TAIL VSS            ;# hurvo_tail XCT
  tail        MC3    pmos  20     1      2    VREFH IREF VDD VDD  ;# hurvo_tail XMC3
  tail        RV2    rppd  0.5    32.0   2    VREFH VREFL         ;# hurvo_tail XRV2
  tail        RV1    rppd  0.5    53.0   3    VREFL VSS           ;# hurvo_tail XRV1
  tail        CV2    cmim  11.5   11.5   1    VREFH VSS           ;# hurvo_tail XCV2
  tail        CV1    cmim  11.5   11.5   1    VREFL VSS           ;# hurvo_tail XCV1
  tail        MC2    pmos  50     1      5    nb RB VDD VDD       ;# hurvo_tail XMC2
  tail        MND    nmos  8.3    1      4    nb nb xd VSS        ;# hurvo_tail XMND
  tail        MNDF   nmos  0.5    0.13   1    xd VDD VSS VSS      ;# hurvo_tail XMNDF
  tail        MRP    pmos  4000   1      400  y y VDD VDD         ;# hurvo_tail XMRP
  tail        MNS    nmos  530    1      256  y nb x VSS          ;# hurvo_tail XMNS
  tail        MNF    nmos  40     0.13   10   x P1D VSS VSS       ;# hurvo_tail XMNF
  tail        MNF2   nmos  40     0.13   10   x PON2 VSS VSS      ;# hurvo_tail XMNF2
  tail        MPSN   nmos  240    0.13   60   y P1S m VSS         ;# hurvo_tail XMPSN
  tail        MPSP   pmos  960    0.13   240  m P1B y y           ;# hurvo_tail XMPSP
  tail        MPTN   nmos  240    0.13   60   m P1S PG VSS        ;# hurvo_tail XMPTN
  tail        MPTP   pmos  960    0.13   240  PG P1B m m          ;# hurvo_tail XMPTP
  tail        MPDP   pmos  480    0.13   120  PG P1S PG m         ;# hurvo_tail XMPDP
  tail        MPDN   nmos  120    0.13   30   PG P1B PG VSS       ;# hurvo_tail XMPDN
  tail        MPK    pmos  1      0.13   1    m P1S RB VDD        ;# hurvo_tail XMPK
  tail        MBN    nmos  60     0.13   12   RB PON2 PG VSS      ;# hurvo_tail XMBN
  tail        MBP    pmos  60     0.13   12   RB P2B PG RB        ;# hurvo_tail XMBP
  tail        MI5P   pmos  4      0.25   1    P1B PON1 VDD VDD    ;# hurvo_tail XMI5P
  tail        MI5N   nmos  2      0.25   1    P1B PON1 VSS VSS    ;# hurvo_tail XMI5N
  tail        MI9P   pmos  4      0.25   1    P1S P1B VDD VDD     ;# hurvo_tail XMI9P
  tail        MI9N   nmos  2      0.25   1    P1S P1B VSS VSS     ;# hurvo_tail XMI9N
  tail        MI7P   pmos  1      0.13   1    P1SB P1S VDD VDD    ;# hurvo_tail XMI7P
  tail        MI7N   nmos  0.5    0.13   1    P1SB P1S VSS VSS    ;# hurvo_tail XMI7N
  tail        MI10P  pmos  2      0.13   1    P1D P1SB VDD VDD    ;# hurvo_tail XMI10P
  tail        MI10N  nmos  1      0.13   1    P1D P1SB VSS VSS    ;# hurvo_tail XMI10N
  tail        MI6P   pmos  2      0.13   1    P2B PON2 VDD VDD    ;# hurvo_tail XMI6P
  tail        MI6N   nmos  1      0.13   1    P2B PON2 VSS VSS    ;# hurvo_tail XMI6N
  turbo       MT1    pmos  10     1      1    ts1 IREF VDD VDD     ;# hurvo_turbo XMT1
  turbo       MT2    pmos  10     1      1    ts2 IREF VDD VDD     ;# hurvo_turbo XMT2
  turbo       MA1    pmos  20     0.5    4    nf VTUNE ts1 ts1     ;# hurvo_turbo XMA1
  turbo       MB1    pmos  20     0.5    4    VSS VREFL ts1 ts1    ;# hurvo_turbo XMB1
  turbo       MA2    pmos  20     0.5    4    nf VTUNE ts2 ts2     ;# hurvo_turbo XMA2
  turbo       MB2    pmos  20     0.5    4    VSS VREFH ts2 ts2    ;# hurvo_turbo XMB2
  turbo       MF     nmos  4.4    1      2    nf nf VSS VSS        ;# hurvo_turbo XMF
  turbo       MO     nmos  2      1      1    RB nf VSS VSS        ;# hurvo_turbo XMO
}
# Units: a MOS is drawn as units of equal fingers (finger width w/ng); these set how many.
# (a varactor slice in single-finger units: each has its own gate via and stub for the slice's RF
# current, four in parallel)
set UNITS {gm.MN1 4 gm.MN2 4 gm.MP1 4 gm.MP2 4 tail.MT 40 tail.MR 2 tail.MRB 2
           turbo.MA1 2 turbo.MB1 2 turbo.MA2 2 turbo.MB2 2 varh.MP1 4 varh.MP2 4 varh.MP3 4}
set ROWMAX 250.0  ;# longest row (um) before a row of like devices wraps (low-frequency blocks)
# Gate pads {ends width}: a unit's gate bar reaches its track from one end (1) or both ends (2) through
# a Metal1/Metal2 pad of this width (um) with a Via1 array and a Metal2 stub as wide with a Via2 array
# across the track; others {1 0.3} (two Via1 cuts). The varactor slices' gates carry their branch's
# RF current: a 0.8 um pad holds 2 x 2 Via1 cuts and its stub two columns of Via2 cuts (at 20 Ohm a
# cut in the kit's high-resistance corner, 5 + 2.5 Ohm a pad against 10 + 5 for the 0.3 um pad).
# The gain cell keeps one 0.3 um pad a unit: with the cell off its gates carry little current, and
# wide pads at both ends added 46 fF to each tank node for no loss that the rc tank could see.
set GPAD {varh.MP1 {2 0.8} varh.MP2 {2 0.8} varh.MP3 {2 0.8}}
# Units whose gate is contacted at both ends of its poly (topc), the top bar joined to the two pads by
# Metal1: the varactor's 1 um long single fingers hold two poly contacts an end (20 Ohm each in the
# high-resistance corner: 2.5 Ohm a slice from the bottom contacts alone, against its 2.7 Ohm share)
set GTOP {varh.MP1 varh.MP2 varh.MP3}
# Source and drain Via1 coverage (% of the finger's contact): others 25 (one or two cuts); the band
# switch's fingers carry its unit's RF current: 45 (about twice the cuts)
set VIACOV {bb.MS 45}
proc gpad {key} {
  global GPAD
  if {[dict exists $GPAD $key]} {return [dict get $GPAD $key]}
  return {1 0.3}
}

# Track widths (um) by net; others 0.4. LOP, LON: 2.0 (TopVia2 needs 1.9 of TopMetal1). The gain
# cell's sources and the mirror's tracks carry the 2.2 mA tail. The varactors' gates and the band
# switch's inner nodes carry their branch's RF current between MIM and MOS.
array set TW {LOP 2.0 LON 2.0 VSS 0.4 TAIL 2.0 VDD 2.0 g1 2.0 g2 2.0 g3 2.0 na 2.0 nb 2.0 VTUNE 1.0}
set TWLEAF {}     ;# per-leaf track widths: {leaf {net w ...}}; the leaf's own override TW
set TG 0.64       ;# space between tracks (the wide-line space 0.6 with margin)

# ---------------------------------------------------------------------------------------------------
# Geometry helpers (um; the grid is 0.005 um)
# ---------------------------------------------------------------------------------------------------
set OUT [file normalize build/layout]
file mkdir $OUT
foreach f [glob -nocomplain $OUT/*.mag $OUT/*.ext] {file delete $f}
cd $OUT
units microns
drc off
snap internal
proc q {v} {return [expr {round($v * 200.0) / 200.0}]}
proc r {layer x1 y1 x2 y2} {
  box values [q [expr {min($x1,$x2)}]]um [q [expr {min($y1,$y2)}]]um [q [expr {max($x1,$x2)}]]um [q [expr {max($y1,$y2)}]]um
  paint $layer
}
proc tw {net} {
  global TW LEAFTW
  if {[info exists LEAFTW] && [dict exists $LEAFTW $net]} {return [dict get $LEAFTW $net]}
  if {[info exists TW($net)]} {return $TW($net)}
  return 0.4
}
# a single via of Metal n to n+1 at (x, y) with square landing pads
proc via {n x y} {
  set x [q $x]; set y [q $y]
  set lo m$n; set hi m[expr {$n + 1}]
  if {$n <= 4} {
    r $lo [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    r $hi [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    r via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
  } elseif {$n == 5} {
    r m6 [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
    r via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
  } else {
    r m7 [expr {$x-1.5}] [expr {$y-1.5}] [expr {$x+1.5}] [expr {$y+1.5}]
    r via6 [expr {$x-0.95}] [expr {$y-0.95}] [expr {$x+0.95}] [expr {$y+0.95}]
  }
}
# TopMetal2 wider than 30 um needs slits: every TopMetal2 shape is cut at |x| in [29, 34.2] + k 31.2
# (5.2 um, the wide TopMetal2 space); returns the parts of [xa, xb] outside the slits
proc unslit {xa xb} {
  set out {}
  set a $xa
  set cuts {}
  for {set k -40} {$k <= 40} {incr k} {
    foreach sg {-1 1} { set c0 [expr {$sg * (29.0 + abs($k) * 31.2)}]; set c1 [expr {$sg * (34.2 + abs($k) * 31.2)}]
      if {$k >= 0} {lappend cuts [list [expr {min($c0,$c1)}] [expr {max($c0,$c1)}]]} }
  }
  set cuts [lsort -real -index 0 -unique $cuts]
  foreach c $cuts {
    lassign $c c0 c1
    if {$c1 <= $a || $c0 >= $xb} continue
    if {$c0 > $a} {lappend out [list $a $c0]}
    set a [expr {max($a, $c1)}]
  }
  if {$a < $xb} {lappend out [list $a $xb]}
  return $out
}
proc m7 {xa ya xb yb} {
  foreach iv [unslit [expr {min($xa,$xb)}] [expr {max($xa,$xb)}]] {
    if {[lindex $iv 1] - [lindex $iv 0] >= 2.0} {r m7 [lindex $iv 0] $ya [lindex $iv 1] $yb}
  }
}
set XOFF 0.0   ;# the open cell's x offset from the tank axis (for the slits)
# a via array of Metal n to n+1 over a rectangle (both metals drawn over it; Magic's output cuts it
# into the kit's squares: Via1-4 0.19 um, TopVia1 0.42 um, TopVia2 0.9 um)
proc va {n x1 y1 x2 y2} {
  set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
  set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
  if {$n <= 4} {
    r m$n $xa $ya $xb $yb
    r m[expr {$n + 1}] $xa $ya $xb $yb
    r via$n [expr {$xa+0.05}] [expr {$ya+0.05}] [expr {$xb-0.05}] [expr {$yb-0.05}]
  } elseif {$n == 5} {
    # TopVia1: Metal5 as drawn, TopMetal1 0.4 um wider each side (enclosure 0.42 with the border)
    r m5 $xa $ya $xb $yb
    r m6 [expr {$xa-0.4}] [expr {$ya-0.4}] [expr {$xb+0.4}] [expr {$yb+0.4}]
    r via5 $xa $ya $xb $yb
  } else {
    # TopVia2 (and its TopMetal2) clear of the tank straps' slits
    global XOFF
    r m6 $xa $ya $xb $yb
    foreach iv [unslit [expr {$xa + 0.05 + $XOFF}] [expr {$xb - 0.05 + $XOFF}]] {
      lassign $iv a b
      if {$b - $a >= 2.0} {r via6 [expr {$a - $XOFF}] [expr {$ya+0.05}] [expr {$b - $XOFF}] [expr {$yb-0.05}]}
    }
  }
}
# the kit's generator, one cell for each parameter set
proc gen {dev args} {
  global GEN
  set k [list $dev {*}$args]
  if {![info exists GEN($k)]} {set GEN($k) [magic::gencell_makecell sg13g2::$dev {*}$args]}
  return $GEN($k)
}
proc place {cellname x y {orient ""}} {
  if {$orient eq ""} {getcell $cellname child 0 0 parent ${x}um ${y}um
  } else {getcell $cellname $orient child 0 0 parent ${x}um ${y}um}
}

# Read the table into DEV(cell.name) = {kind w l n nets}
foreach line [split $TABLE "\n"] {
  set line [string trim [lindex [split $line ";"] 0]]
  if {$line eq ""} continue
  set f [regexp -all -inline {\S+} $line]
  set DEV([lindex $f 0].[lindex $f 1]) [lrange $f 2 end]
}
proc units_of {key} {
  global UNITS DEV ROWMAX
  if {[dict exists $UNITS $key]} {return [dict get $UNITS $key]}
  # otherwise the fewest equal units, each at most half a row long
  lassign $DEV($key) kind w l ng
  for {set k 1} {$k < $ng} {incr k} {
    if {$ng % $k == 0 && ($ng / $k) * ($l + 0.38) <= $ROWMAX / 2} break
  }
  return $k
}
# one unit of a device, for a row: {key nf} (key "dummy" for a dummy, "gap" for empty space)
proc unit {key} {
  global DEV
  set ng [lindex $DEV($key) 3]
  return [list $key [expr {$ng / [units_of $key]}]]
}
proc all_units {key} {
  set u {}
  for {set i 0} {$i < [units_of $key]} {incr i} {lappend u [unit $key]}
  return $u
}
# interdigitated pair A B B A A B ... with a dummy of nfd fingers at each end
proc abba {a b nfd} {
  set n [units_of $a]
  set u [list [list dummy $nfd]]
  for {set i 0} {$i < $n} {incr i} {
    if {$i % 2 == 0} {lappend u [unit $a] [unit $b]} else {lappend u [unit $b] [unit $a]}
  }
  lappend u [list dummy $nfd]
  return $u
}
# a MOS row's length (as row draws it), for centring rows on one axis
proc mos_width {units} {
  global DEV
  set x 1.8
  foreach u $units {
    lassign $u key nf
    if {$key eq "gap"} {set x [expr {$x + $nf}]; continue}
    set ref [expr {$key eq "dummy" ? [lindex $units 1 0] : $key}]
    lassign [expr {$key eq "dummy" ? {1 0.3} : [gpad $key]}] ends pw
    set x [expr {$x + $nf * ([lindex $DEV($ref) 2] + 0.38) + 1.45 + ($pw - 0.3) + ($ends == 2 ? $pw - 0.05 : 0.0)}]
  }
  return $x
}

# ---------------------------------------------------------------------------------------------------
# A row: units left to right from x0, channels below and above. Records tracks in ::TRACKS as
# {net y x0 x1 width} and the row's centre line in ::ROWYC.
#   kind: nmos | pmos | rppd | rhigh | cmim;  bulk: the row's guard-ring net (MOS rows)
#   units: {key nf} for MOS ({gap d}: d um of empty row); {key} for resistors and cmim
# Returns the row's top y.
# ---------------------------------------------------------------------------------------------------
proc row {x0 y0 kind bulk units} {
  global DEV TG TRACKS ROWX ROWYC VIACOV GTOP
  set terms {}   ;# {net side layer x ystart}  (ystart relative to the row's centre line)
  set gtop {}    ;# {xc half-span ytop ypad}: top gate bars joined to the pads (GTOP)
  set devs {}    ;# {cell dx}
  set x $x0
  set hi 0; set lo 0
  if {$kind eq "nmos" || $kind eq "pmos"} { set x [expr {$x0 + 1.2}] }
  set i -1
  foreach u $units {
    incr i
    set key [lindex $u 0]
    # a dummy's device: the next one in the row, else the one before
    set ref ""
    foreach v [concat [lrange $units [expr {$i + 1}] end] [lreverse [lrange $units 0 $i]]] {
      if {[lsearch {dummy gap} [lindex $v 0]] < 0} {set ref [lindex $v 0]; break}
    }
    if {$key eq "gap"} { set x [expr {$x + [lindex $u 1]}]; continue }
    if {$kind eq "nmos" || $kind eq "pmos"} {
      set nf [lindex $u 1]
      if {$key eq "dummy"} {
        # a dummy takes the finger width and length of its device
        set wf [expr {double([lindex $DEV($ref) 1]) / [lindex $DEV($ref) 3]}]
        set l [lindex $DEV($ref) 2]
        set nets [list $bulk $bulk $bulk $bulk]
      } else {
        set wf [expr {double([lindex $DEV($key) 1]) / [lindex $DEV($key) 3]}]
        set l [lindex $DEV($key) 2]
        set nets [lrange $DEV($key) 4 7]
      }
      set p [expr {$l + 0.38}]
      set half [expr {$nf * $p / 2.0}]
      lassign [expr {$key eq "dummy" ? {1 0.3} : [gpad $key]}] ends pw
      set cov [expr {$key ne "dummy" && [dict exists $VIACOV $key] ? [dict get $VIACOV $key] : 25}]
      # (a left pad: its outer edge 0.3 um past the previous unit's right pad)
      set xc [q [expr {$ends == 2 ? $x + $pw + 0.1 + $half : $x + $half + 0.15}]]
      set topc [expr {$ends == 2 && [lsearch $GTOP $key] >= 0}]
      set cell [gen sg13_lv_$kind w [q $wf] l $l nf $nf \
                  guard 0 topc $topc botc 1 conn_gates 1 viagate 0 viasrc +$cov viadrn -$cov doports 0]
      lappend devs [list $cell $xc 0]
      # drains leave upwards from a via at the top of their contact, sources downwards from the
      # bottom, so that drain and source Metal2 never run side by side
      for {set i 0} {$i <= $nf} {incr i} {
        set xi [expr {$xc - $half + $i * $p}]
        if {$i % 2 == 0} {
          lappend terms [list [lindex $nets 0] top 2 $xi [expr {max(0.0, $wf / 2.0 - 0.3)}]]
        } else {
          lappend terms [list [lindex $nets 2] bot 2 $xi [expr {-max(0.0, $wf / 2.0 - 0.3)}]]
        }
      }
      # gate: Metal1 bar of the generator carried past the last finger to a via and a stub
      set yg [expr {-$wf / 2.0 - 0.22}]
      set xg [expr {$xc + $half + 0.4 + $pw / 2.0}]
      lappend terms [list [lindex $nets 1] bot 2 $xg $yg gate [list $xc $pw]]
      if {$ends == 2} {
        lappend terms [list [lindex $nets 1] bot 2 [expr {$xc - $half - 0.4 - $pw / 2.0}] $yg gate [list $xc $pw]]
      }
      if {$topc} {
        # the top contacts' bar carried out to both pads' columns, Metal1 down to the pads
        set yt [expr {$wf / 2.0 + 0.22}]
        lappend gtop [list $xc [expr {$half + 0.4 + $pw}] $yt $yg]
        set hi [expr {max($hi, $wf / 2.0 + 0.42)}]
      }
      set hi [expr {max($hi, $wf / 2.0 + 0.18)}]
      set lo [expr {max($lo, $wf / 2.0 + 0.22 + 0.15)}]
      set x [expr {$xg + $pw / 2.0 + 0.6}]
    } elseif {$kind eq "rppd" || $kind eq "rhigh"} {
      lassign $DEV($key) k w l nseg a b
      set ls [q [expr {double($l) / $nseg}]]
      set cell [gen $kind w $w l $ls bar 0 guard 0 doports 0]
      set yp [expr {$ls / 2.0 + 0.24}]
      set pitch [expr {$w + 1.2}]
      for {set s 0} {$s < $nseg} {incr s} {
        set xc [q [expr {$x + $w / 2.0 + 0.3 + $s * $pitch}]]
        lappend devs [list $cell $xc 0]
        if {$s == 0} {lappend terms [list $a bot 2 $xc -$yp]}
        if {$s < $nseg - 1} {
          # series strap to the next segment: top after even segments, bottom after odd ones
          set ys [expr {$s % 2 == 0 ? $yp : -$yp}]
          lappend terms [list strap strap 2 $xc $ys [expr {$xc + $pitch}]]
        } else {
          if {($nseg - 1) % 2 == 0} {lappend terms [list $b top 2 $xc $yp]} else {lappend terms [list $b bot 2 $xc -$yp]}
        }
      }
      set hi [expr {max($hi, $yp + 0.2)}]
      set lo $hi
      set x [expr {$x + $nseg * $pitch + 0.6}]
    } else {
      lassign $DEV($key) k w l n top bot
      set cell [gen cap_cmim w $w l $l doports 0]
      set xc [q [expr {$x + $w / 2.0 + 0.6}]]
      lappend devs [list $cell $xc 0]
      lappend terms [list $top top 4 $xc [expr {$l / 2.0}] mimtop]
      lappend terms [list $bot bot 4 $xc [expr {-$l / 2.0}] mimbot]
      set hi [expr {max($hi, $l / 2.0 + 3.0)}]
      set lo [expr {max($lo, $l / 2.0 + 2.0)}]
      set x [expr {$x + $w + 1.2 + 2.0}]
    }
  }
  set x1 [expr {$x + 0.6}]
  if {$kind eq "nmos" || $kind eq "pmos"} {lappend terms [list $bulk top 2 [expr {$x0 + 0.3}] 0.0 ring]}
  # tracks: one per net and side, in order of first use
  set nb {}; set nt {}
  foreach t $terms {
    lassign $t net side
    if {$side eq "bot" && [lsearch $nb $net] < 0} {lappend nb $net}
    if {$side eq "top" && [lsearch $nt $net] < 0} {lappend nt $net}
  }
  set ring [expr {$kind eq "nmos" || $kind eq "pmos"}]
  set mring [expr {$ring ? 0.9 : 0.3}]
  if {$kind eq "pmos"} {
    # an n-well under 4 um across makes a narrow generated buried layer (NBL.a): keep it wide
    set extra [expr {max(0.0, (4.2 - 0.78 - ($hi + $lo + 2 * $mring)) / 2.0)}]
    set hi [expr {$hi + $extra}]; set lo [expr {$lo + $extra}]
  }
  set y0 [q $y0]
  # track centres, outwards from the channel's far edge (bottom) and from the ring (top)
  set y [expr {$y0 + 0.4}]
  foreach net $nb { set w [tw $net]; set YT(bot,$net) [q [expr {$y + $w / 2.0}]]; set y [expr {$y + $w + $TG}] }
  set yringlo [expr {$y + 0.4}]
  set yc [q [expr {$yringlo + $mring + $lo}]]
  set yringhi [q [expr {$yc + $hi + $mring}]]
  set y [expr {$yringhi + 1.0}]
  foreach net $nt { set w [tw $net]; set YT(top,$net) [q [expr {$y + $w / 2.0}]]; set y [expr {$y + $w + $TG}] }
  set ytop [expr {$y + 0.2}]
  foreach d $devs { place [lindex $d 0] [lindex $d 1] [expr {$yc + [lindex $d 2]}] }
  foreach g $gtop {
    lassign $g xc hs yt yp
    r m1 [expr {$xc - $hs}] [expr {$yc + $yt - 0.105}] [expr {$xc + $hs}] [expr {$yc + $yt + 0.105}]
    foreach sg {-1 1} {
      r m1 [expr {$xc + $sg * $hs}] [expr {$yc + $yp}] [expr {$xc + $sg * ($hs - 0.5)}] [expr {$yc + $yt + 0.105}]
    }
  }
  if {$ring} {
    box values [q [expr {$x0 + 0.3}]]um [q $yringlo]um [q [expr {$x1 - 0.3}]]um [q $yringhi]um
    if {$kind eq "nmos"} {sg13g2::subconn_guard_draw} else {sg13g2::nwell_draw}
  }
  # tracks
  foreach side {bot top} lst [list $nb $nt] {
    foreach net $lst {
      set yt $YT($side,$net); set w [tw $net]
      r m3 $x0 [expr {$yt - $w/2}] $x1 [expr {$yt + $w/2}]
      lappend TRACKS [list $net $yt $x0 $x1 $w]
    }
  }
  # stubs: Metal2 (Metal4 for a MIM) from the terminal across its track, a via bar over the track
  foreach t $terms {
    lassign $t net side layer xs ys tag extra
    set y [expr {$yc + $ys}]
    if {$net eq "strap"} { r m2 $xs [expr {$y - 0.18}] $tag [expr {$y + 0.18}]; continue }
    set yt $YT($side,$net); set w [tw $net]
    set sw 0.1
    if {$tag eq "gate"} {
      # the gate bar's end: a Via1 array on a pw x 0.8 um pad (0.3: two cuts), a stub as wide
      lassign $extra xcd pw
      set sw [expr {$pw / 2.0}]
      r m1 $xcd [expr {$y - 0.105}] [expr {$xs + ($xs > $xcd ? $sw : -$sw)}] [expr {$y + 0.105}]
      r m1 [expr {$xs - $sw}] [expr {$y - 0.4}] [expr {$xs + $sw}] [expr {$y + 0.4}]
      r m2 [expr {$xs - $sw}] [expr {$y - 0.4}] [expr {$xs + $sw}] [expr {$y + 0.4}]
      r via1 [expr {$xs - $sw + 0.05}] [expr {$y - 0.3}] [expr {$xs + $sw - 0.05}] [expr {$y + 0.3}]
    } elseif {$tag eq "ring"} {
      set y $yringhi
      via 1 $xs $y
    } elseif {$tag eq "mimtop"} {
      # top plate: TopMetal1 out of the top of the MIM, TopVia1 down to a Metal5 landing, Via4 to Metal4
      set yv [expr {$y + 2.2}]
      r m6 [expr {$xs - 1.0}] [expr {$y - 1.5}] [expr {$xs + 1.0}] $yv
      via 5 $xs $yv
      r m5 [expr {$xs - 0.31}] [expr {$yv - 0.31}] [expr {$xs + 0.31}] [expr {$yv + 0.8}]
      set y [expr {$yv + 0.6}]
      via 4 $xs $y
    } elseif {$tag eq "mimbot"} {
      # bottom plate: a Metal5 tab below the plate, Via4 to Metal4
      set y [expr {$y - 1.2}]
      r m5 [expr {$xs - 0.4}] $y [expr {$xs + 0.4}] [expr {$y + 1.0}]
      via 4 $xs $y
    }
    set ya [expr {$yt - $w / 2.0 + 0.05}]; set yb [expr {$yt + $w / 2.0 - 0.05}]
    if {$side eq "bot"} {set yfar $ya} else {set yfar $yb}
    r m$layer [expr {$xs - $sw}] $y [expr {$xs + $sw}] $yfar
    if {$w < 0.5} {
      via [expr {$layer == 2 ? 2 : 3}] $xs $yt
    } else {
      r m$layer [expr {$xs - $sw}] [expr {$ya - 0.05}] [expr {$xs + $sw}] [expr {$yb + 0.05}]
      r via[expr {$layer == 2 ? 2 : 3}] [expr {$xs - max(0.1, $sw - 0.05)}] $ya [expr {$xs + max(0.1, $sw - 0.05)}] $yb
    }
  }
  puts "ROW $kind y0=$y0 ring=$yringlo..$yringhi yc=$yc top=$ytop x0=$x0 x1=$x1"
  set ROWX [expr {max($ROWX, $x1)}]
  lappend ROWYC $yc
  return $ytop
}

# A leaf cell: rows bottom-up (each {kind bulk units ?x0?}); then the spine of Metal4 trunks at the
# left, one a net that is a port or has tracks in more than one row (but the nets in nospine).
# Ports leave at the cell's top (side top) or bottom (side bot). The cell is left open for more
# drawing; `save` it after. Returns {x0 x1 ytop ybot}.
proc leaf {name ports rows {side top} {nospine {}}} {
  global TRACKS ROWX ROWYC PORTS TG
  load $name -silent
  box values 0 0 0 0
  set TRACKS {}; set ROWX 0; set ROWYC {}
  set y 0.0
  foreach rw $rows {
    set x0 [expr {[llength $rw] > 3 ? [lindex $rw 3] : 0.0}]
    if {[llength $rw] > 4} {set y [expr {$y + [lindex $rw 4]}]}
    set y [expr {[row $x0 $y {*}[lrange $rw 0 2]] + 1.0}]
  }
  set ytop [expr {$y + 1.0}]
  set ybot -1.0
  set nets {}
  foreach t $TRACKS { lappend nets [lindex $t 0] }
  set trunk {}
  foreach net [lsort -unique $nets] {
    if {[lsearch $nospine $net] >= 0} continue
    set n [llength [lsearch -all -exact $nets $net]]
    if {$n > 1 || [lsearch $ports $net] >= 0} {lappend trunk $net}
  }
  set PORTS($name) {}
  set xr -0.2
  foreach net $trunk {
    set wt [tw $net]
    set xt [q [expr {$xr - 0.64 - $wt / 2.0}]]
    set xr [expr {$xt - $wt / 2.0}]
    set ys {}
    foreach t $TRACKS {
      lassign $t tn yt tx0 tx1 w
      if {$tn ne $net} continue
      r m3 [expr {$xt - $wt/2}] [expr {$yt - $w/2}] $tx0 [expr {$yt + $w/2}]
      set s [expr {min($w, $wt) / 2.0}]
      if {$s < 0.25} {via 3 $xt $yt} else {va 3 [expr {$xt - $s}] [expr {$yt - $s}] [expr {$xt + $s}] [expr {$yt + $s}]}
      lappend ys $yt
    }
    set ya [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set yb [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {[lsearch $ports $net] >= 0} {
      if {$side eq "top"} {set yb $ytop; set yp $ytop} else {set ya $ybot; set yp $ybot}
      lappend PORTS($name) [list $net $xt $yp $wt]
    }
    r m4 [expr {$xt - $wt/2}] $ya [expr {$xt + $wt/2}] $yb
  }
  set missing {}
  foreach p $ports { if {[lsearch $trunk $p] < 0} {lappend missing $p} }
  if {$missing ne ""} {puts stderr "leaf $name: ports with no track: $missing"}
  return [list [expr {$xr - 0.5}] $ROWX $ytop $ybot]
}
# the tracks of a net in the open leaf
proc tracks_of {net} {
  global TRACKS
  set out {}
  foreach t $TRACKS { if {[lindex $t 0] eq $net} {lappend out $t} }
  return $out
}
# Metal3 + Metal4 + Metal5 along a track (Via3 and Via4 arrays over its length)
proc thicken {t {to 5} {xa ""} {xb ""}} {
  lassign $t net yt x0 x1 w
  if {$xa eq ""} {set xa [expr {$x0 + 0.2}]}
  if {$xb eq ""} {set xb [expr {$x1 - 0.2}]}
  set ya [expr {$yt - $w / 2.0}]; set yb [expr {$yt + $w / 2.0}]
  va 3 $xa $ya $xb $yb
  if {$to >= 5} {va 4 $xa $ya $xb $yb}
}
# a MIM laid over the rows, centred at (x, y): its bottom plate joins the tracks of its bottom net
# that run under it (Via3 + Via4 arrays); rf = 1: its top plate climbs to TopMetal2 (TopVia2 array)
proc mim {key x y {rf 1}} {
  global DEV
  lassign $DEV($key) k w l n top bot
  set cell [gen cap_cmim w $w l $l doports 0]
  place $cell [q $x] [q $y]
  set px [expr {$w / 2.0 + 0.6}]; set py [expr {$l / 2.0 + 0.6}]
  foreach t [tracks_of $bot] {
    lassign $t net yt x0 x1 tw
    set xa [expr {max($x0, $x - $px) + 0.3}]; set xb [expr {min($x1, $x + $px) - 0.3}]
    set ya [expr {max($yt - $tw / 2.0, $y - $py + 0.3)}]; set yb [expr {min($yt + $tw / 2.0, $y + $py - 0.3)}]
    if {$xb - $xa < 0.5 || $yb - $ya < 0.4} continue
    va 3 $xa $ya $xb $yb
    va 4 $xa $ya $xb $yb
  }
  if {$rf} {
    set tx [expr {$w / 2.0 - 0.2}]; set ty [expr {$l / 2.0 - 0.2}]
    va 6 [expr {$x - $tx}] [expr {$y - $ty}] [expr {$x + $tx}] [expr {$y + $ty}]
  }
  return [list [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]]
}

# ---------------------------------------------------------------------------------------------------
# Leaf cells of the tank
# ---------------------------------------------------------------------------------------------------
# Gain cell: the PMOS row (sources on TAIL, below) under the NMOS row (sources on VSS), both centred
# on the cell's axis AXG, 3 um apart. The NMOS row starts with MN2, the PMOS row with MP1, so that
# every channel's LOP and LON tracks swap places from row to row and each has a wide supply track
# beside it as often as the other (LOP and LON capacitance within 1 %). LOP and LON have no spine: each of their eight tracks is Metal3 to Metal5,
# and climbs (TopVia1, TopMetal1, TopVia2) to the strap over its own half of the cell.
set LEAFTW {VSS 2.5 TAIL 2.5}
set ugn [abba gm.MN2 gm.MN1 4]
set ugp [abba gm.MP1 gm.MP2 4]
set wgn [mos_width $ugn]; set wgp [mos_width $ugp]
set AXG [q [expr {$wgp / 2.0}]]
set XOFF [expr {-$AXG}]
set BOX(gm) [leaf hurvo_gm {VSS} [list [list pmos TAIL $ugp 0.0] [list nmos VSS $ugn [q [expr {$AXG - $wgn / 2.0}]] 3.0]] bot {LOP LON}]
set ylo {}; set yhi {}
foreach net {LOP LON} {
  foreach t [tracks_of $net] {
    lassign $t n yt x0 x1 w
    lappend ylo [expr {$yt - $w / 2.0}]; lappend yhi [expr {$yt + $w / 2.0}]
    thicken $t
    if {$net eq "LOP"} {set xa [expr {$x0 + 0.6}]; set xb [expr {$AXG - 3.7}]} else {set xa [expr {$AXG + 3.7}]; set xb [expr {$x1 - 0.6}]}
    va 5 $xa [expr {$yt - 0.6}] $xb [expr {$yt + 0.6}]
    va 6 [expr {$xa - 0.4}] [expr {$yt - 1.0}] [expr {$xb + 0.4}] [expr {$yt + 1.0}]
  }
}
set GMRF [list [tcl::mathfunc::min {*}$ylo] [tcl::mathfunc::max {*}$yhi]]
# the supply tracks to Metal5: the sources' (VSS: the NMOS row's lower, TAIL: the PMOS row's lower) and the rings'
set GMVSS [lindex [lsort -real -index 1 [tracks_of VSS]] 0]
set GMTAIL [lindex [lsort -real -index 1 [tracks_of TAIL]] 0]
foreach t [concat [tracks_of VSS] [tracks_of TAIL]] { thicken $t }
save hurvo_gm

# Tail mirror: MT's 40 units of 10 fingers in four rows of ten, MR's and MRB's half units (5 fingers)
# at the centre of the middle two (MR MRB / MRB MR: common centroid), a 2-finger dummy at each row's
# ends. Over the rows, Metal4 + Metal5 straps at each unit, VDD and TAIL by turns; VDD's Metal5
# climbs to a TopMetal1 sheet over the array, TAIL's Metal5 leaves at the top into the TAIL sheet.
set LEAFTW {VDD 2.0 TAIL 2.0}
set d [list dummy 2]
set mt [all_units tail.MT]
set mrh [unit tail.MR]; set mbh [unit tail.MRB]
set gmid [expr {2 * (5 * 1.38 + 1.45)}]
set r14 [concat [list $d] [lrange $mt 0 4] [list [list gap $gmid]] [lrange $mt 5 9] [list $d]]
set r2 [concat [list $d] [lrange $mt 10 14] [list $mrh $mbh] [lrange $mt 15 19] [list $d]]
set r3 [concat [list $d] [lrange $mt 20 24] [list $mbh $mrh] [lrange $mt 25 29] [list $d]]
set r4 [concat [list $d] [lrange $mt 30 34] [list [list gap $gmid]] [lrange $mt 35 39] [list $d]]
set BOX(mir) [leaf hurvo_mirror {IREF RB PG VDD} [list [list pmos VDD $r14] [list pmos VDD $r2] [list pmos VDD $r3] [list pmos VDD $r4]] bot]
lassign $BOX(mir) mx0 mx1 mtop
set AXM [q [expr {$mx1 / 2.0}]]
# strap centres: VDD 4 um and TAIL 11 um into each unit (the centre's two halves count as one unit)
set xs [expr {1.2 + 2 * 1.38 + 1.45}]
set ustarts {}
for {set i 0} {$i < 11} {incr i} { lappend ustarts [expr {$xs + $i * (10 * 1.38 + 1.45)}] }
set SW 3.0
foreach u $ustarts {
  foreach {net dx} {VDD 4.0 TAIL 11.0} {
    set xc [q [expr {$u + $dx}]]
    set xa [expr {$xc - $SW / 2}]; set xb [expr {$xc + $SW / 2}]
    set yb [expr {$net eq "TAIL" ? $mtop : $mtop - 1.2}]
    r m4 $xa 0.2 $xb $yb
    va 4 $xa 0.2 $xb $yb
    foreach t [tracks_of $net] {
      lassign $t n yt x0 x1 w
      va 3 $xa [expr {$yt - $w / 2}] $xb [expr {$yt + $w / 2}]
    }
    if {$net eq "VDD"} { va 5 [expr {$xa + 0.1}] 0.6 [expr {$xb - 0.1}] [expr {$yb - 0.6}] }
  }
}
# (TopMetal1 wider than 30 um needs slits: the sheet in bars of two units, 2 um apart, joined below)
for {set i 0} {$i < 11} {incr i 2} {
  set xa [expr {[lindex $ustarts $i] + 0.3}]
  set xb [expr {$i + 2 < 11 ? [lindex $ustarts [expr {$i + 2}]] - 1.7 : $mx1 - 0.2}]
  r m6 $xa 0.2 $xb [expr {$mtop - 1.2}]
}
r m6 [expr {[lindex $ustarts 0] + 0.3}] 0.2 [expr {$mx1 - 0.2}] 2.8
save hurvo_mirror

# Varactor half (the LON half as drawn; the LOP half is its mirror image): MP1..MP3 each under its
# MIM CP1..CP3 (four single-finger units each), which lie over the row side by side; the gate tracks g1..g3 run under all three, and
# each MIM's bottom plate joins its own. RP1..RP3 in the row below. The spine (VTUNE, the taps, VSS)
# faces the axis.
set LEAFTW {VTUNE 2.0}
set BOX(varh) [leaf hurvo_var_half {VTUNE ft1 ft2 ft3 VSS} [list \
  [list rppd {} {varh.RP1 varh.RP2 varh.RP3}] \
  [list nmos VSS [concat [list [list dummy 2]] [all_units varh.MP1] [list [list gap 19.7]] [all_units varh.MP2] [list [list gap 13.3]] [all_units varh.MP3] [list [list dummy 2] [list gap 1.0]]]] ] bot]
set ym [expr {[lindex [lsort -real -index 1 [tracks_of g1]] end 1] - 2.0}]
foreach t [concat [tracks_of g1] [tracks_of g2] [tracks_of g3]] { thicken $t 4 }
set VXOFF [q [expr {abs([lindex $BOX(varh) 0]) + 0.6}]]
# VTUNE carries the slices' differential current from one half to the other: its tracks (sources
# below the row, drains above) are Metal3 + Metal4 along the row and run on across the spine to the
# axis (leaf x = -VXOFF), where they meet the mirror half's
foreach t [tracks_of VTUNE] {
  lassign $t n yt x0 x1 w
  thicken $t 4
  r m3 [expr {-$VXOFF - 0.1}] [expr {$yt - $w / 2.0}] $x0 [expr {$yt + $w / 2.0}]
}
set XOFF $VXOFF
set VMIM {}
lappend VMIM [mim varh.CP1 16.4 $ym]
lappend VMIM [mim varh.CP2 47.3 $ym]
lappend VMIM [mim varh.CP3 76.7 $ym]
save hurvo_var_half

# Band unit: the switch MS on the unit's axis, CA (LOP) over the row's left end and CB (LON) over
# its right end, each plate over its inner node's track (na above the row, nb below); RA, RB, the
# divider RU, RD and the gate inverter's PMOS in rows below; its NMOS MIN sits under CA.
set LEAFTW {}
set BOX(bb) [leaf hurvo_bandbit {B VDD VSS} [list \
  [list rhigh {} {bb.RU bb.RD}] \
  [list rppd {} {bb.RA bb.RB}] \
  [list pmos VDD [list [list dummy 2] [unit bb.MIP] [list dummy 2]]] \
  [list nmos VSS [list [list gap 3.0] [list dummy 1] [unit bb.MIN] [list dummy 1] [list gap [expr {17.0 - 3.0 - 2 * 1.96 - 1.96}]] [list dummy 2] [unit bb.MS] [list dummy 2] [list gap 17.0]]] ] bot]
set AXB [q [expr {[lindex $BOX(bb) 1] / 2.0}]]
foreach t [concat [tracks_of na] [tracks_of nb]] { thicken $t 4 }
set XOFF [expr {-$AXB}]
set ycb [lindex $ROWYC end]
mim bb.CA [expr {1.5 + 7.85}] $ycb
mim bb.CB [expr {2 * $AXB - 1.5 - 7.85}] $ycb
save hurvo_bandbit

# ---------------------------------------------------------------------------------------------------
# Low-frequency leaf cells (ports at their bottom, on Metal3 jogs to the columns)
# ---------------------------------------------------------------------------------------------------
set LEAFTW {}
# the varactors' bias ladder and tap filters
set BOX(varb) [leaf hurvo_var_bias {ft1 ft2 ft3 PON2 VDD VSS} [list \
  [list nmos VSS [list [list dummy 1] [unit varb.MBN1] [unit varb.MBN2] [unit varb.MBN3] [unit varb.MIN] [list dummy 1]]] \
  [list nmos VSS [list [list dummy 1] [unit varb.MDL] [list dummy 1]]] \
  [list pmos VDD [list [list dummy 1] [unit varb.MBP1] [unit varb.MBP2] [unit varb.MBP3] [unit varb.MIP] [list dummy 1]]] \
  [list rppd {} {varb.RL4 varb.RL3 varb.RL2 varb.RL1}] \
  [list rhigh {} {varb.RT1 varb.RT2 varb.RT3}] \
  [list cmim {} {varb.CD1 varb.CD2}] [list cmim {} {varb.CD3}] ] bot]
save hurvo_var_bias

# packs devices of one kind and bulk into rows of at most ROWMAX, unit by unit
proc pack {kind bulk keys} {
  global ROWMAX DEV
  set rows {}; set cur {}; set w 0
  foreach k $keys {
    if {$kind eq "nmos" || $kind eq "pmos"} {
      set us [all_units $k]
      set uw [expr {[lindex $us 0 1] * ([lindex $DEV($k) 2] + 0.38) + 1.6}]
    } else {
      set us [list [list $k]]
      set uw [expr {$kind eq "cmim" ? [lindex $DEV($k) 1] + 3.2 : [lindex $DEV($k) 3] * 2.0}]
    }
    foreach u $us {
      if {$w + $uw > $ROWMAX && $cur ne ""} {lappend rows [list $kind $bulk $cur]; set cur {}; set w 0}
      lappend cur $u; set w [expr {$w + $uw}]
    }
  }
  if {$cur ne ""} {lappend rows [list $kind $bulk $cur]}
  return $rows
}
# the rest of the tail (reference chain, gate filter, settle drive), packed into rows by kind and
# by bulk (each PMOS bulk has its own well)
set groups {}
foreach key [lsort -dictionary [array names DEV tail.*]] {
  if {[lsearch {tail.MT tail.MR tail.MRB tail.CT} $key] >= 0} continue
  set kind [lindex $DEV($key) 0]
  set bulk [expr {$kind eq "nmos" || $kind eq "pmos" ? [lindex $DEV($key) 7] : ""}]
  dict lappend groups [list $kind $bulk] $key
}
set ROWMAX 300.0
set rest {}
foreach kind {nmos rppd rhigh cmim pmos} {
  dict for {kb keys} $groups {
    if {[lindex $kb 0] eq $kind} {set rest [concat $rest [pack $kind [lindex $kb 1] $keys]]}
  }
}
set BOX(tail) [leaf hurvo_tail {IREF RB RBK PG VREFH VREFL PON1 PON2 VDD VSS} $rest bot]
save hurvo_tail

set BOX(turbo) [leaf hurvo_turbo {VTUNE VREFH VREFL IREF RB VDD VSS} [list \
  [list nmos VSS [list [list dummy 1] [unit turbo.MF] [unit turbo.MO] [list dummy 1]]] \
  [list pmos ts1 [list [list dummy 2] [unit turbo.MA1] [unit turbo.MB1] [unit turbo.MB1] [unit turbo.MA1] [list dummy 2]]] \
  [list pmos ts2 [list [list dummy 2] [unit turbo.MA2] [unit turbo.MB2] [unit turbo.MB2] [unit turbo.MA2] [list dummy 2]]] \
  [list pmos VDD [list [list dummy 1] [unit turbo.MT1] [unit turbo.MT2] [list dummy 1]]] ] bot]
save hurvo_turbo

# ---------------------------------------------------------------------------------------------------
# Top cell. The tank axis is x = 0. Bottom up on the left: the varactor bias and turbo, then the tank's
# parts (band units, trim, varactor pair, mirror, gain cell); right of the tank a column of Metal4
# lines, one a net (VDD and VSS 6 um wide, Metal4 + Metal5), then the rest of the tail. Each leaf
# has a gap below it for the Metal3 jogs that take its ports to the columns. LOP and LON: TopMetal2
# straps over every tank part, pads at the top edge.
# ---------------------------------------------------------------------------------------------------
load hurvo_core -silent
box values 0 0 0 0
set XOFF 0.0
set COLS {VSS VDD VTUNE ft1 ft2 ft3 BAND0 BAND1 IREF RB RBK PG PON1 PON2 VREFH VREFL}
array set CW {VSS 6.0 VDD 6.0 RB 1.0}
proc cw {net} { global CW; return [expr {[info exists CW($net)] ? $CW($net) : 0.4}] }
proc jw {net} { return [expr {[lsearch {VDD VSS} $net] >= 0 ? 2.0 : 0.4}] }
set cth [expr {36.5 / 2.0 + 0.6}]
set hv [expr {[lindex $BOX(varh) 1] + $VXOFF + 1.0}]
set XC0 [q [expr {max($hv, $AXM - [lindex $BOX(mir) 0], $AXG + 2.0 + 2 * $cth) + 3.0}]]
set x $XC0
foreach net $COLS {
  set x [expr {$x + 0.8 + [cw $net] / 2.0}]
  set COLX($net) [q $x]
  set x [expr {$x + [cw $net] / 2.0}]
}
set XCOLEND [expr {$x + 2.0}]

# the jogs of one gap: ports {net x y} of the leaves above it, each down on Metal4 to its own Metal3
# line and along it to its column; returns {net {x y}} of each jog's start
set COLY {}
proc gap_height {ports} {
  set h 1.6
  set nets {}
  foreach p $ports { set n [lindex $p 0]; if {[lsearch $nets $n] < 0} {lappend nets $n; set h [expr {$h + [jw $n] + 0.8}]} }
  return $h
}
proc jogs {ports ytopgap} {
  global COLS COLX COLY
  set nets {}
  foreach p $ports { if {[lsearch $nets [lindex $p 0]] < 0} {lappend nets [lindex $p 0]} }
  set nets [lsort -command {apply {{a b} {expr {[lsearch $::COLS $a] - [lsearch $::COLS $b]}}}} $nets]
  set y [expr {$ytopgap - 0.8}]
  foreach n $nets { set YJ($n) [q [expr {$y - [jw $n] / 2.0}]]; set y [expr {$y - [jw $n] - 0.8}] }
  set out {}
  foreach p $ports {
    lassign $p net xp yp wt
    set yj $YJ($net); set w [jw $net]
    # the stub as wide as the trunk it leaves (at most the jog's width)
    set ws [expr {min($w, $wt)}]
    r m4 [expr {$xp - $ws / 2}] [expr {$yj - $w / 2}] [expr {$xp + $ws / 2}] $yp
    r m3 $COLX($net) [expr {$yj - $w / 2}] $xp [expr {$yj + $w / 2}]
    if {$ws < 0.5} {via 3 $xp $yj} else {va 3 [expr {$xp - $ws / 2}] [expr {$yj - $w / 2}] [expr {$xp + $ws / 2}] [expr {$yj + $w / 2}]}
    if {$w < 0.5} {via 3 $COLX($net) $yj} else {
      va 3 [expr {$COLX($net) - $w / 2}] [expr {$yj - $w / 2}] [expr {$COLX($net) + $w / 2}] [expr {$yj + $w / 2}]
    }
    dict lappend COLY $net $yj
    lappend out $net [list $xp $yj]
  }
  return $out
}
# a leaf's ports in top coordinates (origin ox oy, orient "" or h), nets mapped
proc ports_at {cell ox oy orient map} {
  global PORTS
  set out {}
  foreach p $PORTS($cell) {
    lassign $p net xl yl wt
    if {[dict exists $map $net]} {set net [dict get $map $net]}
    lappend out [list $net [expr {$orient eq "" ? $ox + $xl : $ox - $xl}] [expr {$oy + $yl}] $wt]
  }
  return $out
}
# places a leaf above the current height with its gap and jogs; returns the jogs' starts
proc stack_leaf {cell bk ox orient map {extra {}}} {
  global BOX ycur LASTOY
  lassign $BOX($bk) bx0 bx1 btop bbot
  set pp [concat [ports_at $cell $ox 0 $orient $map] $extra]
  set gh [gap_height $pp]
  set oy [q [expr {$ycur + $gh - $bbot}]]
  place $cell $ox $oy $orient
  set pp [concat [ports_at $cell $ox $oy $orient $map] [lmap e $extra {lreplace $e 2 2 [expr {[lindex $e 2] + $oy}]}]]
  set j [jogs $pp [expr {$oy + $bbot}]]
  set ycur [expr {$oy + $btop}]
  set LASTOY $oy
  return $j
}
set STRAPS {}   ;# {half-width ya yb}: LOP's strap over [-hw, -3], LON's over [3, hw]

# varactor bias and turbo at the bottom left, each with its gap below it
set ycur 0.0
set oxb [q [expr {-$hv - [lindex $BOX(varb) 0]}]]
stack_leaf hurvo_var_bias varb $oxb "" {}
set ycur [expr {$ycur + 1.0}]
stack_leaf hurvo_turbo turbo [q [expr {-$hv - [lindex $BOX(turbo) 0]}]] "" {}

# band units: bit 1's two, then bit 0's, each straddling the axis
foreach bit {BAND1 BAND1 BAND0} {
  stack_leaf hurvo_bandbit bb [q [expr {-$AXB}]] "" [list B $bit]
  lappend STRAPS [list [expr {$AXB - 1.0}] [expr {$LASTOY + $ycb - 8.5}] [expr {$LASTOY + $ycb + 8.5}]]
}

# trim capacitors: CF1 (top LOP, bottom LON) left of the axis, CF2 (top LON, bottom LOP) its image
# turned half a turn; each bottom plate runs on a Metal5 strip (CF1's below, CF2's above) to the
# other side and climbs (TopVia1, TopMetal1, TopVia2) to the other strap (TopMetal1 along the whole
# strip took 0.5 Ohm off its 1.4 Ohm but added 3.3 fF between LOP and LON: not kept)
set cw2 [expr {[lindex $DEV(vart.CF1) 1] / 2.0 + 0.6}]
set xcf [q [expr {3.6 + $cw2}]]
set ycf [q [expr {$ycur + 3.0 + 4.4 + $cw2 + 2.0}]]
foreach {key sx sy} {vart.CF1 -1 -1 vart.CF2 1 1} {
  mim $key [expr {$sx * $xcf}] $ycf
  set yn [expr {$ycf + $sy * ($cw2 + 2.0)}]; set yf [expr {$ycf + $sy * ($cw2 + 4.4)}]
  r m5 [expr {$sx * ($xcf + $cw2)}] $yn [expr {-$sx * ($xcf + $cw2)}] $yf
  r m5 [expr {$sx * ($xcf + $cw2)}] [expr {$ycf + $sy * ($cw2 - 0.5)}] [expr {$sx * ($xcf - $cw2)}] $yn
  set xv0 [expr {-$sx * 4.2}]; set xv1 [expr {-$sx * ($xcf + $cw2 - 0.6)}]
  va 5 $xv0 [expr {$yn + $sy * 0.3}] $xv1 [expr {$yf - $sy * 0.3}]
  va 6 [expr {$xv0 - $sx * 0.4}] [expr {$yn - $sy * 0.1}] [expr {$xv1 + $sx * 0.4}] [expr {$yf + $sy * 0.1}]
}
lappend STRAPS [list [expr {$xcf + $cw2 + 0.5}] [expr {$ycf - $cw2 - 4.9}] [expr {$ycf + $cw2 + 4.9}]]
set ycur [expr {$ycf + $cw2 + 4.4}]

# varactor pair: the LON half as drawn right of the axis, the LOP half its mirror image; their
# spines face each other across the axis, where the tap lines and VTUNE run down
lassign $BOX(varh) vx0 vx1 vtop vbot
set s $VXOFF
set pp [concat [ports_at hurvo_var_half $s 0 "" {}] [ports_at hurvo_var_half [expr {-$s}] 0 h {}]]
set gh [gap_height $pp]
set oy [q [expr {$ycur + $gh - $vbot}]]
place hurvo_var_half $s $oy
place hurvo_var_half [expr {-$s}] $oy h
jogs [concat [ports_at hurvo_var_half $s $oy "" {}] [ports_at hurvo_var_half [expr {-$s}] $oy h {}]] [expr {$oy + $vbot}]
set vm [lindex $VMIM 0]
lappend STRAPS [list [expr {$s + [lindex $VMIM 2 2] + 0.5}] [expr {$oy + [lindex $vm 1] - 0.5}] [expr {$oy + [lindex $vm 3] + 0.5}]]
set ycur [expr {$oy + $vtop}]

# tail mirror, mirrored so that its spine faces the columns; RB leaves twice: to MNB and the turbo
# (RB), and to RF alone (RBK); the IREF pin on its IREF jog, the VDD pin on its TopMetal1 sheet
lassign $BOX(mir) mx0 mx1 mtop mbot
set ox [q $AXM]
set rbp {}
foreach p [ports_at hurvo_mirror $ox 0 h {}] { if {[lindex $p 0] eq "RB"} {lappend rbp [lreplace $p 0 0 RBK]} }
set rbp [lmap p $rbp {lreplace $p 2 2 [expr {$mbot}]}]
set jm [stack_leaf hurvo_mirror mir $ox h {} $rbp]
set oym $LASTOY
lassign [dict get $jm IREF] xi yi
box values [expr {$xi + 0.3}]um [expr {$yi - 0.2}]um [expr {$xi + 2.3}]um [expr {$yi + 0.2}]um
label IREF c m3
port make
r m6 -4.0 [expr {$oym + 2.0}] 4.0 [expr {$oym + 6.0}]
box values -4.0um [expr {$oym + 2.0}]um 4.0um [expr {$oym + 6.0}]um
label VDD c m6
port make

# gain cell, its TAIL tracks' Metal5 down to the mirror's TAIL straps as one sheet
lassign $BOX(gm) gx0 gx1 gtop gbot
set ox [q [expr {-$AXG}]]
stack_leaf hurvo_gm gm $ox "" {}
set oyg $LASTOY
lassign $GMTAIL n ytl tx0 tx1 twl
set ytl [expr {$oyg + $ytl}]
set xband [expr {$AXM - 3.0}]
r m5 [expr {-$xband}] [expr {$oym + $mtop - 0.5}] $xband [expr {$ytl + $twl / 2.0}]
# the VSS pin on the NMOS sources' Metal5, at the axis
lassign $GMVSS n yvs vx0g vx1g twv
set yvs [expr {$oyg + $yvs}]
r m5 -3.0 [expr {$yvs - 1.0}] 3.0 [expr {$yvs + 1.0}]
box values -3.0um [expr {$yvs - 1.0}]um 3.0um [expr {$yvs + 1.0}]um
label VSS c m5
port make
# CT (TAIL, VSS) right of the gain cell's PMOS sources: its top plate on TopMetal1 down (TopVia1)
# onto the TAIL sheet, its bottom plate on a Metal5 tab to the VSS column
set xct [q [expr {$AXG + 1.0 + $cth}]]
set yct [q [expr {$ytl + $twl / 2.0 + 1.0 + $cth}]]
set ctc [gen cap_cmim w 36.5 l 36.5 doports 0]
place $ctc $xct $yct
set ybt [expr {$ytl + $twl / 2.0}]
va 5 [expr {$xct - 8.0}] [expr {$ybt - 2.6}] [expr {$xct + 8.0}] [expr {$ybt - 0.6}]
r m5 [expr {$xct - 8.0}] [expr {$ybt - 2.6}] [expr {$xct + 8.0}] $ybt
r m6 [expr {$xct - 8.4}] [expr {$ybt - 3.0}] [expr {$xct + 8.4}] [expr {$yct}]
r m5 [expr {$xct + $cth - 0.5}] [expr {$yct - 4.0}] [expr {$COLX(VSS) + 3.0}] [expr {$yct + 4.0}]
va 4 [expr {$COLX(VSS) - 3.0}] [expr {$yct - 4.0}] [expr {$COLX(VSS) + 3.0}] [expr {$yct + 4.0}]
dict lappend COLY VSS [expr {$yct + 4.0}]
set ygtop [expr {$oyg + $gtop}]

# the rest of the tail right of the columns, its gap at the bottom
lassign $BOX(tail) rx0 rx1 rtop rbot
set oxr [q [expr {$XCOLEND + 2.0 - $rx0}]]
set pp [ports_at hurvo_tail $oxr 0 "" {}]
set oyr [q [expr {[gap_height $pp] + 1.0}]]
place hurvo_tail $oxr $oyr
jogs [ports_at hurvo_tail $oxr $oyr "" {}] [expr {$oyr - 1.0}]
set XRIGHT [expr {$oxr + $rx1}]
set YTOPLF [expr {$oyr + $rtop}]

# columns: Metal4 over each net's jogs (VDD and VSS also Metal5); pins on the control inputs' columns
foreach net $COLS {
  if {![dict exists $COLY $net]} {puts stderr "column $net: no jog"; continue}
  set ys [dict get $COLY $net]
  set xc $COLX($net); set w [cw $net]
  set ya [expr {[tcl::mathfunc::min {*}$ys] - 1.0}]; set yb [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
  r m4 [expr {$xc - $w / 2}] $ya [expr {$xc + $w / 2}] $yb
  if {$w > 4.0} {va 4 [expr {$xc - $w / 2}] $ya [expr {$xc + $w / 2}] $yb}
  set COLYA($net) $ya
}
foreach p {VTUNE BAND1 BAND0 PON1 PON2} {
  set xc $COLX($p)
  box values [expr {$xc - 0.2}]um $COLYA($p)um [expr {$xc + 0.2}]um [expr {$COLYA($p) + 2.0}]um
  label $p c m4
  port make
}

# LOP and LON: TopMetal2 straps over each tank part, joined by a 22 um spine each side of the axis
# (6 um apart) from the lowest band unit up to the pads at the top edge
set ypad1 [q [expr {$ygtop + 14.0}]]
set ypad0 [q [expr {$ygtop + 2.0}]]
lappend STRAPS [list [expr {$AXG - 0.2}] [expr {$oyg + [lindex $GMRF 0] - 0.5}] $ypad1]
set ysb [tcl::mathfunc::min {*}[lmap st $STRAPS {lindex $st 1}]]
lappend STRAPS [list 25.0 $ysb $ypad1]
foreach st $STRAPS {
  lassign $st hw ya yb
  m7 [expr {-$hw}] $ya -3.0 $yb
  m7 3.0 $ya $hw $yb
}
foreach {p sx} {LOP -1 LON 1} {
  box values [expr {min($sx * 3.0, $sx * 25.0)}]um ${ypad0}um [expr {max($sx * 3.0, $sx * 25.0)}]um ${ypad1}um
  label $p c m7
  port make
}
save hurvo_core
writeall force
gds write hurvo_core.gds
set xl [expr {min(-$hv, $oxb + [lindex $BOX(varb) 0])}]
puts "hurvo_core drawn: [llength [array names DEV]] table devices; core [format %.1f [expr {$XRIGHT - $xl}]] x [format %.1f [expr {max($ypad1, $YTOPLF)}]] um"
quit -noprompt
