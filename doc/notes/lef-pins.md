# LEF view without pin uses or a full blockage

OpenROAD, reading the compact core's LEF with the kit's technology LEF, took every pin as INPUT SIGNAL, vdd and vss included, and the obstructions covered only the drawn shapes, so a router could cross the RF nets. signoff's lef check passed that view.

## Cause
The core script labelled the pins as plain ports, so Magic wrote no DIRECTION or USE. With `lef write -hide` alone Magic obstructs each layer's bounding box, not the whole core. On the first try of a full blockage the pins were labelled before the obstruction was painted, and Magic then left them out of the LEF.

## Fix
layout/isalna_core.tcl sets each pin's class and use from the pin table, paints Magic's obstruction layers over the whole core (after `tech unlock`, and they never reach the GDS), and only then labels the pins, before `lef write -hide -pinonly`. tests/test_lef.py reads the view in OpenROAD and compares every pin with the datasheet's pin table. signoff/isalna_core.toml passes with the new view, DRC and LVS unchanged.
