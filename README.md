# jeslad

jeslad sizes a segmented resistor DAC from its matching budget and proves the sizing on
SKY130. It has two halves. The tool is a Python package with the command `jeslad`
(`fit-mismatch`, `order`, `size`, `emit`, `verify`, `check-layout`). The blocks are the DACs
that the tool sized, drawn in Magic, netlisted from xschem and signed off. The first release
is the tool and one laid-out 10-bit DAC, dac10: three thermometer-coded MSBs over a 7-bit
R-2R ladder, built from res_high_po units.

The cells of dac10 and its top cell are built: the leg switch with its gate driver
(dac10_switch), one thermometer leg of eight resistor units with end dummies and a guard
ring (dac10_leg), the whole resistor array of 82 units (dac10_array), the drive
(dac10_drive), which holds the thermometer decoder, the ladder bit path and the 29 switches,
and dac10, which places the array over the drive. All are sized by the tool. Of the tool,
`fit-mismatch`, `size`, `order`, `emit` and `check-layout` are built; `verify` is not built
yet and says so. signoff/pending lists everything of the specification that is still open.

## Set-up

The project needs the open-source flow of this machine on PATH (Magic, Netgen, xschem,
ngspice and KLayout), the sky130A kit under `$PDK_ROOT` (default /opt/pdk), Python 3.11 or
newer, and `signoff`, the sign-off command that judges DRC, LVS, extraction and the
specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands on signoff/pending.

dac10 is signed off by signoff/dac10.toml in two forms of its linearity bench. CI runs the
short form, 86 codes around the carries, which holds every static and mismatch row of the
specification at every point and over the 40 samples. `make static` runs the same
configuration with the full form, every code, as the release run; its 64 linearity runs take
minutes each at the cost that `make bench-sim` measures. A release needs `make static` run
whole with `--release` (`make static STATIC_FLAGS=--release`), ending in SIGNOFF PASS.

    make          # builds every layout and netlist from source, then runs sign-off
    make test     # installs the tool in build/venv and runs its tests

`make` writes everything under build/: the mismatch fits in build/fits, the sizings in
build/design, GDS and Magic views
in build/gds and build/mag, netlists in build/netlist, and sign-off's reports in
build/signoff/dac10. `bash .ci/run` runs both commands the way CI does and prints the time
of each step.

## Fitting the kit's mismatch

`jeslad fit-mismatch` measures the mismatch of a kit resistor from fixed-seed Monte Carlo in
ngspice, on the kit's combined library, section tt_mm. Sizes are width × length in um. Each
size is drawn `--runs` times over `--instances` copies (100 by default), so the run below
takes 4000 draws of each size. The fit is written to design/fits/DEVICE.toml, or to `--out`.

    $ jeslad fit-mismatch --device res_xhigh_po --sizes 1x4,2x8,4x16 --runs 40
        size, um     R, ohm  sigma, %  fit, %  draws
             1x4     8508.9    2.2514  2.2695   4000
             2x8     8281.7    1.1372  1.1408   4000
            4x16     8153.8    0.5799  0.5732   4000
    A = 4.6227 %·um (95 %: 4.5638 to 4.6808)
    B = 6.3597 %·um^0.5 (95 %: 6.2787 to 6.4396)
    wrote design/fits/res_xhigh_po.toml

That is the run that wrote the committed design/fits/res_xhigh_po.toml, made on 2026-12-24
in build/venv on an 8-core machine, in 8.5 s of wall time (progress lines on standard error
left out). A is the body's coefficient and B the head's, so that
var(R) = A²·R_body²/(w·l) + B²·R_head²/(h·w), with h heads. The kit's own figures are
4.64 %·um and 6.3 %·um^½. `make` refits both devices into build/fits, and sign-off fails when
a committed fit differs from its rebuilt copy. After a change that moves a fit,
`make update-fits` copies the new ones into design/fits. doc/design.rst explains the method.

The command refuses a size under the kit's minimum, a repeated size, fewer than three sizes,
sizes of one width or one area, a section whose name does not end in _mm, a model that does
not vary, and a failed or garbled ngspice run. It then writes nothing.

## Sizing the DAC

