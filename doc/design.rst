dac10 design notes
==================

dac10 is a 10-bit segmented resistor DAC with an unbuffered voltage output. Eight branches of
equal resistance 2R meet at OUT. Seven are thermometer legs switched to VREF or VSS by the
three MSBs, and the eighth is the Thevenin branch of a 7-bit R-2R ladder driven by the seven
LSBs, so that VOUT = VREF·D/1024 with an output resistance of R/4 at every code. Every leg
and ladder bit has the same kind of switch, a CMOS inverter between VREF and VSS, fed by a
driver inverter on VDD.

The leg switch, one thermometer leg, the resistor array and the drive are built and pass
DRC, LVS and extraction. The kit's resistor mismatch is fitted by `jeslad fit-mismatch`, and
`jeslad size` turns the fits and the specification into the sizing that these cells follow.
The top cell, which places the array over the drive, follows.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - D[9:0]
     - input
     - Code at VDD logic levels. D[9:7] drive the decoder, D[6:0] the ladder
   * - VREF
     - supply
     - Reference, from 1.4 V up to VDD, forced at the pin by a low-impedance source. The
       VREF current changes with the code, so the source's own resistance adds INL. Only
       the switch PMOS sources and their n-well connect here
   * - VDD
     - supply
     - Decoder and driver supply, 1.62 to 1.98 V
   * - VSS
     - ground
     - Reference low, logic ground and substrate, one ground only
   * - OUT
     - output
     - Unbuffered voltage output, R/4 source resistance, no DC load

The lower limit of VREF comes from the switch PMOS. Its gate swings to VSS, so its drive is
VREF alone, and its on-resistance rises steeply as VREF falls. A 1 um pfet_01v8 at tt and
27 C, with 10 mV across it, has 3.6 kΩ at 1.8 V, 5.2 kΩ at 1.4 V, 7.4 kΩ at 1.2 V and 13 kΩ
at 1.0 V (an ngspice run of the bare device, before this cell existed). At 1.4 V the rise
is about 1.4 times, which `size` can still absorb in the switch width. The NMOS is driven
from VDD and does not depend on VREF. Every sign-off bench ties VREF to vdd, so the switch
bench also measures the PMOS at 1.4 V, and our own linearity rows at 1.4 V will come with
the linearity bench.

Leg switch, dac10_switch
------------------------

The cell has ports D, LEG, VREF, VDD and VSS, and LEG is at VREF when D is high. The driver
inverter on VDD turns D into DB, and DB drives the gates of the switch inverter, whose PMOS
source is VREF and whose NMOS source is VSS. The switch PMOS sits in its own n-well on
VREF, and the driver PMOS in a second well on VDD.

The sizes live in layout/dac10/sizes.tcl, which the Magic script and the schematic both
read. `jeslad emit --magic` writes that file from design/dac10/sizing.toml, and sign-off
holds the committed copy to a rebuilt one. The switch sizes come from `jeslad size` (see
Sizing below). The driver is kept as it was drawn.

.. list-table::
   :header-rows: 1

   * - Device
     - Fingers × width, um
     - L, um
     - Reason
   * - Switch NMOS
     - 12 × 2
     - 0.175
     - With the PMOS, the narrowest switch that holds the systematic DNL within 0.075 LSB at
       every corner, on the extracted switch
   * - Switch PMOS
     - 13 × 6
     - 0.175
     - As the NMOS. Longer than the minimum, so that an off PMOS leaks little from VREF
   * - Driver NMOS
     - 1 × 2
     - 0.175
     -
   * - Driver PMOS
     - 2 × 4
     - 0.175
     - Equal delay on both edges into the switch gates

A thermometer leg uses three of these switches in parallel.

The switch PMOS was first drawn at the minimum length. At ff and 125 C with VREF at 1.98 V
an off PMOS, its gate at VDD and so at its source, then leaks about 1 uA a 6 um finger, and
the drive bench drew 433 uA from VREF with every output low, more than the whole iref row.
One finger leaks 166 nA at 0.16 um, 18 nA at 0.175 um and 8 nA at 0.18 um
(benches/switch_leakage.sp and the eighth review). The kit's pfet_01v8 bins change model at
0.18 um for a 6 um finger, and ngspice then picks one model or the other from how L is
written, so the PMOS is drawn at 0.175 um, inside one bin. The finger pitch of the layout is
0.48 um at both lengths, because the kit stretches the pitch of gates under 0.185 um anyway.
`jeslad size` counts the leakage of every off finger in its VREF current.

Every NMOS of the block, and the driver's PMOS, were drawn at 0.15 um until the extracted top
cell had to be simulated code by code (see Simulation cost of the extracted top cell below).
The kit's nfet_01v8 at 0.15 um, switched on with little drain voltage, does not converge by
Newton from ngspice's junction initial guess at −40 C with full gate drive (tt at 1.8 V,
ff at 1.98 V). At ff and −40 C a single device with its gate at vdd and 100 kΩ from drain to
vdd runs 1000 iterations without converging, and only gmin stepping solves it. Every on NMOS
of the decoder, the drivers and the switches sits there, so every code at −40 C at tt and ff
fell back to gmin stepping. At 0.175 um the same device converges in about 10 iterations at
every load from 100 Ω to 1 TΩ at tt, ss and ff at −40 and −30 C, and the top cell solves every
code by Newton at all 24 points of the specification. 0.165 and 0.17 um still fall back at ff
and −40 C with loads of 5.6 to 18 kΩ, so 0.175 um is the shortest length with room. The
switch NMOS takes 12 fingers there instead of 11, with about the same on-resistance (50.68 Ω
against 50.42 Ω at ss with low-R passives and −40 C), an off finger leaks 0.17 nA instead of
0.55 nA at ff and 125 C, and the driver's delay rises by 15 to 22 %. The figures from "At
0.175 um" on are the tenth review's (T3 and what it found sound). The 1000 iterations were
run for Simulation cost of the extracted top cell, below.

The layout puts the driver on the left and the switch on the right. Both NMOS sit at the
bottom inside one closed p-tap ring on VSS, and each PMOS sits above in its own well with an
n-tap under its supply bar. The drains of each pair are joined on met2, DB runs down between
the two columns, and LEG leaves on a met2 riser at the right edge.

Thermometer leg, dac10_leg
--------------------------

A leg is eight res_high_po units, w = 1.41 um and l = 122.2 um from the sizing, as four
series groups of two parallel units, so its resistance is twice that of a unit. The units are vertical strips at
a 1.89 um pitch in one row, drawn by the kit's device generator. Two dummy strips stand at
each end with both heads on VSS. The kit's p-tap ring around the row is widened on li and
carries mcon cuts and a closed met1 ring, all on VSS.

TOP (the switch side) and BOT (the output side) both sit on the upper heads, on met1. The
pairs are joined head to head on met1: strips 1 and 2 at the top to TOP, 1 to 4 at the
bottom, 3 to 6 at the top, 5 to 8 at the bottom and 7 and 8 at the top to BOT.

The unit's resistance from the kit model at tt and 27 C is 325 Ω/sq over
(122.2 + 0.247) / 1.409 squares, less 0.15 % for the temperature below the model's 30 C,
plus a head of 221 Ω, which is 28.42 kΩ. The leg is then 56.84 kΩ. The test
tests/test_cells.py holds the leg bench to this figure within 0.2 %.

Characterisation
----------------

The benches benches/switch_char.sp and benches/leg_char.sp run on the extracted netlists
(Magic, parasitics "rc") at the four corners of the specification and at −40, 27 and 125 C.
Their rows are stretch rows of our own in signoff/dac10.toml, and `jeslad size` will read
them. The on-resistance is measured with 10 mV across the switch, and the delay from D to
LEG at half swing, into 100 fF, worst of both edges. The leg has half of VREF across it.

The figures below are from the whole sign-off of 1783775 (`signoff run signoff/dac10.toml`,
2026-12-25) with the sized cells (11 NMOS and 13 PMOS fingers, the PMOS at 0.175 um, units of
122.2 um), read from build/signoff/dac10/spec/values.csv.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp, C
     - Ron PMOS, Ω
     - Ron NMOS, Ω
     - Ron PMOS at VREF 1.4 V, Ω
     - Delay, ps
     - Leg, kΩ
   * - tt
     - −40 / 27 / 125
     - 58.4 / 60.3 / 62.0
     - 43.7 / 50.8 / 61.8
     - 90.9 / 86.4 / 82.3
     - 234 / 240 / 248
     - 55.27 / 56.88 / 60.35
   * - ss, high R and C
     - −40 / 27 / 125
     - 72.6 / 73.6 / 74.0
     - 50.7 / 59.8 / 73.3
     - 100.6 / 95.2 / 90.2
     - 312 / 317 / 321
     - 62.43 / 64.24 / 68.16
   * - ff, low R and C
     - −40 / 27 / 125
     - 50.4 / 52.4 / 54.2
     - 39.0 / 44.7 / 53.8
     - 82.0 / 78.4 / 75.3
     - 187 / 193 / 203
     - 47.49 / 48.88 / 51.85
   * - ss, low R and C
     - −40 / 27 / 125
     - 72.6 / 73.6 / 74.0
     - 50.7 / 59.8 / 73.3
     - 100.6 / 95.2 / 90.2
     - 312 / 317 / 321
     - 46.76 / 48.12 / 51.05

