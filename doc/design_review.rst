Design review findings
======================

UNSURE searches constraints by bisection, fits delays over supply and
temperature, and runs every point in ngspice under a count limit, so most
failure cases found in the plan concern the search, the fits and the run
budget. The plan was examined once before design work (entries R1 to R12
and M1 to M6, from *Design review of the architecture*) and a second time
from the plan and the specification alone (S1 to S5, the cases of the second review,
where nothing was simulated). Every fix below is part of the design in
*UNSURE architecture*, except the S rules, which the pending rows carry
until their parts are built.

Each entry names what covers it. Where its part is not built yet, that is
the row of ``signoff/pending`` that stands for it, and the row is replaced
by a test or run in the change that builds the part.

First review
------------

R1 to R12 are serious, M1 to M6 are minor.

.. list-table::
   :header-rows: 1
   :widths: 5 32 33 30

   * - Entry
     - Failing case
     - Fix in the design
     - Covered by
   * - R1
     - DFFHQNx1 setup at 0.30 V (D rising, 40 ps slews, 0.72 fF). The
       planned fixed 500 ps reference was already 10.5% into the pushout,
       so setup came out about 95 ps optimistic.
     - The reference is taken at the far end of a bracket that scales with
       the settled delay and must agree within 1% with a run at twice that
       offset. The bracket doubles at most three times, then the point
       fails.
     - ``tests/test_constraint.py``: a reference that keeps moving widens
       its bracket three times and then fails the point, and one that
       moves once widens once. ``tests/test_constraint_sweep.py`` settles
       the DFFHQNx1 setup reference at 0.30 V.
   * - R2
     - Fourteen halvings sized for the widest 0.7 V bracket leave a
       3.4 ps step at 0.30 V. The unscaled 16 ps neighbour bracket misses
       neighbours that differ by about 400 ps there.
     - The halving count is ceil(log2(width / 0.1 ps)), fixed before the
       search. First and neighbour brackets scale with the settled-delay
       ratio.
     - ``tests/test_constraint.py`` (halving count just past a power of
       two) and ``tests/test_constraint_sweep.py``, where a sweep in 0.5 ps
       steps agrees with the bisection within 2 ps at 0.70 V and at
       0.40 V (DFFHQNx1 setup, D rising, 40 ps slews).
   * - R3
     - With k refined on each arc, least squares returns -k and the same
       curve. A flipped sign of k leaves the inversion supply of DFFHQNx1
       CLK to QN (near 0.61 V) where it was.
     - Vth and k come from device runs, extraction fails unless k > 0, and
       both stay fixed in every arc fit.
     - ``tests/test_thresholds.py``: a device whose threshold rises or
       stays flat with temperature fails with its name, and the sweeps of
       ``nmos_rvt`` and ``pmos_rvt`` at tt give Vth and k with an
       operating point at the 25 C threshold within 1% of the criterion.
       The fitted forms take k as given. The ``flipped_k`` ``[[fault]]``
       of ``signoff/unsure-uses.toml`` moves the crossings of the fits to
       0.418 and 0.441 V, and the inversion check fails it
       (``doc/inversion_ci.md``).
   * - R4
     - The lowest training supply (0.30 V) lay above the 0.28 V threshold
       and no point kept out of the fit lay below 0.475 V, so a wrong
       subthreshold branch passed every gate.
     - Training at 0.20 and 0.25 V at 25 and 85 C, a point kept out of the
       fit at 0.225 V, and each form fitted on its own side of Vth(T)
       before the boundary is found.
     - ``unsure scale`` in CI trains at 0.20, 0.25 and 0.275 V at 25 C
       and 0.15 and 0.20 V at 85 C, fits each form on its own side and
       keeps 0.225 V out at both temperatures. The form misses there, so
       that range of DFFHQNx1 is refused with its error printed
       (``brief:scaling:DFFHQNx1/subthreshold``).
       ``test_positive_subthreshold_slope_fails_its_point``.
   * - R5
     - A transposed read of the shipped tables was caught by no check,
       because signoff reads the kit tables itself and the findings gate
       did not run in CI. On constraint tables both axes span 5 to 320 ps,
       so a swap shows nothing there.
     - The median of measured against parsed shipped tables is a CI gate
       on every arc of the CI sample whose axes differ. The planted fault
       names DFFHQNx1 CLK to QN at tt.
     - ``unsure check-median`` in CI (median at most 25% at tt, ff and
       ss) and the off-grid interpolation of ``tests/test_tables.py`` on a
       table whose corners all differ. The fault
       ``tests/faults/transposed_index.patch`` swaps the axes of every
       square shipped table in the reader, and signoff's faults check
       requires ``unsure check-median`` to fail with it.
   * - R6
     - With the step tied to a 5 ps input edge, a 0.40 V run took 14,416
       time points and 126 s, and 0.30 V runs did not finish. CI came to
       several times its 60 minutes on 2 cores.
     - KLU and Gear in every deck, input edges resolved by PWL
       breakpoints, and a maximum step of 1/200 of the expected settled
       window. The budget counts runs and states the measured time per
       run.
     - ``tests/test_simulation.py::test_quarter_step_agrees`` (within
       0.2% at 0.7 V) and the run budget note with its measured time per run.
       At the lower supplies: ``brief:review:R6-low-supply-step``.
   * - R7
     - Fourteen fixed halvings, two bracket ends and a reference make 17
       runs a point, not about 10.
     - The search stops on resolution (9 halvings from a neighbour's
       bracket, about 12 runs with the references), and settled values
       are shared between points.
     - The run counts that ``unsure characterize`` prints, and the runs a
       point in the run budget note.
   * - R8
     - Scaled libraries that keep the TT header's 0.7 V and 25 C fail the
       condition check of signoff at near_threshold_typ (voltage) and
       hot_85c (temperature).
     - The nominal conditions, ``voltage_map``, ``operating_conditions``
       and the input and output voltage groups carry the use's own supply
       and temperature. Thresholds, units, templates and the driver
       waveform stay from TT.
     - ``tests/test_scaled_library.py`` compares the scaled header of each
       named use with the locked uses file, and ``signoff run
       signoff/unsure-uses.toml`` in CI judges the scaled DFFHQNx1 libraries
       at both uses. The other five cells stand on
       ``brief:corner:near_threshold_typ`` and ``brief:corner:hot_85c``.
   * - R9
     - With DFFHQNx1 and DHLx2 alone, Yosys ``clockgate`` converted no
       flops and raised no error. A DFFHQNx1-only library stopped
       ``dfflibmap`` on a latch.
     - ICGx2 joins the CI sample at tt, ff and ss. The timed path and the
       mapped design follow the library's content, and ``clockgate`` must
       convert a nonzero count where an ICG is present.
     - ICGx2 and DHLx2 are in the CI profile and in ``signoff/unsure.toml``
       at tt, ff and ss. ``unsure check-mapping`` runs in CI on every
       written library and fails when ``clockgate`` converts nothing where
       an ICG is held (``tests/test_mapping.py``, an ICG without its enable
       pin flag and a library with no sequential cell). ``unsure
       check-path`` times the path in CI.
   * - R10
     - The shipped DFFHQNx1 tt tables are 7 to 9% faster than ngspice
       while ICGx2 side states differ by about 1%, so the min-as-max rule
       would flag every table without ``when``.
     - The table's median ratio is removed first. The rule decides only
       where the side-state spread exceeds twice the residual scatter and
       reports ``undecided`` elsewhere.
     - Built in ``unsure check`` (``doc/method.md``, "Findings").
       ``tests/test_findings.py``: a min-as-max case whose spread lies
       within twice the scatter is ``undecided``
       (``test_min_as_max_spread_within_the_scatter_is_undecided``), a
       real one under a uniform 25% offset is named and its clean twin is
       not, with the states in both orders
       (``test_min_as_max_planted_and_clean``).
   * - R11
     - A limit of 200,000 time points let a stalled 0.40 V run take about
       29 minutes and 1 GB. One 0.30 V run with all nodes saved held
       156 MB.
     - Runs halt at 20 times the expected count and never past 100,000.
       Only probed nodes are saved and each plot is destroyed after
       reading. The limit is a count so that results do not depend on the
       machine's speed.
     - ``tests/test_simulation.py::test_halted_run_fails_and_is_not_cached``
   * - R12
     - Fitting constraints at every point over 24 conditions is about a
       million runs, days rather than the stated hours.
     - Constraints are fitted on the 3 by 3 subgrid, and the full run is
       budgeted in run counts (about 100,000 and 130,000 for use cases 1
       and 2).
     - ``doc/full_run_tt.md`` and ``doc/full_run_ff.md`` state the run
       counts of use case 1. Use case 2 stands on
       ``brief:usecase:2-full-run``.
   * - M1
     - The operating point of the prepared DFFHQNx1 fails with the default
       solver because of 1e-5 ohm straps, and a deck at 0.55 V and 25 C
       stopped with "timestep too small".
     - KLU in every deck, then a fixed ladder of gmin and source stepping.
     - ``tests/test_simulation.py::test_operating_point_tt`` solves the
       operating point of all six cells of the first release at tt, and
       ``::test_operating_point_0p55v`` and
       ``::test_clock_to_output_at_0p55v`` run DFFHQNx1 at 0.55 V.
   * - M2
     - The cache key left out the measurement code and the count limit,
       so a fixed bug or a planted fault under ``unsure/measure/`` would
       read stale entries.
     - Both are part of the key, and halted or interrupted runs are not
       cached.
     - ``tests/test_simulation.py::test_measure_change_misses_cache``
   * - M3
     - The ranking compared percent with picoseconds.
     - Each error is divided by its own bound before ranking.
     - ``brief:usecase:4-rank`` and ``brief:fault:best-as-worst``
   * - M4
     - The ICG enable hold looked only at the GCLK rise, so a pulse that
       rose on time and then collapsed passed.
     - GCLK must stay above 90% of VDD until CLK falls. S1 tightens this.
     - ``tests/test_latch_gate.py``: a GCLK pulse that rises on time and
       collapses fails the enabling condition.
   * - M5
     - The subthreshold sign could not be identified because s and n
       entered only as s/n.
     - One slope b for each point, which must come out negative. S5 adds
       the temperature term.
     - ``test_positive_subthreshold_slope_fails_its_point`` in
       ``tests/test_forms.py``.
   * - M6
     - The signoff time was understated, at 30 transients or more for each
       cell and corner.
     - About 50 s of CPU for each cell-corner is budgeted and measured in
       CI. If signoff stalls at near_threshold_typ, the ``[spice]`` options
       of the uses configuration set Gear.
     - ``signoff run signoff/unsure-uses.toml`` in CI. On the scaled DFFHQNx1
       libraries of both uses it took 14 s (27 s of CPU) and did not stall,
       so the uses configuration sets no ``[spice]`` option
       (``doc/scaling_ci.md``).