`jeslad size` reads the fits in design/fits and sizes a segmented DAC against its rows. It
runs the kit in ngspice at the four corners of the specification and three temperatures,
solves the DAC as a network of its units and switches, and tries every fitted device, each
of the kit's fixed widths and six ways to build the ladder's top bit and branch. It prints
the chosen sizing with each predicted figure at its worst case, the largest output filter
that still settles, and the best candidate of every device.

    $ jeslad size --bits 10 --therm 3 --vref 1.8 --load 1p --dnl 0.5 --inl 1.0
    dac10: 10 bits, 3 thermometer, 82 units of res_high_po 1.41 x 122.2 um, top bit 2, branch 4
    switch: NMOS 12 x 2 um, L 0.175 um, PMOS 13 x 6 um, L 0.175 um; thermometer legs three in parallel
    row          predicted     limit  unit  worst case
    sigma_dnl      0.09998       0.1  LSB   step 895 to 896, tt 27 C
    sigma_inl        0.106       0.2  LSB   code 575, tt 27 C
    switch_dnl     0.07462     0.075  LSB   ss_lowres -40 C, VREF 1.4 V
    switch_inl      0.1349      0.17  LSB   ss_lowres -40 C, VREF 1.4 V
    iref             147.7       200  uA    ff -40 C, VREF 1.98 V
    settling         97.75       200  ns    ss 125 C, VREF 1.62 V
    area             41448     60000  um2
    largest output filter: 1.41 pF of cap_mim_m3_1, 705 um2, settling within 90 % of its row
    device study:
      res_high_po: 1.41 x 122.2 um, top bit 2, branch 4, 41448 um2, meets every row
      res_xhigh_po: no sizing meets every row; area binds, 131.7 % over at 5.73 x 123.2 um, top bit 2, branch 9 (also over: settling 75.2 %)
    wrote design/dac10/sizing.toml

The filter is the network model's figure, with the MIM at its nominal density. On the
extracted top cell at ss with high-R and high-C passives and 125 C, 1 pF with the 705 um2
filter fails the 200 ns settling row.

That run wrote the committed design/dac10/sizing.toml on 2026-12-25 (`make sizing` into
build/design, copied by `make update-sizing`) on an 8-core machine (progress lines on
standard error left out). `--bits 8 --therm 2`
sizes trim8 the same way. The limits of the VREF current, settling and area rows are
options (`--iref 200u`, `--settle 200n`, `--area 60000`), and the random and switch budgets
are shares of the DNL and INL rows. The sizing file holds the unit, the allocation of units,
the switch, each row with its worst case, σ(DNL) and σ(INL) at every code, the systematic
figures at every corner, temperature and VREF, the predicted settling at every corner and
temperature with VREF at vdd, and the device study. With `--cache DIR` the
command keeps the output of every kit run in DIR and reads it back for a later run of the same
deck. The key is the deck, the kit's ngspice settings, the ngspice binary and the contents of
every model file that the deck includes, so a changed kit or simulator runs the deck again.
`make` keeps them in build/cache/ngspice, where trim8 reuses the unit and switch runs of dac10.

The command fails when no candidate meets every row, and names the row that binds and by
how much. It also fails on a missing or garbled fit, and on a stale one: a fit made by
another ngspice, one whose first size the kit no longer simulates to the recorded
resistance, or one whose coefficients are more than 5 % from those that the kit's model now
states. `make` sizes dac10 and trim8 into build/design, and sign-off fails when a
committed sizing differs from its rebuilt copy. `make update-sizing` copies new sizings into
design/. doc/design.rst describes the model and the results.

## Ordering and placing the units

`jeslad order` prints the ordering table of the reference paper, recomputed: eight units
with errors of −7 to +7 %, the consecutive, symmetric and the paper's order with the INL
after each segment, and the best order that it finds. `--gradient quadratic` or `both`
changes the errors, `--errors` and `--order` give them or an order directly, in % and as
positions from 1.

    $ jeslad order --units 8 --gradient linear
    8 units, linear gradient, g 7 % at the ends
    errors by position (linear), %: -7.00 -5.00 -3.00 -1.00 +1.00 +3.00 +5.00 +7.00
    best order by every permutation; peaks are the largest |INL| of every error set
    consecutive  order 1 2 3 4 5 6 7 8   peak 16.00 %
    ...
    paper's new  order 6 1 8 3 5 2 7 4   peak 4.00 %
                 linear    taken +3.00 -7.00 +7.00 -3.00 +1.00 -5.00 +5.00 -1.00   INL +3.00 -4.00 +3.00 +0.00 +1.00 -4.00 +1.00 +0.00

It ends with the parallel and series pairs of the paper's section 3.2.

