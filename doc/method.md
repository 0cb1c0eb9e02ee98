# Measurement method

We measure each arc in ngspice on the kit's extracted R netlist with the corner's BSIM-CMG model card, and we take every stimulus definition from the shipped Liberty header of the same corner: the delay and slew thresholds, the slew derate, the units, the index grids and the driver waveform. The corner's supply and temperature come from the locked `signoff/unsure.limits.toml`, and a run refuses to start when the shipped header states other values.

## Netlists

Each cell's `.subckt` is taken from `$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp` with its `PM_<cell>%` parasitic subcircuits. Device lines are renamed from `M...` to `NM...`, because ngspice binds an OSDI model only to instance names that start with N, and `W=` is dropped, because BSIM-CMG takes `nfin` and rejects `W`. Resistors below 0.05 ohm (the extraction's 1e-5 ohm straps, 11 to 22 a cell) are raised to 0.05 ohm, the floor that signoff's own decks apply. The straps multiply the Newton steps at slow edges: SDFHx1 CLK to QN at 320 ps and 46.08 fF at tt took 60 s of CPU with them and 4.3 s without, while delays and transitions moved by at most 0.017 ps (`doc/budget.md`). `tests/test_netlist_floor.py` runs the comparison again on SDFHx1. Nothing else is changed. The prepared file carries the SHA-256 of the kit netlist in its first line and is rebuilt when that changes.

## Sessions

A worker is one process with its own libngspice, its own run folder under `build/runs/` and one corner for its life. It loads `bsimcmg.osdi` once, sets one thread, sources a deck once and then sets each point with `alterparam` and `reset`. Every deck sets `.options klu method=gear`.

- Only the probed nodes are saved, and every plot is destroyed once it has been read.
- A run is limited by its count of accepted time points, counted in the SendData callback: 20 times the expected count (stop time over maximum step), and never more than 100,000. A run past the limit is halted and recorded as failed, unless its delay point runs again with other sizes ("Run sizes"), which the commands print as a run halted or unfinished and run again.
- When a run does not converge, it is repeated with the stop time moved by half a maximum step (a stop time a hair past the last breakpoint makes ngspice stop with "timestep too small"), then with fixed gmin stepping (20 steps), then with fixed source stepping (20 steps), then with ngspice's own stepping and 1000 operating-point iterations in place of 100, which the operating point of DFFHQNx1 CLK to QN at 0.55 V and -40 C needs, and last with a 1e12 ohm shunt from every node to ground as well, which the DFFHQNx1 hold deck at 0.55 V and -40 C needs. The first try uses ngspice's own dynamic gmin and source stepping. Every rung sets the iteration count and the shunt itself, because an option set in a session stays set for its later runs and ngspice cannot remove a shunt once set; the rungs without one set a 1e30 ohm shunt, which left every figure of a CLK to QN, setup and hold run at 0.55 V the same to the last printed digit. A run that fails every rung is run once more in a new worker and is not cached.
- A failed run is never written to a table. A deterministic failure (an ngspice error, a missing crossing) is cached as a failure, and a halted run is not cached.

The build folder is `build/` beside the source unless `UNSURE_BUILD` names another, and it is resolved to an absolute path once, when the command starts, because the workers change into their run folders. The cache key is the SHA-256 of the rendered deck with the build folder replaced by a fixed token, the point's parameters, the probes and the measurement function, the hashes of the netlist and model files, the ngspice version, the count limit, and a hash of the source under `unsure/measure/`, `unsure/decks/` and `unsure/check/`. It holds no path of the build folder (the prepared netlists enter it by their hashes), so a copied or moved build folder still reads its cache. An entry that does not parse, does not hold exactly one result, or lacks a figure that its measurement gives is named in the output, removed and run again, and every entry is synced to disk before it is renamed into place. Each measurement function names the figures of its results beside its own code, and a run whose function gives fewer than it names fails and is not cached. The `deck_hash` column of the results table hashes the deck with the same token, so it does not change with the build folder's path either.