Second review
-------------

These cases were found by reading the plan, and nothing was simulated.
All five hold for the plan as written and all are serious, because each one
lets a wrong number pass a gate or be written. None of their parts is built
yet, so each rule below goes into the design with its part and stands on
the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Entry
     - Failing case
     - Rule for the design
     - Covered by
   * - S1
     - The flop pass condition asks only that QN reaches the captured
       level in time. With a 320 ps clock slew, D can change while the
       master is still partly open, and QN reaches the level and then
       falls back, so hold is written too small. For ICG pulse width with
       CLK high for 20 ps and a 30 ps CLK to GCLK delay, CLK has fallen
       before GCLK rises, and the 90% condition tests nothing.
     - A flop output must keep the captured level until the next active
       edge. ICG GCLK must exceed 90% of VDD and stay there until the fall
       of CLK has propagated to it.
     - The flop part is built. A candidate offset passes only when the
       output keeps the captured level from its crossing to the end of the
       run, 2.5 windows after the later of the clock and data edges
       (``tests/test_constraint.py``, an output that captures and falls
       back). For the ICG enable and test pins, GCLK must pass 90% of VDD
       before CLK falls and stay above it until then, so a runt pulse
       fails (``tests/test_latch_gate.py``). The ICG pulse width search
       is built with the same rule: GCLK must pass 90% of VDD before the
       fall of CLK has reached it and stay above it until CLK falls, and a
       GCLK that rises only after CLK has fallen fails
       (``tests/test_pulse_width.py``, the gated-clock cases). A clock
       pulse that never crosses the delay threshold fails the width.
   * - S2
     - Settled values are shared by clock slew, load and data edge, but
       latch setup is judged on D to Q, which follows the data slew. With
       25 ps settled at 5 ps data slew and 60 ps at 320 ps (example
       figures), the 5 ps point may borrow 66 ps as its limit and its
       setup comes out too small with no error.
     - Latch setup shares a settled D to Q value only between points that
       also have the same data slew.
     - Built. The latch setup reference is keyed by the data transition
       (``tests/test_latch_gate.py``).
   * - S3
     - The cause rules ignore the accepted netlist offset. Measured rise
       and fall of 40 and 48 ps against correct shipped tables of 50 and
       60 ps name a rise/fall swap that does not exist. A table off by
       1000 with the usual 0.8 offset has a ratio of 800, which the unit
       rule does not accept.
     - A swap must match in both directions, and the unit rule accepts
       ratios within 25% of a power of ten. The median ratio common to both
       edges was first divided out before the swap rule; that hid a real
       swap (W2 below), so pairs are now compared on raw values with only a
       named power of ten taken out, and an offset as large as the gap
       between the edges reads as a swap that cannot be seen.
     - Built in ``unsure check``. ``tests/test_findings.py``: measured
       40 and 48 ps against shipped 50 and 60 ps name no swap
       (``test_offset_common_to_both_edges_is_no_swap``), a table 800
       times too large is a unit error and 740 and 760 times fall on
       either side of the limit (``test_unit_scale_at_the_limit``), and a
       swap is judged from both tables (``test_swap_planted_and_clean``).
   * - S4
     - Both fitted forms keep one sign at every supply, while setup and
       hold can change sign between supplies. At 0.225 V a 15 ps setup
       grows to about 1.5 ns, where 2 ps is about 0.1%, tighter than the
       time-step error allowed.
     - Each constraint point gets a fitted signed constant. Constraints are
       fitted, and compared at points kept out of the fit, at 0.40 V and
       above only, still to 2 ps. Subthreshold constraints are listed as
       not built.
     - ``unsure scale --profile ci`` in CI (``doc/scaling_ci.md``) fits
       and gates the rise_constraint of DFFHQNx1 setup and hold at 40 by
       40 ps at 7 kept-out conditions, and ``tests/test_forms.py`` fits a
       constraint that changes sign. The subthreshold constraints stand on
       ``brief:review:S4``, pulse width on ``brief:usecase:2-pulse-width``,
       and the other constraint points and cells on
       ``brief:usecase:2-full-run`` and ``brief:usecase:2-cells``.
   * - S5
     - One b for each point stands for s/(n kT/q), which falls about 17%
       from 25 to 85 C. A single A and b then miss the 0.20 and 0.25 V
       training points at 25 and 85 C by over 7% and the 0.225 V point
       at 25 C by about 9%. The only 85 C point of CI near threshold is
       0.25 V, where b has little effect, so CI can pass while the full
       run fails.
     - The subthreshold exponent is b (298.15 K / T) (Vdd - Vth(T)). A
       point kept out of the fit at 0.225 V and 85 C is added to the CI
       and full runs.
     - ``unsure/scaling/forms.py`` writes the exponent so, and the CI
       sample keeps 0.225 V out at 25 and 85 C. There the form misses the
       bound (+14.0% and -11.4%), so the subthreshold range of DFFHQNx1 is
       refused with that error printed (``doc/scaling_ci.md``,
       ``brief:scaling:DFFHQNx1/subthreshold``).

