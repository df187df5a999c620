# jeslad

jeslad sizes a segmented resistor DAC from its matching budget and proves the sizing on
SKY130. It has two halves. The tool is a Python package with the command `jeslad`
(`fit-mismatch`, `order`, `size`, `emit`, `verify`, `check-layout`). The blocks are the DACs
that the tool sized, drawn in Magic, netlisted from xschem and signed off. The first release
is the tool and one laid-out 10-bit DAC, dac10: three thermometer-coded MSBs over a 7-bit
R-2R ladder, built from res_high_po units.

So far the central cells of dac10 are built: the leg switch with its gate driver
(dac10_switch) and one thermometer leg of eight resistor units with end dummies and a guard
ring (dac10_leg). Of the tool, `fit-mismatch` is built. The other commands are not built yet
and say so. signoff/pending lists everything of the specification that is still open.

## Set-up

The project needs the open-source flow of this machine on PATH (Magic, Netgen, xschem,
ngspice and KLayout), the sky130A kit under `$PDK_ROOT` (default /opt/pdk), Python 3.11 or
newer, and `signoff`, the sign-off command that judges DRC, LVS, extraction and the
specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands on signoff/pending.

    make          # builds every layout and netlist from source, then runs sign-off
    make test     # installs the tool in build/venv and runs its tests

`make` writes everything under build/: the mismatch fits in build/fits, GDS and Magic views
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

## Layout

| Path | Holds |
|---|---|
| src/jeslad/ | the tool |
| design/fits/ | the kit's mismatch fits, written by `jeslad fit-mismatch` |
| layout/ | Magic Tcl of each cell, and layout/dac10/sizes.tcl with the device sizes |
| xschem/ | schematics, netlisted by xschem for LVS |
| benches/ | ngspice decks of the characterisation benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design review table |
| tests/ | pytest, with test inputs in tests/cases |

## Run time

One extracted run of the switch characterisation bench, at tt and 27 C, took 5.4 s of wall
time on an 8-core machine: `ngspice -b run.sp` in build/signoff/dac10/spec/switch/tt_temp_27,
the deck that `signoff run signoff/dac10.toml` wrote on 2026-12-24, run twice (5.57 s and
5.35 s). Most of it is the model load. The same run of the leg bench took 0.17 s. The
whole sign-off, twelve corners of both benches with DRC, LVS and extraction, took 14 s on
that machine, and a full `bash .ci/run` in a fresh clone about one minute.