`jeslad order --place design/dac10/sizing.toml` places every unit of the sizing in one row
with two dummies at each end. It scores a placement in the DAC's network model by the peak
DNL and INL over every code under a linear and a quadratic gradient of 0.3 % and under the
wiring that the placement needs. The search ranks placements with a fast series estimate of
the wiring and ends with a swap descent on the routed network, the same routing that
`jeslad emit` draws, solved as resistors. It writes design/NAME/placement.toml. `--track`
and `--sheet` set the width and sheet resistance of the channel tracks (1 um and the kit's
met2 figure by default). The run that made the committed dac10 placement, with
`--out build/design/dac10/placement.toml`, printed this before the file was copied into
design/dac10:

    search: seeded annealing of pair swaps and swap descent on the series estimate, then swap descent on the routed network, seed 1, 30000 steps, 7 descent passes and 11 on the routed network; of 3111 swaps of units of different elements, 3111 raise the score and none lowers it
    gradient    peak DNL  at step  peak INL  at code  LSB, aims 0.01 and 0.02
    linear        0.0077      623    0.0110      198
    quadratic     0.0077      575    0.0143      752
    wiring        0.0077      319    0.0069      964
    wiring: most 19.3 ohm (branch), legs 15.7 to 16.5 ohm, spread 3.65 ohm; budget 20 ohm, spread within 5
    tracks: top 20, bottom 19, a channel holds 22
    wrote build/design/dac10/placement.toml

`jeslad order --check design/dac10/placement.toml` rescores a placement on its routed
network and fails when its score is above the one recorded in it. An order that is not a
permutation, errors that disagree with the unit count, an unknown gradient and a placement
with a missing, repeated or unknown unit, misplaced dummies or a garbled line are refused,
and nothing is written. `make` places dac10 and trim8 into build/design, sign-off holds the
committed placements to those, and `make update-placement` copies new ones into design/.

## Drawing the array

`jeslad emit --magic --xschem` writes, for every block with a sizing and a placement, the
sizes that the hand-written cells read (layout/NAME/sizes.tcl), the array's Magic script
(layout/NAME/array.tcl), its schematic and symbol (xschem/NAME_array.sch and .sym) and its
bench (benches/NAME/array.sp). `--name` picks one block and `--out DIR` writes the copies
under DIR, as `make` does into build/. It refuses a missing, garbled or stale sizing or
placement, and a placement of another sizing, and then writes nothing. After a change that
moves a view, `make update-emitted` copies the new ones into place; sign-off fails while a
committed view differs from its rebuilt copy.

`jeslad check-layout build/gds/dac10_array.gds --placement design/dac10/placement.toml`
reads a built GDS and checks what extraction cannot see: the dummy strips at each end of the
row against the placement, and a closed guard ring of tap and of met1 around it. It reads the
flattened top cell, so `jeslad check-layout build/gds/dac10.gds --placement
design/dac10/placement.toml` checks the array inside dac10 as well.

    build/gds/dac10_array.gds, cell dac10_array: 86 res_high_po strips in the row
    dummies tied to the met1 ring: 2 at the left end, 2 at the right
    guard ring closed on tap (65/44) and on met1 (68/20)
    matches the placement design/dac10/placement.toml: 86 strips, 2 and 2 end dummies

It fails, naming what it found, on a missing, empty or garbled file, a missing layer, no
resistor row, a dummy missing at either end and a ring that is open or missing.

## The drive

layout/dac10_drive.tcl, hand-written Magic Tcl, draws dac10_drive from our own gates
(layout/gates.tcl) and the switch cell. It reads layout/dac10/ports.tcl, which `jeslad emit --magic` writes with
the x of every switch-side pad of the array, and puts each output under its pad, so that the
top cell joins them with straight straps of equal length. Its schematic,
xschem/dac10_drive.sch, is typed out by xschem/dac10_drive.py, and its bench,
benches/drive.sp, by benches/drive.py, which also judges each run as the bench's post script:

    python3 xschem/dac10_drive.py     # after a change of the decoder or the switch row
    python3 benches/drive.py deck     # after a change of the sizing

Both generated files are held to their scripts by tests/test_drive.py.

## The top cell and its linearity

layout/dac10.tcl, hand-written Magic Tcl, places the array over the drive and straps each
drive output up to its array port, and xschem/dac10.sch instantiates the two cells. One bench,
`linearity`, measures its static linearity in two forms, which the variable `form` of
signoff/dac10.toml selects. benches/linearity.py types out both decks and judges every run:

    python3 benches/linearity.py deck   # after a change of the code set