The extracted switch reads higher than the schematic one, and sign-off measures the
extracted one, so `jeslad size` sizes on it. Runs of the switch at tt and 27 C, as first
drawn with 11 NMOS and 13 PMOS fingers, split the difference in two parts. The extracted
devices carry no nrd or nrs, and with neither given the kit model adds no source or drain
diffusion resistance, where the schematic's 0.29/W squares add 6.6 Ω to the NMOS and 5.9 Ω
to the PMOS. Magic's resistors add more than that back: 15.1 Ω and 11.8 Ω of contacts,
diffusion and metal. Most of it is licon, which Magic's rules put at 185 Ω a cut on
n-diffusion and 585 Ω on p-diffusion, with six cuts on a 2 um strip and seventeen on a 6 um
one. The net is 8.5 Ω more on the NMOS and 5.9 Ω more on the PMOS. These splits came from
the extracted netlist run once with its resistors shorted and once with the schematic's
squares added, in a scratch folder that is not kept. A second extraction, of the cell drawn
with 16 NMOS and 19 PMOS fingers in a copy of the project, gave 10.7 Ω and 8.4 Ω of Magic's
resistance. An earlier version of this note had the first part backwards, as if the model
added its default resistance on top of Magic's.

`size` takes Magic's part as k/n + c for n fingers, with k and c fitted to those two
extractions (157.4 Ω and 0.82 Ω for the NMOS, 141.8 Ω and 0.94 Ω for the PMOS), and puts it
half in the drain and half in the source of devices written without nrd and nrs. The fit
holds at the drawn finger widths only, which `size` never changes, and it was made at a PMOS
length of 0.15 um. The contacts and strips that it holds are drawn alike at 0.175 um. At the
committed 11 and 13 fingers the prediction at tt and 27 C is 50.79 Ω (NMOS), 60.39 Ω (PMOS)
and 86.44 Ω (PMOS at VREF 1.4 V), where the switch bench on the extracted cell gives 50.83 Ω,
60.35 Ω and 86.40 Ω (test_sizing_on_resistance_against_the_extracted_switch, 2026-12-25).
With every NMOS at 0.175 um and 12 NMOS fingers the same test gave 51.64 Ω predicted against
51.54 Ω extracted for the NMOS, so the term holds at that length too (clean-clone CI run of
b8664ed, 2026-12-25).

Each drain strip carries a via1 row along its whole length into a met2 strap over the full
finger height. One via1 in the middle of each strip cost about 2 Ω more on each device.

The leg bench agrees with the hand calculation above at the schematic level. The
extracted leg adds 40 Ω of wiring at tt and 27 C, 56.88 kΩ against 56.84 kΩ.

Resistor mismatch
-----------------

The unit length of the array follows from the mismatch of one unit, so the tool measures it
from the kit's own models instead of taking a coefficient on trust. `jeslad fit-mismatch`
places 100 copies of one size in a deck on the combined library's tt_mm section, and each
`setseed` and `reset` draws every copy anew. Each size has its own range of seeds, because
the kit draws its random numbers in the same order whatever the size. With shared seeds the
sizes would move together and the fit would see one sample where it counts three.

The kit varies the body and the heads of a resistor apart, the body by A/sqrt(w·l) and each
head by B/sqrt(w). The variance of one resistor is then

    var(R) = A²·R_body²/(w·l) + B²·R_head²/(h·w)

where R_head is all of its head resistance and h the number of heads (one for res_high_po,
two for res_xhigh_po). Every draw is read across the model's own inner nodes as well as at its
terminals, so the body and the heads are measured one by one. A² comes from the variances of
the body and B² from those of the heads, each by weighted non-negative least squares over
the sizes, with 95 % intervals from the number of draws.

Three things in the kit decided this method. They came up in the review of the plan
(doc/design_review.rst, F1 to F3).

* Taking R_head as the intercept of R over two lengths is not exact. res_high_po's body is
  0.247 um longer than drawn, so the intercept holds 0.247 um of body as well as the head. A
  numpy fit to exact kit variances at 1x4, 2x8 and 4x16, made in the review and not kept,
  then gave B = 5.1 %·um^½ instead of 6.3, although it still predicted a 1.41 × 124 um unit
  within 1.3 %. The tool reads R_body and R_head across the
  inner nodes of a nominal run (tt) and uses a second run at twice the length to check that
  the head does not move.
* By the kit's formula, the heads of res_xhigh_po are less than 0.6 % of its variance at any
  size the kit allows. A first version of the tool that fitted the variance of the whole
  resistor returned B = 0 on 1x4, 2x8 and 4x16, which is why the parts are fitted one by one.
* ngspice draws the two heads of res_xhigh_po apart, although the kit writes them as one
  parameter. In the review's runs their correlation was below 0.02 at each of 1x4, 2x8 and
  4x16, 4000 draws each. The head term divides by h
  for that reason, and the tool fails if the heads of a size correlate beyond chance.

The tool also fails when the head and the body of a size correlate beyond chance, when a
part's variances scatter about its fitted term beyond the 99.9 % point of chance, when the
Monte Carlo mean strays from the nominal, and when two sizes' draws correlate. The size set
needs at least two widths and two areas, so that both the 1/w and the 1/(w·l) scaling are
seen.

The committed fits come from `make update-fits` on 2026-12-24, 4000 draws a size.

.. list-table::
   :header-rows: 1

   * - Device
     - Sizes, um
     - A, %·um (95 %)
     - B, %·um^½ (95 %)
     - Kit
   * - res_high_po
     - 0.69x16, 1.41x8, 1.41x64, 2.85x32, 5.73x16
     - 2.056 (2.036 to 2.076)
     - 6.264 (6.202 to 6.325)
     - 2.06 and 6.3
   * - res_xhigh_po
     - 1x4, 2x8, 4x16
     - 4.623 (4.564 to 4.681)
     - 6.360 (6.279 to 6.440)
     - 4.64 and 6.3

At the unit that `jeslad size` chose for dac10, res_high_po 1.41 × 93.6 um, the fit predicts
σ(ΔR/R) = 0.1850 %. A fresh 400-draw Monte Carlo of that unit, seeds 201 to 204, gave
0.1778 % with a 95 % interval of 0.1663 to 0.1911 %, so the prediction lies inside it. The
same check for res_xhigh_po at the best unit of its study, 5.73 × 108.6 um, gave 0.1851 %
predicted against 0.1753 % (0.1639 to 0.1883 %) measured, seeds 121 to 124. These runs are
the test test_fit_at_the_unit_inside_its_monte_carlo_interval in tests/test_mismatch.py,
which reads the units from design/dac10/sizing.toml. Note that 400 draws only hold σ to
about ±7 %. The fit's own accuracy is better shown by tests/test_mismatch.py's comparison of
every committed size with the kit's formula: R_body and R_head within 0.01 %, σ within 5 %,
and A and B within 2 % of the kit's coefficients.

Sizing
------

`jeslad size` picks the unit, the allocation of units and the switch from the fits and the
rows of the specification, and predicts every figure that sign-off will later measure. It
writes design/NAME/sizing.toml, which sign-off holds to a rebuilt copy, with every
candidate that it judged. The figures below are from the committed sizings, made by
`make update-sizing` on 2026-12-24 after the switch PMOS was lengthened.