A worker that cannot load libngspice (from `UNSURE_LIBNGSPICE`, else the system's library path) or make its run folder keeps the cause and raises it with its first run, and the command prints it on one line and exits with 2. The library, the results table, the findings and the scaling tables are each written under a temporary name of their own beside the file, synced and renamed into place, so two commands on one build folder leave one whole file.

## Planning

Each measurement kind in `unsure/measure/` plans its own points for a cell, a condition and a grid, runs them as searches on the pool, and gathers its own tables from the results: `delay_tables.py` (clock-to-output and data-to-output delays and transitions, one search an arc, with the window reruns and the grid refinement), `constraint_tables.py` (setup and hold searches, with the tables derived as the worst of their `when` tables), `pulse_tables.py` (minimum pulse width) and `capacitance.py` (pin capacitance). A condition is a kit corner, or the tt models at a supply and temperature of use case 2. `unsure/characterize.py` only chooses, from the profile, which kinds run on which cells, corners and grids, and drives their searches as one campaign, in which a constraint, pulse-width or capacitance search starts when the search of the delay arc that sizes it has ended; `unsure/scaling/campaign.py` plans its conditions through the same delay kind. The profile is read in `unsure/profile.py`.

A profile names its corners once, and a cell may name fewer of them (`corners` in its `[[cell]]` table), as the CI profile does for SDFHx1 at tt. The library of a corner, `unsure_seq_r_<corner>.lib`, holds the cells that the profile measures at every one of its corners, and a part library beside it, `unsure_seq_r_<corner>_part.lib`, holds the cells measured at some corners only. signoff judges each cell of a configuration at every corner of it, and fails a library that holds a cell the configuration does not list, so the part library has a configuration of its own (`signoff/unsure-tt.toml` for the CI profile). A corner without such cells has no part library, and a stale one is removed.

The move of this planning out of `characterize.py` changed no figure. `scripts/same_runs.py` characterises a profile with the moved code but keys every run by the measurement source of the earlier checkout, so that the moved code reads the earlier code's cache. Run on 2026-12-21 with the CI profile against a build folder that the code of b13be44 had characterised the same day (1,483 runs simulated there), it read all 1,523 runs from that cache, simulated none, and wrote the three CI libraries equal line for line to the earlier ones (but for the comment that names the commit) and the same 2,394 result rows (but for the deck hash, which covers the build folder's path). The conditions campaign builds the same deck and jobs through the delay kind as before; that was compared in one Python session at 0.45 V and 85 C, and its figures in CI are not compared with the earlier code's.

## Clock to output

One transient measures both output edges at one table point. The flop is first loaded with the opposite state by a clock pulse with fast (5 ps) edges, the data input changes between clock pulses, and the two measured active edges use the table's input transition.

| Edge | Start | Transition |
| --- | --- | --- |
| first active edge (stores the opposite state) | 10 ps | smallest index |
| inactive edge | after the output has settled for one window | smallest index |
| data change | a quarter window later | smallest index |
| measured active edge (first output edge) | one window later | table index |
| inactive edge and second data change | 1.2 windows after the measured edge | smallest index |
| measured active edge (second output edge) | one window after the data change | table index |

The window is the expected settled delay plus output transition at the point, of the slower edge. It sizes the stimulus and, with the expected output transition of the faster edge, the step. On the kit corners both are taken from the shipped tables of that corner and bounded by the cell's own runs ("Run sizes").

The maximum time step is the window over 200, never less than 0.5 ps and never more than a twentieth of the expected output transition (the faster of the two edges), so an output edge keeps at least 20 steps. The ceiling takes the step below the floor only for an expected transition that the cell's own runs confirm. A constraint run takes the step of its settled reference: the window and transition of the delay arc that it is judged on, at its clock transition and the smallest load, times the settled-delay ratio. The floor was set by runs at a quarter of the step where it binds most (`doc/budget.md`). There every delay and transition agrees within 0.2% or 0.1 ps, whichever is larger, and the last bracket of an ICGx2 enabling setup keeps its verdicts (`tests/test_step.py`).

Input edges follow the pin's `normalized_driver_waveform`, scaled to the transition. The ASAP7 waveform is one shape scaled by the transition at every index, so scaling equals the library's own interpolation. A waveform that is not one shape is refused. The output load is an ideal capacitor equal to the load index.

Delays are taken between the clock and output crossings at the header's delay thresholds, and transitions between the slew thresholds times the slew derate. Before each measured edge the output must be within 10% of the supply of its expected level, or the point fails.

An output edge must cross after its active clock crossing and before the clock's next crossing in the other direction, so an edge caused by the wrong clock edge fails the point. This guards the falling-edge flop (DFFLQx4), whose clock starts high and whose measured edges are falling. An output edge that has not crossed when the run ends, or crosses only after the clock's next edge, is unfinished and never cached. At a kit corner the point runs once more with other sizes ("Run sizes") and fails if that run is unfinished too. Away from the kit corners, where the window is a guess, the point runs again with four times the window, up to 1000 times the window at 0.70 V, before it fails.

### Run sizes

The shipped tables size the runs because that costs nothing, but a shipped value never decides whether a point can be measured. The points of an arc run in rings: the first is the point of the largest transition and load, and each later ring holds the points one index step further from it, so that every point after the first has a measured neighbour. Arcs, cells and corners still run side by side.

