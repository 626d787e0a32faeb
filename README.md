# margintune

margintune sizes a cascade-coupled LC quadrature VCO for 2.45 GHz on IHP SG13G2 at 1.2 V, with its trim: a 5-bit MIM capacitor bank, MOS varactors, a 5-bit tail current DAC and a symmetric spiral. It is a Tcl tool. It builds gm/ID tables and the spiral model, sizes the cores, writes xschem schematics, symbols and testbenches through xschem's Tcl interface, writes Magic layout scripts that build the GDS, and compares every predicted figure with ngspice.

## Design

The block holds two identical LC cores, I and Q, each with a pMOS and an nMOS cross-coupled pair across its tank and an nMOS coupling device under each nMOS switch. The coupling gates are driven from the other core through MIM capacitors and each biased at 0.52 of the supply by a divider of its own, with a Thevenin resistance of 2.2 kohm. At bank code 15 and each locked corner's calibrated tail current (below) the quadrature phase settles with a time constant of at most 10.9 ns at tt, ss_hot and ff_cold. The coupling bias study gives each corner's figure. The first cell built is the core cell, one core's active part.

| port | function |
|---|---|
| TAIL | pMOS common source, fed by the tail DAC; the pMOS n-well is tied here |
| OUTP, OUTN | tank nodes |
| CP, CN | coupling gates, driven through the coupling MIMs by the other core: I's CP and CN by Q's OUTP and OUTN, Q's CP and CN by I's OUTN and OUTP. Q's CP and CN wired from I's OUTP and OUTN instead give Q leading I, the opposite of the stated sequence |
| DP, DN | gates of the delayed share of the coupling, fed from CP and CN through 2 kohm resistors in the coupling network |
| VSS | ground and substrate |

The cell holds both pairs, the two coupling devices, the delayed share of the coupling beside them and the MOS tail capacitor. The delay of that share selects the stated I-to-Q sequence from every start. Its sizes, the specification's targets and corners, the tank budget, every predicted figure beside its ngspice value and the list of what is not built yet are in `build/qvco/report/report.md` after `make`. The spiral cell is drawn as the kit's inductor2 and signed off on its own, as the spiral inductor model document describes. The tail DAC and the whole QVCO are not built yet, and `signoff/pending` lists them.

The second cell is the bank, a differential 5-bit binary-weighted switched MIM capacitor bank, one for each core.

| port | function |
|---|---|
| OUTP, OUTN | tank nodes, on the MIM top plates |
| B0 to B4 | bank code, B4 the MSB; 1 switches a bit's capacitors in |
| VDD, VSS | supply, ground and substrate |

Each bit has 2^k MIM units from each output to a bottom-plate node, an nMOS switch between the two nodes, nMOS pull-downs and long pMOS pull-ups on each node, and two inverters that make the complement of its code bit and drive the gates. A bit that is on has its bottom plates at ground, one that is off at VDD, so the switch's junctions are reverse-biased. The switch, pull-down and pull-up widths double from bit to bit as the units do, so every bit has the same Q. The array holds 8 rows of 8 columns, columns alternating OUTP and OUTN, rows in the order 4 3 4 2 (1 0) 4 3 4 from the top, with the two units of bit 1, the unit of bit 0 and one empty slot for each output in the middle row. The bank step writes its sizes and its predicted capacitance and Q of each output at every code and corner to `build/qvco/bank/bank.md`.

The varactor cell puts an inversion-mode nMOS on each tank node, gate on the node, source and drain on VTUNE and body on VSS. Its capacitance falls as VTUNE rises, so the frequency rises with VTUNE.

| port | function |
|---|---|
| OUTP, OUTN | tank nodes |
| VTUNE | analog tuning, 0 V to VDD |
| VSS | ground and substrate |

## Set-up and use

On a fresh machine with the tools below installed, two commands do all the set-up and work.

```
make          # every step and the Monte Carlo on specs/qvco_2g45.yaml into build/qvco, then refreshes design/qvco
make test     # the tool's tests; the last line reads 'N passed, N failed'
```

The Monte Carlo alone took 267 CPU minutes in the run that the coupling bias study gives under Monte Carlo, so `make` runs for some hours on two cores. `make build` runs every step but the Monte Carlo without touching the committed views. `bin/margintune STEP --spec FILE --out DIR` runs one step: `gmid`, `plan`, `bank`, `varactor`, `size`, `spiral`, `views`, `check`, `tune`, `quad`, `report` or `montecarlo`, or `run` for all of them but `montecarlo` in that order. With `--reduced` the gmid step sweeps only the two shortest lengths, four drain and two body voltages in 20 mV gate steps, which the tests use to size quickly. The steps `pelgrom`, `calibrate` and `pnoise` are not written yet and stop with a message. `MARGINTUNE_WORKERS` sets the number of parallel ngspice runs, which is otherwise the machine's core count.