The model is the DAC as a linear network of its unit resistors and switches. A switch is a
conductance to VREF or to VSS, as the code sets it, and a thermometer leg's switch is three
ladder switches in parallel. One nodal solve gives the output at every code, and the adjoint
of the same solve gives each code's sensitivity to every unit. With every unit drawn apart
with σ_u, this gives σ(DNL) of each step and σ(INL) of each code (endpoint fit) to first
order, the change of the endpoint LSB included. Run again at each corner and temperature
with that corner's unit resistance and switch on-resistance, the same solve gives the
systematic DNL and INL and the VREF current. The VREF current also takes the leakage of
every off device at each code: a low switch's PMOS, a high switch's NMOS and the
termination's PMOS, each finger at the current that one off finger draws at that corner and
temperature with VREF at vdd. Everything that the network needs comes from
ngspice runs of the kit with the model files that sign-off loads for each corner: the
unit's resistance and p2ps capacitance for each of the kit's fixed widths, and the switch
on-resistance and output capacitance for 1 to 40 NMOS and 1 to 60 PMOS fingers, at VREF =
vdd and with the PMOS at 1.4 V. The runs need the kit's ngspice settings as .spiceinit,
because without them the binned MOSFET models read W and nf differently from sign-off (and
three 2 um NMOS fingers fail the model's parameter check at −40 C).

Settling comes from the poles of the network with its capacitance. Each unit carries its
p2ps capacitance half at each end, as the kit's model does, and each switch node its output
capacitance. The wiring estimate is 0.1 fF/um over half the row on every net and over the
whole row on OUT. The prediction is the last time that OUT is more than 0.5 LSB from its
final value after the step between a quarter and three quarters of full scale, worst of both
edges, plus the driver delay into 100 fF from a transient of the chosen switch. An ngspice
transient of the same network, typed out with kit units, gave 53.156 ns where the model gave
53.163 ns (tests/test_network_spice.py, with 20 Ω switches).

The budget follows the specification's rows. σ(DNL) and σ(INL) each get a fifth of their
row, so that 3.7 σ plus the systematic part fits inside it. The switches get 0.15 of the DNL
row and 0.17 of the INL row. At DNL 0.5 LSB and INL 1.0 LSB this is 0.10 LSB, 0.20 LSB,
0.075 LSB and 0.17 LSB. Of the systematic budget of 0.10 LSB DNL and 0.25 LSB INL, the array's
wiring and heads keep 0.015 and 0.04, and the supply feeds and the routes between the cells
0.010 and 0.04. The legs' wiring must also match within 10 Ω from leg to leg. The VREF current (200 uA), settling (200 ns)
and area (60000 um²) rows are taken whole.

The search runs over every fitted device, each of the kit's fixed widths and six
allocations: a top ladder bit of 8 or 2 units (a 2R of 2k² units as 2k series groups of k
parallel) and a branch R of 4, 1 or 9 units (k series groups of k parallel). For each, the
unit length is the shortest on a 0.1 um grid whose fitted σ_u meets the random budget and
whose VREF current meets its row. The switch is then the narrowest whose systematic DNL and
INL meet their share at every corner, temperature and at both VREFs. The search starts from
the fewest NMOS fingers with the PMOS of equal on-resistance at tt and tries the NMOS and
PMOS counts around it apart, since an unequal pair can be narrower. Length and switch are
taken again in turn until neither moves. Settling and area are then judged, and the feasible
candidate of least area is the sizing. The largest output filter is the capacitance at OUT
that still settles within 90 % of the row, leaving room for the layout's wiring, and whose
cap_mim_m3_1 fits beside the block in the area row.

.. list-table:: dac10, 82 units of res_high_po 1.41 × 122.2 um
   :header-rows: 1

   * - Row
     - Predicted
     - Budget
     - Worst case
   * - σ(DNL)
     - 0.0999 LSB
     - 0.10 LSB
     - step 895 to 896
   * - σ(INL)
     - 0.106 LSB
     - 0.20 LSB
     - code 575
   * - Systematic DNL from switches
     - 0.0746 LSB
     - 0.075 LSB
     - ss with low R, −40 C, VREF 1.4 V
   * - Systematic INL from switches
     - 0.135 LSB
     - 0.17 LSB
     - ss with low R, −40 C, VREF 1.4 V
   * - VREF current
     - 148 uA
     - 200 uA
     - ff, −40 C, 1.98 V
   * - Settling
     - 97.7 ns
     - 200 ns
     - ss with high R and C, 125 C
   * - Area estimate
     - 41400 um²
     - 60000 um²
     -

The unit is 28.42 kΩ at tt and 27 C, with σ_u = 0.161 %. The top ladder bit is two units in
series, like the other bits, and the branch R from the ladder to OUT is four units, two
series groups of two in parallel, which is the allocation of the plan's first pass. The
switch is 12 NMOS fingers of 2 um and 13 PMOS fingers of 6 um, both at 0.175 um, sized on
the extracted switch. The largest filter is 1.41 pF (705 um²). It is the network model's
figure, with the MIM at its nominal density. On the extracted top cell at ss with high-R and
high-C passives and 125 C, 1 pF with the 705 um² filter fails the 200 ns settling row. With
the NMOS at 0.15 um the switch had 11 NMOS fingers and the same unit and allocation.

Until the switch PMOS was lengthened (see Leg switch above), the sizing took 93 units of
93.6 um with an 8-unit top bit and a 9-unit branch, at 39900 um². At 0.175 um that
allocation needs 14 NMOS and 17 PMOS fingers, which widen the drive under the array, and its
area estimate rises to 42300 um², so the committed allocation wins by 2 %. The candidate
table of design/dac10/sizing.toml holds both. The longer units also lower the VREF current
from 192 uA to 148 uA at the fast, cold corner, which leaves room for the leakage. The unit
is still shorter than the plan's 124 um, because the worst σ(DNL) of the network is below
the 64 σ_u of the plan's first pass. The worst systematic DNL sits at the slow corner with
low-resistance passives, cold, at the lowest VREF, where the PMOS is weakest against the
unit.

The device study keeps the best candidate of each device. res_xhigh_po meets no row set for
dac10. At the same σ_u it needs 5.73 × 123.2 um units, which make a block of 139000 um²,
132 % over the area row, and settle 75 % over the row. Narrower res_xhigh_po units are
smaller but slower still.

trim8, 8 bits with 2 thermometer bits, is sized the same way against its own LSB. Its budget
allows a smaller unit, res_high_po 0.69 × 63.7 um, with a 2-unit top ladder bit and a
4-unit branch R, 47 units in all. Its rows are σ(DNL) 0.0999 LSB, σ(INL) 0.077 LSB,
systematic DNL 0.075 LSB, VREF current 89 uA, settling 110 ns and an area estimate of
15300 um², with 4 NMOS and 6 PMOS fingers. Before the drive was drawn the area model left
the switch rows narrow, and trim8 took 52 units of 55.1 um with the 9-unit branch; with the
drive's three rows of switches under the array, the fewer and longer units now give the
smaller block. Here res_xhigh_po meets every row as well (2.85 × 54.1 um, 29100 um²), with
2.2 times the area.

Some parts of the model are estimates until the layout replaces them. The area takes the
kit's strip spacing, the drawn switch and leg cells and the drawn drive (see Drive below),
but the routing channels (25 um each) and the drive's jogs are estimates. The drawn top cell
is 45064 um² against the 41448 um² modelled (see Top cell below). The wiring capacitance is a guess of the
same kind. Switch mismatch is left out of σ(DNL). Wiring resistance is left out of the
systematic figures, which is why the layout must hold it to its own 0.02 LSB. The network
can carry wiring in series with the thermometer legs. With 28.8 kΩ units, 40 Ω there, as
much as the leg cell's own wiring, moves each leg step by about 0.09 LSB
(test_wiring_in_series_with_the_legs in tests/test_network.py), so the ladder branch must
carry matching wiring. The
on-resistance is the extracted switch's, as the section on characterisation describes.

Placement
---------

`jeslad order` places every unit of a sizing in the one row of strips that the architecture
plans, with two dummies at each end, and scores the placement in the network model of the
sizing. It also prints the ordering table of the reference paper ("Design and Implementation
of a High-Precision, Low-Cost 10-bit Digital-to-Analog Converter", section 3, table 2) from
recomputed figures.

The paper's table takes eight units with errors of −7 to +7 % in 2 % steps, one unit to a
segment, and gives the INL after each segment as the running sum of the errors. The
command recomputes it: 16 % for the consecutive order, 7 % for the symmetric order and 4 %
for the paper's order +3 −7 +7 −3 +1 −5 +5 −1. Its search over every permutation finds no
order below 4 % under the linear gradient (`jeslad order --units 8 --gradient linear`).
Under a linear and a quadratic gradient at once (`jeslad order --gradient both`) the paper's
order reaches 6.29 %, and the search finds 4.00 % with 3 7 2 4 8 5 1 6, the positions in the
order that segments take them. The paper prints 0.5049495R for 0.99R in parallel with
1.01R, where the pair gives 0.49995R, and the command shows both.

We score a placement as the architecture asks. Every unit at strip x gets the error
g·(x/x_max) or g·(x/x_max)², with g = 0.3 %, x from the centre of the row and x_max at the
outer dummy. With ideal switches the output at each code is the sum over the high switches
of each switch node's transfer to OUT, which one elimination of the inner nodes gives for
every code at once. The figures are the peak |DNL| and |INL| over every code, with their
RMS as a tie-break, under each gradient on its own.

The score also holds the wiring that the placement needs. Each unit is a vertical strip
with a head in the channel above and one in the channel below, so an element's chain of
series groups alternates between the channels. A thermometer leg of four series groups has
both of its ends in the bottom channel, where the switch row lies, so OUT runs as a met3
spine below the bottom channel, not along the top one as the architecture first drew it.
The branch R, three series groups, is turned so that its OUT end lands there as well. The
ladder nodes n1 to n6 have heads in both channels and a met3 strap over the array.

The wiring is scored in two ways. The search ranks placements with a fast series estimate:
each net runs one met2 track in each channel from its leftmost to its rightmost head, and an
element's series wiring is the track resistance that its own current sees, with the current
split equally between parallel units, plus a strap where its current crosses one. The
figures that are written in the placement and that `--check` compares come from the routed
network instead (review A3). That is the routing description of src/jeslad/routing.py, the
same one that `jeslad emit` draws, solved as a resistor network of every unit, drop, via,
track segment, strap, the spine and the port exits (see the next section). From it come the
DNL and INL of the wiring at every code with ideal switches, and each leg's and the ladder
branch's wiring as the array bench measures it, with OUT driven and every port at 0 V.

The score is compared in this order: tracks above what a 25 um channel holds (22 tracks of
1 um), ohms above the budget, then the largest figure against its aim, then the RMS. On the
routed network the budget is 20 Ω of wiring on a leg or the branch and 5 Ω of spread
between the seven legs and the branch, which is the array's own row (review A4). The
figures are those under each gradient and those of the wiring on its own, each against the
aims of 0.01 LSB of DNL and 0.02 LSB of INL (review P1).

The search anneals swaps of two units of different elements from a seeded random order,
30000 steps at seed 1, then passes over every such pair on the series estimate, keeping
each swap that lowers it, and then does the same on the routed network until a whole pass
keeps none. A swap inside one element leaves the element's resistance under a gradient the
same to first order, so we do not try it. Forty passes bound each descent, and the command
fails if they run out. The routed descent scores a placement in about 5.5 ms, and it takes
most of the command's time.

The committed design/dac10/placement.toml comes from `jeslad order --place
design/dac10/sizing.toml` (`make placement`), run on 2026-12-24 in about six minutes on one
core of an 8-core machine, and `make views` rebuilds the same file. It took 7 passes on the
series estimate and 11 on the routed network, and all 3111 swaps of two units of different
elements raise its routed score. A swap whose tracks would overflow a channel counts as one
that raises it, because that placement cannot be drawn. Its figures:

=============  ==========  ==========
source         peak |DNL|  peak |INL|
=============  ==========  ==========
linear         0.0077 LSB  0.0110 LSB
quadratic      0.0077 LSB  0.0143 LSB
wiring alone   0.0077 LSB  0.0069 LSB
=============  ==========  ==========

The legs carry 15.7 to 16.5 Ω of wiring and the branch 19.3 Ω, 3.65 Ω of spread, and the
channels need 20 and 19 tracks. With 82 longer units the row is shorter and its tracks
fuller than with the 93 units before, so the figures are higher than that sizing's 0.0027 LSB,
but still inside the aims. trim8 (design/trim8/placement.toml, the same command) reaches
0.0014 LSB of DNL and 0.0021 LSB of INL under the gradients, 0.0014 LSB of DNL from its
wiring, legs of 16.6 to 18.7 Ω and a branch of 18.0 Ω with 2.12 Ω of spread, and 10 tracks
in each channel.

Placing bit 6 and the branch R on the central strips, with the legs dealt in mirrored
pairs outside them, gives 0.159 LSB of DNL under the quadratic gradient against 0.0077 LSB
for the committed placement (review case C2, test_review_c2_centre_placement_against_the_committed_one). Sign-off rebuilds both placements and holds
the committed files to them, and `jeslad order --check` rescores a placement against the
score recorded in it. The planted fault swapped_pair swaps a unit of leg 5 with one of
leg 0 in a copy of the committed file, and the check fails there.

Resistor array, dac10_array
---------------------------

`jeslad emit --magic --xschem` draws each placed block's array from its sizing and placement:
layout/NAME/array.tcl for Magic, xschem/NAME_array.sch and .sym, and the bench
benches/NAME/array.sp. Each file says in its first line that it is generated, with the
digests of the two inputs, and sign-off holds the committed files to fresh ones.

The row is three cells of the kit's res_high_po generator, the two dummies at each end and
the units between them, drawn by the same procedures as dac10_leg (layout/common.tcl). Strip
i lies at (i − 42.5)·1.89 um for dac10. The routing description gives every other shape:

===========  =========================================================================
part         drawn as
===========  =========================================================================
track        met2, 1 um, 1.14 um pitch, the first 0.5 um beyond the head pads, left-edge
             assignment; it ends 0.06 um past its last via
drop         met1 as wide as the head pad (1.31 um), from the pad to 0.06 um past its
             track, with a via1 box of 1.31 × 1 um (12 cuts, 0.38 Ω)
strap        met3, 1.2 um, over the strip of one head of the net: via1 and via2 on that
             pad, and a via2 box of 1.08 × 1 um (6 cuts) on the track in the other channel
spine        met3, 5 um, 0.5 um below the last bottom track; each OUT drop lands on it with
             via1 and via2 side by side on a met2 patch; the OUT pin is at the row's middle
port exit    the switch node's met1 from one of its bottom heads, under the spine to a via1
             inside the ring, then met2 over the ring to the port pad
ring         p-tap with a licon band, li, single mcon cuts and met1, 0.6 um wide, 1 um
             outside the outer strips, the channels and the exits
===========  =========================================================================

A strap starts at a head on the side with fewer elements, the one nearest the middle of the
other side's span. For n1 to n5 that is the series unit's top head, so those nets need no
track in the top channel. A strap's landing counts as a tap of its track, so that the track
reaches it (review Q1). The ports are leg0 to leg6, bit0 to bit6 and term (the switch side
of each element) on met2 below the ring, OUT on the spine and VSS on the ring's bottom side.
The dummies' pads are tied to the ring on met1.

The bench drives the fifteen switch-side ports from behavioural sources made from a swept
code source (bench elements only), with OUT open, and prints the array's DNL and INL with
an endpoint fit and the VREF current at full scale and at its highest. It then holds OUT at
vdd/2 with every port at 0 V, and prints each leg's resistance, the ladder branch's (vdd/2
over the sum of the ladder ports' currents) and their spread.

The whole sign-off of 1783775 (`signoff run signoff/dac10.toml`, 2026-12-25) passed DRC,
LVS and extraction on dac10_array, 30431 um² for its bounding box, and measured its own rows
at every corner and temperature:

=================  ===========================  ==========================
row                limit                        worst, corner
=================  ===========================  ==========================
array_dnl_high     at most 0.015 LSB            0.0074 LSB, ss_lowres −40 C
array_dnl_low      at least −0.015 LSB          −0.0008 LSB, ss_lowres −40 C
array_inl_high     at most 0.04 LSB             0.0057 LSB, ss_lowres −40 C
array_inl_low      at least −0.04 LSB           −0.0057 LSB, ss_lowres −40 C
array_leg_match    at most 5 Ω                  3.0 Ω, tt 27 C
=================  ===========================  ==========================

The routed network is held to the extracted array by tests/test_array_extracted.py, which
runs the array bench on the extracted layout and on the schematic at tt and 27 C (`signoff
sim`). In the run of 2026-12-25 the leg cell showed 37.9 Ω of heads and contacts in the same
four pairs of two units, and with that taken off the legs carry 17.5 to 18.3 Ω of wiring
against 15.7 to 16.5 Ω in the routed network, about 1.8 Ω more on every leg, within the 30 %
asked and inside the architecture's 20 Ω series budget. The peak DNL is 0.0061 LSB extracted
against 0.0077 LSB predicted, and the peak INL 0.0047 against 0.0069 LSB, within the 1.5
times asked. The array of the earlier sizing, 93 units of 93.6 um, had read up to 21.1 Ω on
four legs and 0.0094 LSB of DNL against 0.0027 LSB predicted, most of it at the carries into
ladder bits 2 to 5. The cause of that excess was not found, and with this placement it is
not seen.

`jeslad check-layout GDS --placement FILE` reads a built GDS with the klayout module. It
finds the res_high_po strips, counts from each end the strips whose two heads sit under the
ring's met1, compares the counts and the number of strips with the placement, and checks
that tap and met1 each close into one loop around every strip. It reads the flattened top
cell, so it also serves the top cell later. The planted faults dummy_removed (the outer left
dummy left out of layout/dac10/array.tcl) and ring_opened (a slot erased across the ring's
right side) are both caught by it under `signoff run`.

trim8's array, 47 units of 0.69 × 63.7 um with straps narrowed to 0.77 um for its 1.17 um
pitch, is emitted, drawn and netlisted by `make` the same way. Its sign-off comes with
`jeslad verify`.

Drive, dac10_drive
------------------

dac10_drive turns D[9:0] into the fifteen switched element ends that dac10_array takes,
leg0 to leg6, bit0 to bit6 and term. It is three rows of dac10_switch cells over one row of
logic, 168.6 × 70.4 um, drawn by hand-written Magic Tcl (layout/dac10_drive.tcl). The
schematic xschem/dac10_drive.sch and its symbol are typed out by xschem/dac10_drive.py.
Its ports are D[9:0] on met4 buses with their pins at the left end, VREF on the met5 sheet
at the middle, VDD on the logic row's rail at the left end, VSS on met3 where a tab from the
switch rows' VSS bands passes the termination's empty logic slot to the logic row's rail,
and the fifteen outputs on met4 at the top edge.

Each output has a slice of two gate levels in the logic row, and its switches add the
driver and the switch inverter, so every path from a D pin is four stages deep. The gates are
static CMOS of our own (layout/gates.tcl), nfet_01v8 1 um and pfet_01v8 2 um wide at
0.175 um, of one height so that a row of them abuts. The decoder makes leg j high when
D[9:7] > j:

======  ===============================  ============================================
output  first level                      second level, on the column's three switches
======  ===============================  ============================================
leg0    nor3 (D9, D8, D7)                three inverters in parallel
leg1    nor2 (D9, D8)                    three inverters in parallel
leg2    inverter on D9, nand2 (D8, D7)   three nand2 in parallel
leg3    inverter on D9                   three inverters in parallel
leg4    inverter on D9, nor2 (D8, D7)    three nor2 in parallel
leg5    nand2 (D9, D8)                   three inverters in parallel
leg6    nand3 (D9, D8, D7)               three inverters in parallel
bit k   inverter on Dk                   one inverter, and two with open outputs
term    none                             none, the switch's D is on VSS
======  ===============================  ============================================

The bit path has the decoder's depth, so that all switches change together at a major
carry. A thermometer slice's first gate drives three gates, so each bit slice carries two
more inverters with open outputs on its first gate (review D6). The termination is a
dac10_switch with its input held low, so its path to VSS is a ladder bit's NMOS and always
on.

The switches stand in fifteen columns, in the order of the array's ports, three in a
thermometer column and one in the top row of every other column, next to the output jogs. The
columns stand as near under their ports as the 11.2 um pitch allows, by a least-squares
placement in order that pools neighbours which would come closer than the pitch. Each output
rises on 1.6 um met4 over its column, jogs on 2.6 um met3 and rises again on 1.2 um met4 to
its pin, narrower than the first riser because the ports of neighbouring strips stand
1.89 um apart. An output whose column stands under another output's port must jog below it,
so the outputs take their jog levels in an order that places every such output first, and
each takes the lowest level clear of those before it. The array's legs end near the middle
of its row, so the columns of the outer legs jog far: the longest jog is 34.2 um (leg0), on
the fourth of four levels, read off build/gds/dac10_drive.gds with the klayout module. The
VSS tab through the termination's logic slot ends 1.7 um short of the next column.

VREF is a met5 sheet over every switch, and each switch's VREF bar reaches it through a stack
of via rows that run the length of the bar. VSS runs on met3 in two bands along each row,
clear of the VREF and output stacks, joined by lanes in the column gaps. Magic's resistance
extraction reads a sheet with holes as a tree of several times its resistance, but plain
rectangles as drawn, which is why VSS is drawn as bands and lanes. VDD runs on a met2 wire down
each column to the logic row's rail.

The bench benches/drive.sp is typed out by benches/drive.py from the committed sizing. Each
output is loaded as in the block, by two res_high_po units of the sized length in series to
a VREF/2 source. These loads are bench elements only, and sign-off notes them as kit devices
in no layout. The bench steps through the eight codes of D[9:7], a walking one on D[6:0]
under D[9:7] = 2 and a walking zero under D[9:7] = 5, and counts an output at the wrong level
where it lies more than 10 % of VREF from the rail that its code asks for. A transient then
steps 0, 1023, 0, 511, 512 and 511, 2.5 ns apart with 50 ps edges, and gives the worst delay
from a D edge to an output at half VREF and the skew between the first and the last output
at the 511 to 512 step, worst of both edges. Two operating points, every output high and
every output low, give the feed drops. A feed is the pieces of the VREF or VSS net that
reach the pin through extracted resistors of at most 100 Ω each, device terminals left out,
so it is the supply's metal without wells and substrate. The figure is the largest
difference between the pin and any piece of its feed, in µV.

The whole sign-off of 1783775 (`signoff run signoff/dac10.toml`, 2026-12-25) passed DRC, LVS
with pins and device sizes, and extraction on dac10_drive, and measured its own rows at every
corner and at −40, 27 and 125 C, with VREF at the corner's vdd and again at 1.4 V:

=================  ========  ===================  ==========================
row                limit     worst, VREF = vdd    worst, VREF = 1.4 V
=================  ========  ===================  ==========================
drive_levels       0         0                    0
drive_vref_drop    70 µV     23.9 µV, ff −40 C    17.2 µV, ss_lowres −40 C
drive_vss_drop     70 µV     49.3 µV, ff −40 C    35.4 µV, ss_lowres −40 C
drive_delay        stretch   1297 ps, ss −40 C    1251 ps, ss −40 C
drive_skew         stretch   73.4 ps, ss 125 C    146.6 ps, ff −40 C
=================  ========  ===================  ==========================

With every NMOS at 0.175 um the sign-off of the clean-clone CI run of b8664ed (2026-12-25)
read the same levels and drops, and slower gates: drive_delay 1572 ps at ss and −40 C
(1521 ps with VREF at 1.4 V), and drive_skew 80.5 ps at ss and 125 C (164.5 ps with VREF at
1.4 V, at tt and 125 C). Both are stretch rows.

The first drawing of the drive, with the switch PMOS at the minimum length, read a VSS drop
of 65.9 µV at ff and 125 C against 36.7 µV at 27 C (sign-off of ae07311), because the off
PMOS of every switch leaked from VREF when VREF equals VDD: with every output low that
operating point drew 433 µA from VREF and 373 µA from the loads. With the PMOS at 0.175 um
the VSS drop at ff and 125 C is 47.9 µV, and the worst lies at −40 C, where it follows the
loads' current. The leakage also sits in the VREF current that the specification's iref row
measures on the top cell (see Static rows of the top cell below).

The skew is 119 to 147 ps with VREF at 1.4 V against 42 to 73 ps at vdd. At the 511 to 512
step leg3 rises while the bits fall, and the switch's PMOS then has 0.4 V less gate drive
than its NMOS, which probably explains it. The glitch bench on the top cell will show what
the skew costs (review D7).

tests/test_drive.py holds the drop to a hand calculation, which takes the met5 sheet as
a line from the pin with each switch's current drawn at its stack, the cuts of each stack in
parallel at Magic's resistance a cut, and half of one PMOS source strip. At tt and 27 C it
gives 19.0 µV against 18.2 µV from the extracted bench, 221 µA from VREF
(test_vref_feed_against_the_hand_calculation, 2026-12-25).

The drawn drive, 11875 um² for its bounding box (168.6 × 70.4 um), stands beside the 11080 um²
that `size` models for it: fifteen columns of switch cells at their pitch over three switch
rows, the logic row with its channel and D buses, and the jogs. The model's 9.4 um above the
switch rows holds two jog levels, and the drawn drive needs four, because the legs' ports
now stand near the middle of the row (pending, jeslad:area:model).

Top cell, dac10
---------------

dac10 places dac10_array over dac10_drive, drawn by hand-written Magic Tcl (layout/dac10.tcl).
The drive stands its fifteen output pins on one line 2 um under the array's port pads, at the
pads' own x, so that every element end is joined by a met4 strap of the same length, which
lands on its met2 pad through a met3 patch with via2 and via3 rows. The ports of two
neighbouring strips stand 1.89 um apart, so the drive's last met4 riser to each port is
1.2 um wide. The array's guard ring joins the drive's VSS beyond the drive's right end: the
top switch row's upper met3 band runs out to a met3 riser, which drops to the ring's lower
side on via2 and via1 side by side. No current flows there, so its resistance moves no code.
The ports are labelled on metal in the top cell over the cells' own pins: D[9:0] on met4 and
VDD on met1 at the drive's left end, VREF on the drive's met5 sheet, VSS on the drive's met3
tab and OUT on the array's met3 spine. The schematic xschem/dac10.sch instantiates the two
cells' symbols.

The top cell's Magic run saves only the top cell. Writing the array's cells again, as the
shared `finish` procedure first did, rounded their 5 nm coordinates to the grid of that run,
and the next rebuild of the top cell alone drew one unit 1.40 um wide. LVS did not see it,
because Magic still extracts a 1.40 um strip as the 1.41 um device.

`jeslad check-layout` reads the top cell's GDS in CI (test_built_top_cell_passes in
tests/test_layoutcheck.py), beside the drive's own taps and rings, and finds the placement's
86 strips, two dummies at each end and the ring closed on tap and met1.

Linearity benches
-----------------

One bench, `linearity`, measures the top cell's static linearity in two forms, which a
variable of signoff/dac10.toml selects (`form`, "short" unless `-D form=full` is given).
benches/linearity.py types out both decks, benches/linearity_full.sp and
benches/linearity_short.sp, and judges every run of either. Each deck makes D[9:0] at VDD
levels with behavioural sources, ties VREF to a parameter that defaults to the corner's vdd,
leaves OUT unloaded and steps its codes in one `.dc` with one model load. The post script
prints the same figures for both forms (DNL and INL against the endpoint line, the steps that
do not rise, the highest VREF current and inl_ok) and writes linearity_codes.csv in the run
folder, one line for every code, marked simulated or rebuilt, for `jeslad verify`.

The full form steps every code from 0 to 1023. It is the release run: `make static` signs off
with it at every point and over the 40 mismatch samples. The short form steps 86 codes, so CI
can hold every static and mismatch row of the specification on it (review case B1). Its set
holds both ends, the first carry of each low bit (1, 2, 3, 4, 7, 8, 15, 16), the pair 32k − 1,
32k for every k from 1 to 31, the low bits' carries once more at the top of the range (1007,
1008, 1011, 1012, 1015, 1016, 1019, 1020, 1021), and five codes that are not carries: 469 and
555, where the VREF current peaks (555 where the bits alternate, 469 once the off switches
leak at 125 C), 725 and 993, where a resistance in series with VREF moves the INL and the step
most (ninth review, F1 and F2), and 1022, because the extracted top cell's highest step is the
step into 1023. 45 of its steps have both codes in the set, and those are judged.

The set rests on an argument about twins. In a linear network whose switches show the same
resistance to VREF as to VSS, the output is a sum of bit weights, one for each ladder bit and
one for each thermometer leg that is on. The step into a code turns on its lowest set bit and
turns off every bit below it, so it depends only on that bit. Take the step from 39 to 40
(0000100111 to 0000101000): bit 3 turns on and bits 0 to 2 turn off, exactly as in the step
from 7 to 8, so the two are equal, with or without mismatch in the units. Every step whose
lowest set bit is bit 5 or higher is a carry into a multiple of 32 and is in the set itself,
and every other step has its twin among the steps into 1, 2, 4, 8 and 16. So the judged steps
give the DAC's DNL and reversals, and the short form prints DNL and reversals over them.

INL needs every code, so the short form rebuilds the transfer. Each simulated code keeps its
output. Every other code 32k + j is filled from its segment's two simulated ends with the low
five bits' weights of the first segment, w_i = v(2^i) − v(0), scaled so that their sum spans
the segment:

    v(32k + j) = v(32k) + S(j) / S(31) × (v(32k + 31) − v(32k))

where S(j) is the sum of w_i over the bits of j. For a superposed transfer this is exact. The
short form prints inl_max and inl_min over the rebuilt 1024 codes, and inl_max_set and
inl_min_set over the simulated codes beside them. The rows read the rebuilt figures.

The drawn circuit is not quite that network. Its switch PMOS shows 15 to 100 % more
on-resistance than its NMOS (60 against 52 Ω at tt and 27 C, 86 Ω at VREF 1.4 V, 101 against
51 Ω at ss with low-R passives, −40 C and VREF 1.4 V), every switch shares the VREF and VSS
feeds, and the switches are not linear. With the PMOS weaker, a low bit's step grows with the
number of switches on VREF, so the steps into 16 and into 1008 differ by 0.0009 to 0.0049 LSB
on the schematic (eleventh review, R2), which is why the set holds the low carries at the top
of the range too. The rebuild misses the INL of a code by up to 0.0015 LSB at tt and 27 C and
0.0046 LSB at ss with low-R passives, −40 C and VREF 1.4 V on the extracted cell (eleventh
review, R1). Without mismatch the extremes sit on simulated codes, so the figures agree
within 0.0001 LSB. Under mismatch the extremes move to rebuilt codes, and a fully simulated first
segment, 22 codes more, would bring the miss to about 0.0003 LSB without feeds but not with
them, so the set was not grown for it. tests/test_linearity_short.py holds the short form to
the full form within 0.001 LSB over a spread of the network model with both feeds, lists the
misses of 40 mismatch samples of the model, and fails past 0.01 LSB.
tests/test_linearity_forms.py holds the two forms to each other on the drawn circuit at every point and sample that both
have run (Static rows of the top cell, below).

Our own budget rows read the same bench at every corner and temperature, with VREF at vdd and
at 1.4 V, and so do the specification's rows. The planted faults of the top cell name
one-point rows of the bench. The arithmetic of both forms is checked by
tests/test_linearity.py and tests/test_linearity_short.py on transfers typed out in
tests/cases/linearity and tests/cases/linearity_short, with steps of 1.51 and 0.49 LSB in both
orders, limits just past and inside, flat and falling steps, a superposed transfer and one
with an interaction term, and missing, short, NaN and garbled files that must fail.

The network model is held to the linearity bench on the schematic netlist at tt and 27 C
(tests/test_top_linearity.py), with the unit of the sizing and the on-resistance of the
schematic switch from its own bench (54.5 Ω PMOS, 42.3 Ω NMOS). On 2026-12-25 the DNL of the
step 63 to 64, where the model puts its largest systematic error, was −0.03631 LSB simulated
against −0.03648 LSB modelled, the INL of code 480 −0.03781 against −0.03793 LSB, and the
highest VREF current 112.10 µA against 112.09 µA, both at code 555. The test asks 5 %, which
a doubled switch or a swapped edge would break.

Static rows of the top cell
---------------------------

`make static` of 56a582d (2026-12-25, `STATIC_FLAGS="-j 6"` on six cores of the 8-core
machine, 128 minutes) ran the whole sign-off with the full form: DRC, LVS and extraction of
the five cells, every bench at every point, all 1024 codes of the extracted top cell at the
24 points and over the 40 mismatch samples, and the seven planted faults, which all failed
their checks. Every row of the specification and every budget row was met. The run ended in
SIGNOFF FAIL only because signoff/pending still listed the 11 static and mismatch rows of the
specification, which it met, and sign-off fails a pending row under which nothing fails.
Those rows are gone from the list since. The table of its runs, signoff/static/dac10_full.csv,
was then written from its folder by the command that `make static` runs after sign-off.

The 24 points, every code, LSB and µA:

==============================  =========  =========  =========  =========  ========
point                           DNL min    DNL max    INL min    INL max    iref µA
==============================  =========  =========  =========  =========  ========
tt, −40 C                       −0.0420    0.0021     −0.0439    0.0185     115.2
tt, 27 C                        −0.0435    0.0023     −0.0349    0.0215     112.0
tt, 125 C                       −0.0442    0.0027     −0.0242    0.0270     105.9
ss, −40 C                       −0.0450    0.0022     −0.0527    0.0175     91.8
ss, 27 C                        −0.0460    0.0023     −0.0404    0.0211     89.2
ss, 125 C                       −0.0461    0.0027     −0.0250    0.0268     84.2
ff, −40 C                       −0.0429    0.0023     −0.0421    0.0202     147.5
ff, 27 C                        −0.0445    0.0025     −0.0342    0.0230     143.3
ff, 125 C                       −0.0453    0.0028     −0.0253    0.0281     138.8
ss_lowres, −40 C                −0.0601    0.0029     −0.0704    0.0234     122.6
ss_lowres, 27 C                 −0.0614    0.0031     −0.0539    0.0282     119.1
ss_lowres, 125 C                −0.0615    0.0036     −0.0334    0.0358     112.3
tt, −40 C, VREF 1.4 V           −0.0586    0.0030     −0.1033    0.0134     89.6
tt, 27 C, VREF 1.4 V            −0.0564    0.0028     −0.0813    0.0175     87.1
tt, 125 C, VREF 1.4 V           −0.0537    0.0026     −0.0537    0.0226     82.1
ss, −40 C, VREF 1.4 V           −0.0576    0.0029     −0.0979    0.0137     79.3
ss, 27 C, VREF 1.4 V            −0.0555    0.0027     −0.0745    0.0182     77.1
ss, 125 C, VREF 1.4 V           −0.0528    0.0026     −0.0457    0.0237     72.7
ff, −40 C, VREF 1.4 V           −0.0617    0.0031     −0.1094    0.0144     104.3
ff, 27 C, VREF 1.4 V            −0.0595    0.0029     −0.0884    0.0183     101.3
ff, 125 C, VREF 1.4 V           −0.0567    0.0027     −0.0612    0.0232     95.5
ss_lowres, −40 C, VREF 1.4 V    −0.0769    0.0039     −0.1307    0.0182     105.9
ss_lowres, 27 C, VREF 1.4 V     −0.0741    0.0036     −0.0995    0.0243     102.9
ss_lowres, 125 C, VREF 1.4 V    −0.0705    0.0035     −0.0610    0.0317     97.0
==============================  =========  =========  =========  =========  ========

No step falls at any point. The worst step is the step into 64, or into 192 at 125 C with
VREF at vdd, and the worst INL lies at 576, or at 960 at 125 C, and at 31 or 63 on the high
side. The VREF current peaks at 555, or at 469 at 125 C and at tt and ff at 27 C with VREF at
vdd, and is highest at ff and −40 C, 147.5 µA against the 200 µA limit. The highest steps (0.002 to 0.004 LSB)
are steps into 1, 49, 121 and 1023.

Over the 40 mismatch samples at tt and 27 C the lowest DNL was −0.2944 LSB (sample 11), the
highest 0.2721 LSB (sample 28), the lowest INL −0.3009 LSB (sample 23) and the highest
0.2916 LSB (sample 21), with no step that falls. Against the specification's ±0.5 and ±1 LSB
that leaves 0.21 LSB of DNL and 0.70 LSB of INL.

=========================  ==============  ==================================  ======
row                        limit           worst, where                        margin
=========================  ==============  ==================================  ======
dnl_high                   0.5 LSB         0.0036 LSB, ss_lowres 125 C         0.496
dnl_low                    −0.5 LSB        −0.0615 LSB, ss_lowres 125 C        0.439
inl_high                   1 LSB           0.0358 LSB, ss_lowres 125 C         0.964
inl_low                    −1 LSB          −0.0704 LSB, ss_lowres −40 C        0.930
monotonic                  0               0
iref                       200 µA          147.5 µA, ff −40 C                  52.5 µA
dnl_high_mc                0.5 LSB         0.2721 LSB, sample 28               0.228
dnl_low_mc                 −0.5 LSB        −0.2944 LSB, sample 11              0.206
inl_high_mc                1 LSB           0.2916 LSB, sample 21               0.708
inl_low_mc                 −1 LSB          −0.3009 LSB, sample 23              0.699
monotonic_mc               0               0
budget_dnl_low             −0.10 LSB       −0.0615 LSB, ss_lowres 125 C        0.039
budget_inl_low             −0.25 LSB       −0.0704 LSB, ss_lowres −40 C        0.180
budget_dnl_low_vref_low    −0.10 LSB       −0.0769 LSB, ss_lowres −40 C        0.023
budget_inl_low_vref_low    −0.25 LSB       −0.1307 LSB, ss_lowres −40 C        0.119
=========================  ==============  ==================================  ======

The short form against the full form. tests/test_linearity_forms.py takes the 86 codes of each
full run from the table, judges them with the short form's arithmetic and holds the figures to
the full run's within 0.001 LSB and 0.1 µA. At the 24 points the two agree within 0.0001 LSB,
and the short form's highest DNL reads up to 0.00009 LSB low, because the full form's highest
step falls on a twin outside the set (48 to 49 and the like). Over the 40 samples DNL, the
reversals and the VREF current agree, and INL misses by more than 0.001 LSB in 7 samples, 11
figures in all, worst 0.00185 LSB (inl_max of sample 8). Every one of those 11 misses lies on
the pessimistic side: the rebuilt transfer reads a higher inl_max or a lower inl_min than
every code. They are listed by the test, and on signoff/pending (jeslad:static:short_form).
The test also holds the short form's own runs to the full form's at the same points and
samples. Their table, signoff/static/dac10_short.csv, was written from the short-form runs of
CI's two-core sign-off of f647236, the same design, by the command that `make short-table`
runs. Their 86 outputs agreed with the full runs' within 102 nV (0.00006 LSB) at every point
and sample, so the two decks solve each code alike, and the same 11 misses showed.

Note that no row of the specification can see a doubled switch. The planted fault
switch_halved draws and netlists every switch at half its finger width, and moves the lowest
DNL at ss with low-R passives, −40 C and VREF at 1.4 V from −0.077 to −0.159 LSB, which the
budget row catches and the ±0.5 LSB rows do not. The other faults of the top cell are
msb_inl, leg 0's eight units drawn 1.395 um wide in layout and schematic, which moves INL at
code 128 to −1.20 LSB at tt and 27 C; short_lvs, a met2 jumper between the tracks of ladder
nodes n0 and n1, which LVS finds; and short_spec, the same jumper, which makes the step into
code 2 nearly flat (−1.00 LSB) on the simulated layout. All seven planted faults failed their
checks in `make static` of 56a582d and in CI's two-core sign-off of f647236.

The budget splits the systematic DNL of 0.10 LSB into 0.075 for the switches, 0.015 for the
array's wiring and heads, and 0.010 for the supply feeds and the routes between the cells
(review case A2). At the sizing's worst point, ss with low-R passives, −40 C and VREF at
1.4 V, the three can be set side by side:

==========================  ===============  ===============  ===============================
share                       DNL, LSB         INL, LSB         from
==========================  ===============  ===============  ===============================
switches                    −0.0746          −0.135           the network model of `size`, on
                                                              the extracted switch
array wiring and heads      −0.0008, 0.0074  ±0.0057          array bench, extracted array,
                                                              ideal sources
whole top cell              −0.0769          −0.131           linearity bench, extracted top
                                                              cell, every code
==========================  ===============  ===============  ===============================

The switches take almost all of it, as the sizing meant. The top cell reads 0.0023 LSB more
DNL at the step into code 64 than the switches alone, which is what the array, the feeds and
the straps add there together, inside their 0.025 LSB. Its INL reads 0.004 LSB less than the
switches alone, because the array's own INL at that code has the other sign. The same holds
at every point: at tt and 27 C the model gives −0.0412 LSB of DNL and the top cell −0.0433.

The top cell in time
--------------------

Three benches drive the extracted top cell in time: the settling bench (benches/settling.sp),
the major-carry glitch (benches/glitch.sp) and the full-scale drift (benches/drift.sp). The
decks are written by hand, and each run is judged by the script of the same name in benches/,
which reads what the deck wrote with `wrdata` through benches/waves.py. A script fails, and
prints no figure, on a missing or short file, a garbled line, a value that is not finite, a D9
whose edges are not the deck's, a run that stops before its last hold ends and an edge that
does not move OUT by about the step that the deck asks for. The settling and glitch decks load
OUT with 1 pF to VSS, which is a bench element and never part of the block, and drive D[9:0]
from behavioural sources that step in 100 ps, as a register would. Both integrate with Gear
and KLU, as the drive bench does.

Settling
~~~~~~~~

The deck first takes codes 0 and 1023 as two operating points and then steps from 256 to 768
at 5 ns and back at 255 ns, holding each code for 250 ns. Only D9 moves. The script times each
edge from D9's crossing of half VDD to the last time OUT leaves a band of ±0.5 LSB around its
value at the end of the hold, linear between time points. The LSB is the linearity bench's
endpoint LSB, (OUT at 1023 − OUT at 0) / 1023, from the run's own two operating points. It
prints t_settle_up_ns (256 to 768), t_settle_down_ns and the worse of the two as t_settle_ns,
which the specification's row and our own row at VREF 1.4 V (settling_vref_low) judge against
200 ns at every corner and temperature. An edge whose last exit falls in the last fifth of its
hold, after 200 ns, has not settled, because its final value is then in doubt. Its figure is
the whole hold, 250 ns, past the row.

The transient's largest step is 1 ns (`tran 1n 505n`, about 583 time points). Gear's damping
makes the slow tail decay a little early at larger steps, so the band crossing comes early.
Runs of the committed deck as sign-off wrote it, with only the largest step changed
(2026-12-25, one thread):

=============================  ========  ========  ========  ========  ========
largest step                   0.25 ns   0.5 ns    1 ns      1.5 ns    2 ns
=============================  ========  ========  ========  ========  ========
ff, −40 C, ns                  69.03     68.98     68.80     68.50     68.01
ss, high R and C, 125 C, ns    110.32    110.29    110.19    110.00    109.72
=============================  ========  ========  ========  ========  ========

The figures converge as the square of the step. At ff and −40 C, the fastest point and so the
one whose time constant the step resolves worst, 1 ns reads 0.35 % under the value that the
two finest runs extrapolate to (69.04 ns), 1.5 ns 0.8 % and 2 ns 1.5 %. So 1 ns finds the
crossing to better than 1 % with room. Trapezoidal integration rang on the extracted cell (in
a draft of the deck with 300 ns holds its two edges differed by 2.4 % at a 5 ns step) and was
not used.

Settling of the extracted top cell, worse edge, in ns (runs of `signoff sim` of the committed
deck on 2026-12-25, the same figures as the sign-off's own runs), beside what `jeslad size`
predicts at the same point from its network model, which the sizing file now lists at every
point with VREF at vdd:

==================  =============  ===============  =============  =====================
point               VREF at vdd    VREF at 1.4 V    size predicts  simulated / predicted
==================  =============  ===============  =============  =====================
tt, −40 C           84.68          84.74            74.65          1.134
tt, 27 C            87.13          87.20            76.83          1.134
tt, 125 C           92.43          92.48            81.52          1.134
ss, −40 C           101.03         101.06           89.54          1.128
ss, 27 C            103.92         103.96           92.14          1.128
ss, 125 C           110.19         110.23           97.75          1.127
ff, −40 C           68.80          68.87            60.29          1.141
ff, 27 C            70.81          70.88            62.06          1.141
ff, 125 C           75.15          75.20            65.85          1.141
ss_lowres, −40 C    68.37          68.44            59.75          1.144
ss_lowres, 27 C     70.32          70.39            61.48          1.144
ss_lowres, 125 C    74.56          74.62            65.22          1.143
==================  =============  ===============  =============  =====================

The worst is 110.2 ns at ss with high-R passives and 125 C, against the 200 ns of the row, so
the margin is 90 ns. The two edges agree within 0.1 ns, and VREF at 1.4 V moves the figure by
less than 0.1 ns, because the time constant is the array's and the band scales with VREF. For a
user, a half-scale step into 1 pF settles to half an LSB within 111 ns at every corner and
temperature, and a larger load adds its own RC with the output resistance of about 7.1 kΩ.

The network model is 13 to 14 % fast at every point. The extraction gives each inner node of
the array 45 to 60 fF of wiring, where the model holds half a unit's 9 fF and 11.5 fF of its
wiring estimate. tests/test_dynamic_model.py holds tt and 27 C within 20 %, reading the
sign-off's figures from signoff/dynamic/dac10.csv (`make dynamic-table`, which names the
sizing it was made with).

Major-carry glitch
~~~~~~~~~~~~~~~~~~

The deck steps 511 to 512 at 5 ns and back at 155 ns, every bit in the same 100 ps, and writes
OUT, D9 and the switch outputs leg0 to leg6 and bit0 to bit6 as the top cell labels them. We
define the glitch impulse of an edge as the area that OUT spends outside the span between its
value at the D9 edge and its value at the end of the edge's 150 ns hold, with both signs added,
from the edge to the end of the hold. A clean step of one LSB stays inside that span however
slowly it settles, so the area holds only the carry's disturbance. The script prints
glitch_up_pvs (511 to 512), glitch_down_pvs and the worse as glitch_area_pvs. Beside them it
prints, per edge, the peak outside the span, the signed net area of OUT against its final value
(glitch_net_*), the carry's skew on the top cell (leg 3's crossing of half VREF against the
mean crossing of the seven bits, weighted 64 to 1 as the ladder weighs them), the deepest dip
of legs 0 to 2 and the highest rise of legs 4 to 6, which stay on and off across the carry
unless the decoder's hazard pulses them.
The specification's stretch row runs at tt and 27 C, and our stretch row glitch_vref_low at
VREF 1.4 V, where the drive's skew is largest.

