# NLDM tables: axes, limits, steps (recapo.liberty.drive, recapo.liberty.nldm)

Every number below comes from the project's own ngspice runs at the corner; only the limit
`default_max_transition` of a corner the kit ships is read from the shipped header (a limit of the
library's form, like its thresholds and units; no table is taken).

## Limits
* **max_transition** (library-wide, written as `default_max_transition` in the header and as
  `max_transition` on every pin of a functional cell). At tt_025C_1v80, ss_100C_1v60 and
  ff_n40C_1v95: the shipped header's `default_max_transition` (1.5 ns). At tt_025C_0v20, which the
  kit does not ship, the cells are 10^7 times slower, so the limit scales with them:
  1.5 ns x t_p(inv_1 at the corner) / t_p(inv_1 at tt_025C_1v80), t_p from the speed probes
  (recapo.cell.speed), rounded to 2 significant digits. sta/spec.json carries the values per
  corner; tests/test_signoff.py checks the samples and the rule against it.
* **max_capacitance** (per output pin): the load at which the slowest output transition of that
  pin (over its arcs, sensitising side states and both edges; input at the library's fastest edge)
  reaches max_transition. Measured on a load ladder (decks/drive_ladder.sp: 4 fF x 4^k, k = 0..5,
  one deck per cell and corner) and interpolated linearly between the two rungs around it. A pin
  that is already past max_transition at 4 fF, or still below it at 4.1 pF, is an error naming the
  deck.

## Axes (index_1: input_net_transition, index_2: total_output_net_capacitance)
* **index_1**: 12 values from the **fastest edge** to max_transition. The fastest edge is the
  fastest 20-80 % output transition that any functional cell of the library (the seven default
  cells) makes in its speed probe (near-step input, 4 fF on every output): no cell of the library
  drives an input faster. Spacing: lo + (hi - lo) (e^(b u) - 1) / (e^b - 1), u = k / 11,
  b = 0.6 ln(hi / lo) (drive.spread): between geometric (b = ln(hi/lo)) and linear (b -> 0).
* **index_2**: 10 values, geometric, from **c_min** to max_capacitance (the largest of the cell's outputs: fa_1's SUM and COUT share one index_2). c_min is the cell's own
  smallest input pin capacitance at the corner (the `capacitance` its Liberty carries): about one
  gate of the library on the output.

Why 12 x 10 and this spacing (measured on 2n-1 point grids, each table against its own values at
the geometric midpoints between its index points, bound max(5 %, 2 ps)):
* 7 x 7 geometric failed at tt_025C_1v80: inv_1 cell_fall 2.3x the bound at light loads and the
  slowest inputs. There the delay rises, peaks near 0.4 ns input transition and falls through zero
  (the output switches before the input reaches 50 %), and a geometric index leaves its widest
  steps exactly there. 9 geometric values still missed by 1.5x; a quadratic spacing moved the miss
  to the fast end.
* At ff_n40C_1v95 the same region also bends along index_2 (inv_1 cell_fall at 1.28 ns input
  goes -74, -56, -32, -4, +31 ps over 2.0 .. 8.5 fF), which 7 geometric loads missed by 1.6x.
* The verification stage (recapo.liberty.verify, docs in docs/ARCHITECTURE.md) is the measure of
  record: reports/verify.json.

## Points, windows and steps
Each table point is its own `tran` from the DC steady state of its pre-edge code
(decks/nldm_table.sp, one deck per cell, corner and related pin). Time scales come from the drive
ladder, per row (arc, state, edge) and load, interpolated log-log: the window after the ramp is
4 x (|delay| + transition) at the fastest input, rounded up to whole steps; the largest time step
is max(transition, ramp / 50) / 40 and at most ramp / 10; reltol 5e-4; 10 steps of quiet time
before the ramp.

**Step and tolerance study** (`python -m recapo.liberty.nldm --steps`, reports/nldm_steps.json):
every per-state table value against a run with the largest step and reltol halved; bound 0.5 %
of the value. At STEP_DIV 20, ramp / 10 and reltol 1e-3 the study moved clkbuf_8's transitions
at slow inputs and light loads by 1.5 % (only ~4 steps across its edge), so the written settings
are the tighter ones above; the cap of ramp / 10 came when a221oi_1 C1 cell_rise at ff moved by
0.70 % at the 6.2 ps input (too few steps across the ramp). Now the worst change over every table
value of the seven cells at the four corners is 0.26 % (reports/nldm_steps.json). The study exits
1 when any value moves past the bound, and also when a record is missing, unparsable or not a
finite number, naming the cell, corner and table (tests/test_drive.py).

An ngspice 45 tran stopped once in ~10^4 with "timestep too small" exactly at its final time when
the end fell a sliver past a whole number of largest steps; the window after the ramp is therefore
a whole number of steps (decks/nldm_table.sp), and input PWLs end at the ramp.
