Design review findings
======================

The plan of dac10 went through review before any block was built. Each finding below is
kept with the test or run that covers it. Where that part is not built yet the entry says
"pending" and names the part, and signoff/pending carries the same item.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The fit form σ² = A²/(w·l) + B²/w extrapolates to a negative variance. Fitted to exact
       kit sigmas at 1x4, 2x8 and 4x16 it gives A of 2.7 to 2.9 %·um (the kit has 2.06) and
       B² below zero, so the unit would be sized too short.
     - high
     - Fit absolute variance, A²·R_body²/(w·l) + B²·R_head²/w, by non-negative least squares,
       with R_body and R_head from nominal runs, and fail on a zero coefficient.
     - tests/test_mismatch.py: test_kit_formula_returns_the_kit_coefficients (data made from
       the kit's formula returns A = 2.06 %·um and B = 6.3 %·um^½ within 2 %), and
       test_committed_fit_against_the_kit (the committed fits of both devices against the
       kit's coefficients and formula). test_fit_at_the_unit_inside_its_monte_carlo_interval
       holds the fit inside a 400-draw Monte Carlo at the unit that `jeslad size` chose,
       res_high_po 1.41 × 93.6 um, and at the best res_xhigh_po unit of the device study.
       The fit form itself changed in the third review (F1 to F3).
   * - R2
     - No ±0.5 LSB row can see the "switch width halved" fault. Halving every switch moves
       the worst systematic DNL to about −0.20 LSB, and 2000 trials of 40 samples put none
       outside the limit, so the fault could never be caught.
     - high
     - Size the switches for 0.08 LSB systematic DNL at the worst corner, and add our own
       budget rows (systematic DNL within ±0.10 LSB, INL within ±0.25 LSB) that the fault
       entry names.
     - The sizing part: `jeslad size` holds the switches to 0.08 LSB of systematic DNL at
       every corner, temperature and at VREF 1.4 V, with thermometer switches of three
       ladder switches. tests/test_size.py: test_committed_sizing_meets_every_row (both
       committed sizings within every budget, 0.0792 LSB for dac10),
       test_switch_figures_pick_each_worst_in_either_order,
       test_a_real_sizing_just_inside_and_just_past_a_row and
       test_switch_runs_against_the_switch_bench (the sizing's on-resistance against the
       switch bench on the schematic within 0.1 %). The budget rows run on the extracted top
       cell at its carries, and the planted fault switch_halved, which halves every switch
       finger in layout and schematic, moves the lowest DNL at ss with low-R passives, −40 C
       and VREF 1.4 V from −0.077 to −0.159 LSB, caught by budget_dnl_low_worst under
       `signoff run` (sign-off of 1783775, 2026-12-25).
   * - R3
     - CI overruns 60 minutes on two cores if the locked 500-sample row runs in it.
     - high
     - Move the 500-sample yield to its own locked configuration run by `make mc-long`,
       let `verify` read the 40 sign-off samples, and let each spec fault name one row.
     - Partly. The locked file dac10_mc_long.limits.toml is in signoff/, and .ci/run prints
       the time of each step. The configuration and `make mc-long` are not written yet
       (pending, jeslad:mc-long). The top cell's 40 sign-off samples could not run in CI
       either: one run at every code of the extracted top cell takes 30 minutes to 2.5 hours,
       so the static rows run in signoff/dac10_static.toml outside CI (pending,
       jeslad:static:time).
   * - R4
     - The settling model puts the whole array's strip capacitance on the output pole and
       predicts 133 ns where a transient of the bare array settles in 74 ns.
     - medium
     - Split each strip's capacitance between its ends in the network solve and take the
       step response from its slowest poles.
     - The model part: tests/test_network_spice.py test_settling_matches_transient holds
       the network's settling of the 93-unit dac10 network of the committed sizing, 256 to
       768 into 1 pF, to an ngspice transient of the same network typed out by
       tests/cases/dac_network_netlist.py with kit units, within 5 % (53.163 ns against
       53.156 ns, 0.012 % apart, in a run of that test on 2026-12-24).
       tests/test_network.py test_single_pole_settling holds one pole to ln(1024)·τ.
       Pending: `jeslad verify` (settling within 20 % of the transient bench on dac10 and
       trim8, jeslad:proof:settling).
   * - R5
     - `fit-mismatch` would fit sizes the kit cannot make (res_xhigh_po at w = 0.05 um
       simulates as −137 kΩ) and degenerate size sets without complaint.
     - medium
     - Reject sizes under the kit's minimum, non-positive resistance, NaN, repeated sizes
       and too few distinct sizes.
     - tests/cases/fit_bad_inputs.toml holds 0.05x4, 1x0, 1x4,1x4,1x4, 1x4,2x8, nokit, a
       model without mismatch and garbled sizes, each of which must fail and write nothing
       (test_bad_input_fails_and_writes_nothing). A negative resistance from ngspice fails
       in test_runs_refused.
   * - R6
     - Seeds shared across sizes make three sizes one sample, because the kit draws in the
       same order whatever the size.
     - medium
     - Give each size its own seed range and write it to the fit file.
     - test_two_sizes_do_not_correlate_and_shared_seeds_do runs two sizes with their own
       seeds (correlation within chance) and with shared seeds (correlation 0.9, refused by
       the fit). test_shared_seed_range_refused refuses a plan whose ranges overlap by one
       seed, and test_fit_file_refused a fit file whose ranges do.

Second review
-------------

These cases came from a reading of the plan and the specification, with nothing simulated.
Each was checked with the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 25

   * - #
     - Case
     - What the run showed
     - Fix and cover
   * - C1
     - VREF has no lower limit. A 1.2 V reference on a 1.8 V VDD leaves the switch PMOS with
       little gate drive, its on-resistance rises, and every bench ties VREF to vdd so no
       row would notice.
     - Held in part. A 1 um pfet_01v8 at tt, 27 C, with 10 mV across it, gave 3.6 kΩ at
       1.8 V, 7.4 kΩ at 1.2 V, 13 kΩ at 1.0 V and 21 kΩ at 0.9 V (an ngspice run of the
       bare device). The rise at 1.2 V is two times, not the five times of the case, but
       it grows quickly below that. The NMOS does not change.
     - The lowest rated VREF is 1.4 V (doc/design.rst). The switch bench measures the PMOS
       on-resistance at 1.4 V at every corner and temperature (row switch_ron_p_vref_low).
       `jeslad size` sizes the switches at VREF 1.4 V as well as at vdd
       (test_committed_sizing_meets_every_row counts both in every sizing's points), and the
       worst systematic DNL of both committed sizings lies at 1.4 V (their row switch_dnl).
       Our own linearity rows at VREF = 1.4 V run on the extracted top cell: at its carries in
       CI (carries_dnl_low_vref_low and three more) and at every code in
       signoff/dac10_static.toml outside CI.
   * - C2
     - With bit 6 and the branch series R at the array centre, a quadratic gradient leaves
       the ladder branch about 0.3 g less resistive than the thermometer legs, and every
       thermometer transition moves by a large share of the 0.10 LSB budget. The score of
       `order` would look only at INL after whole legs and would not see it.
     - Held. A scratch numpy solve of the full 88-unit network, with one placement of that
       kind and e(x) = 0.3 %·(x/xmax)², gave DNL from −0.036 to −0.114 LSB at the seven
       thermometer steps, and a worst DNL of 0.137 LSB, above the 0.10 LSB budget.
     - `jeslad order` places all 93 units of the sizing (93 since review S4) and scores a
       placement by its DNL and INL over all 1024 codes in the network model, under each
       gradient. test_review_c2_centre_placement_against_the_committed_one in
       tests/test_order.py puts bit 6 and the branch R on the 17 central strips, with the
       legs dealt in mirrored pairs outside them, and asserts more than 0.1 LSB of DNL under
       the quadratic gradient: it gives 0.162 LSB. The committed placement gives 0.0020 LSB
       and is asserted below 0.1 LSB. The centre placement is one fixed construction, and
       another order of the outer pairs can bring it below 0.1 LSB (review P3).

Third review, the mismatch fit
------------------------------

Before `jeslad fit-mismatch` was finished, two fresh review passes were given its
requirement and the planned change to the fit: R_body and R_head read across the kit
model's inner nodes instead of from a straight line over two lengths, and then the fit of
the head and body variances one by one. Each worked cases in ngspice-45 and numpy. The fit
was changed for every finding below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - R_head as the intercept of R over two lengths holds 0.247 um of res_high_po's body.
       A numpy fit to exact kit variances at 1x4, 2x8 and 4x16 gave A = 2.090 %·um and
       B = 5.097 %·um^½, and a unit prediction 1.25 % high.
     - medium
     - Read R_body and R_head across the model's inner nodes in a nominal run. The run at
       twice the length checks that the head does not move by more than 0.5 % and that
       the body grows.
     - test_committed_fit_against_the_kit (R_body and R_head of every committed size within
       0.01 % of the kit's formula), test_head_split_at_its_limit,
       test_body_split_at_its_limit
   * - F2
     - The heads of res_xhigh_po are 0.1 to 0.3 % of var(R) at 1x4, 2x8 and 4x16. A fit to
       the whole variance left B anywhere from 0 to 65 %·um^½, and returned B = 0 in half
       of 20000 simulated fits. The first version of the tool failed on the README's example
       for that reason.
     - high
     - Read each draw's head and body across the inner nodes, and fit A² on the body
       variances and B² on the head variances.
     - test_committed_fit_against_the_kit[res_xhigh_po] (B within 2 % of 6.3 %·um^½), and
       the README's example, which is the committed res_xhigh_po fit
   * - F3
     - ngspice draws the two heads of res_xhigh_po apart (correlation 0.021, 0.004 and
       −0.013 at the three sizes), so a head term over all head resistance fits
       6.3/√2 = 4.45 %·um^½.
     - medium
     - The head term is R_head²/(h·w) with h heads, and a size whose heads correlate
       beyond chance fails.
     - test_committed_fit_against_the_kit[res_xhigh_po], test_two_heads_drawn_together_refused
   * - F4
     - A condition number of the design matrix could not tell a good size set from a
       degenerate one. It rated high_po 1x4, 2x4, 4x4 (unit σ known to ±42 %) like the
       xhigh make set.
     - medium
     - No condition number. With the parts fitted apart the matrix cannot be singular, and
       a set of one width or one area is refused, so that both scalings are seen.
     - test_sizes_refused (1x4,2x2,4x1 and 1x4,1x8,1x16), and the same two in
       tests/cases/fit_bad_inputs.toml
   * - F5
     - A check of the whole variance against the sum of the parts is a weak test of the
       covariance, and nothing tested each part's scaling. A head variance made to scale as
       1/w² passed at −0.7 to +1.0 standard errors, with a head scatter of 898 against 6.4
       for chance.
     - medium
     - Fail when a part's scatter about its term passes the 99.9 % point of chance, and when
       head and body correlate by more than 4/sqrt(n).
     - test_part_scatter_at_its_limit, test_head_and_body_correlation_at_its_limit
   * - F6
     - The kit's section mc has no mismatch but draws process variation per instance, 0.28 %
       at 1x4, which passes a zero-spread check.
     - low
     - Accept only a section whose name ends in _mm, and take the nominal section without it.
     - tests/cases/fit_bad_inputs.toml, sections tt and mc
   * - F7
     - ngspice takes a seed modulo 2³², so seeds 1 and 4294967297 give the same draws.
     - low
     - Every seed of every range lies between 1 and 2³¹ − 1.
     - tests/cases/fit_bad_inputs.toml, a first seed of 2147483600
   * - F8
     - The check that head and body add up to the terminal resistance could never fail,
       since both come from the same voltages and current.
     - low
     - Removed.
     - Nothing to cover
   * - F9
     - A 400-draw Monte Carlo holds σ to about ±7 %, so the unit check cannot see an error of
       1.25 % such as F1's, while the sizing needs about 2 %.
     - low
     - The check stays as asked. The fit's accuracy is held by the comparison of every
       committed size with the kit's formula (σ within 5 %) and of A and B with the kit's
       coefficients (within 2 %).
     - test_fit_at_the_unit_inside_its_monte_carlo_interval,
       test_committed_fit_against_the_kit. The weakness of the 400-draw check stays.

The review found these sound, with the figures of its own runs, none of them kept: setseed
and reset draw every instance anew and repeat exactly (instance and seed means spread as
chance, 0.95 and 0.98 of it); head and body draws are independent (correlation −0.012 and
0.003 over 40000 draws); the draws are Gaussian (skew within ±0.08); the 10 mV across each
resistor moves res_xhigh_po by under 2e-6 through its voltage coefficient; the inner-node
split matches the kit's formula at every width down to 0.35 um; and the kit's minimum width
and length, 0.35 and 0.5 um, are read correctly from its Magic device generator.

Fourth review, the sizing
-------------------------

A fresh review pass was given the requirement of `jeslad size` and its planned change: the
network model, the settling from the network's poles, the kit runs, the search order
(length, switch, VREF current) and the stale-fit rule. It worked cases in numpy and in short
ngspice-45 runs, and had the model's code at the time to read. The sizing was changed for
every finding below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Three NMOS fingers of 2 um abort the whole switch deck at tt and ff. The kit's bin for
       a 6 um nfet_01v8 fails its parameter check at −40 C ("u0 at current temperature is not
       positive"), and the op of every instance is lost.
     - high
     - The kit runs write the kit's ngspice settings (ngbehavior=hsa) as .spiceinit, as
       sign-off does. With them every finger count runs, and the on-resistance falls as 1/nf.
       Without them the bins also misread W and nf, and 8 fingers read 2 % low.
     - test_switch_runs_against_the_switch_bench: the tt table holds every finger count of
       both devices, falling with the count, one finger at three times the on-resistance of
       three, and the sizing's
       on-resistance matches the switch bench on the schematic within 0.1 %.
   * - S2
     - Wiring resistance is not in the network. 40 Ω in series with each thermometer leg, as
       much as the leg cell's own extracted wiring, raises the systematic DNL at tt from
       0.040 to 0.087 LSB with the switch then drawn, past the 0.08 LSB share.
     - high
     - The network can carry wiring in series with the thermometer legs. The sizing keeps the
       plan's split, 0.08 LSB for the switches and 0.02 LSB for wiring and heads, and the
       design notes say that the ladder branch must carry wiring matched to a leg within
       10 Ω. The total is held by our own budget rows on the extracted top cell.
     - test_wiring_in_series_with_the_legs (the leg step moves by the closed-form figure, about
       −128 times the relative wiring). The budget rows on the extracted top cell, at its
       carries (review case A2 below).
   * - S3
     - The stale-fit rule cannot see a change of the mismatch coefficients. The nominal run
       has no mismatch in it, so a kit whose body coefficient went back to 3.552e-2 (the
       value that the kit's own comment names) passes, with σ off by 1.72 times.
     - medium
     - The fit is also stale when its body or head coefficient lies more than 5 % from the
       one that the kit's model states. The committed fits agree with the kit within 1 %.
     - test_stale_fit_when_the_kit_states_other_coefficients: 3.552e-2 and ±6 % refused, and
       the head just inside and just past 5 % on both sides.
   * - S4
     - The four allocations miss a smaller one. A 9-unit branch R (three series groups of
       three in parallel) brings the worst σ(DNL) from 59 to 54 σ_u, and the block about
       5 % smaller.
     - medium
     - The search tries a 9-unit branch as well, six allocations in all. It chose the 9-unit
       branch for dac10 and trim8.
     - test_allocations_build_two_r_legs_and_an_r_branch, and
       test_committed_sizing_is_the_least_area_candidate_that_misses_nothing
   * - S5
     - The PMOS tied to equal on-resistance at tt is not always the smallest switch. With 8
       NMOS fingers, 11 PMOS fingers gave 0.0725 LSB where 10 still gave 0.0782 LSB, inside
       0.08.
     - low
     - The search starts from the equal on-resistance switch, tries the NMOS and PMOS counts
       around it apart, and keeps the narrowest cell, then the least gate width.
     - test_no_narrower_switch_meets_at_the_chosen_sizing: on a 4-bit block, every narrower
       pair up to two fingers past the chosen one misses. The search only tries three
       fingers either side of the equal on-resistance switch, which is a listed weakness.
       The chosen dac10 switch is such a pair, 11 and 13 fingers.
   * - S6
     - Choosing the switch before the VREF current can oversize the switch and name the wrong
       binding row. At w = 5.73 um the σ length gives 1.86 kΩ, no switch meets the DNL share,
       and the candidate is reported as bound by switch DNL where the VREF current would have
       lengthened the unit until area bound.
     - low
     - The length comes from σ and the VREF current together, with the switch of the last
       pass, and length and switch are taken again in turn until neither moves.
     - The candidate table: res_high_po at 5.73 um now misses only settling and area, with 10
       NMOS fingers. No test holds that case, which is a listed weakness.
   * - S7
     - The filter search leaves no settling margin and never counts the capacitor's area. The
       largest filter settled in exactly 200.0 ns, and 100 fF more wiring on OUT gave 206 ns.
     - low
     - The filter must settle within 90 % of the row and fit beside the block in the area
       row, at 2 fF/um² of cap_mim_m3_1.
     - test_largest_filter_just_settles_within_its_share: the filter settles within 90 % of
       the row and 1 % more does not.

The review found these sound: the adjoint sensitivities against finite differences (1e-6),
the first-order σ(DNL) against a 3000-sample nonlinear Monte Carlo (within 1 %), the
settling of the network's poles against an ngspice transient of the same network (100.39 ns
both), `option temp` inside .control against separate decks, and the 3.7 σ budget
(1.7e-4 failures per sample). Those runs were the reviewer's own and are not kept.

Fifth review, the placement
---------------------------

A fresh review pass was given the requirement of `jeslad order` and its planned score,
wiring estimate and search, with a prototype of the score. It worked cases in numpy on the
93-unit network of the committed sizing and ran the prototype's search. The plan was changed
for every finding below before the placements were committed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The score cannot see wiring inside the budget. A placement that the plan's search
       reached had 8.1 Ω of spread between the legs, inside the 10 Ω rule, and its own wiring
       estimate gave 0.044 LSB of DNL at step 511, past the 0.02 LSB that the sizing leaves
       for wiring and heads.
     - high
     - Each element's wiring is added to its units, and the DNL and INL that it causes on
       its own count in the score against the same aims as a gradient. The committed dac10
       placement gives 0.0021 LSB of DNL and 0.0037 LSB of INL from its wiring.
     - test_wire_share_adds_the_wire_in_series_with_each_element, and
       test_committed_dac10_placement_meets_its_aims (every figure, the wiring's included,
       within its aim).
   * - P2
     - With four series groups a leg's OUT end lands in the same channel as its switch, the
       bottom one, while the plan ran the OUT spine along the top channel. The ladder nodes
       also have heads in both channels. Neither crossing was counted, and a met3 strap over
       the array is about 5 Ω.
     - high
     - The OUT spine runs along the bottom channel, and the branch R is turned so that its
       OUT end lands there too. A net with heads in both channels has a met3 strap, 6.1 Ω for
       dac10 with its 122.2 µm units, counted in the elements whose current crosses it.
     - test_wiring_of_a_leg_in_closed_form (the track resistance of one leg),
       test_channels_and_straps_of_dac10 (the channel of every end, the straps of series 1 to
       6, and 6.1 Ω a strap), and the drawn array against the routed network in
       tests/test_array_extracted.py.
   * - P3
     - Case C2 was not one placement. Over 300 orders of the outer pairs the quadratic DNL
       ran from 0.108 to 0.282 LSB, and a descent on the pair order alone reached 0.0885 LSB.
     - medium
     - The test builds one fixed placement, written out in order.centre_placement: bit 6
       and the branch in the centre, then the legs dealt a mirrored pair at a time, the turn
       reversed each round, then the other ladder units.
     - test_review_c2_centre_placement_against_the_committed_one (0.162 LSB). C2's claim
       holds for that construction and not for every placement with bit 6 and the branch at
       the centre.
   * - P4
     - Under the quadratic gradient 288 orders of eight units lie within 1e-9 of the least
       peak, but only 32 are exactly equal, so the order printed as best turns on rounding.
     - low
     - The search over every permutation takes the first order in lexicographic order whose
       peak lies within a relative 1e-8 of the least.
     - test_least_in_both_orders (ties go to the first) and
       test_best_of_eight_is_the_least_over_every_permutation.
   * - P5
     - In the placement that the review's search reached, the smallest rise of a swap was
       8.0e-8 of the score. Six significant digits, as the sizings are written, would hide it
       from `--check`.
     - medium
     - The score is written with nine significant digits and compared with a relative
       tolerance of 1e-8.
     - test_every_swap_of_different_elements_in_the_committed_dac10_placement compares every
       swap with the recorded score as `--check` does: 4011 of 4011 raise it.
   * - P6
     - The score was only partly defined: annealing needs one number, the plan added ohms to
       a count of tracks, it gave no track spacing and no bound on the descent passes.
     - medium
     - The score is compared part by part (tracks over, ohms over, largest figure, RMS). The
       annealing uses one number in which the budget weighs a hundred times the figures,
       and only the descent, which decides the result, uses the comparison. The track pitch
       is the width plus the kit's met2 spacing, and forty passes bound the descent.
     - test_compare_in_both_orders, test_just_past_the_wiring_budget_and_the_channel,
       test_search_ends_where_no_swap_lowers_the_score and
       test_search_that_runs_out_of_passes_fails.
   * - P7
     - Parts of the issue were missing from the plan: the section 3.2 pairs, trim8, the
       errors of `--order`, `--errors` and the gradient name, the pending rows, the fault
       patch's first lines and the tests of the ideal switches.
     - low
     - All are built.
     - test_parallel_pairs_of_section_3_2, test_committed_placement_holds_its_score[trim8],
       test_bad_table_inputs_fail, test_planted_swapped_pair_is_caught and
       test_ideal_switches_against_a_network_solve.

Sixth review, the array
-----------------------

Before the array was drawn, a fresh review pass was given the requirements of the array
issue and its plan: the routing description, track widths, via counts, straps, spine, ring,
ports, the routed network and the bench. It worked cases in numpy solves of the plan's
geometry on the committed placement of the time, in Magic's full DRC on small cells drawn to
the plan, and in netgen. Every finding changed the plan before the array was committed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A strap landing outside its net's span of heads lands on nothing or on another net.
       With spans from heads only, the series 3 strap landed at strip 25 on the track of
       leg6.sw, and the series 5 strap on an empty track.
     - high
     - A strap's landing is a tap of its net's track, so the track reaches it.
     - test_strap_landings_count_as_taps_of_their_track, and
       test_committed_routing_joins_no_two_nets (no two shapes of different nets closer
       than the kit's spacing on met1, met2 or met3, for dac10 and trim8). LVS of
       dac10_array under `signoff run`.
   * - Q2
     - Via boxes flush with their metal fail Magic's rules: via.5a at a drop's end, met2.5 at
       a track's end, met3.4 around a strap's via2, and the spine needs 0.4 um to a strap.
     - high
     - Drops and tracks end 0.06 um past their vias, via2 boxes sit 0.06 um inside their
       strap, the spine is 0.5 um below the last track. trim8's straps are narrowed to its
       pitch.
     - Magic's full DRC in every build of both arrays (the layout script stops on any
       error), and the kit's KLayout deck under `signoff run`.
   * - Q3
     - Every leg was over the 20 Ω series budget, 20.7 to 24.4 Ω, because the search's
       estimate saw only the tracks, not drops, vias, exits and the spine.
     - high
     - The search ends with a swap descent on the routed network, whose budget is 20 Ω a
       leg and 5 Ω of spread over the legs and the branch. The committed placement has
       15.7 to 16.5 Ω on its legs and 19.3 Ω on the branch.
     - test_committed_dac10_placement_meets_its_aims. Extracted, the legs read 17.5 to
       18.3 Ω (test_leg_wiring_against_the_routed_network, 2026-12-25). The placement of the
       earlier sizing read up to 21.1 Ω on four legs.
   * - Q4
     - The spread of the legs and the branch was 4.77 Ω, and the wiring's DNL 0.018 LSB at a
       stand-in for the low-R corner, past the 0.015 LSB row. The ring via and stub were not
       fixed.
     - medium
     - The routed descent holds the spread (1.73 Ω committed). The exit's via is a 1.31 ×
       1 um box of 12 cuts and its stub is as wide as the pad. The row stays at 5 Ω, as the
       issue sets it.
     - The rows array_leg_match (1.8 Ω at worst) and array_dnl_high (0.0115 LSB at worst,
       ss_lowres −40 C) under `signoff run`.
   * - Q5
     - The plan defined a leg's resistance with OUT at 0 V, the bench with OUT driven; the
       two differ by 0.3 to 1.3 Ω.
     - low
     - The routed network measures as the bench does: OUT at 1 V, every port at 0 V.
     - test_network_of_one_unit_against_the_closed_form, and the extracted comparison above
       (spread 1.7 Ω in both).
   * - Q6
     - The score's strap figure (4.71 Ω) was not the drawn strap with its vias (5.3 to
       6.1 Ω).
     - low
     - The routed network takes the strap from the routing description.
     - test_committed_routing_joins_no_two_nets draws from the same description.

The review found these sound, with the figures of its own runs, none of them kept: 19 and
17 tracks against 22, no crossing of a drop, exit or strap with another net's track, the cut
counts of both vias, netgen's match of four shorted dummies, the body terminal on VSS through
the substrate with the generator's ring left out, and the tap 1.0 um from the strips.

Review cases A1, A3 and A4
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 40

   * - #
     - Case
     - Covered by
   * - A1
     - An absolute wiring row against a bare kit unit can never be met, because every unit
       carries heads and contacts.
     - The array's rows are relative: array_leg_match and the array's DNL and INL. The
       series budget is held by test_leg_wiring_against_the_routed_network, which takes the
       leg cell's extracted heads and contacts (37.9 Ω at tt 27 C) out of each leg.
   * - A3
     - The series estimate misses shared tracks and the spine.
     - `jeslad order` records and checks the routed network's figures. The comparison with
       the extracted array is test_array_linearity_against_the_routed_network: 0.0061 LSB of
       peak DNL extracted against 0.0077 LSB predicted (2026-12-25). The placement of the
       earlier sizing read 0.0094 against 0.0027 LSB, and the cause was not found.
   * - A4
     - 10 Ω on one leg costs 0.036 LSB at the low-R corner, so a 10 Ω row is looser than the
       DNL row beside it.
     - The row array_leg_match holds the seven legs and the branch within 5 Ω at every
       corner and temperature, and the routed descent holds the same 5 Ω.

Seventh review, the drive
-------------------------

Before dac10_drive was drawn, a fresh review pass was given the requirements of the drive
issue and its plan: the sizing on the extracted switch, the arrangement of the switch row, the
decoder slices, the supply sheets and the feed-drop figure. It worked cases in a nodal model of
the DAC at ss with low-R passives, in arithmetic of the feeds at ff with 1.98 V and low-R
passives, in ngspice runs of the extracted switch and of a decoder of assumed gate sizes, and
in arithmetic on the switch cell's coordinates. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A drop in µV does not weigh the outputs as the budget does. Three leg0 cells with
       7.9 Ω of private stack on each supply read exactly 70 µV and cost −0.0089 LSB, while
       5 Ω on bit0 reads 133 µV and costs 0.0001 LSB. The same 70 µV allows 2.6 Ω at ff and
       1.98 V but 3.7 Ω at VREF 1.4 V.
     - high
     - The rows stay as the issue sets them, 70 µV on each feed at every corner and at
       VREF 1.4 V. The stacks are drawn with many cuts (a bar's via rows run its whole
       length), so that no private stack comes near the figure.
     - The rows drive_vref_drop and drive_vss_drop under `signoff run`. The weighing in LSB
       is our own budget rows on the extracted top cell at its carries, which hold the feeds
       with the switches and the array since the step into 993 and code 725 joined the set
       (ninth review, F2, and review case A2 below).
   * - D2
     - A VSS strap over the NMOS half of row 1 alone, fed at its middle, reads 94 µV at its
       far end before any stack.
     - high
     - VSS is one met3 sheet over every row, with holes only for the VREF and output stacks.
       Extraction then showed the output holes, 8 µm tall in every column, choking the
       sheet's current along the row (72 µV at tt). The output stacks were cut to 2.5 µm
       and widened into the column gap. Magic's resistance extraction still read the sheet
       with holes as a tree of several times its resistance, so VSS is now drawn as two
       met3 bands along each row, clear of the stacks, joined by lanes in the column gaps.
     - drive_vss_drop under `signoff run`.
   * - D3
     - Routes from switch to port are unequal. A bit cell in row 1 crosses two empty rows
       (7.5 Ω on a 0.4 µm strap), and a fixed column pitch needs jogs of 1 to 14 µm.
     - high
     - A single switch sits in the top row, next to the jogs. Outputs rise on 1.6 µm met4
       and jog on 2.6 µm met3. The columns stand under their ports as closely as the pitch
       allows (least-squares placement in order). With the array of the later sizing the
       longest jog is 34.2 µm, 0.6 Ω of met3.
     - test_drive_outputs_stand_under_the_array_pads. No row measures the route resistance
       alone; the routes sit in the feeds-and-routes share that our budget rows on the top
       cell judge (review case A2 below).
   * - D4
     - No cut counts were given; one cut on a met4-to-met1 stack is 11.3 Ω, 301 µV at a
       bit's current.
     - medium
     - Every via row runs the length of its bar, in pieces under 3 µm so that no island
       counts as wide metal.
     - drive_vref_drop and drive_vss_drop.
   * - D5
     - A met3 VDD line over the drivers' bars crosses every VREF bar, which sits in the same
       band.
     - medium
     - VDD runs on a met2 wire down each column to the logic row's rail, landing on each
       driver's bar at its left end.
     - Magic's DRC and LVS of dac10_drive under `signoff run`.
   * - D6
     - Equal depth is not equal delay: a thermometer slice's first gate drives three copies
       and a bit's one, 37 ps apart at the decoder outputs.
     - medium
     - Each bit slice carries two more inverters with open outputs on its first gate's
       output, so that both first gates drive three inputs. The D pins' own loads (D9 feeds
       six gates, D0 one) are left to the top cell, whose bench drives them.
     - The stretch rows drive_skew and drive_delay.
   * - D7
     - The thermometer code has hazards at the major carry: legs 0 to 2 can pulse low and
       legs 4 to 6 high when D9 arrives late or early.
     - medium
     - The skew is measured here, and the glitch on the top cell by the glitch bench, which
       also records legs 0 to 2 and 4 to 6 across the carry. At tt and 27 C legs 0 to 2 dip
       by at most 2.2 mV and legs 4 to 6 rise by at most 3.3 mV, with VREF at 1.8 V and at
       1.4 V, so no hazard shows. The glitch is 1208 pV·s at VREF 1.8 V (skew 5.4 and
       −37.8 ps) and 960 pV·s at 1.4 V (skew 120 and −149 ps), and the skew's share of the
       latter is about 23 pV·s. The drawn array's capacitance sets the glitch (design notes,
       Major-carry glitch).
     - The stretch rows glitch and glitch_vref_low under `signoff run`; the design notes give
       the figures of a whole sign-off.
   * - D8
     - The k/nf wiring model holds only at the drawn finger widths.
     - medium
     - `size` never changes a finger's width (2 µm NMOS, 6 µm PMOS), only the count. The
       model was fitted at 11 and 16 NMOS and 13 and 19 PMOS fingers, and the sizing then
       chose 13 and 15, between the fitted points.
     - test_sizing_on_resistance_against_the_extracted_switch, at the committed size.
   * - D9
     - The feed figure counts the switch's own metal between its bar and its contacts,
       1 to 6 µV at a bit's current.
     - low
     - Kept: the figure leaves out only the device terminals, so it errs high by those few
       µV.
     - tests/test_drive_bench.py, the terminal cases.
   * - D10
     - The termination's always-on NMOS was placed in the top cell by an earlier plan and in
       the drive by this one.
     - low
     - It is a dac10_switch in the drive with D on VSS, as the issue asks.
     - LVS of dac10_drive.

Eighth review, the switch PMOS length
-------------------------------------

The drive's bench showed the off PMOS of every switch leaking from VREF at ff and 125 C: with
VREF at 1.98 V the 29 switches drew 433 µA with every output low, more than the 200 µA of
the iref row on their own. The planned change drew the switch PMOS longer than the minimum,
sized the switch again at that length, and added the leakage of every off finger to the VREF
current that `jeslad size` predicts. A fresh review pass was given the requirements (the
architecture's sections on the block, its budget and sign-off, the locked limits and the
sizing of that time) and this change. It worked cases in one-finger ngspice runs of the kit at
every corner and temperature, in a nodal model of the whole DAC with the switch resistance
and leakage at every code, and in driver transients. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The planned 0.18 µm is exactly where two of the kit's length bins meet for a 6 µm
       pfet_01v8 finger, and ngspice picks the bin from how L is written. Written as 0.18 the
       finger leaks 5.81 nA at ff and 125 C, written through a parameter 8.14 nA, and at ss,
       −40 C and VREF 1.4 V its on-resistance reads 1184.1 Ω in one bin and 1205.3 Ω in the
       other, which moved the worst systematic DNL of an 18-finger switch from −0.0746 to
       −0.0756 LSB, across the 0.075 LSB share.
     - medium
     - The PMOS is drawn at 0.175 µm, inside one bin. It leaks 17.6 nA a finger at ff and
       125 C, against 1.0 µA at 0.15 µm.
     - test_switch_lengths_inside_one_model_bin in tests/test_size.py, which reads the kit's
       bins.
   * - E2
     - The change planned about 0.44 µm of cell width a finger. The kit's rules give a
       finger pitch of L + 0.28 µm, so a longer L widens every finger.
     - low
     - The switch cell draws every finger at max(L, 0.185) + 0.29 µm rounded up to 0.01 µm,
       0.48 µm at both 0.15 and 0.175 µm, so the longer PMOS adds width only through its
       count. The area model follows the drawn cell.
     - The area row of dac10 under `signoff run`, against the sizing's estimate.
   * - E3
     - If the drive grows wider than the array, its columns leave their ports and the
       routes between the cells differ in length. 0.0036 LSB of DNL per ohm of mismatch on
       a thermometer leg.
     - open
     - The top cell straps every output with one length of met4, and the drive's jogs stay
       on wide met3.
     - The linearity rows of the extracted top cell.
   * - E4
     - The k/nf wiring term of `size` was fitted at 0.15 µm.
     - open
     - The contacts and diffusion strips, which that term holds, are drawn the same at
       0.175 µm.
     - test_sizing_on_resistance_against_the_extracted_switch, at the new size.
   * - E5
     - The n-well to substrate diode of the switch wells is not in the kit's MOSFET models.
     - low
     - Not estimated. Its current flows from VREF only through the wells' own junction.
     - Not covered. Listed in the closing note of the issue that made the change.

The review found these sound, with the figures of its own runs, none of them kept. With the
leakage added at every code, the worst point of the iref row stays at ff and −40 C for every
length from 0.17 µm up, where an off finger leaks less than 0.2 nA. At ff and 125 C the
leakage adds at most 10.4 µA at the worst code. The leakage moves every low leg and every
high leg alike, so it shifts the output and its gain but leaves the endpoint DNL and INL
unchanged. With VREF at 1.4 V the off PMOS gate sits above its source and a finger leaks
0.0015 to 0.0031 nA, so taking the figure at vdd errs high. The termination's NMOS is never
off. The larger PMOS gate slows the switch output by under 0.2 ns at ss.

Ninth review, the static rows in CI and outside it
--------------------------------------------------

This review came after the change was built, not before. The review pass read the change as
it stood in 7c41ddb. The change splits the static rows. The specification's rows at every code
run in signoff/dac10_static.toml outside CI, because one extracted run of 1024 codes takes
30 minutes to 2.5 hours, and CI holds our own budget rows on the carries bench, whose code set
is chosen where the systematic error peaks. A fresh review pass was given the issue, the
architecture's sections on the block, its budget and sign-off, the locked limits and the
change. It worked cases in the network model of the sizing and in ngspice runs of a copy of
the schematic netlist, with feed resistors and a short added to its own copies, and simulated
nothing extracted. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - CI had no gate on the VREF current, and the 72 codes of the set read it 13 % low. The
       current peaks where the bits alternate, not at a carry: on the schematic at tt and
       27 C it is 112.09 µA at code 555 against 97.12 µA at 479, the highest code of the set.
       At ff and 125 C, with the off switches' leakage, it peaks at 469.
     - medium
     - Codes 469 and 555 are in the set, the carries bench prints the highest VREF current
       over it, and the row carries_iref holds the specification's 200 µA limit there at
       every corner and temperature. The specification's iref row still needs every code.
     - test_iref_highest, test_iref_limit and test_set_holds_the_models_extremes in
       tests/test_carries.py, and carries_iref under `signoff run`.
   * - F2
     - A resistance in series with VREF, shared by every switch, moves the step into 993 and
       the INL at 597, 725 and 853 most, and the set held none of them. On the schematic at
       ss with low-R passives, −40 C and VREF 1.4 V with a 4 Ω feed, the full bench read INL
       −0.2670 LSB at 597, past budget_inl_low, and the carries −0.2279 LSB. The seventh
       review's D1 and review case A2 had said that the carries rows weigh the feeds.
     - medium
     - Codes 725 and 993 are in the set, so the step into 993 is judged. D1 and A2 now say
       what the set holds. The drive's feeds are still held in µV by drive_vref_drop and
       drive_vss_drop.
     - test_set_holds_the_models_extremes holds the set's figures within 0.002 LSB and 5 %
       of the model's over every code, for NMOS of 30 to 60 Ω, PMOS 1 to 4 times it and VREF
       feeds up to 2 Ω. test_carries_alone_miss_the_feed shows that the 72 carries alone
       miss it. Larger feeds and a PMOS stronger than the NMOS are listed misses of
       test_past_the_spread.
   * - F3
     - The set's INL is a lower bound. Where the low bits err with mixed signs, the worst
       INL sits at a code with mixed low bits. With short_spec on the schematic at tt and
       27 C the full bench read INL −0.931 LSB at 126 and +0.917 LSB at 961, the carries
       −0.498 and +0.502 LSB. Over 40 mismatch samples of the model the set missed the
       extremes by up to 0.041 LSB.
     - medium
     - Said in the design notes (Linearity benches). The fault is still caught, by its DNL.
       The mismatch rows stay on every code outside CI.
     - Not covered by a test of the set. The systematic case is held by
       test_set_holds_the_models_extremes.
   * - F4
     - No configuration reaches SIGNOFF PASS with every row of the specification.
       signoff/dac10.toml has no linearity bench, and dac10_static.toml has never run whole,
       its mismatch rows never at all. The pending rows gave no figure. VREF 1.4 V had no
       monotonic row in CI.
     - high
     - The release gate is both configurations run whole, dac10_static.toml with
       `--release`. The pending rows give the figures of the single runs made so far. CI
       has carries_monotonic_vref_low.
     - signoff/pending and the README, and carries_monotonic_vref_low under `signoff run`.
       The whole static run is pending (jeslad:static:figures).
   * - F5
     - CI's time with the carries bench had not been measured on a clean clone.
     - low
     - Measured and given in the README, Run time.
     - The clean-clone CI run named there.

The review found these sound, with the figures of its own runs, none of them kept. At six
points (tt 27 C, ss with low-R passives at −40 C and VREF 1.4 V, ff 125 C, ss with low-R
passives 125 C, ff −40 C at 1.4 V, tt 125 C at 1.4 V) the carries gave the full bench's four
figures on the schematic to six decimals. At all 24 points of the sizing the model's worst
step and worst INL lie in the set, except dnl_max at 125 C, on the step into 1023, which is
less than 3e-6 LSB above the held step into 896. The off switches' leakage depends only on
each switch's own state, so DNL stays in its classes. A strap, an open or a series fault on
one element shows at its own carry, and the three faults of the top cell move held codes
(msb_inl INL −1.1985 LSB at 128, short_spec DNL −1.000 LSB at 2, switch_halved −0.1489 LSB
at 64, in the model). Over the mismatch samples the set always held dnl_min.

Tenth review, the extracted top cell made fast to simulate
----------------------------------------------------------

One code of the linearity bench on the extracted top cell cost 2 to 8 s. The planned change
had two parts: `pivrel=1e-12` beside `klu` and `rshunt=1e12` in the linearity and carries
benches, and every transistor of the block at 0.175 µm, the switch NMOS, the driver and the
decoder gates, where they were at 0.15 µm (Simulation cost of the extracted top cell in the
design notes). A fresh review pass was given the architecture, the locked limits and the
change before it was built. It worked cases in ngspice runs of single devices of the kit at
every corner and at −40 to 27 C, in Magic and netgen builds of the switch and the drive at
the new lengths, in `jeslad size` with the new constants, and in runs of the existing
extraction of the top cell with the lengths edited, at all 24 points of the specification
over 16 codes each, all in a scratch folder that is not kept. Its findings and what became
of them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - layout/gates.tcl drew each poly column from its centre less and plus half of L and
       snapped both edges to the 5 nm grid. At 0.175 µm both edges fall halfway between grid
       points, so of the drive's 72 gate columns 9 came out 0.17 µm and 9 came out 0.18 µm,
       2.9 % off and, at 0.18 µm, in the kit's next length bin. netgen found the drive's
       netlists different.
     - high
     - gates.tcl snaps the left edge and adds L, as the switch cell already did.
     - LVS of dac10_drive and dac10 under `signoff run`, which compares sizes within 1 %.
   * - T2
     - The lengths are shared with trim8, whose sizing changes too: 5 NMOS fingers instead
       of 4, and with it its placement and every emitted view of both blocks.
     - medium
     - Both sizings, placements and every emitted view are built again and committed.
     - The [[rebuilt]] entries of signoff/dac10.toml under `signoff run`.
   * - T3
     - The margin at ff and −40 C is narrow: 0.165 and 0.17 µm NMOS still fall back to gmin
       stepping with 5.6 to 18 kΩ loads (58 to 119 mV across the device). 0.175 µm converged
       in about 10 iterations at every load from 100 Ω to 1 TΩ at tt, ss and ff from −40 to
       −30 C.
     - low
     - 0.175 µm, the shortest length with room, written in the design notes.
     - test_short_sweep_holds_the_mended_counts in tests/test_simbench.py, at tt 27 C and at
       ff −40 C on the built extraction, and every cold point of the carries bench under
       `signoff run`.
   * - T4
     - The speed goal is not reached. On the 77 carries codes tt 27 C took 19.6 iterations a
       code and 125 C about 26, at 29.5 ms an iteration with two runs at once.
     - medium
     - Not fixed. The figures and what stands in the way are in the design notes, and the
       target stays open.
     - `make bench-sim`; pending, jeslad:static:time.

The review found these sound, with the figures of its own runs. With the lengths at 0.175 µm
in the existing extraction, pivrel 1e-12 against the default gave OUT within 66 nV at all 24
points over 16 codes each, identical answers in 4 mismatch samples, within 1 nV on a second
extraction numbered otherwise, no singular matrix, and no fallback, where the default fell
back on 1 to 13 codes of 16. At 0.175 µm every point solved by Newton in 13 to 27 iterations
a code. The on PMOS never fell back at any length from 0.15 to 0.2 µm. The switch with 12
NMOS fingers at 0.175 µm reads 0.4 to 3.3 % above 11 at 0.15 µm (50.68 Ω against 50.42 Ω at
ss with low-R passives and −40 C), an off NMOS finger leaks 0.17 nA instead of 0.55 nA at ff
and 125 C. In the existing extraction with the lengths edited and a twelfth finger copied,
the systematic DNL at ss with low-R passives, −40 C and VREF 1.4 V moves from −0.0769 to
−0.0773 LSB and its INL from −0.1308 to −0.1277 LSB, and the VREF current at ff and 125 C from
138.87 to 138.80 µA. The driver's delay rises 15 to 22 %, to 315 ps at ss and
125 C. 0.175 µm lies inside one length bin for every width used. The switch cell keeps its
outline, and the planted fault switch_halved does not depend on L or the finger count. The
review did not check an RC extraction of the new switch, a build of the new top cell, the
feed drops, the dynamic benches or the full 1024-code form.

Review case B2
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 40

   * - #
     - Case
     - Covered by
   * - B2
     - The cost was measured at one point, over codes that cross no major carry, and ff at
       −40 C ran 3.1 times slower than tt. A test on that range would still pass if gmin
       stepping came back at the carries or at the slow point.
     - `make bench-sim` runs codes 0 to 191 at tt and 27 C and at ff and −40 C.
       test_short_sweep_holds_the_mended_counts in tests/test_simbench.py runs codes 60 to 67
       and 124 to 131 at both points on the extraction of the built top cell, and fails on a
       single fallback to gmin stepping or on more than 16 and 30 Newton iterations a code.

Eleventh review, the short form of the linearity bench
------------------------------------------------------

CI cannot run every code of the extracted top cell at 24 points and over 40 samples, so the
plan was to judge every static and mismatch row of the specification on a short form of the
linearity bench: the 77 carries codes, DNL and reversals over the 39 steps whose both codes
are simulated, and INL over every code of a transfer rebuilt from the set (Linearity benches
in the design notes). A fresh review pass was given the requirement and the plan before the
short form was built. It wrote its own nodal model of dac10 with a resistance for each unit,
each switch copy's PMOS and NMOS and both feeds, held it to `jeslad.network` within 57 pV, and
worked cases in that model over 200 mismatch samples (unit σ 0.1607 % from the sizing, with
and without 2 % on the switches, an assumed figure), in every-code ngspice runs of the
schematic at six points and in two runs of the extracted top cell over codes 0 to 31, 544 to
575 and 1023, all in a scratch folder that is not kept. It did not run the kit's Monte Carlo
or any leakage case. Its findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 25

   * - #
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the PMOS and NMOS unequal the low bits do not add, and the rebuild spreads the
       difference over each segment. It missed the INL of a rebuilt code by up to 0.0015 LSB
       at tt and 27 C and 0.0046 LSB at ss with low-R passives, −40 C and VREF 1.4 V on the
       extracted cell. Nominal extremes sit on simulated codes, but under mismatch they move,
       and with 0.05 Ω in each feed 42 of 200 model samples missed inl_max by more than
       0.001 LSB (worst 0.0020 LSB) and 9 missed inl_min, on the optimistic side (worst
       0.0015 LSB).
     - high
     - Not fixed by the set. A fully simulated first segment (22 codes more, about a quarter
       of the short form's time) brought the miss to 0.0003 LSB without feeds but left
       0.0017 LSB with them. The rebuild stays, the misses are listed, and a miss past
       0.01 LSB fails. The rows that read the rebuilt INL keep at least 0.7 LSB of margin.
     - test_mismatch_samples in tests/test_linearity_short.py (40 model samples, listed
       misses); test_short_form_from_the_full_runs and test_short_runs_against_full_runs in
       tests/test_linearity_forms.py, at every point and sample of `make static`.
   * - R2
     - The step into 16 + 32m is not the twin of the step into 16 once the switches differ,
       because a low bit's step grows with the number of switches on VREF. The step into
       1008 was 0.0009 to 0.0049 LSB above the step into 16 on the schematic, and under
       mismatch the highest step is often such a step near the top, which the set read low
       (6 of 200 samples by more than 0.001 LSB, worst 0.0018 LSB).
     - high
     - The low carries at the top of the range are in the set: 1007, 1008, 1011, 1012, 1015,
       1016, 1019, 1020 and 1021, so 86 codes and 45 judged steps. The review's model then
       missed DNL by at most 0.00001 LSB over 200 samples.
     - test_code_set and test_every_step_has_its_twin in tests/test_linearity_short.py; the
       model's mismatch samples and the tables of both forms list no DNL miss.
   * - R3
     - The plan named the VSS feed, but the model spread of the set's test had only a VREF
       feed. With a VSS feed the nominal INL extremes leave the set (1 Ω moved inl_min from
       609 to 576 at tt, 27 C and VREF 1.4 V, and the rebuild missed it by 0.009 LSB).
     - medium
     - The model test puts both feeds in: the network between VREF and VSS is one
       conductance G at a code, so the voltage across it is VREF / (1 + (R_ref + R_ss) G)
       and OUT sits R_ss G times that above VSS. The gate holds feeds up to 0.2 Ω on VREF and
       0.1 Ω on VSS, about twice what the extracted cell shows; past it the misses are listed.
     - test_feeds_against_a_direct_solve, test_set_holds_the_models_extremes and
       test_past_the_spread in tests/test_linearity_short.py.
   * - R4
     - A code costs 0.47 to 0.49 s and a run 7 s to load, so the short form's 64 runs take
       about 2840 CPU-seconds, 24 minutes on two cores, and CI would take about 95 minutes.
     - medium
     - The build and the tests were cut and the tests run beside sign-off; the short form and
       the drive stay over their lines of the budget (README, Run time).
     - The clean-clone CI of 8095bcc on two cores, 2934 s (README, Run time).
   * - R5
     - The set's model test allowed 0.002 LSB and 5 % of the figure, with no mismatch and no
       VSS feed, and the short-against-full test could only cover the runs that `make
       static` had made.
     - low
     - The model test holds 0.001 LSB and 0.1 µA, with both feeds and 40 mismatch samples,
       and `make static` ran whole before the tables were committed.
     - tests/test_linearity_short.py and tests/test_linearity_forms.py.

The review found these sound, with the figures of its own runs. Both forms take the endpoint
LSB from simulated codes 0 and 1023. With equal switch resistance the rebuild and the twins
are exact under unit mismatch, every difference over 200 samples being 0.00000 LSB. At every
nominal point it ran, six on the schematic and three model cases, the short form gave the
every-code figures within 0.00001 LSB, because the extremes sit on set codes. The switches'
own nonlinearity added nothing it could measure (the schematic's rebuild error at tt and 27 C,
0.00116 LSB, lies below the linear model's at the same on-resistance). The VREF current stays
on the set: 555 and 469 lie within 0.007 µA of each other and the next codes 1.2 µA lower, and
in no sample did the every-code peak exceed the set's by 0.01 µA. No reversal was missed.

Review case B1
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 40

   * - #
     - Case
     - Covered by
   * - B1
     - The every-code bench cannot fit a 2-core CI, even at its aim. At 0.25 s a code its 52
       runs alone take 222 CPU-minutes.
     - CI runs the short form of the linearity bench and holds every static and mismatch row
       of the specification on it at every point and over 40 samples; `make static` runs
       the full form. The clean-clone CI on two cores is quoted in the README (Run time), and
       tests/test_linearity_forms.py holds the short form to the full form at every point
       and sample that both have run.

Review case A2
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 40

   * - #
     - Case
     - Covered by
   * - A2
     - The switches took more than their share once extracted, and the budget had no share
       for the feeds and the routes between cells.
     - The sizing part: `jeslad size` builds its switch table as sign-off simulates the
       extracted cell and holds the switches to 0.075 LSB of DNL and 0.17 LSB of INL.
       test_sizing_on_resistance_against_the_extracted_switch compares its on-resistance
       with the switch bench on the extracted cell at tt and 27 C. The feed part: the rows
       drive_vref_drop and drive_vss_drop, 70 µV at every corner and temperature and at
       VREF 1.4 V, under `signoff run`. The whole part: the budget rows on the extracted top
       cell, measured at its carries at every corner and temperature with VREF at vdd and at
       1.4 V (carries_dnl_low_vref_low and the others, sign-off of 1783775, 2026-12-25),
       whose set holds the step and the code where a shared VREF feed errs most since the
       ninth review (F2). At
       ss with low-R passives, −40 C and VREF 1.4 V the switches' share is −0.0746 LSB of DNL
       in the model of `size`, the extracted array's own DNL lies between −0.0008 and
       0.0074 LSB, and the whole top cell reads −0.0769 LSB, so the array, the feeds and the
       straps add 0.0023 LSB at the worst step. The rows at every code run outside CI in
       signoff/dac10_static.toml. Its single run at that point on 2026-12-25 (`signoff sim`
       of the linearity bench) read the same −0.07688 LSB of DNL at the step into 64 and
       −0.13084 LSB of INL at code 576 over all 1024 codes.

Review case B5
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 40

   * - #
     - Case
     - Covered by
   * - B5
     - The drift figure is below the solver's tolerance. VREF follows the supply and the
       units drift together, so at code 1023 only the ladder's current through the
       termination switch moves OUT, by well under a microvolt, under ngspice's default vntol
       of 1 µV.
     - The drift deck sets vntol to 1e-9 V and reltol to 1e-6. Its tolerance run at tt and
       at ff (design notes, Full-scale drift) gave 0.196253 µV and 0.09968 µV, the same to
       six digits at every setting from the defaults to 1e-10 and 1e-7, so halving the
       committed pair moves the figure by under a millionth, and a hundred times tighter ff
       falls back to gmin stepping. The hand calculation from the termination's current and on-resistance
       at −40 and 125 C gives 0.31 µV at tt, against 0.196 µV on the extracted cell and
       0.313 µV on the schematic, each of the same sign
       (tests/test_dynamic_model.py).

Later finding, the output filter
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 40

   * - #
     - Case
     - Covered by
   * - L1
     - The largest filter fails the 200 ns settling row on the extracted top cell at ss with
       high-R and high-C passives and 125 C.
     - A reported run, not repeated or kept here. The README and the design notes (Sizing)
       say so.