- A point's prediction comes from the arc's own measured points. The nearest one (by the logarithm of each index) is carried to the point along each index by the log-log slope between it and its nearest measured point in the same row or column. The slope is held between 0 and 1, because a window or transition grows with each index and at most in proportion, and is 0.5 where no such point has been measured. The window predicted is the measured window, and the transition the faster measured edge.
- A shipped window or transition more than 4 times away from its prediction is replaced by the prediction. `scripts/sizing_replay.py` replays the rings on the shipped tables, with each point's shipped values standing in for its measured ones. There the shipped guess lies within 2.0 times of its prediction on the CI grids and within 1.42 times on the full grids (`tests/test_sizing_replay.py`).
- The first point has nothing measured to predict from. Its shipped sizes stand, with the expected transition held at 10 ps or more, so that the step there stays at or above the floor. The first point is the slowest of its arc (227 ps of output transition or more on the CI and full grids), so the hold binds there only for a wrong table. A first point whose shipped window is longer than a probe window of 300 ps + the transition + 40 ps/fF times the load first runs a probe with that window and is sized from what the probe measured. Every shipped window of the six cells at the three corners stays below 0.48 times the probe window, so a cell twice as slow still finishes inside a probe, and a longer window costs the probe no time points because its step is its window over 200.
- Runs halted on their count or unfinished are run once more before the point fails. At the first point they take what a probe measured. Elsewhere an unfinished run takes 4 times its window, and a halted run takes the prediction where it ran with shipped sizes.
- A point whose measured window lies outside 0.5 to 1.25 times the one it ran with is run again with its own measured window, and its expected transition is scaled by the same ratio.

The constraint, pulse-width and capacitance searches of a cell start when the search of the delay arc that sizes them has ended. At a kit corner their shipped window and transition, at the clock transition and the smallest load, are bounded by the prediction of that arc in the same way. Away from the kit corners the shipped tt tables size the runs as before ("Supplies and temperatures").

The run sizes are part of the cache key, so a changed shipped delay or transition table runs its arc again, together with the searches sized from it. Where the shipped guess stands, the runs are those of the code before the bound: `scripts/same_runs.py` on the CI profile, keyed by the measurement source of commit 4f99146 and against a build folder that the code of that commit had characterised (1,483 runs simulated), read all 1,523 runs from that cache, simulated none, and wrote the three libraries and the 2,394 result rows unchanged. A DFFHQNx1 CLK to QN `fall_transition` table divided by 1000 and `cell_rise` and `cell_fall` tables multiplied by 1000 are each measured and named unit scale by `unsure check` (`tests/test_planted_tables.py`).

### Side states of a flop

The side state of an edge is the level of every data input of `next_state` at the measured active edge. Where the table has no `when`, every assignment is simulated, because the stored level before the edge can always be made the opposite. One run measures two states that differ in one pin and store opposite levels, so the states are paired: in binary order of the sorted pin names, each with the first uncovered state that toggling one pin reaches. A state with no uncovered partner is paired with a covered one.

| Cell | States | Runs a point |
| --- | --- | --- |
| DFFHQNx1, DFFLQx4 | D=0, D=1 | 1 |
| SDFHx1 | all 8 of D, SE, SI | 4: D toggled with SE=0 and SI=0 or 1, SI toggled with SE=1 and D=0 or 1 |

The slowest state is written at each point, each transition taken from the state of its delay.

## Latches

A latch's clock to Q arc is measured like a flop's, with the opening edge of the enable as the active edge: the latch is opened once with D at the opposite level, closed, D changes while it is closed, and the measured opening edge passes the new level to Q. The D to Q arc is measured with the enable held open, one D edge a run, each the first edge after an operating point at the opposite level. D to Q keeps changing with the time since the previous D edge (DHLx2 at tt, 16.5 ps and 0.56 fF: the rise 25.35 ps 70 ps after a fall and 26.26 ps as the first edge), so the two edges of one run would carry different histories (`doc/timed_path.md`).

## Clock gates

For ICGx2 (latch_posedge_precontrol, GCLK = CLK and the enable latched while CLK is low) one run measures the GCLK rise and fall at one table point in one side state. A first clock pulse with every enable low leaves GCLK low, then the side state is applied while CLK is low, and the measured rise and fall follow. The side states are the enable levels that a timing group's `when` allows:

| Timing group | Side states run |
| --- | --- |
| CLK to GCLK, no `when` | ENA=1 SE=0, ENA=0 SE=1, ENA=1 SE=1, and ENA=1 SE=0 dropped to all low while CLK is high |
| CLK to GCLK fall, when `(ENA) + (!ENA * SE)` | the three enabled states |
| CLK to GCLK fall, when `(!ENA * !SE)` | enabled at the rise and dropped to all low while CLK is high |

The slowest state is written at each point, the transition taken from the same state as the delay. A run that two groups ask for runs once.

## Setup and hold

Setup and hold of a flop's data pin are found by a bracketed search on the offset between the data and clock crossings at the header's delay thresholds. Setup is the offset of the data edge before the active clock edge, hold the offset after it, and the rise and fall constraints follow the data edge. The flop is first loaded with the opposite of the level that the measured edge must store, so the output switches at the measured edge.

A candidate offset passes when the output crosses to the captured level, its CLK to output delay is at most 1.10 times the settled value, and it keeps that level from its crossing to the end of the run, 2.5 windows after the later of the clock and data edges. An output that captures and then falls back fails.

