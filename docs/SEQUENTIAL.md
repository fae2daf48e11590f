# Tri-state, latch and flip-flop cells (issue 7)

Cells: sky130_fd_sc_hd__ebufn_4 (tri-state buffer, active-low enable), __dlxtp_1 (latch,
transparent while GATE = 1), __sdfxtp_1 (scan flop on CLK rising, next state D when SCE = 0,
SCD when SCE = 1), and __dfxtp_1 (plain D flop: Yosys' dfflibmap needs it). Every number below
comes from the project's own ngspice runs; the kit's Liberty is only compared against.

Thresholds, slew thresholds and slew_derate_from_library are the shipped header's (delay at
50 % in and out, transitions 20-80 % / derate). Times in the library time unit (ns), loads in
pF. A "state" is a code of the side inputs plus, for a flop or latch, the stored value.

## Kinds of cell (`recapo.cell.model.Cell.kind`)
Read from the kit's functional Verilog: `tristate` (a bufif/notif primitive), `latch` (a
level-sensitive sequential UDP: udp_dlatch$P), `flop` (an edge-sensitive one: udp_dff$P),
else `combinational`. The Verilog's sequential UDP tables are simulated (edges, hold rows), so
the measured behaviour is cross-checked against the kit model, not against a hand-written one.

## Function and state (truth)
* Tri-state (decks/truth_tristate.sp): every input code twice at DC, Z pulled to 0 and to Vdd
  through R_PULL. Driven: Z is the same logic level (<= 20 % / >= 80 % of Vdd) under both pulls;
  high-Z: Z follows the pull (<= 20 % with the pull to 0, >= 80 % with the pull to Vdd). Anything
  else: not functional at that corner (a finding, as for the combinational cells).
* Latch and flop (decks/truth_seq.sp): a clocked sequence per case, checked against the kit
  Verilog simulated over the same sequence: every data code with each stored value, captured by
  the clock edge (flop) or passed while transparent (latch), then held while the clock is
  inactive and the data inputs toggle. Q is sampled at the end of every phase; the phase is
  PHASE_K x t_p(inv_1 at the corner), and Q must also sit within 5 % of Vdd of its value at
  80 % of the phase (settled). A sampled Q between 20 and 80 % of Vdd, or a logic level other
  than the Verilog's: not functional there (a finding naming the step); at tt_025C_1v80 (the
  logic corner) a mismatch is an error (a bench or model bug).
* Vmin: the same decks at every supply of the 0.2..0.6 V grid (25 mV), each supply a corner of
  its own (tt_025C_0v425, ...) with its own time scale (t_p(inv_1) there) and pull. One deck on
  the 0.2 V time scale for the whole grid was tried first: at 0.35..0.6 V its 4 ms clock ramps
  let master and slave be transparent together and the flop captured wrong values at 7 of 13
  supplies: a property of the stimulus, not of the flop.

## Arcs (Liberty timing groups) and their states
| cell | group on pin | related_pin | timing_type | sense | states |
|---|---|---|---|---|---|
| ebufn_4 | Z | A | combinational | positive_unate | TE_B = 0 |
| ebufn_4 | Z | TE_B | three_state_enable | negative_unate | A = 0 (cell_fall: Z->0), A = 1 (cell_rise: Z->1) |
| ebufn_4 | Z | TE_B | three_state_disable | positive_unate | A = 0 (cell_rise: 0->Z), A = 1 (cell_fall: 1->Z) |
| dlxtp_1 | Q | D | combinational | positive_unate | GATE = 1 |
| dlxtp_1 | Q | GATE | rising_edge | non_unate | D = 0, 1 (Q held at the other value) |
| dlxtp_1 | D | GATE | setup_falling, hold_falling | | rise_constraint: D rises; fall_constraint: D falls |
| dlxtp_1 | GATE | GATE | min_pulse_width | | rise_constraint: high pulse |
| dfxtp_1, sdfxtp_1 | Q | CLK | rising_edge | non_unate | every data code x Q held at the other value of next_state |
| dfxtp_1, sdfxtp_1 | D (SCD, SCE) | CLK | setup_rising, hold_rising | | side codes of the other data pins under which the pin changes next_state |
| dfxtp_1, sdfxtp_1 | CLK | CLK | min_pulse_width | | rise_constraint: high pulse, fall_constraint: low pulse; D = 0 and 1 |