Runs at tt and 27 C on 2026-12-25 (`signoff sim` of the committed deck). The sign-off that
made signoff/dynamic/dac10.csv ran its glitch runs on a draft of the deck that did not yet
record legs 4 to 6, so their post script failed, and these two runs' folders took their place
before the table was written. The sign-off's other runs are its own.

=========================  ==============  ==============  ==============  ==============
figure                     up, VREF 1.8 V  down, 1.8 V     up, VREF 1.4 V  down, 1.4 V
=========================  ==============  ==============  ==============  ==============
glitch impulse, pV·s       1208            1198            960             912
peak outside the span, mV  62.6            62.1            49.9            47.2
net area, pV·s             −1327           1316            −1054           1004
carry skew, ps             5.4             −37.8           120.4           −148.8
deepest dip of legs 0–2    0.7 mV          1.6 mV          1.2 mV          2.2 mV
highest rise of legs 4–6   3.3 mV          1.8 mV          2.1 mV          1.2 mV
=========================  ==============  ==============  ==============  ==============

At 511 to 512 OUT dips 35 LSB below 511 about 7 ns after the edge and comes back within about
50 ns, and at 512 to 511 it rises as far. So the seven bits that turn off reach OUT well before
the leg that turns on. The skew costs little: at VREF 1.4 V, 130 ps of it against an eighth of
VREF is about 23 pV·s of the 960, and the impulse scales with VREF as the array's charge does.
Legs 0 to 2 and 4 to 6 move by under 3.4 mV, so the decoder's hazard of review case D7 does not
show.

