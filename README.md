# jeslad

jeslad sizes a segmented resistor DAC from its matching budget and proves the sizing on
SKY130. It has two halves. The tool is a Python package with the command `jeslad`
(`fit-mismatch`, `order`, `size`, `emit`, `verify`, `check-layout`). The blocks are the DACs
that the tool sized, drawn in Magic, netlisted from xschem and signed off. The first release
is the tool and one laid-out 10-bit DAC, dac10: three thermometer-coded MSBs over a 7-bit
R-2R ladder, built from res_high_po units.

So far the central cells of dac10 are built: the leg switch with its gate driver
(dac10_switch) and one thermometer leg of eight resistor units with end dummies and a guard
ring (dac10_leg). The tool's commands are not built yet and say so. signoff/pending lists
everything of the specification that is still open.

## Set-up

The project needs the open-source flow of this machine on PATH (Magic, Netgen, xschem,
ngspice and KLayout), the sky130A kit under `$PDK_ROOT` (default /opt/pdk), Python 3.11 or
newer, and `signoff`, the sign-off command that judges DRC, LVS, extraction and the
specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands on signoff/pending.

    make          # builds every layout and netlist from source, then runs sign-off
    make test     # installs the tool in build/venv and runs its tests

`make` writes everything under build/: GDS and Magic views in build/gds and build/mag,
netlists in build/netlist, and sign-off's reports in build/signoff/dac10. `bash .ci/run`
runs both commands the way CI does and prints the time of each step.

## Layout

| Path | Holds |
|---|---|
| src/jeslad/ | the tool |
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
