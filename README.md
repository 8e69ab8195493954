# bayline-vi

bayline is a Python library of SKY130 layout primitives for thick-oxide
(g5v0d10v5) analog design: current mirrors, matched transistor arrays with
dummies, common-centroid differential pairs, guard rings and MIM capacitors.
Each primitive is a Jinja2 SPICE template that batch ngspice runs, plus
Python that writes the Magic Tcl which draws it. The library is proved on the
all-MOS linear voltage-to-current converter of Imbrea at 3.3 V, built only
from these primitives.

## Set-up

A fresh clone needs two commands:

    make        # builds the converter's netlists and layouts, then runs signoff run signoff/vi_converter.toml
    make test   # unit tests, the same build, the ring rule, the whole signoff run, the design check,
                # the wire RC check, the loop and start-up benches on the converter's schematic,
                # then prints signoff/pending

The first `make` creates a virtual environment in `.venv` inside the clone,
with the `python3` found first on PATH (3.11 or later, with its venv module),
and installs into it from PyPI the package in editable mode, its requirements
(Jinja2, NumPy and KLayout's Python module) and its test extra (pytest). The
environment is made again when pyproject.toml changes, and every target puts
`.venv/bin` first on PATH, so that signoff's post commands run with it.
Nothing is installed outside the clone. The tools below and the kit are not
installed by `make`, and must be on PATH with PDK_ROOT set.

On a clean clone of commit 658d9a7 with an empty HOME and PATH set to
/usr/local/bin, /usr/bin and /bin, where python3 is Debian's 3.13 without
Jinja2, the first `make` took 149 s on 8 cores, 10 s of it for `.venv`, and
ended with `SIGNOFF OPEN vi_converter (not signed off)`.

The two schematic benches of `make test` also run alone:

    make loop      # loop gain, poles and closed-loop bandwidth at seven corners and three span points
    make startup   # the converter from a 10 us supply ramp at ss -30 C and ff 130 C

`make loop SPAN="1.05 1.35"` runs the loop bench over another span. Three
schematic studies run outside `make test`:

    make study WORKERS=8         # the operating-point study of doc/design_study.rst, about 10 minutes
    make span WORKERS=8          # the span sweep of doc/design_study.rst, about 25 minutes
    make core                    # Ires and G of equation (5) against the simulated core at seven corners

`make span SPANS="1.05-1.40"` runs chosen spans, each with N1 and N2 re-centred.
`python3 -m blocks.vi_converter.span 1.05-1.40 --robustness` adds the loop
with junctions on every finger and under 30 mismatch samples, `--attempts`
runs the recorded design changes at a span, and `--library ngspice --width W`
runs the kit's other model library at a fixed N1 and N2 finger width.

`WORKERS=N` sets how many ngspice runs go at once, each on one thread, and
is the machine's core count unless given.

signoff runs the converter's transfer, supply, linearity, ac and line benches
(benches/, doc/benches.rst), and each bench's post command,
`python3 -m blocks.vi_converter.figures BENCH`, takes the figures from the data
that the deck wrote. The Makefile puts the virtual environment's python3 first
on PATH for it. `make check-design` then reads the converter's netlist and the
transfer runs of that signoff run. It fails unless N1 and N2 have equal W/L, P4
equals P5, P6 equals P7 and VBIAS at ss 130 C on 3.0 V lies at least 0.2 V
under VDD, and it prints G and Ires of the transfer bench against equation (5).

`make rings` runs the guard-ring rule alone on the GDS files in build/gds, which
`make layouts` writes. Every built cell must be listed with its body nets in
rules/cells.toml.

`.ci/run` installs Debian's python3-venv where python3 lacks its venv module,
and calls `make test`.

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table |
| ngspice | characterisation benches and the sign-off benches |
| Magic | drawing the cells from the generated Tcl, and writing GDS |
| netgen | run by `signoff` |
| KLayout | run by `signoff`, and its Python module (`klayout` on PyPI) runs the ring rule |
| the sky130A kit in `$PDK_ROOT` | models, Magic technology and DRC decks |

`signoff` is a tool that the project needs. Its last line is the verdict, and
only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in signoff/pending, which `make test` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `bayline/` | the library: `tech` (layout rules), `magic` (Tcl writer), `layout` (geometry), `spice` (templates and the ngspice runner), `measure` (figures from simulation data), `primitives/` |
| `bayline/templates/` | Jinja2 SPICE templates, a subcircuit and a bench for each primitive |
| `blocks/vi_converter/` | `design.py` (records, operating point, Ires and G), `generator.py` (the VBIAS generator's cell and decks), `converter.py` (the converter's schematic), `build.py` (netlists, benches, layouts and the characterisation tables into build/), `figures.py` (the sign-off benches' figures), `check.py` (the design check), `loop.py` and `startup.py` (schematic benches), `study.py`, `span.py` and `core.py` (schematic studies) |
| `benches/` | sign-off decks, rendered from `blocks/vi_converter/templates/` and committed by `make views` |
| `views/` | rendered netlists of the cells and the converter, the VBIAS, device, Miller capacitor and input pair tables, committed, each naming its generator |
| `signoff/` | configuration, the locked limits and the pending list |
| `rules/` | the guard-ring rule (KLayout Python) and the list of cells with their body nets, run by `make rings` |
| `doc/` | primitives, the output mirror, the core and generator cells, the amplifier and its loop, the converter's benches and the design check, the guard-ring rule, device characterisation and the loop bench, the operating-point study, design review table |
| `tests/` | pytest, with own inputs in `tests/cases/`, files from elsewhere in `tests/fixtures/` and the patches of signoff's faults in `tests/faults/` |

Everything built goes to `build/`, which git ignores.
