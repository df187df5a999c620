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
     - Pending, `jeslad fit-mismatch`: data made from the kit's formula must return
       A = 2.06 %·um and B = 6.3 %·um^½ within 2 %, and the fit at the chosen unit must lie
       inside its 95 % interval of a 400-sample Monte Carlo of that unit.
   * - R2
     - No ±0.5 LSB row can see the "switch width halved" fault. Halving every switch moves
       the worst systematic DNL to about −0.20 LSB, and 2000 trials of 40 samples put none
       outside the limit, so the fault could never be caught.
     - high
     - Size the switches for 0.08 LSB systematic DNL at the worst corner, and add our own
       budget rows (systematic DNL within ±0.10 LSB, INL within ±0.25 LSB) that the fault
       entry names.
     - Pending. The switch on-resistance that `jeslad size` will use is measured now by the
       switch bench rows switch_ron_p and switch_ron_n in signoff/dac10.toml, after
       extraction at every corner and temperature. The sizing itself waits for
       `jeslad size`, the budget rows for the linearity bench, and the fault for the top
       cell.
   * - R3
     - CI overruns 60 minutes on two cores if the locked 500-sample row runs in it.
     - high
     - Move the 500-sample yield to its own locked configuration run by `make mc-long`,
       let `verify` read the 40 sign-off samples, and let each spec fault name one row.
     - Partly. The locked file dac10_mc_long.limits.toml is in signoff/, and .ci/run prints
       the time of each step. The configuration, `make mc-long` and the timed full run
       wait for the top cell (pending, jeslad:mc-long).
   * - R4
     - The settling model puts the whole array's strip capacitance on the output pole and
       predicts 133 ns where a transient of the bare array settles in 74 ns.
     - medium
     - Split each strip's capacitance between its ends in the network solve and take the
       step response from its slowest poles.
     - Pending, `jeslad size` (model against a transient of the bare array within 5 %) and
       `jeslad verify` (settling within 20 % on dac10 and trim8).
   * - R5
     - `fit-mismatch` would fit sizes the kit cannot make (res_xhigh_po at w = 0.05 um
       simulates as −137 kΩ) and degenerate size sets without complaint.
     - medium
     - Reject sizes under the kit's minimum, non-positive resistance, NaN, repeated sizes
       and too few distinct sizes.
     - Pending, `jeslad fit-mismatch`: cases 0.05x4, 1x0, 1x4,1x4,1x4 and 1x4,2x8 in
       tests/cases, each of which must fail.
   * - R6
     - Seeds shared across sizes make three sizes one sample, because the kit draws in the
       same order whatever the size.
     - medium
     - Give each size its own seed range and write it to the fit file.
     - Pending, `jeslad fit-mismatch`: a test that two sizes' deviations do not correlate
       beyond chance, and that a shared seed range is refused.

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
       Our own linearity rows at VREF = 1.4 V and switch sizing for that VREF wait for the
       linearity bench and `jeslad size` (pending, jeslad:rows:vref_low).
   * - C2
     - With bit 6 and the branch series R at the array centre, a quadratic gradient leaves
       the ladder branch about 0.3 g less resistive than the thermometer legs, and every
       thermometer transition moves by a large share of the 0.10 LSB budget. The score of
       `order` would look only at INL after whole legs and would not see it.
     - Held. A scratch numpy solve of the full 88-unit network, with one placement of that
       kind and e(x) = 0.3 %·(x/xmax)², gave DNL from −0.036 to −0.114 LSB at the seven
       thermometer steps, and a worst DNL of 0.137 LSB, above the 0.10 LSB budget.
     - `jeslad order` must place the ladder units too and score a placement by its DNL and
       INL over all 1024 codes in the network model (pending, jeslad:order).
