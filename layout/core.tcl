# errand-bridge: the drawn core, the bridge cell and the output conveyor
# (ccii_out with its foot driver), from the kit's own device generators
# (sky130A Magic PDK, magic::gencell), with explicit placement and wires.
# Writes build/layout/bridge.gds and build/layout/ccii_out.gds (never
# committed). Run from the project's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl
# Units: um throughout (the helpers below add the suffix).

drc off
snap internal
set out build/layout
file mkdir $out

# --- helpers: one rectangle, one port label, one device ----------------------
# rect LAYER x1 y1 x2 y2: paint a rectangle (um)
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# pin NAME LAYER x1 y1 x2 y2: a port of the top cell, labelled on metal
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# --- the bridge cell ------------------------------------------------------------
proc draw_bridge {} {
    # (first cut to come)
}

# --- the output conveyor --------------------------------------------------------
proc draw_ccii_out {} {
    # (first cut to come)
}

foreach cell {bridge ccii_out} {
    load $cell
    draw_$cell
    select top cell
    gds write $out/$cell.gds
}
quit -noprompt