The short form, benches/linearity_short.sp, steps 86 codes: both sides of every carry into a
multiple of 32, the low bits' carries at the bottom and the top of the range, and the codes
where the VREF current and a shared feed's error peak. It judges DNL and reversals on its 45
steps whose both codes it holds, and INL over every code of a transfer rebuilt from the set.
CI runs it at every point and over the 40 mismatch samples. The full form,
benches/linearity_full.sp, steps every code, and `make static` runs it:

    make static                         # sign-off with the full form, then its table
    make short-table                    # the short form's table from the last sign-off

Both write a table of their runs under signoff/static, which tests/test_linearity_forms.py
reads to hold the short form to the full form at every point and sample. doc/design.rst
(Linearity benches) gives the argument for the set and the rebuild.

`make bench-sim` measures what one code of the linearity bench costs on the extracted top
cell. benches/simbench.py runs the full form's deck over codes 0 to 191 on the netlist of
`signoff extract`, at tt and 27 C and at ff and −40 C, one thread a run, and one `.tran` of
the steps between 256 and 768. It prints ngspice's counts and the seconds:

    point       equations  codes  iterations a code  gmin fallbacks  s a code  1024 codes, min
    tt 27 C         10929    192               13.2               0     0.515              8.9
    ff -40 C        10929    192               17.0               0     0.661             11.4
    transient at tt 27 C, steps 256 to 768 and back into 1 pF: 1263 time points, 3643 Newton iterations, 132.0 s of analysis, 142.1 s in all

That run took 2 min 24 s on the 8-core machine on 2026-12-25, its three runs at once, with
nothing else running. The seconds move with the host: a run of the same design an hour before
read 0.389 and 0.497 s a code, with the same counts. `--points`, `--codes` and `--netlist`
choose other points, codes and netlists. doc/design.rst (Simulation cost of the extracted top cell) explains the figures.

## The top cell in time

Three benches run the extracted top cell in time. Each deck is written by hand, and a script of
the same name in benches/ judges each run from what the deck wrote with `wrdata`:

| Bench | Deck | Prints | Rows |
|---|---|---|---|
| settling | codes 0 and 1023 for the LSB, then 256 to 768 and back into 1 pF, 250 ns each | t_settle_ns and each edge's time | the specification's settling at every corner and temperature; settling_vref_low at VREF 1.4 V |
| glitch | 511 to 512 and back into 1 pF, 150 ns each | glitch_area_pvs, and each edge's area, peak, net area, carry skew and held legs | the specification's glitch at tt (stretch); glitch_vref_low (stretch) |
| drift | code 1023, `dc temp -40 125 165`, then 27 C | fs_drift_ppm_per_c, the change in uV and the VREF current at each end | the specification's fs_drift at every corner (stretch) |

After a sign-off, `make dynamic-table` writes their figures to signoff/dynamic/dac10.csv with the
digest of the sizing, and tests/test_dynamic_model.py reads it for the second calculations:
settling against the sizing's model, which `jeslad size` now writes at every point, the
glitch against the charge that the network moves at the carry and the skew, and the drift
against the termination's current and on-resistance. The design notes (The top cell in time)
give the figures, the time step and the tolerances.

## Layout

| Path | Holds |
|---|---|
| src/jeslad/ | the tool |
| design/fits/ | the kit's mismatch fits, written by `jeslad fit-mismatch` |
| design/dac10/, design/trim8/ | the sizings, written by `jeslad size`, and the placements, written by `jeslad order --place` |
| layout/ | Magic Tcl of each cell, and per block its sizes.tcl, array.tcl and ports.tcl, written by `jeslad emit --magic` |
| xschem/ | schematics, netlisted by xschem for LVS; the arrays' are written by `jeslad emit --xschem`, the drive's by xschem/dac10_drive.py |
| benches/ | ngspice decks of the benches; each block's array bench is written by `jeslad emit --xschem`, the drive's by benches/drive.py |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |
| tests/ | pytest, with test inputs in tests/cases |

## Run time

CI builds with `make -j2 views`, then runs the tests beside sign-off, because most tests hold
one core and sign-off's runs fill what they leave. The tests keep their own signoff runs out
of build/, which sign-off's planted faults copy.

Clean-clone runs of `bash .ci/run`, with shared/ beside the clone and an empty HOME, on the
8-core machine, all green:

