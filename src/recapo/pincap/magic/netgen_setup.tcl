# Netgen setup for comparing an extracted-with-parasitics netlist against the schematic:
# the kit's own sky130 setup, plus ignoring the parasitic capacitors (class c), which the
# schematic does not have. Devices, W/L and connectivity are still compared.
source $::env(RECAPO_NETGEN_SETUP)
ignore class c
