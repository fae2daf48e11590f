# Extract one standard cell with parasitic capacitances (run by recapo.extract in batch Magic).
# The cell name comes from the environment so this file stays the same for every cell and its
# hash can key the extraction cache. Magic runs in a work folder holding a copy of the .mag.
set cell $::env(RECAPO_CELL)
load $cell
select top cell
extract all
# lvs: device-level netlist with names Netgen and ngspice expect; cthresh 0 then puts back every
# parasitic capacitor (lvs alone would drop them), as the layout-bench needs them.
ext2spice lvs
ext2spice cthresh 0
ext2spice -o ${cell}.magic.spice
quit -noprompt
