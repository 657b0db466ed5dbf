# ----------------------------------------------------------------------------
# hurvo_core.tcl: Magic script that draws the core from kit generators
# ----------------------------------------------------------------------------
# Steps, in order:
#   1. The device table (one line a drawn device, sizes as the schematic's) and each MOS's units.
#   2. build/layout/ emptied of the last run's .mag and .ext; the helpers: grid, vias, the kit's
#      generators (sg13g2::sg13_lv_nmos/pmos, cap_cmim, rppd, rhigh, guard rings), a row of
#      devices with its Metal3 channels, a leaf cell with its spine of Metal4 trunks.
#   3. The leaf cells: gain cell, varactor half, varactor bias ladder and tap filters, trim
#      capacitance, band bit, tail (MT's units around MR and MRB; the rest packed by kind and
#      bulk), turbo.
#   4. The top cell: the tail at the bottom, the other leaves in a line above it (the tank's parts
#      mirror-symmetric about its axis), Metal4 risers to one Metal5 bus a net, the ports labelled
#      on the buses, LOP and LON up to TopMetal2 pads at the top edge.
#   5. Every cell saved and build/layout/hurvo_core.mag and .gds written (`make` then adds EXTBlock
#      with layout/extblock.py).
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/hurvo_core.tcl
#
# Style: every device sits in a row; a row has a channel of Metal3 tracks below it (gates, sources,
# lower resistor ends, bottom plates) and one above it (drains, upper resistor ends, top plates, the
# row's guard ring). Device terminals reach their track by a vertical Metal2 stub (Metal4 for a
# MIM) and a via. In each leaf cell, every net that spans rows has a vertical Metal4 trunk at the
# cell's left (its spine); the trunks of nets that leave the cell run up to the cell's top, where the
# top cell joins them by Metal5 buses. LOP and LON leave on TopMetal2 pads at the top edge.

# ---------------------------------------------------------------------------------------------------
# Device table: one line a drawn device. Sizes equal the schematic's (w, l in um; ng fingers; nseg =
# series segments of one rppd or rhigh, which add up to the schematic's l). Nets are the core's, but
# for a leaf drawn more than once (varh: T, g1..g3; bb: P N B, na nb sg), which the top cell maps.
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
  vart        CF1    cmim  13.56  13.56  1    LOP LON              ;# hurvo_var XCF1
  vart        CF2    cmim  13.56  13.56  1    LON LOP              ;# hurvo_var XCF2
  bb          CA     cmim  14.5   14.5   1    P na                 ;# hurvo_bandbit XCA
  bb          CB     cmim  14.5   14.5   1    N nb                 ;# hurvo_bandbit XCB
  bb          MS     nmos  72     0.13   36   na sg nb VSS         ;# hurvo_bandbit XMS
  bb          RA     rppd  0.5    57     2    na B                 ;# hurvo_bandbit XRA
  bb          RB     rppd  0.5    57     2    nb B                 ;# hurvo_bandbit XRB
  bb          MIP    pmos  2      0.13   1    sg B VDD VDD         ;# hurvo_bandbit XMIP
  bb          MIN    nmos  1      0.13   1    sg B VSS VSS         ;# hurvo_bandbit XMIN
  tail        MR     pmos  100    1      10   IREF IREF VDD VDD   ;# hurvo_tail XMR
  tail        MT     pmos  4000   1      400  TAIL PG VDD VDD     ;# hurvo_tail XMT (40 x MR, same finger)
  tail        MRB    pmos  100    1      10   RB RB VDD VDD       ;# hurvo_tail XMRB
  tail        MNB    nmos  16.6   1      8    RB nd VSS VSS       ;# hurvo_tail XMNB
  tail        MC4    pmos  10     1      1    nd IREF VDD VDD     ;# hurvo_tail XMC4
  tail        MND2   nmos  2      1      1    nd nd VSS VSS       ;# hurvo_tail XMND2
  tail        RF     rppd  0.5    230.0  12   RB PG               ;# hurvo_tail XRF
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
set UNITS {gm.MN1 4 gm.MN2 4 gm.MP1 4 gm.MP2 4 tail.MT 40 tail.MR 2 tail.MRB 2
           turbo.MA1 2 turbo.MB1 2 turbo.MA2 2 turbo.MB2 2}