| step | reads | writes | what it does |
|---|---|---|---|
| gmid | | `gmid/` | gm/ID tables of both device types at every corner, reused while the models, corner and sweep are unchanged |
| plan | gmid | `plan/` | pair lengths, widths, coupling device and the spiral geometry for the tank inductance on the plan's bank and varactor budget, closed on the devices' capacitance over the swing and widened until the least predicted span meets the specification's |
| bank | plan | `bank/` | MIM unit, switch, pull-down and pull-up sizes from the devices characterised at every corner, and the predicted capacitance and Q of each output at all 32 codes, checked for the span at the lowest-capacitance corner, each bit's step over the lower steps and a Q of 30 |
| varactor | plan, bank | `varactor/` | C-V sweeps of three varactor forms at every corner in AC and in a 2.45 GHz transient, the choice of the form that falls with VTUNE everywhere, its size for 1.35 times the bank's largest step at ss_hot, and its C and Q at VTUNE 0, VDD/2 and VDD at every corner |
| size | gmid, plan, bank, varactor | `size/` | the plan's core closed again on the built bank and varactor: the current for the loop-gain target at the slow corners at every code, the fixed MIM fill, the tail capacitor, the calibrated current and the capacitance over the swing at every corner, and the predictions at every corner and code, checked against the band, the coarse span and the current budget |
| spiral | size | `spiral/` | the chosen spiral's closed-form model at every corner and its `inductor2` subcircuit |
| views | size, varactor, bank, spiral | `views/` | xschem symbols, schematics and benches, netlists and decks, the Magic scripts and the GDS of the core, the varactor, the bank and the spiral, the spiral's read-back and its extracted netlist |
| check | size, varactor, bank, spiral, views | `check/` | the core, varactor and bank benches at every corner and the predicted figures against ngspice |
| tune | size, varactor, bank, spiral, views | `tune/` | the tank bench at every corner, one transient per code at VTUNE 0, VDD/2 and VDD, and the tune figures |
| quad | size, spiral, views | `quad/` | two cores with the spiral model, ideal bench capacitors for the bank and varactor, ideal tails at each corner's calibrated current and the coupling network of kit parts: stated, reverse and neutral starts at every corner and codes 0, 15 and 31, each 200 cycles and one 10 ns window, with the cycles each start takes to settle (at most 200, or a listed miss), and at tt, ss_hot and ff_cold the stated and reverse starts at code 15 run for 480 cycles for the slowest time constant of the phase (at most 15 ns); the quadrature frequency offset and phase-error sensitivity at tt, ss_hot and ff_cold, predicted from one core driven by an ideal quadrature source and checked against two cores with their capacitors 2 fF apart |
| montecarlo | size, spiral, views | `montecarlo/` | 30 samples at tt, ss_hot and ff_cold on the two-core bench with each core's bank and varactor cells and ideal tails at the corner's calibrated current, written with one instance per finger, each a fresh start of 140 cycles read over its last 5 ns, the first three seeds at each corner run again to 480 cycles and required to read within 0.05 degree, and the same seeds at tt on one instance per device, in 12 ps steps, with the worst, the rms and the probability that 30 samples pass 2.5 degrees, and a locked corner whose worst sample is over 2.5 degrees fails the step unless `tests/misses` lists it; `run` leaves it out, `make` and `make montecarlo` run it |
| report | size, varactor, spiral, check, tune, quad | `report/` | the sizing report |

Each step records in `stamp.tcl` the specification and the results it was built from. A step stops, naming the step to run, when a result it reads is missing, unfinished, made from another specification or older than the results it rests on. Before it writes, a step removes its own stamp and every later result that rests on it, and it writes each file under a temporary name and renames it. One command at a time may work in an out folder: the `lock` file names the process that holds it, and a second command stops at once. `check`, `tune`, `quad` and `montecarlo` exit non-zero when a comparison, a tune figure, a start, a prediction or a locked corner's phase error misses and `tests/misses` does not list it.