Liberty's unconditional value is the worst over the states: the largest delay, transition and
constraint at each table point.

## Starts: DC-settled and state-initialised
Every measured edge is its own `tran`. Combinational arcs (A->Z with TE_B = 0, D->Q with
GATE = 1) and the tri-state arcs start from the DC operating point of the pre-edge code, as in
docs/ARCHITECTURE.md. A flop or a closed latch has no DC-determined state, so its tran starts
from a code whose DC point is determined (latch: GATE = 1; flop: CLK = 0, which sets the master)
and runs a clocked sequence that stores the wanted value (flop: one CLK pulse), sets the data
inputs, and leaves every phase long enough to settle (SETTLE_K x the cell's own t_p) before the
measured edge. The sequence is given per job as edge slots per input (time, ramp, level after).

## Tri-state measurement (decks/tristate_table.sp)
Z is connected to the load node through a 0 V source (the driver's current is measured there);
the load node carries the table's load and R_PULL to the rail OPPOSITE the driven value of the
job. R_PULL = 100 kOhm x t_p(inv_1 at the corner) / t_p(inv_1 at tt_025C_1v80) (2 significant
digits): about 100 times the driver's resistance, so a driven Z sits within 1 % of its rail.
* three_state_enable: TE_B falls; delay from TE_B's input threshold to Z crossing 50 % of its
  own swing (pre-edge DC level, pulled, to post-edge DC level, driven); transition between the
  slew thresholds of that swing, / slew_derate_from_library.
R_PULL scales with the drivers' on-resistance but not with their leakage, so at 0.2 V (slowdown
4e7: 4 TOhm) a high-Z output no longer follows it; ebufn_4 is not functional there anyway (its
driven codes sit at 8 % and 70 % of Vdd, tt 25 C), which the truth record names.
* three_state_disable: TE_B rises; Z is held by an ideal source (1 mOhm) at 10 % of Vdd from its
  driven level toward the other rail, so the driver sinks or sources a current that only its own
  turn-off ends; delay from TE_B's input threshold to the last time that current |I(Z)| falls to
  DISABLE_FRAC = 10 % of its pre-edge DC value. Z pulled through R_PULL instead was measured
  first: the output's own junction capacitance then carries the pull current through the meter
  and the "delay" became the pull's RC (1.4 ns at 4 fF, 330 ns at 4 pF, tt), no property of the
  cell. With Z held the load does not matter: the table repeats along index_2. A disabled output
  has no driven transition: rise_transition and fall_transition are written as Liberty's
  one-value `scalar` table 0 (OpenSTA warns "missing rise_transition" without them; the kit
  writes the same scalar 0). OpenSTA reads the disable group's cell_rise as 0->Z and cell_fall
  as 1->Z (measured with distinct values through report_edges: tests/test_seq_signoff.py).

## Clock->Q and D->Q (NLDM, decks/clock_q.sp and the combinational bench)
Tables 12 x 10 over (input_net_transition of the clock, total_output_net_capacitance), axes and
max_capacitance by the rules of docs/NLDM.md; the sequential ladder is the same deck on the
ladder loads at the library's fastest edge. Delay: clock input threshold to Q's last crossing
of the output threshold; transition: slew thresholds / derate.

## Setup, hold, min_pulse_width (decks/constraint.sp)
Bisection on the offset x of the constrained edge, bounded by an iteration count (never by
time). Pass at an offset:
* flop setup_rising / hold_rising, latch setup_falling: Q ends at the expected value and the
  delay (flop: CLK 50 % -> Q 50 %; latch setup: D 50 % -> Q 50 %) is at most (1 + DEGRADE) x
  its value with ample margin, DEGRADE = 10 % (the kit's violation_delay_degrade_pct).
* latch hold_falling: D changes after GATE falls; Q must stay within GLITCH = 10 % of Vdd of
  its held value throughout (Q does not switch there, so there is no delay to degrade).
* min_pulse_width: Q ends at the value the pulse must store or pass (flop high pulse: the
  captured value survives the slave closing; flop low pulse: the master loads the new value
  before the next rising edge; latch high pulse: the new value is latched).
Offsets: setup x = clock threshold time - data threshold time; hold x = data threshold time -
clock threshold time; min_pulse_width x = the width between the pulse's two threshold
crossings. The constraint is the smallest passing x. The bracket [x_fail, x_pass] is checked at
both ends first (x_pass must pass and x_fail must fail, else an error naming the deck); then
N_BISECT halvings, N_BISECT = ceil(log2(bracket / RESOLUTION)), RESOLUTION = 0.25 ps x
t_p(inv_1 at the corner) / t_p(inv_1 at tt_025C_1v80). Q carries LOAD_F = 4 fF.
Tables: setup/hold over (related_pin_transition, constrained_pin_transition), 4 x 4 each from
the library's fastest edge to max_transition (the docs/NLDM.md spread, templates
recapo_con_4x4 and recapo_mpw_4); min_pulse_width over related_pin_transition (4 values). The
value written is the largest over the states. min_pulse_width states: the stored value 0 and 1
(each through the first data code that gives it).

A pulse narrower than its own ramps is truncated (its end comes from a second source in series
with the clock's, so the two ramps add): min_pulse_width is the narrowest pulse, at the input
threshold, after which Q is right, whether or not the pulse reached the rail. At slow clock
edges this is well below the 0-100 % ramp time; the kit's tables equal 5/3 x the transition
there (0.833 ns at 0.5 ns, 2.5 ns at 1.5 ns), i.e. a full-swing pulse, which
reports/shipped_tables.json shows as our values being lower at those points.

## SDF
OpenSTA 3.1's write_sdf writes ebufn_4's TE_B->Z as a 2-value IOPATH (the enable's Z1/Z0) and
drops the disable arc, and its read_sdf looks for tri-state arcs in the 0Z/Z1/1Z/Z0 positions:
the file as written reads back with TE_B->Z unannotated. recapo.liberty.seq_signoff completes
that IOPATH as `() () (0Z) (Z1) (1Z) (Z0)` from the writing session's own report_edges; a fresh
session then reads every delay arc and timing check annotated.

## Pin charge (decks/pin_charge_seq.sp, recapo.pincap.pin_charge_seq)
As docs/ARCHITECTURE.md's pin charge (free and held copies, window from the input ramp to t80 of
the latest moving output), each job a clocked sequence as above ending in the pin's edge; one deck
per cell and corner. The held copy's outputs are ideal sources at the levels the free copy has
just before the edge (a first tran to that time reads them). States: every code of the other
inputs and, where the clock holds a value, each stored value (D with the latch open and closed;
CLK with D = 0 and 1 and Q = 0 and 1; TE_B with A = 0 and 1). A latch's GATE rises from a closed
latch (states D and IQ) and falls from an open one (states D): those states carry one edge each.
ebufn_4's Z has R_PULL to the rail opposite the level A makes it drive. Liberty takes the worst
free value per edge; reports/pincap_seq.json gives the spread, the gate and the Miller part.
Numerics (each measured): the pin's current is integrated by a gain-1 current-controlled source
into 1 fF (ngspice's `meas integ` of the sampled current moved by 0.27 % when the step was
halved, the integrator by < 0.01 %); abstol = min(1e-16 A, 1e-4 x the current a 1 fF pin draws on
the ramp) (at 0.2 V that current is ~2e-14 A); largest step Tr / 10 (Tr / 5 moved dfxtp_1's CLK
fall by 0.16 % at ff; Tr / 10 against Tr / 20 moves no charge by more than 0.045 %). Tr is the
cell's slowest 50 % delay at 4 fF (its ladder) where it works, 6 x t_p(inv_1) where it does not.
The gate part is checked against an independent estimate (the pin's own transistors alone, every
terminal at the held run's window-start and -end voltages): within max(5 %, 0.1 fF).
