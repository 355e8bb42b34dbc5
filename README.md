# figpump

figpump sizes, lays out and signs off the first integrator of a sensor delta-sigma modulator on SKY130 3.3 V
devices: a fully differential charge-pump (CP) switched-capacitor integrator, and then a conventional one
sized to the same specification, so that the saving of the CP technique is measured.

The sizing record `sizing/cp_integrator.toml` drives everything downstream. Python writes the schematics
(`cells/`) and the parameters of the Magic generators (`layout/`), Magic draws the layouts into `build/gds/`,
and `signoff` judges the result against the locked specification in `signoff/`. The benches are plain
ngspice decks in `benches/`. Design notes are in `doc/`.

## Use

On a fresh machine with the chip tools and `$PDK_ROOT` set, these two commands do all the set-up:

```
make signoff    # build the schematics and layouts from the sizing record and sign them off
make test       # the project's own tests
```

`.ci/run` runs both, checks that the committed schematics match the record, prints the equation model's
tables (`make model`) and the behavioural bench's figures (`make bench`), builds the 7 um record of
`tests/cases` into `build/case7` and checks it in DRC, LVS and the cell rows (`make case`), and prints
`signoff/pending`.

The equation model (`doc/equation_model.rst`) has a command of its own:

```
.venv/bin/python -m figpump model table1    # Table I of the CP paper: noise of both integrators
.venv/bin/python -m figpump model table2    # Table II: CP noise against the bottom-plate parasitic
.venv/bin/python -m figpump model design    # loading, settling, noise and current ratio at a design point
```

The behavioural ngspice benches in `behavioural/` check the equation model (`doc/behavioural_bench.rst`).
Their element values come from `behavioural/values.toml`, and one command runs them all, two decks at a time,
and prints each figure against the equation model:

```
.venv/bin/python -m figpump bench behavioural    # about 100 s; exit 1 when a figure is outside its tolerance
```

## Tools

The project needs `signoff` (the sign-off tool of this machine), Magic, netgen, KLayout and ngspice, with the
sky130A kit under `$PDK_ROOT`. Python 3.11 and its packages are installed into `.venv` by the Makefile.

Only a run of `signoff run signoff/cp_integrator.toml` whose last line is SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, with its reason.

## Status

The equation model and its behavioural bench exist, and of the circuit only the transmission gate
(`cp_tgate`) and the capacitor array (`cp_caparray`). Everything of the specification that is not built or not
met is listed in `signoff/pending`.
