# Cell, in its own um with the WBL edge at y = 0 and the VDD edge at y = H (rows are mirrored
# about both, so each edge is shared with the next row):
#   psub band   MW (hv nmos), channel vertical; its drain contact on the WBL edge, WWL a poly line
#               through its gate; RWL_N a poly line above it
#   NWell band  MS (hv pmos, two fingers, gates horizontal): VDD contact rows at the bottom and on
#               the VDD edge, the shared drain X in the middle; MR (lv pmos) beside it on the X row
#   M1          SN from MW's source to the contact on MS's joined gates; X from MS's middle row to MR;
#               VDD on the edge
#   M2          WBL and RBL run down the column; a short strap takes MS's lower row to the VDD edge

set out $env(GC_ARRAY_GDS)
set rows 16
set cols 16

# PITCH
# The cell's height is MW's diffusion (0.98 above the WBL edge), then 0.62 to the NWell (NW.d1)
# and 0.62 more to MS's diffusion (NW.c1), then MS's 2.06 um less the half row shared on the edge.
# The width holds MS with the poly that joins its gates, 0.27 um of thick-oxide marker on either
# side of MR's thin diffusion (TGO.b), and MR itself.
set W 3.45
set H 4.15
# Tie column width, and the NWell's lower edge in the cell
set WT 1.6
set NW_Y 1.62

