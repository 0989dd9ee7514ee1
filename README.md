# tupcml

tupcml sizes SiGe current-mode logic (CML) stages on the IHP SG13G2 process and draws them. A stage is described by a design record (`designs/<design>.json`) that holds every current, resistor, emitter count and unit split. From that record the tool renders the SPICE netlist through Jinja2 templates and draws the layout in klayout.db with the kit's own PCells: npn13G2 switches and cascodes, rppd back-termination loads in a common-centroid grid inside a ptap1 guard ring, and an sg13_lv_nmos tail mirror. The netlist and the layout are written by two separate pieces of code from the same record, so LVS compares two independent descriptions.

The central block is a 2.5 V, 11.3 Gb/s differential DC-coupled modulator driver. Its first cell, the cascoded output stage `driver_output`, is built and goes through DRC, LVS and extraction in every CI run. The sizer, the characterisation tables, the predriver, the closed loop, the views and the flash slicer are not built yet. `signoff/pending` lists every part of the specification that is still open.

## Set-up

You need the machine's EDA tools on `PATH` (ngspice, KLayout, Magic, Netgen), the process kits under `$PDK_ROOT`, Python 3.11 or newer, and the sign-off command `signoff`.

| command | what it does |
| --- | --- |
| `make` | creates the virtual environment `.venv` on first use, then renders the netlists into `build/netlist/` and draws the layouts into `build/gds/` from the committed design record |
| `make test` | runs the unit tests, then `signoff run signoff/cml_driver.toml` on everything that `make` built |

`make` never re-sizes a design. It renders whatever the committed record says, so a fault planted in the record reaches both the netlist and the layout.

## Sign-off

The project needs the `signoff` command, which judges what the project has built and builds nothing. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which CI prints at the end of every run. The specification's limits and the pending list are locked copies of the shared lock, so this project can only drop or narrow pending rows.

| file | contents |
| --- | --- |
| `signoff/cml_driver.toml` | the driver's cells, benches, and planted faults |
| `signoff/cml_driver.limits.toml` | the specification's corners and rows (locked) |
| `signoff/pending` | everything not met or not built yet |

Until the whole driver is built, the output stage is held to three rows of the project's own, run on its extracted netlist at all five corners.

| row | bench | limit |
| --- | --- | --- |
| `stage_swing` | `benches/stage_dc.sp`, bases at 1.3 V and 1.0 V, 40 mismatch samples | lower 3-sigma swing at least 0.8 V |
| `stage_offset` | `benches/stage_dc.sp`, no mismatch | -20 mV to 20 mV |
| `stage_mos_unbiased` | `benches/stage_unbiased.sp`, no reference current, bases from unbiased followers | tail NMOS voltages at most 1.32 V |

Each planted fault is a patch under `tests/faults/` that signoff applies to a copy of the project. Its first lines say that it is a deliberate test bug.

## Packages

The Python packages are numpy, scipy, jinja2, klayout (the `klayout.db` module from PyPI), matplotlib and pytest, installed from `requirements.txt` into `.venv`. The kit's SG13_dev PCell library is loaded from `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python`. Every named package is served, so no substitute is used.

## Layout of the repository

| path | contents |
| --- | --- |
| `designs/` | design records |
| `templates/` | Jinja2 netlist templates |
| `tupcml/netlist.py` | netlist rendering |
| `tupcml/simulate.py` | batch ngspice, one folder and one thread a run |
| `tupcml/layout/` | layout generators |
| `benches/` | ngspice benches that signoff runs |
| `tests/` | unit tests, `tests/cases/` inputs, `tests/faults/` planted-bug patches |
| `doc/` | the design review table |