- The settled value is taken with the data at the far end of the first bracket and must agree within 1% with a run at twice that offset. Otherwise the offset doubles, at most three times, before the table fails. Settled values are shared by the points with the same clock transition, load (the smallest load index) and data edge.
- The first bracket is -(clock transition + data transition + 200 ps) to +(clock transition + data transition + 400 ps), multiplied by the ratio of the settled delay to its 0.7 V value, which is measured in the same session at 0.7 V. Away from 0.7 V the run window is sized from guesses of 1, 4, 16 and 64 times before the ratio is known.
- On the shipped grid a table is one search, row by row, and a point starts from a bracket around a seed taken from the points found before it. The seeds, with the half width of their bracket (times the ratio):

  | Seed | Half width |
  | --- | --- |
  | the plane through the left, upper and upper-left neighbours, left + upper - upper-left | 0.375 ps |
  | the line through the two points before it in its row, or else in its column | 3 ps |
  | the one neighbour before it | 16 ps |
  | the shipped value of the same point and corner | 16 ps |

  The plane is exact for a table that is a sum of a function of each index, whatever the spacing. On the 16 constraint tables of the full run at tt on commit 3a02601 it lay within 0.375 ps of the result at 76% of its 576 points, with a median distance of 0.12 ps, and the line lay within 3 ps at 81% of its 160 points (`scripts/seed_replay.py`). The 0.375 ps bracket closes in three halvings. A failed point leaves no value, so the points after it fall back to the next seed. On a subgrid each point is a search of its own, seeded by the shipped value. The shipped table places the bracket and nothing more.
- Both ends of a bracket are run. Where they both pass or both fail, the bracket widens four times about its seed, again at each try while its half width is at most 64 ps, and then the first bracket is tried. A first bracket whose ends both pass or both fail is an error, and the point fails.
- Each end is kept by the pass condition alone. The next offset comes from regula falsi (the Illinois variant) on the delay less 1.10 times the settled value, but only when the failing end captured, kept its level and was pushed out past the limit, and the passing end has a delay. An interpolated offset is taken when it lies in the inner 80% of the bracket. Where it lies within 0.1 ps of an end, the run goes half a resolution past it, away from that end, because regula falsi on a convex pushout curve otherwise creeps along the passing end and never closes the bracket. In every other case, and after an interpolated step that left more than half of the bracket, the bracket is halved. Searches judged on a level (latch hold, a clock gate that must block, an output that falls back) therefore bisect.
- The search stops when the bracket is at most 0.1 ps wide, and the written value is its passing end. The count of steps is limited to twice the halvings that bisection would need, ceil(log2(width / 0.1 ps)), and a search that reaches it fails.

A latch is judged at its closing edge. Setup passes when Q reaches the new level with a D to Q delay of at most 1.10 times the settled transparent D to Q, and keeps it after closing. Its settled value is taken at the point's own data transition and shared only with points of that transition, because D to Q follows the data slew. Hold passes when Q stays within 10% of the supply of the held level from the earlier of the data and closing edges to the end of the run.

A clock gate's enable and test pins are judged on the GCLK pulse that the measured CLK rise makes. CLK stays high for 2.5 windows after the later of the clock and data edges, as long as a flop's output is watched, because a latch caught near its edge can resolve long after the clock edge: ICGx2 at ss with ENA falling 50.2 ps ahead of CLK (5 ps edges) lets GCLK rise about 75 ps after the clock edge in a run with CLK held high for 1 ns, where the earlier pulse of 1.2 windows had already ended (`tests/test_constraint_sweep.py` sweeps that point). With the longer pulse that setup comes out at 51.45 ps instead of 47.83 ps, and signoff's arcs check passes the ICGx2 tables at ss that it had failed (`unsure characterize` of ICGx2 alone at ss on the 2 by 2 subgrid, measurement code of commit 77b43a2). Where the stored level lets the clock through, GCLK must rise within 1.10 times its settled CLK to GCLK delay, exceed 90% of the supply before CLK falls and stay above it until then. Where it blocks the clock, GCLK must stay within 10% of the supply of ground for the whole pulse. Each `when` table is measured with the other enable held low. A table without `when` is the worst of the `when` tables that cover its sensitizing states at each point and costs no run.

Every data change leads the next active edge by at least 100 ps (the setup allowance), because the window of a fast gate can be shorter than the setup of its storage.

A flop's setup or hold table with a `when` is measured in each legal state of the other data inputs: the `when` holds at both levels of the constrained pin and toggling that pin toggles `next_state`. The captured level follows from `next_state` with the side levels, so a rise of SDFHx1's SE with D=1 and SI=0 stores SI and QN rises. Each SDFHx1 `when` table has exactly one legal state. A table without `when` of a pin that also has `when` tables is their worst at each point and costs no run, and only where their legal states together are exactly its own; otherwise planning stops and names the states left out.

The default and full profiles measure the shipped 7 by 7 grid one row at a time. A profile may instead start from the 2 by 2 subgrid of the outer indices (`constraint_grid = "outer"`, as the CI profile does) or from named points, where no two points need be grid neighbours, so each point is a search of its own seeded by its shipped value, and the table then gains points where it misses between them ("Grid refinement"). The written tables keep the shipped template and carry their own indices.