On the schematic the same bench reads a net area of 125 pV·s at 511 to 512 and −136 pV·s back,
of the other sign. There the hand estimate matches it within 1 %: the charge that each node's
capacitance gives up at the carry, through that node's resistance to OUT, summed over the
network model (`network.step_area`, 129 pV·s with no wiring), plus the skew times an eighth of
VREF (−4 pV·s for leg 3 late by 17.7 ps). On the extracted cell the estimate, with the
sizing's wiring, is 191 pV·s against −1327 simulated, so the drawn array's capacitance, not the
skew, sets the glitch. The extraction gives the array's inner nodes 45 to 60 fF each and
couples 5 to 11 fF from switching lines into other legs' inner nodes, and the model holds
neither. This miss is listed in the tests and stands in signoff/pending (jeslad:glitch:model).

For a user, the major carry costs about 1.2 nV·s at VREF 1.8 V: a dip of about 36 LSB lasting
some tens of ns, gone before OUT settles to half an LSB (87 ns at tt). A system that samples OUT
after it settles does not see it. Through a reconstruction filter it is an error of 0.7 LSB·µs
a carry, as much as 0.7 LSB held for a whole sample at 1 MS/s.

Full-scale drift
~~~~~~~~~~~~~~~~

The deck holds code 1023 with OUT unloaded and sweeps the temperature, `dc temp −40 125 165`,
and then takes 27 C alone, in one run. The script prints fs_drift_ppm_per_c, the change of OUT
from −40 to 125 C over OUT at 27 C and over the 165 C between, beside the change itself
(fs_change_uv) and the VREF current at both ends, which at code 1023 flows through the
termination's NMOS. The specification's stretch row runs it at every corner.

