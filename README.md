# margintune

margintune sizes a cascade-coupled LC quadrature VCO for 2.45 GHz on IHP SG13G2 at 1.2 V, with its trim: a 5-bit MIM capacitor bank, MOS varactors, a 5-bit tail current DAC and a symmetric spiral. It is a Tcl tool. It builds gm/ID tables and the spiral model, sizes the cores, writes xschem schematics, symbols and testbenches through xschem's Tcl interface, writes Magic layout scripts that build the GDS, and compares every predicted figure with ngspice.

## Set-up and use

On a fresh machine with the tools below installed, two commands do all the set-up and work.

```
make          # every step on specs/qvco_2g45.yaml, into build/qvco, then refreshes design/qvco
make test     # the tool's tests; the last line reads 'N passed, N failed'
```

`make build` runs the same steps without touching the committed views, and `bin/margintune STEP --spec FILE --out DIR` runs one step (`gmid`, `spiral`, `size`, `views`, `check`, `report`, or `run` for all of them). The steps `pelgrom`, `calibrate`, `pnoise` and `quad` are not written yet and stop with a message.

## Tools

| tool | version | use |
|---|---|---|
| tclsh with tcllib | 8.6, tcllib 2.0 | the tool itself, the YAML reader, tcltest |
| ngspice | 45 | every simulation |
| xschem | 3.4 | schematics, symbols, testbench netlists |
| Magic | 8.3 | layout and extraction |
| netgen | 1.5 | LVS inside the sign-off |
| KLayout | 0.30 | the kit's DRC deck inside the sign-off |
| signoff | as installed | the project's sign-off |
| IHP SG13G2 open kit | 0.3.0, in `$PDK_ROOT/ihp-sg13g2` | models, symbols, Magic and KLayout set-up |

`.ci/run` installs the Debian packages it uses (tcl, tcllib, make, rsync) and checks that the other tools are on the path.

## Sign-off

The block is signed off by `signoff run signoff/qvco.toml`, which runs the kit's DRC deck, LVS, parasitic extraction and the project's benches at the corners of the locked specification in `signoff/qvco.limits.toml`. Only a last line of `SIGNOFF PASS` means signed off. While parts are not built or not met, the run ends `SIGNOFF OPEN` and `signoff/pending` lists every open item with its reason.

## Layout of the repository

| path | contents |
|---|---|
| `bin/margintune` | command line |
| `margintune/` | the Tcl package |
| `specs/` | specifications, the default first |
| `design/qvco/` | generated views that are committed: xschem, Magic scripts, spiral model |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `tests/` | tcltest files, inputs in `tests/cases`, fault patches in `tests/faults` |
| `doc/` | design review table and method notes |