Review of the search and step change
------------------------------------

The search and step rules were changed after the first CI measured 226
CPU minutes, and the change was read once more from the plan, the code
and the run budget note, with nothing simulated. C1 to C3 are serious.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Entry
     - Failing case
     - Fix in the design
     - Covered by
   * - C1
     - DFFHQNx1 hold, D rising, 320 ps clock and 5 ps data transition at
       tt, bracket -4.9 to 27.1 ps. The failing end captures on time and
       then falls back, so its delay lies under the limit like the
       passing end's. Interpolation would place the next offset outside
       the bracket, and keeping ends by the sign of the delay would write
       the failing offset.
     - Ends are kept by the pass condition alone. Regula falsi is used
       only when the failing end captured, kept its level and was pushed
       out past the limit. Level conditions bisect.
     - ``tests/test_constraint.py``: a failing end that captures on time
       and falls back, ends that both lie under the limit, and a search
       judged on a level all bisect and end on a passing offset.
   * - C2
     - The 226 CPU minutes held no use-case-2 run and no refinement, and
       the planned scaling sample alone would take about 46 CPU minutes.
     - Use case 1 gets at most 40 minutes of CI on 2 cores. The scaling
       sample is chosen by count when use case 2 is built.
     - The run budget note (``doc/budget.md``): the whole ``.ci/run`` on
       a clean clone on two cores before and after the change, with the
       run counts and CPU minutes of each cell and measurement. The
       searches and the step brought the sample to about 45 minutes of
       characterisation on two cores, so the CI profile was cut by named
       counts, which the note lists with their reasons.
   * - C3
     - The step was checked only at windows of 70 ps or more, where the
       window over 200 is already 0.35 ps. A floor binds on ICGx2 CLK to
       GCLK at ff (an 18 ps window).
     - The step is at most a twentieth of the expected output transition,
       and the floor is set by runs at a quarter of the step where it
       binds most.
     - ``tests/test_step.py``: ICGx2 CLK to GCLK and DHLx2 D to Q at ff
       and DFFHQNx1 CLK to QN at tt, all at 5 ps and 0.72 fF, within 0.2%
       or 0.1 ps of a run at a quarter of the step, an ICGx2 enabling
       setup at ff whose last bracket keeps its verdicts at a quarter of
       the step, and the step rule at a window on each side of the floor
       and at a transition that sets the ceiling. The figures are in the
       run budget note.

