# Build time: tt_025C_0v40, commit 3f66a11ffb52, 8 cores

`bench/build_time.sh --corners "tt_025C_0v40"` (a fresh clone, cold cache): `make -j8 candidates` exit 2. Seconds.

- wall 164 s; CPU 641 s (make, its Python stages and every tool), of which tools 615 s (146 ngspice starts, 614 s)
- cores busy: 49.0 % (CPU / (wall x 8 cores); goal >= 90 %)
- tools running at once: fewer than 8 for 145 s of the 164 s; idle core-seconds (cores x time with no tool on them) 703 s
- mean tools at once by quarter of the wall: 5.5, 5.4, 3.0, 1.3

## The longest decks (the tail: a single deck cannot be split across cores)

| deck | wall s | starts at s |
|---|---:|---:|
| seq_ladder/sky130_fd_sc_hd__sdfxtp_1/tt_025C_0v40/schematic [cc082a81e065] | 23 | 140 |
| speed_probe/sky130_fd_sc_hd__a221oi_1/tt_025C_0v40/schematic [2873d7477472] | 11 | 100 |
| speed_probe/sky130_fd_sc_hd__fa_1/tt_025C_0v40/schematic [447d86ebada3] | 9 | 100 |
| truth_seq/sky130_fd_sc_hd__sdfxtp_1/tt_025C_0v375/schematic [5ba9aad2a7a4] | 8 | 59 |
| truth_seq/sky130_fd_sc_hd__sdfxtp_1/tt_025C_0v25/schematic [7f175d67f8c5] | 7 | 59 |
| truth_seq/sky130_fd_sc_hd__sdfxtp_1/tt_025C_0v55/schematic [37e03677f89f] | 7 | 66 |
| seq_ladder/sky130_fd_sc_hd__dfxtp_1/tt_025C_0v40/schematic [87e0d763fe58] | 7 | 140 |
| truth_seq/sky130_fd_sc_hd__sdfxtp_1/tt_025C_1v80/schematic [5329be862519] | 7 | 130 |

## ngspice per cell and corner

