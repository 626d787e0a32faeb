# margintune

margintune sizes a cascade-coupled LC quadrature VCO for 2.45 GHz on IHP SG13G2 at 1.2 V, with its trim: a 5-bit MIM capacitor bank, MOS varactors, a 5-bit tail current DAC and a symmetric spiral. It is a Tcl tool. It builds gm/ID tables and the spiral model, sizes the cores, writes xschem schematics, symbols and testbenches through xschem's Tcl interface, writes Magic layout scripts that build the GDS, and compares every predicted figure with ngspice.

## Design

The block holds two identical LC cores, I and Q, each with a pMOS and an nMOS cross-coupled pair across its tank and an nMOS coupling device under each nMOS switch. The coupling gates are driven from the other core through MIM capacitors and biased from a divider of the supply. The first cell built is the core cell, one core's active part.

| port | function |
|---|---|
| TAIL | pMOS common source, fed by the tail DAC; the pMOS n-well is tied here |
| OUTP, OUTN | tank nodes |
| CP, CN | coupling gates, driven by the other core |
| VSS | ground and substrate |

The cell holds both pairs, the two coupling devices and the MOS tail capacitor. Its sizes, the specification's targets and corners, the tank budget, every predicted figure beside its ngspice value and the list of what is not built yet are in `build/qvco/report/report.md` after `make`. The spiral cell is drawn as the kit's inductor2 and signed off on its own, as `doc/spiral.rst` describes. The bank, varactor, tail DAC and the whole QVCO are not built yet, and `signoff/pending` lists them.

## Set-up and use

On a fresh machine with the tools below installed, two commands do all the set-up and work.

```
make          # every step on specs/qvco_2g45.yaml into build/qvco, then refreshes design/qvco
make test     # the tool's tests; the last line reads 'N passed, N failed'
```

`make build` runs the same steps without touching the committed views. `bin/margintune STEP --spec FILE --out DIR` runs one step: `gmid`, `size`, `spiral`, `views`, `check` or `report`, or `run` for all of them in that order. With `--reduced` the gmid step sweeps only the two shortest lengths, four drain and two body voltages in 20 mV gate steps, which the tests use to size quickly. The steps `pelgrom`, `calibrate`, `pnoise` and `quad` are not written yet and stop with a message. `MARGINTUNE_WORKERS` sets the number of parallel ngspice runs, which is otherwise the machine's core count.

| step | reads | writes | what it does |
|---|---|---|---|
| gmid | | `gmid/` | gm/ID tables of both device types at every corner, reused while the models, corner and sweep are unchanged |
| size | gmid | `size/` | pair lengths, widths, coupling device, tail capacitor, the spiral geometry for the tank inductance, and the predictions at every corner, checked against the band, the coarse span and the current budget |
| spiral | size | `spiral/` | the chosen spiral's closed-form model at every corner and its `inductor2` subcircuit |
| views | size, spiral | `views/` | xschem symbols, schematics and benches, netlists and decks, the Magic scripts and GDS of the core and the spiral, the spiral's read-back and its extracted netlist |
| check | size, spiral, views | `check/` | the core benches at every corner and the predicted figures against ngspice |
| report | size, spiral, check | `report/` | the sizing report |

Each step records in `stamp.tcl` the specification and the results it was built from. A step stops, naming the step to run, when a result it reads is missing, unfinished, made from another specification or older than the results it rests on. Before it writes, a step removes its own stamp and every later result that rests on it, and it writes each file under a temporary name and renames it. One command at a time may work in an out folder: the `lock` file names the process that holds it, and a second command stops at once. `check` exits non-zero when a comparison misses and `tests/misses` does not list it.

The specification is read in full before anything is written. Every key is checked against its range: positive frequencies and currents, a band inside the coarse span around the centre, a phase-noise level below 0 dBc/Hz, and supplies and temperatures inside the range at which the kit characterises its standard cells (1.08 V to 1.32 V and -40 C to 125 C in SG13G2 0.3.0). An error names the key and its line.

`PDK_ROOT` must name the folder that holds the kit, `ihp-sg13g2`, not the kit itself. The default specification's `kit: $PDK_ROOT/ihp-sg13g2` reads it from there.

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
