* Injected fault for QA rule (d): the kit's schematic subckt of sky130_fd_sc_hd__a221oi_1, copied
* from libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, with ONE change: X4, the nfet whose
* gate is A1, has l=300000u (0.30 um) instead of l=150000u (0.15 um). Doubling L doubles the
* channel area of that device, so A1's pin capacitance must leave the bound predicted from the device
* fit and QA must fail. 0.30 um is inside the nfet_01v8 model bins (nshort_model.38:
* L 0.25-0.5 um, W 0.55-1.0 um), so the netlist still simulates. Subckt name kept so a bench can
* swap it in for the kit netlist.
.subckt sky130_fd_sc_hd__a221oi_1 A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y
X0 VGND B2 a_204_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_465_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VPWR A1 a_193_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 a_204_47# B1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 Y A1 a_465_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=300000u
X5 a_193_297# B1 a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Y C1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 Y C1 a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 a_193_297# A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X9 a_109_297# B2 a_193_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