## Minimum pulse width

The `min_pulse_width` tables are found by the same bracketed search, with the width of a clock pulse between its crossings at the delay threshold as the offset. The clock is one PWL source whose points are computed for each run as the pointwise minimum (high pulse) or maximum (low pulse) of two single-edge ramps, each the pin's driver waveform. Its breakpoints are those of both ramps and the time where the two cross. At large transitions the shipped widths are shorter than the full ramp (426 ps at 320 ps), and the join keeps the width exactly the time between the two edges' 50% points for every positive width. A behavioural source that joined two edge sources in ngspice gave the same waveform at up to 13 times the CPU (`doc/budget.md`).

Before the pulse the cell stores the opposite of the level that the pulse must store, and the data and side pins sit at the `when` levels from well before it. Each state that a `when` allows is a search, and the table takes the widest at each point (4 states for each SDFHx1 `when`, 3 for the enabling ICGx2 `when`).

| Storage and pulse | Pass condition |
| --- | --- |
| flop, pulse starting with the active edge (DFFHQNx1 and SDFHx1 high, DFFLQx4 low) | the output reaches the new level within 1.10 times its settled clock-to-output delay from the first edge, and keeps it for 2.5 windows after the pulse |
| flop, pulse ending with the active edge (DFFHQNx1 and SDFHx1 low, DFFLQx4 high) | the data changes while the clock rests at the active level, and the active edge at the pulse's end stores it under the same rule |
| latch, pulse that opens it (DHLx2 high, DLLx1 low) | Q reaches the new level within 1.10 times its settled delay from the opening edge and keeps it after closing |
| ICGx2 high pulse, enabled | GCLK rises within 1.10 times its settled delay, passes 90% of the supply before the fall of CLK has reached it (the CLK fall crossing plus the settled CLK to GCLK fall), stays above 90% until CLK falls and ends within 10% of ground |
| ICGx2 low pulse, enabling `when` | the enables rise while CLK is high, and after the pulse the next CLK high passes GCLK as in the enabling setup |
| ICGx2 low pulse, `(!ENA * !SE)` | ENA falls while CLK is high, and after the pulse GCLK stays within 10% of ground over the whole next CLK high |

The settled value is a pulse at the far end of the first bracket, from 0.1 ps to the full ramp plus 400 ps, times the ratio. A runt or late GCLK and a blocking gate are judged on a level, so those searches bisect. A point is seeded by the point before it where that is its neighbour on the shipped index, else by the shipped value.

## Grid refinement

The written grid of a delay arc is the shipped grid. A grid cell is a refinement candidate when the second differences of any of the four tables predict more than 2.5% linear-interpolation error at its centre (h²/8 times the second derivative, over the centre value). A direct run at each candidate centre decides. Where linear interpolation misses that run by more than 2.5%, the midpoint is added to the axis that predicted it and the new rows and columns are measured. At most two points are added to an axis, the worst misses first. The written tables carry their own `index_1` and `index_2`.

A setup, hold or pulse-width table is written on the shipped grid, or on a subgrid of it that holds the first and last shipped index of each axis, because STA extends a table's end intervals past its points and applies a table of one point at every transition. A profile whose subgrid falls short of those ends is refused. A table on a subgrid must hold 5% or 2 ps, whichever is larger, between its points:

- Each grid cell is checked at its centre and at the middle of each edge. On an axis whose interval holds shipped indices, the middle is the one nearest the interval's centre. An axis whose interval ends on shipped neighbours has no middle, so such a cell is checked only along its other axis.
- A check is the same search as a grid point of the subgrid, seeded by its shipped value. Where the table's bilinear lookup misses it by more than the bound, the point's coordinates are added on the axes where it lies between written indices, the new rows and columns are measured (a check at a new grid point is not run again), and the new cells are checked in turn.
- The `when` tables of one constraint share their indices and are judged each alone and as their worst, which the library writes for the table without `when`. The states of one pulse width are judged as their widest.
- The rounds end when every check between written indices holds, at worst on the whole shipped grid, whose cells are not checked. A check or added point that fails leaves the cell out of that corner's library, as a failed grid point does, so a written table has held every check.

`unsure characterize` prints each such table's indices, its misses and its worst check. Checks at cell centres alone were not enough. `scripts/between_replay.py` replays the rounds on a table measured on the whole shipped grid, with its own values standing in for the direct runs. On DFFHQNx1 at tt (`samples/unsure_seq_r_tt_default_sample.lib`), centre checks alone left the `rise_constraint` tables of setup and hold on their outer 2 by 2 subgrid, 4.67 and 2.78 times the bound away from the measured value at 320 by 80 ps, and with the edges every one of the 49 points of the four tables lies within 0.92 of its bound after 25 to 30 searched points (`tests/test_between_replay.py`).

## Pin capacitance