The bank and the varactor are sized from the plan's core, and the core is sized again from their figures. The loop is closed by order: `plan` fixes the inductance, the spiral and the span the bank must cover, `bank` is sized on it and `varactor` on the bank's largest step, and `size` keeps the plan's spiral and pair densities and sets the current and the fill for the built tank. If the span, band or current then cannot close, `size` stops naming the figure.

The specification is read in full before anything is written. Every key is checked against its range: positive frequencies and currents, a band inside the coarse span around the centre, a phase-noise level below 0 dBc/Hz, and supplies and temperatures inside the range at which the kit characterises its standard cells (1.08 V to 1.32 V and -40 C to 125 C in SG13G2 0.3.0). An error names the key and its line.

`PDK_ROOT` must name the folder that holds the kit, `ihp-sg13g2`, not the kit itself. The default specification's `kit: $PDK_ROOT/ihp-sg13g2` reads it from there.

## Bank sizing

The unit is set so that the 31 steps, with each bit's off-state capacitance taken off, cover the span of the size step's plan at the corner with the least range, with the MIM factors of the kit's corner library (0.9 at bcs, 1.1 at wcs). The switch width gives each output a Q of at least 30 with its bit on at every corner, and the pull-up's length a Q of at least 30 with its bit off. 30 is the bank Q on which the core's loop gain was closed, and a wider switch or a shorter pull-up would raise the code-0 capacitance. Pull-downs and pull-ups are 0.15 um wide in bit 0. The inverters are the same in every bit. The varactor step then sizes the varactor for 1.35 times the largest step between neighbouring codes at ss_hot with MIM wcs. Each check that does not close stops the step with its figure and corner.

The check step runs the bank alone at every corner on its schematic netlist: the outputs driven in antiphase at 2.45 GHz about the core's predicted output voltage, all 32 codes. `tests/bank.test` holds each output's capacitance to 3 % and its Q to 10 % of the prediction, which a factor of 2 or two bits swapped miss, and requires the capacitance to rise at every code.

## Core sizing with the built tank

The size step takes the bank step's capacitance and Q of each output at every code and corner, and the varactor's capacitance at VTUNE = VDD/2 in the largest-swing transient with the Q of the kit's RF mode. At the slow corners, ss_hot and ss_cold, it sets the current so that the loop gain meets the target at every one of the 32 codes, each at its own frequency. The fill is the MIM capacitance that puts code 0 at the plan's top frequency at tt with the built bank and varactor. The cells' extracted wiring is not counted yet. Magic's extraction puts 358 fF on each output against the 170 fF wiring budget, and the extracted bank's bottom plates couple so strongly that its code 0 capacitance at tt rises from 215 fF to 922 fF, which takes the tank's span to 8 % to 10 %. With the extracted cells the tank tunes below the band at every corner. No code reaches 2.40 GHz, and the analog ranges of adjacent codes do not overlap (design review table, finding 20, and `signoff/pending`).

The tail DAC sets the current in use, so each corner is also taken at its calibrated current: the lowest DAC code, in steps of one core's 3 mA budget over 31 codes, at or above the quadrature current of 0.9 mA per core (code 10), whose loop gain in the sizing form reaches the target at bank codes 0 and 31. The sizing form takes the spiral at the budget Q of 10, not the model's own Q of 17 to 31, with which the loop gain reaches the target at lower codes. The coupling weakens as the current falls, and at the codes that the loop gain alone sets the Monte Carlo's phase error misses the specification's row at ff_cold. 0.9 mA is the highest floor with which the size step still holds the devices to their share of the tank capacitance at ss_cold. The size step of the build of this commit puts the locked corners at the codes below, where the montecarlo step read the phase errors given. The phase-error row of 2.5 degrees is met at each locked corner at these codes. The tails are ideal in the samples, so the DAC's mismatch is still to be added, and the row stays open in `signoff/pending` for it.

| corner | DAC code | tail current per core/mA | worst of 30 samples/deg | rms/deg |
|---|---|---|---|---|
| tt | 11 | 1.065 | 1.79 | 0.77 |
| ss_hot | 14 | 1.355 | 1.69 | 0.74 |
| ff_cold | 10 | 0.968 | 1.65 | 0.68 |

The pairs' capacitance over the full swing exceeds their small-signal capacitance at the bias point, by 95 fF to 232 fF on each output at code 0 on the default specification, which lowers code 0 more than code 31 and so narrows the span. The plan and size steps therefore run one core on an ideal tank (the spiral's inductance and Cout, the bench capacitance and the tank's loss as one resistor) at each corner's calibrated current at codes 0 and 31, read the oscillation's frequency between its 40th and 120th rising crossings, and take the difference from the small-signal tank as capacitance added on each output, linear in the code between the two. They close again on it until no figure moves by more than 3 fF, within four passes. The predictions then hold both the small-signal tank frequency at the design current, which the core's AC bench reads, and the oscillation's frequency at the calibrated current, which the tank bench reads and which the band and span targets take.

