# Build time: tt_025C_0v40, commit 3f66a11ffb52, 8 cores

`bench/build_time.sh --corners "tt_025C_0v40"` (a fresh clone, cold cache): `make -j8 candidates` exit 0. Seconds.

- wall 1405 s; CPU 8726 s (make, its Python stages and every tool), of which tools 8552 s (194 ngspice starts, 8551 s)
- cores busy: 77.7 % (CPU / (wall x 8 cores); goal >= 90 %)
- tools running at once: fewer than 8 for 480 s of the 1405 s; idle core-seconds (cores x time with no tool on them) 2561 s
- mean tools at once by quarter of the wall: 3.9, 8.0, 8.0, 4.8

## The longest decks (the tail: a single deck cannot be split across cores)

| deck | wall s | starts at s |
|---|---:|---:|
| constraint/sky130_fd_sc_hd__sdfxtp_1/tt_025C_0v40/schematic/hold_rising/D/rise [9e1e7cbd6928] | 397 | 267 |
| constraint/sky130_fd_sc_hd__sdfxtp_1/tt_025C_0v40/schematic/setup_rising/SCD/rise [8a834c140e6f] | 395 | 352 |
| constraint/sky130_fd_sc_hd__sdfxtp_1/tt_025C_0v40/schematic/setup_rising/D/fall [504f72e78fd8] | 392 | 463 |
| constraint/sky130_fd_sc_hd__sdfxtp_1/tt_025C_0v40/schematic/hold_rising/D/fall [0a44760146b1] | 351 | 527 |
| constraint/sky130_fd_sc_hd__sdfxtp_1/tt_025C_0v40/schematic/setup_rising/SCD/fall [b419d75c29d1] | 328 | 406 |
| constraint/sky130_fd_sc_hd__sdfxtp_1/tt_025C_0v40/schematic/hold_rising/SCD/fall [b4b439a6b674] | 328 | 710 |
| constraint/sky130_fd_sc_hd__sdfxtp_1/tt_025C_0v40/schematic/setup_rising/D/rise [704a52d3d7ea] | 324 | 405 |
| constraint/sky130_fd_sc_hd__sdfxtp_1/tt_025C_0v40/schematic/hold_rising/SCE/rise [4020b9cff40a] | 309 | 809 |

## ngspice per cell and corner