Capacitance is charge over swing. The pin is driven by its driver waveform at the centre transition of the delay template, and the charge that its source delivers over each edge and the settling time after it is divided by the supply. The data pin is measured with the clock held at each level after a clock pulse has set the state, and the clock pin with the data at each level, on its second pulse. The largest state is written as `rise_capacitance` and `fall_capacitance`, the range of states as `*_capacitance_range`, and the larger of the two as `capacitance`.

## Written Liberty

The library is built as a liberty-parser group tree and printed by the package. Its header attributes and groups are taken one by one from the shipped header of the same corner. Each cell carries its area from the LEF `SIZE`, the shipped pin directions, functions and `ff` group, the measured capacitances and the measured tables. A cell with a failed point, at any of its arcs or pins, is left out of that corner's library and printed as left out, and the command exits non-zero. A measured table that a check has found wrong is listed under `[[left_out]]` in the profile with its reason, kept out of the written library, printed, and stands on `signoff/pending` with its measured value until the cause is found.

## Findings

`unsure check` plans and measures a profile as `unsure characterize` does, so a profile that has been characterised is read back from the cache, and it compares each measured table with the shipped table of the same timing group and corner. Only the points that the profile measured on the shipped grid are compared, and refinement points are not run. The compared value is the one that the library writes: the slowest side state of a delay, the worst of a constraint's states, the widest pulse.

The signed error is (shipped - measured) / measured for delay and transition, and shipped - measured in ps for setup, hold and pulse width, so a positive error means that the shipped value is the larger. For each corner, `build/findings/<corner>/` holds a CSV of the error at every point of a cell, one histogram of each arc class (clock to output, data to output, setup, hold, pulse width), a Markdown note with the median and worst error of each table and the figures of its rules, and `tables.csv`, which lists every table of the corner. The histograms have fixed bins of 5% from -50 to +50% and of 2 ps from -20 to +20 ps, and the end bins also hold every value beyond them.

Each table gets exactly one verdict. It is the first cause that a rule names, in the order of the table below. Where no rule names a cause, the verdict is `swap cannot be seen` where the swap rule says so, else `undecided` where a rule cannot decide, else no cause.

| Cause | Needs of the table | Rule |
| --- | --- | --- |
| unit scale | one point (constraints: one of at least 2 ps) | the median of shipped / measured lies within 25% of a power of ten other than one (constraints over the points of at least 2 ps only) |
| rise/fall swap | the partner table of the other edge, with a point measured in both | in both tables the swapped error is less than half the direct error, on raw values |
| transposed index | two axes of equal length and unlike values, and measured points in two rows and two columns | with the median ratio of each reading taken out (constraints: the median difference), the shipped table read with its axes swapped has less than half the median error of the direct reading |
| non-monotone row | a load axis (delay and transition only) and two measured loads in one row | along a row, between two measured loads, the shipped value falls by more than 1% while the measured value rises |
| min written as max | two or more side states at a point, and more than one point | below |

The error of a comparison is the median of |shipped - measured| / |measured| over the points, or of |shipped - measured| in ps for constraints. A defect in one shipped table must not hide a defect in its partner, so the swap rule compares the two tables of an arc on raw values. The only thing taken out is a power of ten that the unit-scale rule has named on either table, which keeps a unit-scaled partner from masking the other table. No median ratio is divided out, because it would also take out the magnitude that a swap moves between the edges. With a rise 1.3 times the fall everywhere and the shipped tables swapped, for example, the direct comparisons miss by -23% and +30% and the swapped ones match, while after each table is divided by its own median ratio (0.77 and 1.30) both directions match.

The direct comparisons set each shipped table against its own measured edge, and the swapped comparisons against the other edge. A swap is named on both tables only when both swapped comparisons have less than half the error of the direct ones. A single table that lies nearer the other edge is not named a swap. This covers a min-as-max table of one point whose shipped and measured values disagree on which edge is the larger.

A swap cannot be seen on a table where the two measured edges lie closer together than the shipped table lies to the nearer of them. The distance between the edges is the median of |other - own| / |own| (constraints: in ps), and the distance to the nearer edge is the smaller of the table's direct and swapped errors. The swap rule then gives `cannot be seen`, its figure holds both distances, and the table's verdict is `swap cannot be seen` unless another rule names a cause. We expect this on many delay tables. At tt the shipped delays are 2.1% to 6.7% faster than ours at the median, while the shipped DFFHQNx1 CLK to QN `cell_rise` and `cell_fall` lie 2.2% apart at the median. Note that a swap is named for certain only where the edges lie about three times the nearer error apart. Between once and three times, whether it is named depends on the sign of the offset, and the table can show no cause.

The transposed-index rule judges one table against itself read with its axes swapped, so the partner takes no part in it. Each reading has its own median ratio taken out (constraints: the median difference) before its error is taken. This cannot hide a transpose, because a table that is k times its own transpose is symmetric with k = 1, and it keeps a unit scale or an offset common to the table from masking one. A table that is both transposed and unit-scaled is named by the transposed-index rule whether or not the unit-scale rule names it, and its verdict follows the order.