| Commit, cores | install | build | DRC, LVS, extraction | spec | faults | tests, beside sign-off | total |
|---|---|---|---|---|---|---|---|
| 8095bcc, 8 cores, nothing else running | 27 s | 151 s | 44 s | 751 s | 81 s | 332 s | 1011 s |
| 8095bcc, 2 cores (`taskset -c 0,1`), the other six idle | 25 s | 208 s | 100 s | 2550 s | 150 s | 580 s | 2934 s |
| 597b687, 2 cores (`taskset -c 0,1`), one or two single-thread runs on the other six at times | 24 s | 209 s | 118 s | 3109 s | 138 s | 561 s | 3481 s |

8095bcc ended SIGNOFF OPEN with every open item on signoff/pending. 597b687, the first with the
benches in time, ended SIGNOFF PASS, with 575 tests passed. Its two-core run took 58.0
minutes, against 49 at 8095bcc, 104 at f8d3213 and 81 at b8664ed, so CI holds the 60 minutes
with 2 to spare. Against the two-core budget of the architecture (Build, CI and time), in
minutes; a bench's run time is the sum over its runs, which the two cores share with each
other and with the tests:

| Step on 2 cores | Budget, wall | 8095bcc | 597b687 |
|---|---|---|---|
| Install, build | 10 | 3.9 | 3.9 |
| Tests | 6 | 9.7 beside sign-off; 5.2 alone on two cores (309 s, f647236) | 9.4 beside sign-off |
| DRC, LVS, extraction | 2 | 1.7 | 2.0 |
| Short-form linearity: 24 points and 40 samples | 11 | 57 minutes of run time, 64 runs of 53 s | 56.9 minutes of run time, 64 runs of 53 s |
| Settling: 24 points | 7 (14 of run time) | not built | 17.6 minutes of run time, 24 runs of 44 s |
| Array, drive, cell benches, glitch, drift | 3 | 26 minutes of run time, 20 of them the drive's 24 runs of 51 s | 27.6 minutes of run time: the drive's 24 runs of 52 s, glitch 2 runs of 33 s, drift 4 of 8.5 s |
| Faults | 10 | 2.5 | 2.3 |
| Total | 49 | 48.9 | 58.0 |

One run of each bench in time on the extracted top cell at tt and 27 C, one thread, from
ngspice's `rusage` (2026-12-25; the run's seconds include the model load of about 5.4 s):

| Bench | Analyses | Time points, accepted and rejected | Newton iterations | Analysis | Run |
|---|---|---|---|---|---|
| settling | two operating points, `tran 1n 505n` | 582 and 22 | 1442 | 45.0 s | 44 s in CI |
| glitch | `tran 1n 305n` | 375 and 14 | 1017 | 28.5 s | 34.3 s |
| drift | three operating points | none | 71 | 3.3 s | 9.0 s |

An iteration of the transients costs about 15 ms of device load and 11 ms of KLU
factorisation, as a code of the linearity bench does, and the settling bench's 1 ns step is
what the 1 % accuracy of its band crossing needs (design notes, Settling). The settling line is
over its budget by a quarter; with the other lines over theirs too, the margin to 60 minutes is
what any further run must come out of.

The build fell from 1275 s to 208 s. Every ngspice run of the tool now takes one thread:
ngspice takes two unless told, whatever OMP_NUM_THREADS says, and two sizings of two such runs
on two cores took minutes where one took seconds. `jeslad size` keeps each kit run's output in
build/cache/ngspice, so that trim8 reuses dac10's, `jeslad size` and `jeslad order` solve what
they need once, and the two placements run side by side. The sizings and placements came out
byte for byte the same. The tests fell from 1280 s to 309 s alone on two cores: the small
sizings of tests/test_size.py try four candidates, the drive's VREF feed test runs only its
first operating point, and a `jeslad` command starts in 0.3 s. The short form costs what a code
costs (0.45 to 0.5 s, pending jeslad:static:time), and the drive's transient takes about two
thirds of each of its runs, so those two lines stay over their budget.

`make static` of 56a582d, the full form of every point and sample with the whole sign-off,
took 128 minutes on six cores (`STATIC_FLAGS="-j 6"`), 694 CPU-minutes, with other work on
the remaining two cores throughout. A two-core run of f647236, the commit before the tables,
took 3080 s with `make static` on the other six cores for its first 27 minutes; its
short-form runs made signoff/static/dac10_short.csv.

Earlier runs, for the record: a full `bash .ci/run` of b8664ed on two cores took 4856 s (41 s
install, 1275 s build, 1280 s tests, 2260 s sign-off); of 95db36f on eight cores 1757 s; of
f8d3213 on two cores 6253 s and on eight cores 2826 s. One extracted run of the switch bench at
tt and 27 C takes about 5.5 s, most of it the model load, and of the leg bench 0.17 s.
