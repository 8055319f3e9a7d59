# Benches on extracted cells

Once the output stage was drawn, the compensation deck could no longer find its devices. It read the output devices' Cgs and the capacitors' values by instance name (XM1, XM2, XC1 to XC4), and Magic's netlist numbers its devices afresh and splits the output devices into their fingers (48 and 12 instances). The deck would have stopped at every run.

Fix: the compensation row is now a command bench (`python3 -m nelpad.compensation`). It finds the output devices and the four capacitors in the output stage's netlist as it is simulated, by their kit model and the nets they join, sums the Cgs over every finger at the operating point, and prints the four ratios. It reads the schematic and the extracted cell alike, and gives 0.772 at worst in both (`signoff sim signoff/nelpad.toml compensation --corner tt`, with and without `--schematic`, on commit eaf9efc). The mismatch, headroom and block benches still probe devices by name, so their make targets run on the schematics.

The layout fault on the followers first went uncaught. Magic loads a cell that already exists in build/layout before the script draws, so the patched script drew over the old cell and left the via that the fault removes. The layout rule in the Makefile now removes the old cell first.
