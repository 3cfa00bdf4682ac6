# gistcellsynth

gistcellsynth is a standard-cell library for SKY130 that runs from a harvested supply near
0.5 V, and the Python package that draws it. The package reads a transistor netlist in CDL and
writes row-cell layout on the `gcs7t` template: 2.38 um high, seven 0.34 um met1 pitches, on a
0.46 um site. Every shape is generated from the rule table `rules/gcs7t.toml`.

## Building and testing

Two commands do all the set-up on a fresh machine:

```
make         # creates .venv, builds every cell into build/ (GDS, LEF, Magic)
make test    # the unit tests, then signoff extract and signoff run on both configurations
```

Each cell's layout is made again only when its schematic, the rule table or the synthesiser
changes, and `make -j` builds cells side by side; the three flops take about 12 s, 93 s
and 150 s (`gcs build` prints each cell's time). `make views` copies the built LEF into
the committed `lef/`. One cell is built with
`make cell CELL=gcs_buf_2` (GDS, LEF and Magic layout into `build/`), or with
`.venv/bin/gcs build gcs_buf_2`, which prints one line per cell.

A logic cell goes through five steps. Each device wider than its strip is folded into
fingers, the N and P fingers on one gate net are paired into columns, the columns are ordered
with the fewest diffusion breaks (`euler`), and their poly lines are placed on the half-site
grid, with the table's break width at each break. Where no such order routes at its own width,
orders annealed for few nets passing each column are tried too, with sites of room between
columns where the router is crowded. The in-cell router then connects the nets
on li1, on poly in the gate-contact channel and, where li1 cannot pass, on the five free met1
tracks, and keeps a free met1 landing for every pin. Every pin must then offer two places
where a block router can land an mcon with room for met1 to leave it; a pin with one is
lengthened by a free position beside it, and where none is free the cell takes a site of room
there. `gcs report template` and
`gcs report ordering` (`make reports`) write the reports of the checkout they run in.

## Using the package elsewhere

The package installs with `pip install .` and carries its own copy of the rule table, so `gcs`
works from any folder. A cell is given by name (looked up in `--cells-dir`, `cells/` by
default) or by the path of its CDL file, and `--subckt NAME` picks one subcircuit from a file
that holds several:

```
gcs build --out out path/to/my_cells.cdl --subckt my_nand2
gcs build --rules my_table.toml gcs_inv_1
```

The GDS and LEF go to `out/gds/NAME.gds` and `out/lef/NAME.lef`, named after the subcircuit.
The LEF lists the pins in the order of the `.subckt` line. Each pin's direction comes from
`library.toml` beside the netlist when the cell is given by name and has an entry there, else
from the netlist's `*.PININFO` line (`A:I`, `Y:O`, `B:B`), else from the transistors: a port
that drives only gates, or passes through transmission gates into storage nodes, is an input,
and one pulled up through P devices and down through N devices is an output. A port that none
of these settles is refused with its name.
A netlist, rule table or cell that cannot be built is refused in one line that names the file,
the line where there is one, and the reason, and `gcs` exits non-zero. `--debug` shows the
Python traceback as well. In this repository `rules/gcs7t.toml` is the only copy of the table,
and `src/gistcellsynth/gcs7t.toml` is a link to it that the wheel turns into a file.

## Required tools

The project needs Python 3.11, ngspice, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD (whose
pin access counts each pin's access points in the tests and the template report), the SKY130 kit
under `$PDK_ROOT` and the sign-off command `signoff`. `signoff` is the project's sign-off: `make test`
runs `signoff run signoff/gcs.toml` and `signoff run signoff/gcs_vmin.toml`, and only a last
line of `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` still has open items,
which are listed with their reasons in `signoff/pending`.

## Layout of the repository

| path | contents |
|---|---|
| `rules/gcs7t.toml` | the design-rule table, with the kit rule behind each value |
| `cells/` | the cell schematics, written from each cell's function, and `library.toml` with each cell's function and pins |
| `src/gistcellsynth/` | the synthesiser: `rules`, `draw`, `netlist`, `fold`, `euler`, `place`, `route`, `synth`, `structures`, `library` (finding a cell), `pins` (pin directions), `access` (OpenROAD's pin access count), `views/`, `char/` (delays in ngspice, `gcs delay`), `kit`, `report`, `cli` |
| `lef/`, `verilog/` | committed LEF views and behavioural Verilog models, made by `make views` (`gcs verilog` writes the models from `cells/library.toml`) |
| `signoff/` | the sign-off configurations, their locked limits and `pending` |
| `tests/` | unit tests; `cases/` holds netlists we write (`cases/chains/` is signed off with the library, `cases/ordering/` is ordered against brute force, `cases/pins/` is given by path for its pin directions, `cases/access/` holds two older LEF views with short pins), `faults/` planted patches |
| `reports/` | short reports, each naming the command and commit that made it |
| `doc/design_review.rst` | the design-review findings and what covers each |