set ROWMAX 600.0  ;# longest row (um) before a row of like devices wraps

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
set TP 1.0        ;# track pitch (Metal3 tracks and Metal4 trunks)
set TW 0.4        ;# track width
proc q {v} {return [expr {round($v * 200.0) / 200.0}]}
proc r {layer x1 y1 x2 y2} {
  box values [q [expr {min($x1,$x2)}]]um [q [expr {min($y1,$y2)}]]um [q [expr {max($x1,$x2)}]]um [q [expr {max($y1,$y2)}]]um
  paint $layer
}
# a via of Metal n to n+1 at (x, y) with square landing pads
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
# one unit of a device, for a row: {key nf} (key "dummy" for a dummy)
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

# ---------------------------------------------------------------------------------------------------
# A row: units left to right from x0, channels below and above. Records tracks in ::TRACKS.
#   kind: nmos | pmos | rppd | cmim;  bulk: the row's guard-ring net (MOS rows)
#   units: {key nf} for MOS; {key} for rppd and cmim
# Returns the row's top y.
# ---------------------------------------------------------------------------------------------------
proc row {x0 y0 kind bulk units} {
  global DEV TP TW TRACKS ROWX
  set terms {}   ;# {net side layer x ystart}  (ystart relative to the row's centre line)
  set devs {}    ;# {cell dx}
  set x $x0
  set hi 0; set lo 0
  if {$kind eq "nmos" || $kind eq "pmos"} { set x [expr {$x0 + 1.2}] }
  foreach u $units {
    set key [lindex $u 0]
    if {$kind eq "nmos" || $kind eq "pmos"} {
      set nf [lindex $u 1]
      if {$key eq "dummy"} {
        # a dummy takes the finger width and length of its neighbour
        set ref [lindex $units 1 0]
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
      set xc [q [expr {$x + $half + 0.15}]]
      set cell [gen sg13_lv_$kind w [q $wf] l $l nf $nf \
                  guard 0 topc 0 botc 1 conn_gates 1 viagate 0 viasrc +25 viadrn -25 doports 0]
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
      set xg [expr {$xc + $half + 0.55}]
      lappend terms [list [lindex $nets 1] bot 2 $xg $yg gate $xc]
      set hi [expr {max($hi, $wf / 2.0 + 0.18)}]
      set lo [expr {max($lo, $wf / 2.0 + 0.22 + 0.15)}]
      set x [expr {$xg + 0.15 + 0.6}]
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
  set yb0 [expr {$y0 + 0.8}]
  set yringlo [expr {$y0 + [llength $nb] * $TP + 1.0}]
  set yc [q [expr {$yringlo + $mring + $lo}]]
  set yringhi [q [expr {$yc + $hi + $mring}]]
  set yt0 [expr {$yringhi + 1.0}]
  set ytop [expr {$yt0 + [llength $nt] * $TP + 0.2}]
  foreach d $devs { place [lindex $d 0] [lindex $d 1] [expr {$yc + [lindex $d 2]}] }
  if {$ring} {
    box values [q [expr {$x0 + 0.3}]]um [q $yringlo]um [q [expr {$x1 - 0.3}]]um [q $yringhi]um
    if {$kind eq "nmos"} {sg13g2::subconn_guard_draw} else {sg13g2::nwell_draw}
  }
  # tracks
  foreach net $nb {
    set yt [expr {$yb0 + [lsearch $nb $net] * $TP}]
    r m3 $x0 [expr {$yt - $TW/2}] $x1 [expr {$yt + $TW/2}]
    lappend TRACKS [list $net $yt $x0 $x1]
  }
  foreach net $nt {
    set yt [expr {$yt0 + [lsearch $nt $net] * $TP}]
    r m3 $x0 [expr {$yt - $TW/2}] $x1 [expr {$yt + $TW/2}]
    lappend TRACKS [list $net $yt $x0 $x1]
  }
  # stubs
  foreach t $terms {
    lassign $t net side layer xs ys tag extra
    set y [expr {$yc + $ys}]
    if {$net eq "strap"} { r m2 $xs [expr {$y - 0.18}] $tag [expr {$y + 0.18}]; continue }
    if {$side eq "bot"} {set yt [expr {$yb0 + [lsearch $nb $net] * $TP}]} else {set yt [expr {$yt0 + [lsearch $nt $net] * $TP}]}
    if {$tag eq "gate"} {
      r m1 $extra [expr {$y - 0.105}] [expr {$xs + 0.15}] [expr {$y + 0.105}]
      via 1 $xs $y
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
    r m$layer [expr {$xs - 0.1}] $y [expr {$xs + 0.1}] $yt
    via [expr {$layer == 2 ? 2 : 3}] $xs $yt
  }
  puts "ROW $kind y0=$y0 ring=$yringlo..$yringhi yc=$yc top=$ytop x1=$x1"
  set ROWX [expr {max($ROWX, $x1)}]
  return $ytop
}

# A leaf cell: rows bottom-up; then the spine of Metal4 trunks at the left. ports: nets leaving it.
proc leaf {name ports rows} {
  global TRACKS ROWX TP TW PORTS
  load $name -silent
  box values 0 0 0 0
  set TRACKS {}; set ROWX 0
  set y 0.0
  foreach rw $rows { set y [expr {[row 0.0 $y {*}$rw] + 1.0}] }
  set ytop [expr {$y + 1.0}]
  # spine: one trunk per net that is a port or has tracks in more than one row
  set nets {}
  foreach t $TRACKS { lappend nets [lindex $t 0] }
  set trunk {}
  foreach net [lsort -unique $nets] {
    set n [llength [lsearch -all -exact $nets $net]]
    if {$n > 1 || [lsearch $ports $net] >= 0} {lappend trunk $net}
  }
  set PORTS($name) {}
  set j 0
  foreach net $trunk {
    incr j
    set xt [expr {-$j * $TP}]
    set ys {}
    foreach t $TRACKS {
      lassign $t tn yt tx0
      if {$tn ne $net} continue
      r m3 [expr {$xt - $TW/2}] [expr {$yt - $TW/2}] $tx0 [expr {$yt + $TW/2}]
      via 3 $xt $yt
      lappend ys $yt
    }
    set ya [tcl::mathfunc::min {*}$ys]
    set yb [tcl::mathfunc::max {*}$ys]
    if {[lsearch $ports $net] >= 0} {
      set yb $ytop
      lappend PORTS($name) [list $net $xt $ytop]
    }
    r m4 [expr {$xt - $TW/2}] $ya [expr {$xt + $TW/2}] $yb
  }
  set missing {}
  foreach p $ports { if {[lsearch $trunk $p] < 0} {lappend missing $p} }
  if {$missing ne ""} {puts stderr "leaf $name: ports with no track: $missing"}
  save $name
  return [list [expr {-$j * $TP - 0.5}] $ROWX $ytop]
}

# ---------------------------------------------------------------------------------------------------
# Leaf cells
# ---------------------------------------------------------------------------------------------------
set BOX(gm) [leaf hurvo_gm {LOP LON TAIL VSS} [list \
  [list nmos VSS [abba gm.MN1 gm.MN2 4]] \
  [list pmos TAIL [abba gm.MP1 gm.MP2 4]] ]]

set BOX(varh) [leaf hurvo_var_half {T ft1 ft2 ft3 VTUNE VSS} [list \
  [list nmos VSS [list [list dummy 2] [unit varh.MP1] [unit varh.MP2] [unit varh.MP3] [list dummy 2]]] \
  [list rppd {} {varh.RP1 varh.RP2 varh.RP3}] \
  [list cmim {} {varh.CP1}] [list cmim {} {varh.CP2}] [list cmim {} {varh.CP3}] ]]

# the varactors' bias ladder and tap filters (low frequency, away from the tank)
set BOX(varb) [leaf hurvo_var_bias {ft1 ft2 ft3 PON2 VDD VSS} [list \
  [list nmos VSS [list [list dummy 1] [unit varb.MBN1] [unit varb.MBN2] [unit varb.MBN3] [unit varb.MIN] [list dummy 1]]] \
  [list nmos VSS [list [list dummy 1] [unit varb.MDL] [list dummy 1]]] \
  [list pmos VDD [list [list dummy 1] [unit varb.MBP1] [unit varb.MBP2] [unit varb.MBP3] [unit varb.MIP] [list dummy 1]]] \
  [list rppd {} {varb.RL4 varb.RL3 varb.RL2 varb.RL1}] \
  [list rhigh {} {varb.RT1 varb.RT2 varb.RT3}] \
  [list cmim {} {varb.CD1 varb.CD2 varb.CD3}] ]]

# the fixed trim capacitance across the tank, beside the gain cell
set BOX(vart) [leaf hurvo_var_trim {LOP LON} [list [list cmim {} {vart.CF1}] [list cmim {} {vart.CF2}] ]]

set BOX(bb) [leaf hurvo_bandbit {P N B VDD VSS} [list \
  [list nmos VSS [list [list dummy 2] [unit bb.MIN] [list dummy 2]]] \
  [list pmos VDD [list [list dummy 2] [unit bb.MIP] [list dummy 2]]] \
  [list nmos VSS [list [list dummy 2] [unit bb.MS] [list dummy 2]]] \
  [list rppd {} {bb.RA bb.RB}] \
  [list cmim {} {bb.CA bb.CB}] ]]

# Tail mirror: MT's units with MR and MRB (two half units each) at the centre, in three rows (40
# units: 14, 6 + 4 halves + 6, 14), a dummy of one unit's fingers at each end of each row
set mt [all_units tail.MT]
set n [llength $mt]
set k [expr {($n + 2) / 3}]
set h [expr {($n - 2 * $k) / 2}]
set d [list dummy [lindex $mt 0 1]]
set mid [list [unit tail.MR] [unit tail.MRB] [unit tail.MRB] [unit tail.MR]]
set TAILROWS [list \
  [list pmos VDD [concat [list $d] [lrange $mt 0 [expr {$k - 1}]] [list $d]]] \
  [list pmos VDD [concat [list $d] [lrange $mt $k [expr {$k + $h - 1}]] $mid [lrange $mt [expr {$k + $h}] [expr {$n - $k - 1}]] [list $d]]] \
  [list pmos VDD [concat [list $d] [lrange $mt [expr {$n - $k}] end] [list $d]]] ]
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
# the rest of the tail, packed into rows by kind and by bulk (each PMOS bulk has its own well)
set groups {}
foreach key [lsort -dictionary [array names DEV tail.*]] {
  if {[lsearch {tail.MT tail.MR tail.MRB} $key] >= 0} continue
  set kind [lindex $DEV($key) 0]
  set bulk [expr {$kind eq "nmos" || $kind eq "pmos" ? [lindex $DEV($key) 7] : ""}]
  dict lappend groups [list $kind $bulk] $key
}
set rest {}
foreach kind {nmos rppd rhigh cmim pmos} {
  dict for {kb keys} $groups {
    if {[lindex $kb 0] eq $kind} {set rest [concat $rest [pack $kind [lindex $kb 1] $keys]]}
  }
}
set TAILROWS [concat $rest $TAILROWS]
set BOX(tail) [leaf hurvo_tail {IREF RB TAIL PG VREFH VREFL PON1 PON2 VDD VSS} $TAILROWS]

set BOX(turbo) [leaf hurvo_turbo {VTUNE VREFH VREFL IREF RB VDD VSS} [list \
  [list nmos VSS [list [list dummy 1] [unit turbo.MF] [unit turbo.MO] [list dummy 1]]] \
  [list pmos ts1 [list [list dummy 2] [unit turbo.MA1] [unit turbo.MB1] [unit turbo.MB1] [unit turbo.MA1] [list dummy 2]]] \
  [list pmos ts2 [list [list dummy 2] [unit turbo.MA2] [unit turbo.MB2] [unit turbo.MB2] [unit turbo.MA2] [list dummy 2]]] \
  [list pmos VDD [list [list dummy 1] [unit turbo.MT1] [unit turbo.MT2] [list dummy 1]]] ]]

# ---------------------------------------------------------------------------------------------------
# Top cell: the tail at the bottom, its spine at the left edge; above it, right of that spine, a line
# of the other leaves (the tank's parts mirror-symmetric about its axis), their tops lined up under
# Metal5 buses; Metal4 risers from each leaf's port trunks (the tail's pass left of the line).
# Instance: cell box orient netmap.
# ---------------------------------------------------------------------------------------------------
load hurvo_core -silent
box values 0 0 0 0
set PINS {LOP LON VTUNE BAND1 BAND0 IREF PON1 PON2 VDD VSS}
set GAP 6.0
set order {
  {hurvo_turbo    turbo {}  {}}
  {hurvo_var_bias varb  {}  {}}
  {hurvo_bandbit  bb    {}  {P LOP N LON B BAND0}}
  {hurvo_bandbit  bb    {}  {P LOP N LON B BAND1}}
  {hurvo_var_half varh  {}  {T LOP}}
  {hurvo_gm       gm    {}  {}}
  {hurvo_var_trim vart  {}  {}}
  {hurvo_var_half varh  h   {T LON}}
  {hurvo_bandbit  bb    {}  {P LOP N LON B BAND1}}
}
# (each band bit is itself symmetric, LOP's capacitor on its left: so the two units of bit 1 stand as
# mirror images about the tank's axis, which runs between the two varactor halves)
set RISERS {}
proc risers {cell ox oy orient map} {
  global PORTS RISERS
  foreach p $PORTS($cell) {
    lassign $p net xl yl
    if {[dict exists $map $net]} {set net [dict get $map $net]}
    set xg [expr {$orient eq "" ? $ox + $xl : $ox - $xl}]
    lappend RISERS [list $net $xg [expr {$oy + $yl}]]
  }
}
lassign $BOX(tail) tx0 tx1 ttop
place hurvo_tail [expr {-$tx0}] 0
risers hurvo_tail [expr {-$tx0}] 0 "" {}
set hline 0
foreach o $order { set hline [expr {max($hline, [lindex $BOX([lindex $o 1]) 2])}] }
set ymax [q [expr {$ttop + $GAP + $hline}]]
set x [expr {-$tx0 + $GAP}]
set EDGES {}
foreach o $order {
  lassign $o cell bk orient map
  lassign $BOX($bk) bx0 bx1 btop
  set oy [q [expr {$ymax - $btop}]]
  if {$orient eq ""} {
    set ox [expr {$x - $bx0}]
    place $cell $ox $oy
  } else {
    set ox [expr {$x + $bx1}]
    place $cell $ox $oy $orient
  }
  risers $cell $ox $oy $orient $map
  lappend EDGES [list $x [expr {$x + $bx1 - $bx0}]]
  set x [expr {$x + ($bx1 - $bx0) + $GAP}]
}
set axis [expr {([lindex $EDGES 4 1] + [lindex $EDGES 7 0]) / 2.0}]
set xend $x
# buses: one Metal5 line a net, 1.2 um wide on a 2.4 um pitch
set busnets {}
foreach rz $RISERS { if {[lsearch $busnets [lindex $rz 0]] < 0} {lappend busnets [lindex $rz 0]} }
foreach p $PINS { if {[lsearch $busnets $p] < 0} {lappend busnets $p} }
set busnets [concat [lsearch -all -inline -not -regexp $busnets {^LO[PN]$}] {LOP LON}]
set BY0 [expr {$ymax + 3.0}]
proc busy {net} {
  global BY0 busnets
  set i [lsearch $busnets $net]
  set n [llength $busnets]
  # LOP and LON, the last two, stand 6 um from each other and from the rest
  if {$i < $n - 2} {return [expr {$BY0 + $i * 2.4}]}
  return [expr {$BY0 + ($n - 3) * 2.4 + 6.0 * ($i - $n + 3)}]
}
foreach net $busnets {
  set yb [busy $net]
  set xs {}
  foreach rz $RISERS {
    lassign $rz rn xr yr
    if {$rn ne $net} continue
    r m4 [expr {$xr - 0.2}] $yr [expr {$xr + 0.2}] $yb
    via 4 $xr $yb
    lappend xs $xr
  }
  if {$xs eq ""} {set xs [list 0.0 2.0]}
  set xa [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
  set xb [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
  r m5 $xa [expr {$yb - 0.6}] $xb [expr {$yb + 0.6}]
  set BUS($net) [list $xa $xb $yb]
}
set ytopbus [expr {[busy LON] + 1.0}]
# ports: labels on the Metal5 buses; LOP and LON also climb to TopMetal2 pads at the top edge,
# placed symmetrically about the gain cell's axis
foreach p $PINS {
  if {[lsearch {LOP LON} $p] >= 0} continue
  lassign $BUS($p) xa xb yb
  box values ${xa}um [expr {$yb - 0.6}]um [expr {$xa + 2.0}]um [expr {$yb + 0.6}]um
  label $p c m5
  port make
}
# (LOP and LON are the two top buses; each pad stands on its own bus and runs up to the edge)
set yp0 [expr {min([lindex $BUS(LOP) 2], [lindex $BUS(LON) 2]) - 1.5}]
set yp1 [q [expr {$ytopbus + 10.0}]]
foreach {p dx} {LOP -20.0 LON 20.0} {
  lassign $BUS($p) xa xb yb
  set xp [q [expr {$axis + $dx}]]
  via 5 $xp $yb
  via 6 $xp $yb
  r m7 [expr {$xp - 5.0}] $yp0 [expr {$xp + 5.0}] $yp1
  box values [expr {$xp - 5.0}]um [expr {$yp1 - 8.0}]um [expr {$xp + 5.0}]um ${yp1}um
  label $p c m7
  port make
}
save hurvo_core
writeall force
gds write hurvo_core.gds
puts "hurvo_core drawn: [llength [array names DEV]] table devices"
quit -noprompt