| cell | corner | starts | CPU s |
|---|---|---:|---:|
| a221oi_1 | tt_025C | 1 | 6 |
| fa_1 | tt_025C | 1 | 4 |
| nor3_4 | tt_025C | 1 | 4 |
| inv_1 | tt_025C | 1 | 4 |
| mux2i_2 | tt_025C | 1 | 3 |
| clkbuf_8 | tt_025C | 1 | 3 |
| nand2_1 | tt_025C | 1 | 3 |
| sdfxtp_1 | tt_025C_0v20 | 1 | 6 |
| inv_1 | tt_025C_0v20 | 2 | 6 |
| dlxtp_1 | tt_025C_0v20 | 1 | 4 |
| dfxtp_1 | tt_025C_0v20 | 1 | 4 |
| inv_1 | tt_025C_0v225 | 2 | 7 |
| sdfxtp_1 | tt_025C_0v225 | 1 | 6 |
| dfxtp_1 | tt_025C_0v225 | 1 | 4 |
| dlxtp_1 | tt_025C_0v225 | 1 | 3 |
| inv_1 | tt_025C_0v25 | 2 | 6 |
| sdfxtp_1 | tt_025C_0v25 | 1 | 5 |
| dfxtp_1 | tt_025C_0v25 | 1 | 4 |
| dlxtp_1 | tt_025C_0v25 | 1 | 3 |
| inv_1 | tt_025C_0v275 | 2 | 7 |
| sdfxtp_1 | tt_025C_0v275 | 1 | 6 |
| dlxtp_1 | tt_025C_0v275 | 1 | 4 |
| dfxtp_1 | tt_025C_0v275 | 1 | 3 |
| sdfxtp_1 | tt_025C_0v30 | 1 | 7 |
| inv_1 | tt_025C_0v30 | 2 | 7 |
| dfxtp_1 | tt_025C_0v30 | 1 | 4 |
| dlxtp_1 | tt_025C_0v30 | 1 | 3 |
| sdfxtp_1 | tt_025C_0v325 | 1 | 7 |
| inv_1 | tt_025C_0v325 | 2 | 6 |
| dfxtp_1 | tt_025C_0v325 | 1 | 3 |
| dlxtp_1 | tt_025C_0v325 | 1 | 3 |
| sdfxtp_1 | tt_025C_0v35 | 1 | 7 |
| inv_1 | tt_025C_0v35 | 2 | 7 |
| dlxtp_1 | tt_025C_0v35 | 1 | 4 |
| dfxtp_1 | tt_025C_0v35 | 1 | 3 |
| inv_1 | tt_025C_0v375 | 2 | 6 |
| sdfxtp_1 | tt_025C_0v375 | 1 | 5 |
| dfxtp_1 | tt_025C_0v375 | 1 | 4 |
| dlxtp_1 | tt_025C_0v375 | 1 | 4 |
| sdfxtp_1 | tt_025C_0v40 | 25 | 5473 |
| dfxtp_1 | tt_025C_0v40 | 11 | 755 |
| fa_1 | tt_025C_0v40 | 7 | 641 |
| dlxtp_1 | tt_025C_0v40 | 12 | 626 |
| a221oi_1 | tt_025C_0v40 | 9 | 325 |
| mux2i_2 | tt_025C_0v40 | 7 | 147 |
| nor3_4 | tt_025C_0v40 | 7 | 113 |
| clkbuf_8 | tt_025C_0v40 | 5 | 49 |
| nand2_1 | tt_025C_0v40 | 6 | 29 |
| inv_1 | tt_025C_0v40 | 5 | 19 |
| sdfxtp_1 | tt_025C_0v425 | 1 | 7 |
| inv_1 | tt_025C_0v425 | 2 | 5 |
| dlxtp_1 | tt_025C_0v425 | 1 | 3 |
| dfxtp_1 | tt_025C_0v425 | 1 | 3 |
| inv_1 | tt_025C_0v45 | 2 | 6 |
| sdfxtp_1 | tt_025C_0v45 | 1 | 5 |
| dlxtp_1 | tt_025C_0v45 | 1 | 3 |
| dfxtp_1 | tt_025C_0v45 | 1 | 3 |
| inv_1 | tt_025C_0v475 | 2 | 6 |
| sdfxtp_1 | tt_025C_0v475 | 1 | 5 |
| dfxtp_1 | tt_025C_0v475 | 1 | 3 |
| dlxtp_1 | tt_025C_0v475 | 1 | 3 |
| sdfxtp_1 | tt_025C_0v50 | 1 | 6 |
| inv_1 | tt_025C_0v50 | 2 | 5 |
| dlxtp_1 | tt_025C_0v50 | 1 | 3 |
| dfxtp_1 | tt_025C_0v50 | 1 | 3 |
| inv_1 | tt_025C_0v525 | 2 | 6 |
| sdfxtp_1 | tt_025C_0v525 | 1 | 6 |
| dfxtp_1 | tt_025C_0v525 | 1 | 4 |
| dlxtp_1 | tt_025C_0v525 | 1 | 3 |
| inv_1 | tt_025C_0v55 | 2 | 5 |
| sdfxtp_1 | tt_025C_0v55 | 1 | 5 |
| dfxtp_1 | tt_025C_0v55 | 1 | 3 |
| dlxtp_1 | tt_025C_0v55 | 1 | 3 |
| sdfxtp_1 | tt_025C_0v575 | 1 | 6 |
| inv_1 | tt_025C_0v575 | 2 | 6 |
| dfxtp_1 | tt_025C_0v575 | 1 | 4 |
| dlxtp_1 | tt_025C_0v575 | 1 | 4 |
| inv_1 | tt_025C_0v60 | 2 | 6 |
| sdfxtp_1 | tt_025C_0v60 | 1 | 6 |
| dfxtp_1 | tt_025C_0v60 | 1 | 4 |
| dlxtp_1 | tt_025C_0v60 | 1 | 4 |
| a221oi_1 | tt_025C_1v80 | 2 | 8 |
| inv_1 | tt_025C_1v80 | 2 | 7 |
| sdfxtp_1 | tt_025C_1v80 | 1 | 7 |
| fa_1 | tt_025C_1v80 | 2 | 5 |
| mux2i_2 | tt_025C_1v80 | 1 | 4 |
| dlxtp_1 | tt_025C_1v80 | 1 | 4 |
| nand2_1 | tt_025C_1v80 | 1 | 4 |
| nor3_4 | tt_025C_1v80 | 1 | 3 |
| clkbuf_8 | tt_025C_1v80 | 1 | 3 |
| dfxtp_1 | tt_025C_1v80 | 1 | 3 |

## ngspice per deck family

| family | starts | CPU s |
|---|---:|---:|
| constraint | 25 | 4848 |
| seq_table | 14 | 1827 |
| nldm_table | 18 | 1169 |
| truth_seq | 54 | 233 |
| pin_charge_seq | 3 | 126 |
| truth_table | 32 | 101 |
| speed_probe | 24 | 90 |
| drive_ladder | 7 | 63 |
| seq_ladder | 3 | 38 |
| pin_charge | 7 | 31 |
| truth_vmin | 7 | 27 |

Tool calls logged: 223; unreadable log lines: 0