A rule that needs a shape names nothing on a table of one point. There the transposed-index and non-monotone rules are not applicable, and the min-as-max rule is `undecided`, because a bias and a choice of state give the same value. Every constraint and pulse-width table of the CI sample has one point, so the unit-scale and swap rules are the only ones that can name a cause on them. The CI sample takes every other load at tt, so a shipped fall between two loads that it skips (DHLx2 D to Q between 5.76 and 11.52 fF, for example) is not seen in CI, and only the full profile can name it.

The min-as-max rule needs two or more side states at a point. The spread of a point is slowest less fastest, over the slowest for delays and pulse widths and in ps for constraints. The shipped bias is taken where the states agree most, as the median of shipped / slowest over the points whose spread is at most the median spread, and the residual scatter is 1.4826 times the median absolute deviation of the residuals there. A point decides only where its spread exceeds twice the scatter. The rule names the cause when, with the bias divided out, the shipped value lies nearer the fastest state than the slowest at more than half of those points. It is `undecided` where no point decides, and also where the spread varies over the table by no more than twice the scatter, because a uniform bias and a uniform choice of state give the same table. Transition tables are not judged by it, because each state's transition is written with its delay.

A table with a failed point, a measured table without a shipped table, a measured point off the shipped grid and a cell of the profile without a measured table are named and not compared, and the command exits non-zero. A transposed constraint table is never judged, because both of its axes hold the same transitions. A swap planted in the shipped DLLx1 setup tables at tt, which sit about 2 ps from ours, is named on raw values. A swap whose tables lie as far from our values as the edges lie from each other is not named. On DFFHQNx1 CLK to QN at tt the report says that it cannot be seen.

## Supplies and temperatures

Use case 2 fits each table point against supply and temperature, from runs at conditions: the tt models at one supply and one temperature, run by the tt workers with the supply and `.temp` of the condition in the deck. The shipped tt tables size the window at 0.70 V, and a condition's first window is that window times a ratio from the alpha-power form with the device threshold (alpha 1.5), or from an exponential of 30 per volt below Vth(T) + 0.05 V, times 1.4, so that the output finishes inside it. A point whose measured window lies outside 0.5 to 1.25 times its guess runs again with its measured window.

The device threshold is the constant-current threshold of `nmos_rvt` and `pmos_rvt` at one fin: the gate voltage where the drain current is 100 nA times Weff / L with the drain at 0.70 V, Weff = 2 hfin + tfin and L from the model card (335.7 nA). It is found by a DC sweep in 5 mV steps at -40, 25, 85 and 125 C, interpolated in log current, and an operating point at the 25 C threshold must draw the criterion within 1%. Vth is the mean of the two devices at 25 C and k the mean of their slopes, and extraction fails unless both thresholds fall with temperature. Measured at tt: 0.2787 V and 0.547 mV/K (`tests/test_thresholds.py` runs the sweeps again).

| Form | Serves | Fitted at each point |
| --- | --- | --- |
| t = c + K Vdd / (Vdd - Va(T))^alpha (T / 298.15 K)^m, Va(T) = Va - k (T - 25 C) | Vdd from Vth(T) + 0.07 V up | K, alpha, m, Va, c (c >= 0 for delays and slews) |
| t = A Vdd exp(b (298.15 K / T) (Vdd - Vth(T))) | Vdd at or below Vth(T) | A, b (b < 0) |

Va(T) must lie at least 0.03 V below the lowest supply that the form serves at every temperature from -40 to 125 C, or the point fails. The alpha-power fit searches alpha from 0.1 to 5, m from -10 to 10 and Va from 0 V to 1 mV below the lowest training supply (taken to 25 C), from several starts, and the best start (of both signs for a constraint) is the fit. Where it ends on one of these bounds, as the solver's active set or within a millionth of the bound's span, the point fails with the parameter, the bound and the value, because the other parameters then take up what the bound holds back. A delay or slew may end on c = 0, which is a physical floor. Each training condition must feed one form, or the plan fails with its name. Between the two ranges neither form holds. The boundary of a point is the supply in that band where the two forms differ least, and the jump and the slope ratio there are reported. The first reference document's form (c = 0, Va = Vth(T)) is fitted too and its error printed beside the gate, never gated. Because it is only compared, a bound that its fit ends on does not fail the point and is carried with the fit as text (`on_bound`).

The gate compares every kept-out condition with its direct run: a worst error of 5% or 2 ps, whichever is larger. A miss fails `unsure scale` and CI. On DFFHQNx1 the subthreshold form misses that bound at 0.225 V at both temperatures (+14.0% at 25 C and -11.4% at 85 C, mostly on the transition tables, whose training residuals reach 16%), also with 0.275 V added to its training. The subthreshold range of DFFHQNx1 is therefore refused: its runs are still made and fitted, and their error is printed as `refused` with the range's edges, but no value is served there. Served conditions start at Vth(T) + 0.07 V (0.349 V at 25 C). The CI sample, its fits and the gate's worst points are in `doc/scaling_ci.md`.