VREF follows the supply and the units drift together, so only the switches move full scale,
by well under a microvolt (review case B5). The deck sets vntol to 1e-9 V and reltol to 1e-6,
a thousandth of their defaults. The tolerance run (2026-12-25, the committed deck's netlist
with only the two options changed) gave the same figure at every setting that converged:

=======================  ==============================  ==============================
vntol, reltol            tt, µV from −40 to 125 C        ff, µV from −40 to 125 C
=======================  ==============================  ==============================
1e-6, 1e-3 (defaults)    0.196253                        0.0996796
1e-9, 1e-6 (committed)   0.196253                        0.0996795
5e-10, 5e-7              0.196253                        0.0996795
1e-10, 1e-7              0.196253                        0.0996795
1e-11, 1e-8              0.196253                        falls back to gmin stepping
1e-12, 1e-9              0.196253                        gmin stepping, not finished
1e-13, 1e-10             stepping failed, stopped        not run
=======================  ==============================  ==============================

The run at 1e-13 and 1e-10 was stopped after its stepping failed. Halving the committed
tolerances moves the figure by under a millionth. The sign-off's own run at ff, on its own
extraction, read 0.0996701 µV, 1e-5 µV from the tolerance run. Each temperature is a fresh
operating point under the kit's ngbehavior=hsa, and on this nearly linear network Newton's last
update lies far below any of these tolerances, so even the defaults give the same digits. The
tightening therefore costs no accuracy and took no longer (8.5 s a run against 9.2 s at the
defaults, at tt), while a hundred times tighter the ff corner no longer converges by Newton
alone.