## Tank bench

The tune step runs one core with its tank at every corner: the core cell, the spiral's `inductor2` model, the bank cell, the varactor cell, the fill and the other core's load as capacitors, and an ideal tail source at the corner's calibrated current. Each code runs its own transient from its operating point, with VTUNE stepped by a PWL source.

| part | length |
|---|---|
| lead at VTUNE 0, the start from a 1 mA kick | 30 cycles |
| reading segment at each of VTUNE 0, VDD/2 and VDD | 16 cycles |
| settling segment before the VDD/2 and VDD segments | 10 cycles |
| reading window, the end of each reading segment | half of the segment |

Cycles are counted at 0.8 of the centre frequency, so each segment holds at least that many. The frequency settles within 0.01 % some 25 cycles after the kick and 10 cycles after a VTUNE step at tt and ss_cold. The time step is 10 ps, which reads 0.07 % under 8 ps at tt, code 0, the same for every code. The codes run apart because a bit that turns off lets its bottom plates rise through the long pull-ups, which at ss_hot still moves the frequency 100 ns after the step. The frequency is the mean over the rising zero crossings of the differential output in the reading window. The step writes `tune/figures.tcl`, `tune/frequencies.tcl` and `tune/tune.md`.

| figure | definition |
|---|---|
| span_pct | codes 0 and 31 at VTUNE = VDD/2, as a share of 2.45 GHz |
| f_low_ghz, f_high_ghz | lowest and highest frequency over every code at both VTUNE ends |
| overlap_min_pct | least over k of the common part of the analog ranges of codes k and k+1, over the distance of their frequencies at VDD/2 |
| monotonic | 1 when every code step moves the frequency at VDD/2 the same way |

`tests/tune.test` holds the locked limits of these figures at every corner and the size step's oscillation frequency of every code at VDD/2 against the bench. `tests/faults/bank_msb_halved.patch` halves the MSB in the bank's schematic, and the test that applies it to a copy of the tool runs the bench at tt and requires the overlap and monotonic figures to fail.

## Tools

| tool | version | use |
|---|---|---|
| tclsh with tcllib | 8.6, tcllib 2.0 | the tool itself, the YAML reader, tcltest |
| ngspice | 45 | every simulation |
| xschem | 3.4 | schematics, symbols, testbench netlists |
| Magic | 8.3 | layout, and extraction inside the sign-off |
| netgen | 1.5 | LVS inside the sign-off |
| KLayout | 0.30 | the spiral's pins and read-back in the views step, the kit's DRC and LVS decks inside the sign-off |
| signoff | as installed | the project's sign-off |
| IHP SG13G2 open kit | 0.3.0, in `$PDK_ROOT/ihp-sg13g2` | models, symbols, Magic and KLayout set-up |

`.ci/run` installs the Debian packages it uses (tcl, tcllib, make, rsync) and checks that the other tools are on the path. Every package the tool needs is served, so none is replaced by a neighbour.

## Sign-off

The block is signed off by `signoff run signoff/qvco.toml`, which runs the kit's DRC deck, LVS, parasitic extraction and the project's benches at the corners of the locked specification in `signoff/qvco.limits.toml`. Only a last line of `SIGNOFF PASS` means signed off. While parts are not built or not met, the run ends `SIGNOFF OPEN`, and `signoff/pending` lists every open item with its reason. No release is cut while it holds a row.

`signoff sim signoff/qvco.toml op --corner tt` runs the core's bench on its extracted netlist and prints its current, DAC headroom, tank frequency and loop gain. No row of the specification judges the core alone, so `signoff run` does not run that bench.

## Layout of the repository

| path | contents |
|---|---|
| `bin/margintune` | command line |
| `margintune/` | the Tcl package |
| `specs/` | specifications, the default first |
| `design/qvco/` | generated views that are committed: xschem, Magic scripts, spiral model |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | tcltest files, inputs and deliberate test bug patches in `tests/cases`, listed misses in `tests/misses`, KLayout scripts the tests run |
| `tools/` | the view copier and the core transient benchmark |
| `doc/` | design review table, spiral model, methods of the parts not built yet |
