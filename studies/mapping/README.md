# Logic mapping onto the wo Liberty

mux_register.v is a one-hot 4:1 multiplexer into a register, and map.ys maps it with Yosys onto lib/wo_typ_1p20V_25C.lib. Run it from this folder:

    yosys -p 'script map.ys'

In the run of 2026-12-20 with Yosys 0.69 and the Liberty that holds cfgmux2_1, inv_1 and tie_1, `dfflibmap` mapped the register to cfgsff_1 and found cfglatch_1 for a latch with an active-high clear, and `abc -liberty` then stopped the script. ABC reads the library as const0, const1, inv_1, cfgmux2_1 and cfgmux4_1, and warns that it finds no AND2, NAND2, OR2 or NOR2 gate. Its default mapper `&nf` ends with a segmentation fault (Yosys reports "ABC failed with status B"), and its older mapper `map` stops with "Could not match both phases of AIG node 8".

ABC needs a two-input AND or NAND, alone or built from library gates, to cover a netlist of AND gates. cfgmux2_1 and cfgmux4_1 take each select in both senses on separate pins, and ABC never ties a pin to a constant, so neither gives it an AND. The library therefore maps registers and latches through `dfflibmap`, and constants through `hilomap` (in a separate run on a module with two constant outputs, `hilomap -hicell tie_1 HI -locell tie_1 LO` placed one tie_1 for each). It maps no combinational logic except as instances written in the netlist. The fabric's own logic belongs in the kit's sg13g2_stdcell cells.
