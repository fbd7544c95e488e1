# Kit inverter for the reference run, read from the kit at run time

name = "reference"
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["sg13g2_inv_1"]
layout = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
schematic = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