### Setup and hold over supply and temperature

A plan that names a constraint point, as the `[scaling]` table of the CI profile does, searches setup and hold of DFFHQNx1 (D rising, `rise_constraint`) at that point, 40 ps on D by 40 ps on CLK, at 9 training conditions (0.40, 0.50, 0.60, 0.70 and 0.80 V at 25 C, 0.40 and 0.80 V at 85 C, 0.55 V at -40 and 125 C) and 7 kept-out conditions (0.475 and 0.625 V at 25 C, 0.45 V at 85 C, 0.40 and 0.55 V at 55 and 105 C). The search is the one of the kit corners, with its settled reference sized at 0.70 V, where the shipped tt tables size the windows, and then at the condition's own supply, first with the delay ratio that the window guess of the conditions expects and then by the measured ratio. The shipped seed is scaled by the same measured ratio. The training conditions are searched first and fitted; a kept-out search then starts from the fitted value at its condition with the 0.375 ps half width of a plane seed, times the ratio, and widens its bracket fourfold while the bracket does not hold the pass edge. The seed moves only where the search starts: its value is still the pass edge found to 0.1 ps by runs at the condition. A constraint is fitted with the alpha-power form from 0.40 V up, with a signed offset c and a gain of either sign: the hold at this point falls from -3.1 ps at 0.80 V to -21.1 ps at 0.40 V (25 C), which a positive gain cannot follow, so both signs are fitted and the one of smaller residual is kept. The gate is 2 ps at every kept-out condition, and a miss fails `unsure scale`. Subthreshold constraints are not built. The CI figures are in `doc/scaling_ci.md`, and their cost in `doc/budget.md`.

The operating point of the hold deck at 0.55 V and -40 C converges on no rung of the ladder of the other runs, so a last rung adds a 1e12 ohm shunt from every node to ground (`Sessions`). At 0.55 V and 25 C, where both converge, the shunt moved a setup delay by 0.0002 ps.

### Scaled libraries

`unsure scale` writes a library for each named use of the locked uses file (`near_threshold_typ`, 0.45 V and 25 C, and `hot_85c`, 0.70 V and 85 C) under `build/lib/<use>/`, and one for any supply and temperature given with `--vdd` and `--temp`, named after its operating conditions. Each is written only when the gates above pass. A plan whose `training` or `constraint_training` holds the supply and temperature of a named use is refused when it is read, because signoff's runs at a use must judge points that no fit has seen. The header is the tt header with the use's supply and temperature in `nom_voltage`, `nom_temperature`, the VDD entry of `voltage_map`, `operating_conditions` and the input and output voltage levels, and the units, thresholds, templates and driver waveform of tt. The CLK to QN tables hold the fitted value at every point of the plan's 4 by 4 grid, the setup and hold groups, where the plan names a constraint point, the fitted `rise_constraint` at that point (their `fall_constraint` is not scaled yet), and the pin capacitances are run at the use itself, with windows scaled by the same ratio as the runs of the conditions.

A library is marked `extrapolated` in its comment unless the forms that serve it were trained around it. Of the training conditions of each form (the constraint form has its own), we take the nearest training temperature at or below the library's and the nearest at or above it, and the library's supply must lie within the training supplies at each of the two. A temperature outside the training temperatures of the form, or outside -40 to 125 C, is marked. With the CI plan, 0.41 V at -40 C is marked, because only 0.55 V is trained there. The mark changes nothing in the gate, which judges every kept-out condition of the served range. A condition in the band between the forms, or in the refused subthreshold range of DFFHQNx1, is refused with the range's edges and the errors measured there. Both named uses are served unmarked.

### Temperature inversion

`unsure inversion` takes the centre point of the CLK to QN table (40 ps on CLK and 5.76 fF for DFFHQNx1), where the plan holds a point at every condition, and the alpha-power fits of `unsure scale` at that point. For each output edge it searches the supply where the fitted 85 C minus 25 C difference changes sign, from Vth(25 C) + 0.07 V to 0.80 V, on a 1 mV grid and then by Brent's method inside the bracket found. The crossing of the fits is reported as the inversion supply, and fits that cross more than once in that range fail. Direct runs at 25 and 85 C then confirm it at 50 mV on each side of each edge's own crossing, rounded to 1 mV, planned and sized by the conditions campaign as its other runs are. At each confirming supply the direct difference must have the sign of the fitted one, so a fit whose crossing runs in the wrong direction fails, even where the direct signs differ on the two sides. An edge whose fits do not cross in that range is confirmed the same way at 0.40 and 0.80 V and reported as having no crossing there. The kink between the forms at the boundary of each temperature is printed with its jump and slope ratio. A failed confirming run, a failed fit at the centre point or a sign that differs fails the command, which prints `inversion: FAIL` with the edge and the supply. `doc/inversion_ci.md` reports the CI run.
