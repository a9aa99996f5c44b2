# Alcren layout helpers
#
# Sourced by each cell's script under layout/, which Magic runs from the
# project's root (see the Makefile).

# Paint one rectangle, in microns
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Label a port on metal, name first and layer last
proc label_port {name x1 y1 x2 y2 layer} {
    box $x1 $y1 $x2 $y2
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# Label a port on metal, layer second
proc pin {name layer x1 y1 x2 y2} {
    label_port $name $x1 $y1 $x2 $y2 $layer
}

# Tap strip along a centre line, p+ in the substrate or n+ in the well
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        lassign {hvpsc hvpsd} contact diffusion
    } else {
        lassign {hvnsc hvnsd} contact diffusion
    }
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        set y1 [expr {$y - 0.08}]
        set y2 [expr {$y + 0.08}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$x - 0.08}]
        set x2 [expr {$x + 0.08}]
    }
    rect $contact $x1 $y1 $x2 $y2
    rect $diffusion [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# Via1 centred on x y, with Metal1 and Metal2 pads 0.05 um larger
proc via12 {x y {half 0.15}} {
    set pad [expr {$half + 0.05}]
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Drop Metal2 from the middle of a source or drain strip to a bus, with its via
proc drop {x from bus_bottom bus_top} {
    set bus_middle [expr {($bus_bottom + $bus_top) / 2.0}]
    rect metal2 [expr {$x - 0.1}] [expr {min($from, $bus_middle)}] \
        [expr {$x + 0.1}] [expr {max($from, $bus_middle)}]
    via12 $x $bus_middle
}

# Place one device of the kit's generator in cell parent, with its channel
# centre at x y (the generator may draw the channel off the origin). An
# orientation such as "90" or "h" may be given, or {} for none.
proc place_generated {parent name type x y orientation args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    set definition [instance list celldef]
    delete

    set dy 0
    if {[string match *mos $type]} {
        load $definition
        select top cell
        select area [string map {sg13_hv_ hv} $type]
        lassign [select bbox] x1 y1 x2 y2
        select clear
        load $parent
        set dy [expr {($y1 + $y2) / 2.0}]
    }
    box 0 0 0 0
    getcell $definition {*}$orientation child 0 0 parent $x [expr {$y - $dy}]
    identify $name
}

# Write build/gds/CELL.gds and cover its rppd bodies with EXTBlock
# Magic writes no EXTBlock (111/0) over rppd, which the kit's LVS needs to
# see a resistor and its rules need 0.18 um around the poly. It is added
# with KLayout only where a body lacks it; a cell with no rppd gets none.
# A GDS that the step could not finish is deleted, so make fails.
proc write_gds {cell} {
    global env
    file mkdir build/gds
    set gds build/gds/$cell.gds
    gds write $gds
    puts "layout: wrote $gds"
    set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
def region(layer):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, 0))).merged()
bodies = region(128) & region(14) & region(28)
poly = (region(5) + region(128)).merged().interacting(bodies)
needed = poly.sized(180).sized(155).sized(-155) - region(111)
print("layout: %d rppd bodies, %d EXTBlock shapes missing" % (bodies.count(), needed.count()))
if not needed.is_empty():
    top.shapes(layout.layer(111, 0)).insert(needed)
    layout.write(sys.argv[1])
    print("layout: EXTBlock added")
}
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    if {[catch {exec $python -c $extblock $gds} result]} {
        puts "layout: EXTBlock step failed, $gds deleted: $result"
        file delete $gds
        return
    }
    puts $result
}

# Check the finished cell with Magic's DRC, write its GDS and leave Magic
proc finish {cell} {
    select top cell
    puts "layout: $cell spans [box values]"
    drc on
    drc check
    drc catchup
    puts "layout: Magic DRC count [drc list count total]"
    write_gds $cell
    quit -noprompt
}