The specification's stretch row at every corner, from the sign-off run of the committed deck
(2026-12-25):

=================  ===================  ======================  ==========================
corner             change, µV           fs_drift, ppm/C         VREF current, −40 / 125 C
=================  ===================  ======================  ==========================
tt                 0.196                0.00066                 21.69 / 19.91 µA
ss                 0.392                0.00147                 17.29 / 15.84 µA
ff                 0.100                0.00031                 27.77 / 25.71 µA
ss_lowres          0.619                0.00232                 23.07 / 21.14 µA
=================  ===================  ======================  ==========================

Full scale rises with temperature at every corner. At code 1023 the VREF current flows
through the termination's NMOS, which lifts the termination by I·R_n and OUT by a 1024th of
that. The NMOS's on-resistance rises from 43.7 Ω at −40 C to 63.4 Ω at 125 C, faster than the
units' 9 %, while the current falls from 21.7 to 19.9 µA, so the hand calculation gives a rise of
(19.9 µA · 63.4 Ω − 21.7 µA · 43.7 Ω) / 1024 = 0.31 µV at tt. The PMOS of the legs carry only
about 31 nA each at full scale and move OUT about twenty times less. The extracted cell reads
0.196 µV, 0.64 times the hand figure, and the schematic 0.313 µV. tests/test_dynamic_model.py
holds both within a factor of two and of the same sign. The bits' PMOS carry the ladder's
current, and in the network model of `jeslad size` their falling share of the units'
resistance adds 0.14 µV to the termination's 0.31 µV (0.44 µV together). Neither the schematic
nor the extracted cell shows that part, and why is not known.