Review of the use-case-2 plan
-----------------------------

The use-case-2 plan was rewritten with device thresholds, fit ranges,
grids and a CI scaling sample, read once more (U1 to U5, U5 from runs at
the table's corners) and again after the offset and threshold were added
to the alpha-power form (V1 to V3). All eight are serious.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Entry
     - Failing case
     - Fix in the design
     - Covered by
   * - U1
     - With k flipped, m can turn negative and the fitted 85 C over 25 C
       ratio can still cross 1 near 0.58 V, in the wrong direction,
       while the direct signs differ on the two sides.
     - At each confirming supply the direct sign must equal the fitted
       sign, and an arc without inversion is confirmed at 0.40 and
       0.80 V.
     - ``unsure inversion --profile ci`` in CI (``doc/inversion_ci.md``),
       and the ``flipped_k`` ``[[fault]]`` of ``signoff/unsure-uses.toml``,
       which it fails with the fitted and direct signs opposite below each
       false crossing. ``tests/test_inversion.py`` fails a made fit whose
       crossing runs the wrong way and confirms a fit without a crossing at
       0.40 and 0.80 V.
   * - U2
     - The inversion is taken at 40 ps and 5.76 fF, which the CI subgrid
       does not hold.
     - The CI sample adds the centre point at every condition.
     - The ``[scaling]`` table of ``profiles/ci.toml`` holds the centre
       point, and ``unsure scale`` fits and gates it in CI
       (``tests/test_campaign.py``, ``test_ci_plan_holds_the_sample``).
       ``unsure inversion --profile ci`` takes the inversion there in CI
       (``doc/inversion_ci.md``).
   * - U3
     - Neither form covers Vth(T) to Vth(T) + 0.07 V, and a condition
       there would have been served 17% off.
     - A condition in the band is refused, and one band point at 25 and
       85 C is run and printed beside the gate.
     - ``unsure scale`` in CI runs 0.30 V at 25 C and 0.275 V at 85 C and
       prints both forms' errors there (``doc/scaling_ci.md``). A
       kept-out condition in the band fails the plan
       (``test_kept_out_condition_in_the_band_fails``).
   * - U4
     - 0.25 V at 85 C fed neither form and was dropped after its runs.
     - Training supplies follow Vth(T), and a condition in neither range
       fails the plan.
     - ``test_training_condition_in_neither_range_fails_with_its_name``
       in ``tests/test_campaign.py`` and
       ``test_condition_feeding_neither_form_fails_the_plan`` in
       ``tests/test_forms.py``.
   * - U5
     - The alpha-power form with the device threshold missed 15 of 70
       points at the table's corners, worst -11.5% at 320 ps, 0.72 fF,
       0.45 V and 85 C.
     - The form fits its own Va and an offset c at each point; the
       simple form is fitted and printed beside the gate.
     - The gate of ``unsure scale`` in CI at the corner points (worst
       -3.07%, ``doc/scaling_ci.md``), and
       ``test_simple_model_keeps_the_device_threshold_and_no_offset``.
   * - V1
     - With k flipped in Vth(T), the CI plan stopped in the planner, so
       the fault was caught, but not by the inversion check.
     - The planted patch flips k where the fitted forms apply the
       temperature shift, and the fault expects the inversion check's
       own message.
     - The ``flipped_k`` ``[[fault]]`` of ``signoff/unsure-uses.toml``
       expects ``inversion: FAIL`` from ``unsure inversion --profile ci``
       on a copy with ``tests/faults/flipped_k.patch`` applied. That run
       is in ``doc/inversion_ci.md``.
   * - V2
     - A fit with Va = 0.31 V passes a bound set by the lowest training
       supply but is undefined at the 85 C band point.
     - Va(T) lies at least 0.03 V below the lowest served supply at every
       temperature from -40 to 125 C, or the point fails.
     - ``test_va_margin`` in ``tests/test_forms.py``, just inside and
       just past the margin for delays and for constraints at -40 C.
   * - V3
     - No kept-out condition tested the temperature term where it is
       large.
     - Kept out also at 0.35 and 0.45 V at 85 C and at 0.40 V at 55 and
       105 C.
     - The ``[scaling]`` table of ``profiles/ci.toml`` and the gate of
       ``unsure scale`` in CI.

Repairs of use case 2 after the review of every cell
----------------------------------------------------

These cases were seen on a clean clone of the CI sample, or shown on the
project's own functions with made figures. G1 to G6 are serious.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Entry
     - Failing case
     - Fix in the design
     - Covered by
   * - G1
     - With every kept-out run at 55, 85 and 105 C failed, the delay gate
       judged 2 of 8 conditions, printed "0 past" and wrote both scaled
       libraries before the command exited 1.
     - The gate passes only when every kept-out condition of the served
       range was compared at every point and table. It prints the
       conditions and points it compared, and no library is written
       otherwise.
     - ``test_gate_fails_and_writes_no_library_when_kept_out_conditions_were_not_compared``
       and ``test_gate_fails_when_one_table_of_one_condition_was_not_compared``
       in ``tests/test_campaign.py``.
   * - G2
     - With a true Va of -0.10 V the alpha-power fit stopped at Va = 0,
       alpha and c took up the rest, the gate passed, and the fitted
       inversion moved from 0.6186 to 0.5677 V.
     - A fit whose best start ends on a bound of alpha, m or Va fails its
       point with the bound named. A delay or slew may end on c = 0. The
       simple fit, which is only compared, carries its bounds, printed and
       written to ``fits.csv``.
     - ``test_fit_on_a_bound_fails_naming_it``,
       ``test_fit_just_inside_its_bounds_passes``,
       ``test_best_start_on_a_bound_fails`` and
       ``test_simple_fit_on_a_bound_is_marked_not_failed`` in
       ``tests/test_forms.py``.
   * - G3
     - The ``extrapolated`` mark took the training supplies and
       temperatures as two separate ranges, so 0.41 V at -40 C, trained at
       0.55 V only, was served unmarked, 8.4% off a direct run.
     - A condition is unmarked only where its supply lies within the
       training supplies of its form at the training temperatures on each
       side of it. The gate still judges every kept-out condition of the
       served range, marked or not.
     - ``test_mark_takes_the_training_temperatures_on_each_side`` and
       ``test_constraint_mark_takes_its_own_training`` in
       ``tests/test_scaled_library.py``.
   * - G4
     - A plan with 0.45 V at 25 C in its training passed the plan check, and
       signoff's runs at the use then judged points the fits had seen.
     - The plan reader refuses a training or constraint training condition
       that is the condition of a named use in the locked uses file.
     - ``test_plan_trained_at_a_named_use_fails`` and
       ``test_plan_beside_or_kept_out_at_a_named_use_loads`` in
       ``tests/test_profile.py``.
   * - G5
     - The scaled libraries held setup and hold as tables of one point at
       40 by 40 ps, which OpenSTA applied at every transition, and a falling
       D got no check.
     - The scaled libraries hold no constraint table until the 3 by 3
       subgrid of both data edges is fitted. The constraint gate stays in
       CI.
     - ``test_written_use_holds_the_fitted_values`` in
       ``tests/test_uses.py`` and the ``brief:corner`` rows of
       ``signoff/pending``.
   * - G6
     - The flipped-k fault expected ``inversion: FAIL``, which a failed fit,
       a failed run or a second crossing prints too. Once G2 was built, the
       old patch, which flipped k in the fit as well, was caught by alpha
       and Va ending on their bounds.
     - The fault expects a line that only the sign comparison prints, and
       the patch flips k where the alpha-power form evaluates Va(T), so the
       fit and its guards stay whole.
     - ``test_flipped_k_fails_the_inversion_check``,
       ``test_only_the_sign_comparison_prints_the_fault_line`` and
       ``test_fault_entry_expects_the_sign_comparison_line`` in
       ``tests/test_inversion.py``, and the ``flipped_k`` ``[[fault]]`` of
       ``signoff/unsure-uses.toml`` in CI.
   * - G7
     - ``unsure scale --vdd 0.33 --temp 25`` refused the band after 1,639 s
       of runs, ``--vdd -1`` and ``--vdd nan`` exited after the campaign
       with no verdict, and ``--temp 400`` ended on a missing pin
       capacitance. The band refusal labelled the 0.225 V figure as
       measured in the band.
     - A garbled condition exits 2 at parsing, and a use is checked
       against the plan after the device sweeps and before the campaign.
       A use where a run fails is refused with the run named. Errors
       measured in the band and in a refused range are labelled apart.
     - ``test_condition_in_the_band_is_refused_before_any_run``,
       ``test_garbled_condition_exits_2_before_anything_runs`` and
       ``test_condition_where_a_run_fails_is_refused_with_the_run_named``
       in ``tests/test_campaign.py``, and
       ``test_use_in_the_refused_range_is_not_labelled_as_the_band`` in
       ``tests/test_uses.py``.

Repairs of the command line and the runs
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Entry
     - Failing case
     - Fix in the design
     - Covered by
   * - K1
     - ``unsure characterize --cells DLLx1`` with a profile without DLLx1
       ended in a KeyError traceback.
     - A cell outside the profile is refused with the profile's cells
       named, exit 2.
     - ``test_cell_outside_the_profile_is_named_with_the_profile_cells``
       in ``tests/test_command_line.py``.
   * - K2
     - ``--jobs 0`` or ``-2`` recursed until RecursionError.
     - Every ``--jobs`` refuses a count below 1 at parsing, and the pool
       refuses it when called directly.
     - ``test_jobs_below_one_are_refused_at_parsing``,
       ``test_check_path_refuses_jobs_below_one`` and
       ``test_pool_refuses_fewer_than_one_worker`` in
       ``tests/test_command_line.py``.
   * - K3
     - Two characterisations of one build folder crashed one of 15 pairs
       on the fixed temporary name of the library.
     - The library, results table, findings and scaling tables are written
       under a temporary name of their own and renamed.
     - ``tests/test_whole_files.py``.
   * - K4
     - A worker that could not load libngspice or make its run folder ended
       in BrokenProcessPool, and the cause was never printed.
     - The worker keeps its start failure and raises it with its first
       run, and the command names it on one line, exit 2.
     - ``test_missing_libngspice_is_named`` and
       ``test_run_folder_that_cannot_be_made_is_named`` in
       ``tests/test_command_line.py``.
   * - K5
     - A cache entry ``{"figures": {}}`` was used and moved a written
       setup value from 41.9882 to 41.994 ps.
     - Each measurement names its figures, and an entry that lacks one is
       garbled, named and run again.
     - ``test_entry_without_a_figure_of_its_measurement_runs_again`` in
       ``tests/test_reliability.py``.
   * - K6
     - A profile with a TOML syntax error was reported without its file,
       and a profile arc that the cell does not hold wrote an empty
       library with exit 0.
     - The profile reader names the file, and refuses an arc the cell does
       not hold, a name given twice and a list given as a string.
     - ``test_profile_syntax_error_names_its_file``,
       ``test_arc_that_the_cell_does_not_have_fails`` and
       ``test_garbled_profile_lists_fail_with_the_file`` in
       ``tests/test_command_line.py``.
   * - K7
     - The ``deck_hash`` column of the results changed with the build
       folder's path, unlike the cache key.
     - The deck is hashed with the build folder replaced by the cache's
       token.
     - ``test_deck_hash_holds_no_build_folder_or_checkout`` in
       ``tests/test_cache_move.py``.
   * - K8
     - A build folder that could not be written ended in an OSError
       traceback.
     - The command names the error on one ``unsure:`` line, exit 2.
     - ``test_build_folder_that_is_a_file_is_named_on_one_line`` in
       ``tests/test_command_line.py``.

Repairs of the findings rules
-----------------------------

A copy of the shipped tt library with defects planted in tables that the
CI sample measures was given to ``unsure check``. F1 to F5 are serious.
W2 is the case of the review of every cell in *Design review of the
architecture*.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Entry
     - Failing case
     - Fix in the design
     - Covered by
   * - F1
     - With the transition tables of one arc planted together, one
       transposed and its partner unit-scaled, the transposed table scored
       about equally transposed and direct and got no cause.
     - The transpose rule judges its own table only, with the median ratio
       of each reading taken out. A unit scale is named first in the order.
     - ``test_transposed_table_beside_a_unit_scaled_partner`` and
       ``test_table_both_transposed_and_unit_scaled_is_named_in_the_fixed_order``
       in ``tests/test_findings.py``.
   * - F2 (W2)
     - An arc whose rise is 1.3 times its fall, with the shipped tables
       swapped, matches in both directions once each table is divided by
       its own median ratio.
     - Pairs are compared on raw values, with only a power of ten that the
       unit-scale rule named on either table taken out.
     - ``test_swap_of_rise_1_3_times_fall_is_named`` and
       ``test_swap_takes_out_a_power_of_ten_named_on_either_table`` in
       ``tests/test_findings.py``.
   * - F3
     - On one-point constraint tables, a min-as-max table was named a
       rise/fall swap where shipped and measured disagreed on which edge
       is the larger.
     - A swap needs both swapped comparisons under half the direct ones.
       Rules that need a shape name nothing on a table of one point.
     - ``test_min_as_max_on_one_point_is_not_a_swap`` and
       ``test_rules_that_need_a_shape_name_nothing_on_one_point`` in
       ``tests/test_findings.py``.
   * - F4
     - With one common median divided out, a pair where only one table lay
       nearer the other edge was named a swap.
     - Each table's own swapped and direct errors are compared, and both
       must pass.
     - ``test_swap_needs_both_swapped_comparisons`` and
       ``test_swap_at_half_the_direct_miss`` in ``tests/test_findings.py``.
   * - F5
     - A whole-table swap of DFFHQNx1 CLK to QN cell_rise and cell_fall at
       tt was not named and the table showed no cause, because the edges
       lie within 4% of each other.
     - Where the measured edges lie closer together than the table lies to
       the nearer edge, the swap rule gives ``cannot be seen`` and the
       table's verdict is ``swap cannot be seen``.
     - ``test_swap_of_clock_to_qn_says_it_cannot_be_seen`` and
       ``test_swap_cannot_be_seen_just_past_the_edges_apart`` in
       ``tests/test_findings.py``. Naming the swap stays a listed miss,
       ``miss:test:findings/swap/dffhqnx1-clk-qn-tt``.
   * - F6
     - A non-monotone row planted between two loads that the CI sample
       skips at tt (DHLx2 D to Q) was not seen in CI.
     - The sample's limit, not a rule's. The full profile names it.
     - ``test_non_monotone_row_of_the_full_grid_is_named`` and
       ``test_ci_sample_does_not_see_a_fall_between_loads_it_skips`` in
       ``tests/test_findings.py``.

Run sizes from the cell's own runs
----------------------------------

A copy of the shipped tt library with defects planted in tables that the
CI sample measures stopped ``unsure check``. Z1 and Z2 are serious. Z2 is
W4 of the review of every cell in *Design review of the architecture*.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Entry
     - Failing case
     - Fix in the design
     - Covered by
   * - Z1
     - A DFFHQNx1 CLK to QN ``fall_transition`` divided by 1000 put the
       step ceiling near 0.001 ps, every CLK to QN run and 4 setup-search
       runs halted, and every DFFHQNx1 table came out not compared.
     - The points of an arc run in rings from the largest point, and a
       window or transition more than 4 times from the prediction of the
       arc's own measured points is replaced by it. The first point holds
       its transition at 10 ps or more, so its step never goes below the
       floor.
     - ``test_transition_table_in_ns_is_measured_and_named`` in
       ``tests/test_planted_tables.py``.
   * - Z2 (W4)
     - ``cell_rise`` and ``cell_fall`` multiplied by 1000 gave windows of
       47 to 54 ns, every run halted, and the arc was never compared.
     - A first point whose window is longer than a probe's runs the probe
       first, later points take the predicted window, and constraint,
       pulse-width and capacitance searches wait for their delay arc and
       are bounded by it.
     - ``test_delay_tables_a_thousand_times_too_large_are_measured_and_named``
       in ``tests/test_planted_tables.py``.
   * - Z3
     - A wrong table could change a measured figure through its run sizes.
     - Sizes from the prediction give the figures of the right sizes within
       the step's own tolerance. A changed shipped delay or transition
       table re-runs its arc, because the run sizes are part of the cache
       key.
     - ``test_wrong_delay_table_gives_the_figures_of_the_right_one`` in
       ``tests/test_planted_tables.py``, on one delay point and its setup.
   * - Z4
     - The bound needs limit cases, the choice of the nearest point and
       garbled input.
     - A guess within 4 times stands, one past it is replaced, the nearest
       measured point predicts, and garbled figures fail.
     - ``tests/test_sizing.py``, and
       ``test_every_shipped_guess_stands_against_the_shipped_values`` in
       ``tests/test_sizing_replay.py``, which holds the CI and full grids
       of the kit's correct tables inside the bound.
   * - Z5
     - A halted run failed its point at once.
     - A halted or unfinished run is run once more with the prediction, 4
       times its window or a probe's sizes, and a second failure fails the
       point. A run sized again is not counted as failed.
     - ``test_halted_run_is_retried_once_with_the_prediction`` and
       ``test_first_point_halted_is_retried_with_a_probe`` in
       ``tests/test_sizing.py``.

Review of every cell, the fit rules and use cases 3 and 4
---------------------------------------------------------

W1 to W5 are the serious entries of that review in *Design review of the
architecture*. G1 to G4 above cover its fit rules.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Entry
     - Failing case
     - Fix in the design
     - Covered by
   * - W1
     - CI could not hold the constraint tables that the scaled libraries
       were to carry: the four tables on the 3 by 3 subgrid at 16
       conditions are about 6,600 runs.
     - The CI scaled libraries hold no constraint table, CI keeps its
       centre-point constraint gate, and the path at the uses is an
       unconstrained arrival, outside CI.
     - G5 above and ``doc/budget.md``. The path at the uses waits for the
       fits of DHLx2 and ICGx2 (``brief:path:named-uses``).
   * - W2
     - Each table divided by its own median ratio hid a swap of an arc
       whose rise is 1.3 times its fall.
     - Pairs are compared on raw values, with only a named power of ten
       taken out.
     - F2 above.
   * - W3
     - A Dask worker with several threads would drive one ngspice session
       from each.
     - The pool refuses a worker with more than one thread before any job
       is sent.
     - Not built: ``brief:pool:dask``.
   * - W4
     - A delay table 1,000 times too large at the first corner run halted
       every run, and the arc was never compared.
     - The first point is sized from a probe where the shipped window is
       longer than a probe's, and a halted run is retried once.
     - Z2 above.
   * - W5
     - The analytic study had no subthreshold training of its own and
       trained at a named use.
     - The study fits on the 25 C training supplies of use case 2, which
       leave out the named use.
     - Not built: ``brief:usecase:3-analytic``.
   * - B1
     - Setup and hold written on the outer 2 by 2 subgrid missed direct
       runs by up to 7.2 ps between their points.
     - A subgrid table gains shipped indices until checks at cell centres
       and edge middles hold 5% or 2 ps.
     - ``tests/test_default_constraints.py``, ``tests/test_between.py``.
