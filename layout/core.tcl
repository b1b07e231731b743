# Capacitor bank layout

# Lead resistor size, tuned on the extracted core
set lead_w 5
set lead_l 2.5

# Unit capacitor and array spacing, in um
set unit_w 40.8
set gap 3.0
set strap 4.0
set wire 2.4
set folder build/layout

source layout/procs.tcl

# Draw the lead resistor with the kit's PCell and read it unchanged
if {![info exists env(PYTHON_EXE)]} {
    set env(PYTHON_EXE) python3
}
file mkdir $folder
exec $env(PYTHON_EXE) layout/pcell.py $folder/rppd_lead.gds rppd_lead rppd \
    w=${lead_w}u l=${lead_l}u b=0 >@ stdout
gds readonly true
gds read $folder/rppd_lead.gds

cellname create capbank
load capbank
edit
units microns

# Place the units, A for C1 and B for C2, common-centroid
box values -1000um -1000um -1000um -1000um
magic::gencell sg13g2::cap_cmim C1A w $unit_w l $unit_w wmax 50 lmax 50
set unit_cell [instance list celldef C1A]
select cell C1A
set bounds [box values]
set unit [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
select clear
set pitch [expr {$unit + $gap}]
set top [expr {2 * $unit + $gap}]
set right [expr {4 * $unit + 3 * $gap}]

set pattern {{B A A B} {A B B A}}
set count(A) 0
set count(B) 0
foreach row {0 1} {
    foreach column {0 1 2 3} {
        set kind [lindex $pattern $row $column]
        set net [expr {$kind eq "A" ? 1 : 2}]
        set name C${net}[string index ABCD $count($kind)]
        incr count($kind)
        set place($row,$column) $net
        set x [expr {$column * $pitch}]
        set y [expr {$row * $pitch}]
        if {$name eq "C1A"} {
            select cell C1A
            move to ${x}um ${y}um
            select clear
        } else {
            box values ${x}um ${y}um ${x}um ${y}um
            getcell $unit_cell child ll
            identify $name
        }
    }
}

# Tie the bottom plates together on Metal5
set half [expr {$strap / 2.0}]
foreach row {0 1} {
    set middle [expr {$row * $pitch + $unit / 2.0}]
    rect metal5 0 [expr {$middle - $half}] [expr {$right + 8}] [expr {$middle + $half}]
}
foreach column {0 1 2 3} {
    set middle [expr {$column * $pitch + $unit / 2.0}]
    rect metal5 [expr {$middle - $half}] 0 [expr {$middle + $half}] $top
}

# Take each top plate up to its bus on a TopMetal2 strip
# C1 strips sit left and C2 strips right in every column, so a strip that
# crosses a unit of the other capacitor never meets that unit's own strip.
set bus_c1 [list [expr {$top + 6}] [expr {$top + 6 + $strap}]]
set bus_c2 [list [expr {-6 - $strap}] -6]
foreach column {0 1 2 3} {
    set x0 [expr {$column * $pitch}]
    foreach row {0 1} {
        set y1 [expr {$row * $pitch + $unit / 2.0 - 5}]
        set y2 [expr {$y1 + 10}]
        if {$place($row,$column) == 1} {
            set x1 [expr {$x0 + 8}]
            rect metal7 $x1 $y1 [expr {$x1 + $wire}] [lindex $bus_c1 1]
        } else {
            set x1 [expr {$x0 + $unit - 8 - $wire}]
            rect metal7 $x1 [lindex $bus_c2 0] [expr {$x1 + $wire}] $y2
        }
        rect via6 $x1 $y1 [expr {$x1 + $wire}] $y2
    }
}

# Run the two buses out to the left and down to Metal1
set pad_x1 -20
set pad_x2 [expr {$pad_x1 + $strap}]
set pad_mid [expr {$pad_x1 + $half}]
rect metal7 $pad_x1 [lindex $bus_c1 0] [expr {3 * $pitch + 8 + $wire}] [lindex $bus_c1 1]
rect metal7 $pad_x1 [lindex $bus_c2 0] [expr {3 * $pitch + $unit - 8}] [lindex $bus_c2 1]
stack 1 7 $pad_x1 [lindex $bus_c1 0] $pad_x2 [lindex $bus_c1 1]
stack 1 7 $pad_x1 [lindex $bus_c2 0] $pad_x2 [lindex $bus_c2 1]

# Place each lead resistor between its bus stack and its pin
# The PCell's origin is the lower left of its body, and its heads
# are 0.43 um of Metal1 beyond each end.
set rs_x [expr {$pad_mid - $lead_w / 2.0}]
set rs1_y [expr {[lindex $bus_c1 0] - 8 - $lead_l}]
set rs2_y [expr {[lindex $bus_c2 1] + 8}]
foreach {name y} [list RS1 $rs1_y RS2 $rs2_y] {
    box values ${rs_x}um ${y}um ${rs_x}um ${y}um
    getcell rppd_lead child 0 0
    identify $name
}
rect metal1 [expr {$pad_mid - 1}] [expr {$rs1_y + $lead_l + 0.1}] [expr {$pad_mid + 1}] [lindex $bus_c1 0]
rect metal1 [expr {$pad_mid - 1}] [lindex $bus_c2 1] [expr {$pad_mid + 1}] [expr {$rs2_y - 0.1}]

# Bring each resistor's other end out to its pin on Metal2
set ring_x1 [expr {$pad_x1 - 12}]
set ring_x2 [expr {$right + 14}]
set ring_y1 [expr {[lindex $bus_c2 0] - 10}]
set ring_y2 [expr {[lindex $bus_c1 1] + 10}]
set pin_x [expr {$ring_x1 - 4}]
set n1_y [expr {$rs1_y - 3}]
set n2_y [expr {$rs2_y + $lead_l + 3}]
rect metal1 [expr {$pad_mid - 1}] $n1_y [expr {$pad_mid + 1}] [expr {$rs1_y + 0.1}]
rect metal1 [expr {$pad_mid - 1}] [expr {$rs2_y + $lead_l - 0.1}] [expr {$pad_mid + 1}] $n2_y
foreach y [list $n1_y $n2_y] {
    stack 1 2 [expr {$pad_mid - 0.5}] [expr {$y - 0.5}] [expr {$pad_mid + 0.5}] [expr {$y + 0.5}]
    rect metal2 $pin_x [expr {$y - 1}] [expr {$pad_mid + 1}] [expr {$y + 1}]
}

# Ring the bank with a substrate tie
foreach {x1 y1 x2 y2} [list \
        $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 2}] \
        $ring_x1 [expr {$ring_y2 - 2}] $ring_x2 $ring_y2 \
        $ring_x1 $ring_y1 [expr {$ring_x1 + 2}] $ring_y2 \
        [expr {$ring_x2 - 2}] $ring_y1 $ring_x2 $ring_y2] {
    rect psd $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
}

# Drop the bottom plates to the ring
foreach row {0 1} {
    set middle [expr {$row * $pitch + $unit / 2.0}]
    set x1 [expr {$right + 4}]
    stack 1 5 $x1 [expr {$middle - $half + 0.5}] [expr {$x1 + 3}] [expr {$middle + $half - 0.5}]
    rect metal1 $x1 [expr {$middle - $half}] $ring_x2 [expr {$middle + $half}]
}

# Label the pins
set index 1
foreach {pin layer x y} [list n1 metal2 [expr {$pin_x + 0.5}] $n1_y \
        n2 metal2 [expr {$pin_x + 0.5}] $n2_y \
        vss metal1 [expr {$ring_x2 - 1}] [expr {$ring_y1 + 1}]] {
    box values [expr {$x - 0.5}]um [expr {$y - 0.5}]um [expr {$x + 0.5}]um [expr {$y + 0.5}]um
    label $pin FreeSans 0.5um 0 0 0 c $layer
    port make $index
    incr index
}

# Write the layout
select top cell
gds write $folder/capbank.gds
quit -noprompt
