# figpump

figpump sizes, lays out and signs off the first integrator of a sensor delta-sigma modulator on SKY130 3.3 V
devices: a fully differential charge-pump (CP) switched-capacitor integrator, and then a conventional one
sized to the same specification, so that the saving of the CP technique is measured.

The sizing record `sizing/cp_integrator.toml` drives everything downstream. Python writes the schematics
(`cells/`) and the parameters of the Magic generators (`build/sizing.tcl`), Magic draws the layouts into
`build/gds/`, and `signoff` judges the result against the locked specification in `signoff/`. The benches are
plain ngspice decks in `benches/`. Design notes are in `doc/`.

## Use

On a fresh machine with the chip tools, Python 3.11 or newer, and `PDK_ROOT` set to the folder that holds
`sky130A`, these two commands do all the set-up:

```
make signoff    # build the schematics and layouts from the sizing record and sign them off
make test       # the project's own tests
```

The first call of either builds `.venv` with the package versions pinned in `constraints.txt`, the versions
that measured the figures in `doc/`, and marks it built in `.venv/figpump.installed`. After a deliberate
package change, `make constraints` writes the pins again from the venv, to be committed with the change.

`make test` runs the behavioural bench once and prints the bench's figures at the end, with the five slowest
tests. In the CI run of commit 6a278ed on a clean clone with taskset holding it to two cores, the tests took
433 s, of which the behavioural bench took 119 s (the set-up of its first test), and the whole of .ci/run took
1658 s. In that run signoff's spec check took 500 s and its faults 186 s, and the spec check of make case
496 s. Against the run of commit df95a87 (272 and 275 s) the two spec checks took 228 and 221 s more, about
the time of the coef bench, which came in between, at seven corners and in 40 mismatch samples. For a quick
loop while editing Python, the tests that run no ngspice took 24 s on two cores at commit df95a87:

```
make quick      # pytest -m 'not ngspice'
```

`make netlist` rewrites `cells/*.spice` from the sizing record. Commit the cells together with every change to
the record or to `figpump/netlist.py`, because CI fails when the committed cells differ from what the record
gives. Everything else that make writes goes to `build/` and is never committed. Another record is refused in
`cells/` and needs a folder of its own, `.venv/bin/figpump netlist RECORD --cells FOLDER`, which writes the
record's generator parameters beside its cells, in `FOLDER/sizing.tcl`, unless `--parameters` names another
file. Every schematic and parameter file names the record and a digest of its values in its first line, and
`make layout` refuses to draw from parameters of another record than the schematics, or of the record as it
was before an edit.

`.ci/run` runs both commands, checks the committed cells, prints the equation model's tables (`make model`),
builds the 7 um record of `tests/cases` into `build/case7` and checks it in DRC, LVS and the cell rows
(`make case`, whose report goes to `build/signoff/cp_integrator-case7/`), and prints `signoff/pending`.

## Reading the results

Only a run of `signoff run signoff/cp_integrator.toml` whose last line is SIGNOFF PASS is signed off. A last
line of SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, with its reason. After a
run, `build/signoff/cp_integrator/spec/table.md` holds each row of the specification with its limit, worst
value, corner and status, and `build/signoff/cp_integrator/report.json` holds the verdict, every figure and
the items of each check.

While designing, one bench at one corner runs on the extracted cells with

```
signoff sim signoff/cp_integrator.toml switches --corner ss_cold
```

which prints the bench's figures and the rows they meet or miss, and leaves its table in
`build/signoff/cp_integrator.sim.switches/spec/`. Cells without a layout (cp_ota, cp_cmfb, cp_inverter,
cp_nand and cp_integrator) run on their schematics. Every run ends with "Not a sign-off.", and it exits 1 when
a row misses.

A build in another folder signs off into a report folder of its own: `make signoff BUILD=build/NAME
CELLS_DIR=build/NAME/cells` passes `-D variant=-NAME`, so its report is `build/signoff/cp_integrator-NAME/`.
A hand-run `signoff run` with `-D build=...` needs the same `-D variant=-NAME`, or it replaces the main report.

The settle, coef and cm benches are commands of figpump (`figpump settle`, `figpump coef`, `figpump cm`) that
signoff runs with its header and netlist. Each first runs the ota bench on them for the corner's common-mode
window, then its own decks (`benches/settle.sp`, `benches/coef.sp`, and `benches/cm_spread.sp` and
`benches/cm.sp`). In `signoff sim` at commit 964ebea the settle bench took 40 to 42 s a corner on one core, and
the cm bench about 30 s. The coef bench took about 7.6 s a run at commit 44a9292, and signoff runs it at the seven
corners and in 40 mismatch samples at tt; `--samples 0` leaves the samples out while designing:

