# Resistors without EXTBlock in Magic's GDS

The first extraction of the bank (`signoff extract` on the bank alone) found no rppd at all: 0 in the layout against 73 in the schematic, and every net around the gate and midpoint resistors was left unmatched. Magic's GDS output leaves EXTBlock (111/0) off rppd, and the kit's decks need that layer to see a resistor.

`tools/extblock.py` now adds EXTBlock to the GDS after Magic writes it, over each resistor body and its contact heads grown by 0.18 um. The first version drew the block inside each resistor cell, and KLayout's deck then reported 33 EXTB.b violations (spacing 0.31 um) between the gate resistors, which stand 0.9 um apart. The blocks are now drawn once in the top cell and merged across gaps below 0.31 um, as the kit's own PCells and Magic's output rules do.

After both changes the bank alone passed DRC with no errors and matched in LVS (`signoff run` on a configuration of the bank alone), and so did the core with the cells of signoff/core.toml (`signoff run` with its bench row left out).
