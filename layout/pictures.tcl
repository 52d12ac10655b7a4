#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# pictures.tcl    PNG pictures of the built layouts
# ---------------------------------------------------------------------------
# Renders the pixel, the tile and the drawn edge blocks with KLayout in batch
# mode and the kit's layer colours, into doc/images/*.png, which are
# committed for the README. KLayout is used
# because Magic's own "plot pnm" drew a blank picture without a display.

set root  [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build layout]
set images [file join $root doc images]
set colours [file join $env(PDK_ROOT) sky130A libs.tech klayout tech sky130A.lyp]

# KLayout from Debian where it is missing
if {[auto_execok klayout] eq ""} {
    exec apt-get update -q >@ stdout 2>@ stderr
    exec env DEBIAN_FRONTEND=noninteractive apt-get install -y -q klayout >@ stdout 2>@ stderr
}

# KLayout reads its instructions from a macro, written beside the pictures
set macro [file join $build pictures.py]
set channel [open $macro w]
puts $channel {import pya
view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
box = view.cellview(0).layout().top_cell().dbbox()
width = int(size) if float(scale) == 0 else int(round(box.width() * float(scale)))
height = int(size) if float(scale) == 0 else int(round(box.height() * float(scale)))
view.save_image(picture, width, height)}
close $channel

# square pictures of the pixel and tile; the tall edge blocks at 6 pixels
# an um, so that their floorplans keep their shape
foreach {cell size scale} {pixel 600 0 pixel_tile 800 0 current_dac 0 6 bias 0 6} {
    set source [file join $build $cell.gds]
    if {![file readable $source]} {
        puts stderr "pictures.tcl: no $source; run make layout first"
        exit 1
    }
    file mkdir $images
    set picture [file join $images $cell.png]
    file delete $picture
    exec klayout -b -rd source=$source -rd colours=$colours -rd picture=$picture \
        -rd size=$size -rd scale=$scale -r $macro >@ stdout 2>@ stderr
    if {![file exists $picture] || [file size $picture] == 0} {
        puts stderr "pictures.tcl: KLayout wrote no $picture"
        exit 1
    }
    puts "pictures.tcl made $picture from $source"
}
