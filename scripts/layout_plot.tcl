# Alcren layout plot
#
# Generates doc/plots/layout_top.png from build/gds/alcren.gds, drawn with
# the kit's KLayout layer colours. The PNG is committed; this script is its
# generator.
#
# usage: tclsh scripts/layout_plot.tcl ?GDS? ?PNG?

package require Tcl 8.6

set gds [expr {$argc > 0 ? [lindex $argv 0] : "build/gds/alcren.gds"}]
set png [expr {$argc > 1 ? [lindex $argv 1] : "doc/plots/layout_top.png"}]
set layers [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

foreach file [list $gds $layers] {
    if {![file isfile $file]} {
        puts stderr "layout_plot: cannot read $file"
        exit 1
    }
}

# KLayout draws the top cell, every level, with the kit's colours; the
# fill and marker layers are hidden so the devices and wires show.
set render {
import sys
import klayout.lay as lay
gds, layers, png = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
hidden = {(111, 0), (128, 0), (49, 0)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False
view.zoom_fit()
view.save_image(png, 900, 640)
top = view.active_cellview().layout().top_cell()
box = top.dbbox()
print("layout_plot: %s, %.1f by %.1f um, written to %s" % (top.name, box.width(), box.height(), png))
}
file mkdir [file dirname $png]
if {[catch {exec $python -c $render $gds $layers $png 2>@1} output]} {
    puts stderr "layout_plot: KLayout failed: $output"
    exit 1
}
puts $output
if {![file isfile $png] || [file size $png] == 0} {
    puts stderr "layout_plot: no image in $png"
    exit 1
}