| cell | corner | starts | CPU s |
|---|---|---:|---:|
| a221oi_1 | tt_025C | 1 | 6 |
| fa_1 | tt_025C | 1 | 4 |
| mux2i_2 | tt_025C | 1 | 4 |
| inv_1 | tt_025C | 1 | 3 |
| clkbuf_8 | tt_025C | 1 | 3 |
| nor3_4 | tt_025C | 1 | 3 |
| nand2_1 | tt_025C | 1 | 3 |
| inv_1 | tt_025C_0v20 | 2 | 7 |
| sdfxtp_1 | tt_025C_0v20 | 1 | 6 |
| dfxtp_1 | tt_025C_0v20 | 1 | 4 |
| dlxtp_1 | tt_025C_0v20 | 1 | 4 |
| ebufn_4 | tt_025C_0v20 | 1 | 4 |
| inv_1 | tt_025C_0v225 | 2 | 7 |
| sdfxtp_1 | tt_025C_0v225 | 1 | 5 |
| dlxtp_1 | tt_025C_0v225 | 1 | 4 |
| dfxtp_1 | tt_025C_0v225 | 1 | 4 |
| ebufn_4 | tt_025C_0v225 | 1 | 3 |
| sdfxtp_1 | tt_025C_0v25 | 1 | 7 |
| inv_1 | tt_025C_0v25 | 2 | 7 |
| dlxtp_1 | tt_025C_0v25 | 1 | 4 |
| dfxtp_1 | tt_025C_0v25 | 1 | 4 |
| ebufn_4 | tt_025C_0v25 | 1 | 4 |
| inv_1 | tt_025C_0v275 | 2 | 7 |
| sdfxtp_1 | tt_025C_0v275 | 1 | 6 |
| dfxtp_1 | tt_025C_0v275 | 1 | 4 |
| dlxtp_1 | tt_025C_0v275 | 1 | 4 |
| ebufn_4 | tt_025C_0v275 | 1 | 4 |
| inv_1 | tt_025C_0v30 | 2 | 7 |
| sdfxtp_1 | tt_025C_0v30 | 1 | 5 |
| dfxtp_1 | tt_025C_0v30 | 1 | 4 |
| dlxtp_1 | tt_025C_0v30 | 1 | 4 |
| ebufn_4 | tt_025C_0v30 | 1 | 4 |
| sdfxtp_1 | tt_025C_0v325 | 1 | 6 |
| inv_1 | tt_025C_0v325 | 2 | 6 |
| dfxtp_1 | tt_025C_0v325 | 1 | 5 |
| dlxtp_1 | tt_025C_0v325 | 1 | 4 |
| ebufn_4 | tt_025C_0v325 | 1 | 4 |
| sdfxtp_1 | tt_025C_0v35 | 1 | 6 |
| inv_1 | tt_025C_0v35 | 2 | 5 |
| dlxtp_1 | tt_025C_0v35 | 1 | 5 |
| dfxtp_1 | tt_025C_0v35 | 1 | 4 |
| ebufn_4 | tt_025C_0v35 | 1 | 3 |
| sdfxtp_1 | tt_025C_0v375 | 1 | 8 |
| inv_1 | tt_025C_0v375 | 2 | 6 |
| dfxtp_1 | tt_025C_0v375 | 1 | 4 |
| ebufn_4 | tt_025C_0v375 | 1 | 4 |
| dlxtp_1 | tt_025C_0v375 | 1 | 3 |
| sdfxtp_1 | tt_025C_0v40 | 2 | 29 |
| a221oi_1 | tt_025C_0v40 | 3 | 20 |
| fa_1 | tt_025C_0v40 | 3 | 18 |
| mux2i_2 | tt_025C_0v40 | 3 | 15 |
| nor3_4 | tt_025C_0v40 | 3 | 13 |
| clkbuf_8 | tt_025C_0v40 | 3 | 11 |
| nand2_1 | tt_025C_0v40 | 3 | 10 |
| inv_1 | tt_025C_0v40 | 3 | 10 |
| dfxtp_1 | tt_025C_0v40 | 2 | 10 |
| ebufn_4 | tt_025C_0v40 | 2 | 10 |
| dlxtp_1 | tt_025C_0v40 | 2 | 9 |
| sdfxtp_1 | tt_025C_0v425 | 1 | 7 |
| inv_1 | tt_025C_0v425 | 2 | 5 |
| dlxtp_1 | tt_025C_0v425 | 1 | 4 |
| dfxtp_1 | tt_025C_0v425 | 1 | 3 |
| ebufn_4 | tt_025C_0v425 | 1 | 2 |
| sdfxtp_1 | tt_025C_0v45 | 1 | 7 |
| inv_1 | tt_025C_0v45 | 2 | 6 |
| dfxtp_1 | tt_025C_0v45 | 1 | 5 |
| dlxtp_1 | tt_025C_0v45 | 1 | 4 |
| ebufn_4 | tt_025C_0v45 | 1 | 3 |
| sdfxtp_1 | tt_025C_0v475 | 1 | 6 |
| inv_1 | tt_025C_0v475 | 2 | 6 |
| dlxtp_1 | tt_025C_0v475 | 1 | 4 |
| ebufn_4 | tt_025C_0v475 | 1 | 4 |
| dfxtp_1 | tt_025C_0v475 | 1 | 3 |
| sdfxtp_1 | tt_025C_0v50 | 1 | 7 |
| inv_1 | tt_025C_0v50 | 2 | 5 |
| dfxtp_1 | tt_025C_0v50 | 1 | 5 |
| dlxtp_1 | tt_025C_0v50 | 1 | 4 |
| ebufn_4 | tt_025C_0v50 | 1 | 4 |
| sdfxtp_1 | tt_025C_0v525 | 1 | 5 |
| inv_1 | tt_025C_0v525 | 2 | 5 |
| dfxtp_1 | tt_025C_0v525 | 1 | 5 |
| ebufn_4 | tt_025C_0v525 | 1 | 3 |
| dlxtp_1 | tt_025C_0v525 | 1 | 3 |
| sdfxtp_1 | tt_025C_0v55 | 1 | 7 |
| inv_1 | tt_025C_0v55 | 2 | 6 |
| dfxtp_1 | tt_025C_0v55 | 1 | 5 |
| dlxtp_1 | tt_025C_0v55 | 1 | 4 |
| ebufn_4 | tt_025C_0v55 | 1 | 4 |
| inv_1 | tt_025C_0v575 | 2 | 6 |
| sdfxtp_1 | tt_025C_0v575 | 1 | 6 |
| dfxtp_1 | tt_025C_0v575 | 1 | 5 |
| dlxtp_1 | tt_025C_0v575 | 1 | 4 |
| ebufn_4 | tt_025C_0v575 | 1 | 3 |
| inv_1 | tt_025C_0v60 | 2 | 7 |
| sdfxtp_1 | tt_025C_0v60 | 1 | 6 |
| dlxtp_1 | tt_025C_0v60 | 1 | 4 |
| ebufn_4 | tt_025C_0v60 | 1 | 4 |
| dfxtp_1 | tt_025C_0v60 | 1 | 3 |
| sdfxtp_1 | tt_025C_1v80 | 1 | 7 |
| fa_1 | tt_025C_1v80 | 2 | 6 |
| inv_1 | tt_025C_1v80 | 2 | 6 |
| a221oi_1 | tt_025C_1v80 | 2 | 6 |
| clkbuf_8 | tt_025C_1v80 | 1 | 4 |
| nor3_4 | tt_025C_1v80 | 1 | 4 |
| dlxtp_1 | tt_025C_1v80 | 1 | 4 |
| ebufn_4 | tt_025C_1v80 | 1 | 4 |
| mux2i_2 | tt_025C_1v80 | 1 | 3 |
| dfxtp_1 | tt_025C_1v80 | 1 | 3 |
| nand2_1 | tt_025C_1v80 | 1 | 3 |

## ngspice per deck family

| family | starts | CPU s |
|---|---:|---:|
| truth_seq | 54 | 256 |
| truth_table | 32 | 101 |
| speed_probe | 24 | 95 |
| truth_tristate | 18 | 62 |
| seq_ladder | 4 | 42 |
| pin_charge | 7 | 32 |
| truth_vmin | 7 | 26 |

Tool calls logged: 159; unreadable log lines: 0