```
signoff sim signoff/cp_integrator.toml coef --samples 0
```

`signoff extract signoff/cp_integrator.toml CELL` writes one cell's extracted netlist to `build/extracted/`.
The corners are those of `signoff/cp_integrator.limits.toml`:

| Corner | Process | Supply (V) | Temperature (C) | MiM and wiring |
|---|---|---|---|---|
| tt | tt | 3.3 | 27 | typical |
| ss_cold | ss | 3.0 | -40 | high |
| ss_hot | ss | 3.0 | 125 | high |
| ff_hot | ff | 3.6 | 125 | low |
| sf_cold | sf | 3.0 | -40 | typical |
| fs_cold | fs | 3.0 | -40 | typical |
| fs_hot | fs | 3.0 | 125 | typical |

## Equation model and behavioural bench

The equation model (`doc/equation_model.rst`) has a command of its own:

```
.venv/bin/python -m figpump model table1    # Table I of the CP paper: noise of both integrators
.venv/bin/python -m figpump model table2    # Table II: CP noise against the bottom-plate parasitic
.venv/bin/python -m figpump model design    # loading, settling, noise and current ratio at a design point
```

`model design` takes Cs1, Ci and the CMFB load (held and refresh units) from the sizing record at the kit's
nominal MiM figures. Ron is a third of S5 + S6 + S7 from the switch bench on the record's switch schematics at
tt, and the input pair's gate is the pair's cgg at the OTA's operating point at tt on the record's cp_ota
schematic (the two benches take about 8 s of ngspice). The other loads and the OTA's slew ratio come from
defaults. Options override each input within its range (`--help` lists both), and the output names where each
input came from. It judges the coefficient, noise and supply-current rows from the model's figures. The
settling figure is the design target, for which gm is solved, and it is printed as such. The command exits 1
when either design misses a row, and names the options at fault when a design cannot be solved.

The behavioural ngspice benches in `behavioural/` check the equation model (`doc/behavioural_bench.rst`).
Their element values come from `behavioural/values.toml`. One command runs them all, a deck a core by
default. It says how many decks will run, names each deck with its cycles as it starts and ends, names the
decks still running every 10 s, and then prints each figure against the equation model:

```
.venv/bin/python -m figpump bench behavioural    # exit 1 when a figure is outside its tolerance
```

Ctrl-C during the bench or `model design` kills every running deck, starts no other, marks each killed deck's
log as interrupted and removes what it wrote, and ends with one line and exit 130.

## OTA operating point

`figpump ota` prints the operating point of every device set of cp_ota in the ota bench's circuit, with its
vds - vdsat, and the gain by hand from gm and gds, at the corners named (all seven by default):

```
.venv/bin/python -m figpump ota fs_cold sf_cold
```

The reports of `model`, `bench behavioural` and `ota` start with the commit, marked dirty when the work tree
differs from it, and the path and sha256 of each record they read, so that a figure can be traced to its run.
`ota` refuses a `cells/cp_ota.spice` that is not the schematic of the record given, and prints the two commands
that write the record's cells into a folder of their own and run it there.

## Tools

The project needs `signoff` (the sign-off tool of this machine), Magic, netgen, KLayout and ngspice, with the
sky130A kit under `PDK_ROOT`. A `PDK_ROOT` that is unset or holds no kit of the name in `PDK` (sky130A when
unset) stops make before the netlist step, naming the kit and what `PDK_ROOT` holds. `model design --spec` and
`ota --limits` refuse limits whose kit is not sky130. Every size of the sizing record must lie on the kit's
manufacturing grid (5 nm), read from its Magic technology file. Python 3.11 or newer and its packages are installed into `.venv` by the
Makefile.

## Status

The equation model and its behavioural bench exist. Of the circuit, the five switch cells (`cp_switch_*`, one
per position class) and the capacitor array (`cp_caparray`) are drawn, with a passive bench that composes
them. The OTA (`cp_ota`, doc/ota_design.rst) exists as a schematic, with its gain bench and the loop bench
that composes it with the array and switches in phase 2. The integrator (`cp_integrator`,
doc/integrator_design.rst) exists as a schematic with its clock logic, reset and switched-capacitor CMFB, and
the settle bench measures its settling error and supply current on it.
Everything of the specification that is not built or not met is listed in `signoff/pending`.