For a user, full scale follows VREF to within 0.62 µV over the whole temperature range at every
corner, at most 0.0023 ppm/C, so the DAC's gain drift is that of the reference it is given.

Simulation cost of the extracted top cell
-----------------------------------------

Every static row of the specification needs every code of the extracted top cell, and its
mismatch rows need 40 samples of it, so the cost of one code sets what CI and a release run
can hold. `make bench-sim` measures it. benches/simbench.py takes the full form of the
linearity bench, narrows its sweep to codes 0 to 191 (across the carries into 64 and 128), and runs it on
the netlist of `signoff extract` at tt and 27 C and at ff and −40 C, one thread a run, with the
kit's ngspice settings as sign-off writes them. It prints the equations, the Newton iterations
a code, the codes that fell back to gmin stepping and the analysis seconds a code, all read
from ngspice's `rusage` and its notes, and projects a 1024-code run from them. One `.tran` of
the steps 256 to 768 and back into 1 pF, at a 1 ns step, gives the time points and seconds
of a transient. One `.dc` cannot say which of its codes fell back, so the benchmark counts
them. Iterations and fallbacks are counts that a test can hold; seconds depend on the machine
and its load and are printed only.

The two causes
~~~~~~~~~~~~~~

Two things made a code cost 2 to 8 s. The first is the kit's `ngbehavior=hsa`, which sign-off
sets for every run. In that mode ngspice solves each point of a `.dc` sweep as a fresh
operating point from its junction initial guess, where by default it starts Newton from the
previous point. The same deck without the setting took 11 iterations a code over codes 0 to
63 at tt and 27 C and never fell back, and its output agreed within 5 nV of OUT and 30 pA
of VREF current. So under sign-off every code costs a whole operating point, whatever the
order of the codes (a Gray-coded sweep of codes 0 to 191 took 2503 iterations against 2533
in binary order), and each one starts with a new factorisation. KLU picks its pivots in the first iterations, when every
MOSFET is half on, and keeps them afterwards. With the default pivrel of 1e-3 it may pivot
off the diagonal on an entry that later collapses as a device turns off. Newton then fails
within its 100 iterations and the point falls back to gmin stepping. Whether that happens
depended on how Magic numbered the nodes: two extractions of the same layout took 12
iterations a code in one and 133 in the other, with 13 of 16 codes falling back. Sparse,
whose ordering prefers diagonal pivots, never fell back at tt and 27 C, but factors ten times
slower. With pivrel at 1e-12 KLU keeps to the diagonal as well. No run with it has fallen
back since: not the tenth review's 24 points, nor the 24 carries runs of CI's sign-off.

The second cause is the kit's nfet_01v8 at 0.15 um when cold, described under the leg switch
above. With every NMOS at 0.15 um every code at ff and −40 C fell back, at about 500
iterations a code, with KLU or Sparse, on the extracted netlist and on the schematic alike
(1300 iterations a code there).

The mends are `pivrel=1e-12` in the options of the linearity bench (then benches/linearity.sp
and benches/carries.sp, now both forms) and of the drive bench, beside `klu` and
`rshunt=1e12`, and every NMOS at 0.175 um. Without pivrel the drive bench's operating points
started gmin stepping up to 18 times a run, at 9 of the 11 points of a two-core sign-off that
had run, and with it neither run at tt and 27 C (VREF at vdd and at 1.4 V) did. Its figures
there moved by under 0.5 ps of delay and skew, and its drops not at all (`signoff sim`,
2026-12-25). pivrel only chooses pivots. The
answer is the point where the device currents balance, which the convergence test checks with
the default tolerances whatever the pivots were, and ngspice's tolerances stay at their
defaults. The full linearity bench at tt and 27 C with pivrel, on the 0.15 um design, gave DNL
−0.0433 / 0.0023 LSB, INL −0.0358 / 0.0212 LSB and 112.0 uA, the committed bench's figures,
with no code falling back in 1024. The tenth review held OUT with and without pivrel within
66 nV at all 24 points on 16 codes each.

Before and after
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run
     - Newton iterations a code
     - gmin fallbacks
     - seconds a code
     - 1024 codes
   * - committed bench, every NMOS at 0.15 um, tt 27 C, codes 0 to 15, two extractions
     - 12 to 133
     - 0 to 13 of 16
     - 2.8
     - 30 min to 2.5 h
   * - committed bench, every NMOS at 0.15 um, ff −40 C, codes 0 to 15
     - 507
     - 16 of 16
     - about 11
     - about 3 h
   * - both mends, tt 27 C, codes 0 to 191
     - 13.2
     - 0 of 192
     - 0.39 to 0.52
     - 7 to 9 min
   * - both mends, ff −40 C, codes 0 to 191
     - 17.0
     - 0 of 192
     - 0.50 to 0.66
     - 9 to 11 min

The runs before were made with up to seven runs at once on the 8-core machine, so their
seconds read high. The issue that asked for this work measured 2.8 s a code at tt and 27 C
with the machine otherwise idle. The runs after are two runs of benches/simbench.py on
2026-12-25, on two extractions of the design as committed, with the same counts and seconds
that moved with the host. Their transient of the steps 256 to 768 and back took 1263 time
points, about 3640 Newton iterations and 105 to 132 s of analysis.

Attempts
~~~~~~~~

Each line below ran the linearity deck over codes 0 to 15 at one thread, on the extraction
whose numbering fell back (13 of 16 codes at tt and 27 C with the committed options), in a
scratch folder that is not kept. Fallbacks are of 16 codes. The probe with every supply
shorted was made from a copy of that extraction with every NMOS set to 0.18 um.

.. list-table::
   :header-rows: 1

   * - attempt, tt and 27 C unless named
     - Newton iterations a code
     - gmin fallbacks
     - result
   * - committed: KLU, rshunt 1e12
     - 133
     - 13
     - the miss
   * - KLU without rshunt
     - 42
     - 3
     - a miss
   * - rshunt 1e9, 1e10, 1e11, 1e13 and 1e14
     - 82 to 138
     - 7 to 13
     - misses
   * - gshunt 1e-12
     - 42
     - 3
     - a miss
   * - noopiter, straight to gmin stepping
     - 60
     - 16
     - a miss
   * - itl1 = 400
     - 98 to 377
     - 3 to 13
     - misses
   * - pivrel 1 and 1e-2
     - 115 or more
     - 11 or more
     - misses
   * - pivrel 1e-4, on the probe with every supply shorted
     - 83
     - 8
     - a miss
   * - pivrel 1e-6
     - 12
     - 0
     - met here, 7 of 16 on the probe with every supply shorted
   * - pivrel 1e-9 and 1e-12
     - 12
     - 0
     - met here and on the probe with every supply shorted
   * - Sparse, rshunt 1e12
     - 12
     - 0
     - met, 3 s a code
   * - resistors under 0.1 Ω merged (a probe)
     - 12
     - 0
     - met, but not at ff −40 C
   * - mesh resistors over 1 GΩ dropped (a probe)
     - 12
     - 0
     - met, but not at ff −40 C
   * - VSS, VREF and VDD each one node (a probe)
     - 154
     - 16
     - worse
   * - Gray order of the codes, 192 codes of the built design with both mends
     - 13.0
     - 0
     - no gain, 13.2 in binary order
   * - every NMOS at 0.15 um, ff −40 C, any option above
     - 450 or more
     - 16
     - the cold miss
   * - every NMOS at 0.175 um (a probe) with pivrel 1e-12, ff −40 C
     - 23
     - 0
     - met
   * - every NMOS at 0.18 um (a probe) without pivrel, ff −40 C, both extractions
     - 31 to 49
     - 0 to 3
     - KLU's miss stays

What stands in the way
~~~~~~~~~~~~~~~~~~~~~~

The mends remove every fallback, and a code now costs 13 to 17 iterations. That is still
above 0.25 s a code, because each code is a whole operating point and each iteration is
costly. Of an iteration, the device load takes 15 to 17 ms under `ngbehavior=hsa`, against
7 ms on the same deck without it (174 iterations over codes 0 to 15 either way), KLU's
refactorisation about 10 ms, and each code adds a fresh factorisation of about 44 ms. The
supply meshes are most of the factorisation. A probe of the netlist that shorted every piece
of VSS, VREF and VDD to its pin ran KLU with pivrel at 0.12 s a code at tt and 27 C, and Sparse
at 0.34 s. That was a probe, not a layout: extracting the supply nets with far fewer nodes,
with the drive's feed rows still met, is the next step, and it is not built (pending,
jeslad:static:time). The device load under `ngbehavior=hsa` and the fresh operating point at
every code are sign-off's settings and stay as they are.