# DEVICE CENTRES in the cell
set x_w 0.325 ;# MW, under the SN contact
set y_w 0.415 ;# puts MW's drain contact on the WBL edge
set x_s 1.3   ;# MS
set y_c [expr {$H - 0.88}] ;# MS's middle row (X) and MR
set x_r 3.0   ;# MR
set x_mrd [expr {$x_r + 0.255}] ;# MR's right contact (RBL)
# The RBL track runs between MS's strap and MR, 1.3 um from the next column's WBL: beside it,
# 0.32 um away, the two lines coupled by 9.5 fF.
set x_rbl 2.45
set x_vdd [expr {$x_s + 0.3}]   ;# MS's VDD strap
# Row lines: WWL is MW's gate extended, RWL_N a poly line between MW and the NWell
set wwl {0.19 0.64}
set rwl {1.30 1.50}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via1 with its metal pads, centred on x y. The M1 pad's half sizes default to the least that
# encloses the cut (0.01 um at the sides, 0.05 um at the ends: V1.c, V1.c1); where the pad stands
# alone they are widened to the least M1 area (M1.d).
proc via1 {x y {mx 0.105} {my 0.145}} {
    rect metal1 [expr {$x - $mx}] [expr {$y - $my}] [expr {$x + $mx}] [expr {$y + $my}]
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# A poly contact with its poly and metal1 pads, centred on x y
proc polycontact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# A substrate or well tap: diffusion, contact and metal1, centred on x y. A substrate tap is
# 0.44 um high so that its implant reaches the least pSD area (pSD.k).
proc tap {diff contact x y {h 0.3}} {
    rect $diff [expr {$x - 0.3}] [expr {$y - $h / 2}] [expr {$x + 0.3}] [expr {$y + $h / 2}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    rect $contact [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# A device from the kit's generator, in a cell of its own
proc device {cell draw defaults params} {
    load $cell -silent
    box values 0 0 0 0
    sg13g2::$draw [dict merge [sg13g2::$defaults] {viasrc 0 viadrn 0 viagate 0 topc 0 botc 0} $params]
}

proc place {cell orient x y} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent $x $y
}

snap internal
drc off

# DEVICES, sized as in the schematics
device gc3t_mw sg13_hv_nmos_draw sg13_hv_nmos_defaults {w 0.3 l 0.45 nf 1}
device gc3t_ms sg13_hv_pmos_draw sg13_hv_pmos_defaults {w 1.5 l 0.5 nf 2}
device gc3t_mr sg13_lv_pmos_draw sg13_lv_pmos_defaults {w 0.3 l 0.13 nf 1}
device rbl_pre_mp sg13_lv_nmos_draw sg13_lv_nmos_defaults {w 0.6 l 0.13 nf 1}

# GC3T
load gc3t -silent
# MW turned so that its drain is down; MS turned so that its gates run along the row
place gc3t_mw 270 $x_w $y_w
place gc3t_ms 270 $x_s $y_c
place gc3t_mr 0 $x_r $y_c
rect nwell 0 $NW_Y $W $H
rect poly 0 [lindex $wwl 0] $W [lindex $wwl 1]
rect poly 0 [lindex $rwl 0] $W [lindex $rwl 1]
# MR's gate down to RWL_N
rect poly [expr {$x_r - 0.065}] [lindex $rwl 1] [expr {$x_r + 0.065}] [expr {$y_c - 0.3}]
# SN: MS's two gates joined in poly on the side facing MW, with one contact level with the lower
# gate, which keeps the M1 clear of the VDD edge and of the next cell's RBL contact
set x_g [expr {$x_s - 1.08}]
set y_g [expr {$y_c - 0.44}]
rect poly [expr {$x_g - 0.15}] [expr {$y_c - 0.69}] [expr {$x_s - 0.9}] [expr {$y_c + 0.69}]
polycontact $x_g $y_g
rect metal1 [expr {$x_w - 0.1}] 0.75 [expr {$x_w + 0.1}] [expr {$y_g + 0.13}]
# X: MS's middle row to MR's left contact
rect metal1 [expr {$x_s + 0.6}] [expr {$y_c - 0.08}] [expr {$x_r - 0.2}] [expr {$y_c + 0.08}]
# VDD on the edge, and MS's lower row strapped to it on M2
rect metal1 0 [expr {$H - 0.08}] $W [expr {$H + 0.08}]
rect metal2 [expr {$x_vdd - 0.1}] [expr {$y_c - 0.98}] [expr {$x_vdd + 0.1}] $H
via1 $x_vdd [expr {$y_c - 0.88}]
via1 $x_vdd $H
# Bit lines, the whole cell high; the vias on the edges are shared with the mirrored row
rect metal2 [expr {$x_w - 0.1}] 0 [expr {$x_w + 0.1}] $H
rect metal2 [expr {$x_rbl - 0.1}] 0 [expr {$x_rbl + 0.1}] $H
rect metal2 $x_rbl [expr {$y_c - 0.1}] [expr {$x_mrd + 0.1}] [expr {$y_c + 0.1}]
via1 $x_w 0 0.15 0.15
via1 $x_mrd $y_c
rect metal1 [expr {$x_mrd - 0.105}] $y_c [expr {$x_mrd + 0.105}] [expr {$y_c + 0.355}]

# TIE COLUMN: an NWell tie on the VDD edge and a substrate tie between WWL and RWL_N, with VDD
# and VSS running down the column on M2
set x_tvss 0.45
set x_tvdd 1.15
set y_ptap 0.97
load gc_tie -silent
rect nwell 0 $NW_Y $WT $H
rect poly 0 [lindex $wwl 0] $WT [lindex $wwl 1]
rect poly 0 [lindex $rwl 0] $WT [lindex $rwl 1]
rect metal1 0 [expr {$H - 0.08}] $WT [expr {$H + 0.08}]
tap nsd nsc 0.8 $H
tap psd psc 0.8 $y_ptap 0.44
rect metal1 [expr {$x_tvss - 0.15}] [expr {$y_ptap - 0.08}] 0.9 [expr {$y_ptap + 0.08}]
via1 $x_tvss $y_ptap
via1 $x_tvdd $H
rect metal2 [expr {$x_tvss - 0.1}] 0 [expr {$x_tvss + 0.1}] $H
rect metal2 [expr {$x_tvdd - 0.1}] 0 [expr {$x_tvdd + 0.1}] $H

# PRE-DISCHARGE ROW, below row 0: MP turned so that its drain is up, under the RBL track, with
# PRE a poly line through its gate and VSS on M1 along its source. Its diffusion keeps 0.27 um of
# the thick-oxide marker around MW's drain (TGO.b).
set x_p 2.6
set y_p -1.15
set PRE_H 2.2
load rbl_pre -silent
place rbl_pre_mp 90 $x_p $y_p
rect poly 0 [expr {$y_p - 0.065}] $W [expr {$y_p + 0.065}]
rect metal1 0 [expr {$y_p - 0.385}] $W [expr {$y_p - 0.125}]
via1 $x_rbl [expr {$y_p + 0.255}]
rect metal2 [expr {$x_rbl - 0.1}] [expr {$y_p + 0.1}] [expr {$x_rbl + 0.1}] 0

load pre_tie -silent
rect poly 0 [expr {$y_p - 0.065}] $WT [expr {$y_p + 0.065}]
rect metal1 0 [expr {$y_p - 0.385}] $WT [expr {$y_p - 0.125}]
tap psd psc 0.8 [expr {$y_p - 0.7}] 0.44
rect metal1 0.3 [expr {$y_p - 0.78}] 0.93 [expr {$y_p - 0.125}]
via1 $x_tvss [expr {$y_p - 0.255}]
rect metal2 [expr {$x_tvss - 0.1}] [expr {$y_p - 0.4}] [expr {$x_tvss + 0.1}] 0
rect metal2 [expr {$x_tvdd - 0.1}] [expr {$y_p - 0.1}] [expr {$x_tvdd + 0.1}] 0

# ARRAY
# Columns 0 to 7, a tie column, columns 8 to 15, with tie columns at both ends too.
set xs {}
set ties {}
set x 0
lappend ties $x
set x [expr {$x + $WT}]
for {set c 0} {$c < $cols} {incr c} {
    if {$c == $cols / 2} {
        lappend ties $x
        set x [expr {$x + $WT}]
    }
    lappend xs $x
    set x [expr {$x + $W}]
}
lappend ties $x
set width [expr {$x + $WT}]

load gc_array -silent
for {set r 0} {$r < $rows} {incr r} {
    # Odd rows are mirrored about the VDD edge that they share with the row below.
    if {$r % 2} {
        set orient v
        set y [expr {($r + 1) * $H}]
    } else {
        set orient 0
        set y [expr {$r * $H}]
    }
    foreach x $xs { place gc3t $orient $x $y }
    foreach x $ties { place gc_tie $orient $x $y }
}
foreach x $xs { place rbl_pre 0 $x 0 }
foreach x $ties { place pre_tie 0 $x 0 }

# PORTS, labelled on metal in the top cell
proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
set top [expr {$rows * $H}]
for {set c 0} {$c < $cols} {incr c} {
    set x [lindex $xs $c]
    set xw [expr {$x + $x_w}]
    set xr [expr {$x + $x_rbl}]
    port_label WBL$c metal2 [expr {$xw - 0.1}] [expr {$top - 0.2}] [expr {$xw + 0.1}] $top
    port_label RBL$c metal2 [expr {$xr - 0.1}] [expr {$top - 0.2}] [expr {$xr + 0.1}] $top
}
# Word lines are poly; each ends left of the array in a contact that carries its label on M1.
set x_end -0.4
for {set r 0} {$r < $rows} {incr r} {
    foreach {name band} [list WWL $wwl RWL_N $rwl] {
        set yc [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
        if {$r % 2} {
            set y [expr {($r + 1) * $H - $yc}]
        } else {
            set y [expr {$r * $H + $yc}]
        }
        rect poly $x_end [expr {$y - 0.1}] 0 [expr {$y + 0.1}]
        polycontact $x_end $y
        port_label $name$r metal1 [expr {$x_end - 0.1}] [expr {$y - 0.08}] [expr {$x_end + 0.1}] [expr {$y + 0.08}]
    }
}
set x_pre -0.8
rect poly $x_pre [expr {$y_p - 0.065}] 0 [expr {$y_p + 0.065}]
polycontact $x_pre $y_p
port_label PRE metal1 [expr {$x_pre - 0.1}] [expr {$y_p - 0.08}] [expr {$x_pre + 0.1}] [expr {$y_p + 0.08}]
set xt [lindex $ties 0]
port_label VDD metal2 [expr {$xt + $x_tvdd - 0.1}] [expr {$top - 0.2}] [expr {$xt + $x_tvdd + 0.1}] $top
port_label VSS metal2 [expr {$xt + $x_tvss - 0.1}] [expr {$top - 0.2}] [expr {$xt + $x_tvss + 0.1}] $top

# TIE DISTANCE
# Every P+ diffusion in an NWell (MS and MR) and every N+ diffusion in the substrate (MW and MP)
# lies within 20 um of a tie of its own well (LU.a, LU.b). signoff's DRC judges the same rules
# with the kit's full deck; this check stops the build before a GDS past them is written. It
# measures the placement that this script made: every row's taps are in the tie columns, at the
# x of their centres, and each device's diffusion spans its centre plus or minus the half width.
set limit 20.0
set worst 0.0
set diffusions [list $x_w 0.15 $x_s 0.75 $x_r 0.405 $x_p 0.3]
foreach x $xs {
    set edges {}
    foreach {centre half} $diffusions {
        lappend edges [expr {$x + $centre - $half}] [expr {$x + $centre + $half}]
    }
    foreach edge $edges {
        set nearest 1e9
        foreach t $ties {
            set d [expr {abs($edge - ($t + 0.8))}]
            if {$d < $nearest} { set nearest $d }
        }
        if {$nearest > $worst} { set worst $nearest }
    }
}
puts [format "tie_distance_um = %.2f (limit %.1f, %d tie columns)" $worst $limit [llength $ties]]
if {$worst > $limit} {
    puts "tie distance exceeds $limit um"
    exit 1
}

puts [format "array_um = %.2f x %.2f, cell_um = %.2f x %.2f" $width [expr {$top + $PRE_H}] $W $H]
select top cell
gds write $out
puts "wrote $out"
quit -noprompt
