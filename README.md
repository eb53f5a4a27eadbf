# rota-pixel

rota-pixel is a Python library of SKY130 layout primitives and the charge-balancing pixel converter drawn from them, for detector work. Each pixel counts fixed charge packets Q0 with the charge-reset technique: a direct-injection transistor, a low-bandwidth differential-pair comparator with a trigger, a retriggerable monostable timed by res_xhigh_po and cap_mim_m3_1, and a three-transistor fill-and-spill injector. A latch sense amplifier reads counter bits from a 16-row column. Only sky130_fd_pr__nfet_01v8, pfet_01v8, res_xhigh_po and cap_mim_m3_1 are used, at 1.8 V.

## Set-up and use

On a fresh machine of the project's kind, with the tools below on PATH and `PDK_ROOT` and `PDK` naming the kit (`PDK=sky130A`), two commands do all the set-up (a Python virtual environment in `.venv`, from PyPI) and the work:

```sh
make        # netlists with xschem, layouts with Magic, then signoff run on every configuration
make test   # the same build, pytest, then signoff run on every configuration
```

`make model` prints the hand model of the injector packet at tt, and `make model MODEL_ARGS=--monostable` the monostable's R, C and TAU_MONO at the corners and at -40 and 85 C. `.ci/run` installs the Debian packages it uses, runs `make test` and prints `signoff/pending`.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: drc, lvs, pex, the specification rows over corners, the faults and the lock |
| xschem 3.4 | schematics and their SPICE netlists |
| Magic 8.3 | layouts, written as Tcl by the primitives |
| netgen, KLayout | used by signoff for lvs and drc |
| ngspice 45 | every testbench, with the sky130A models under `$PDK_ROOT` |
| Python 3.11 with numpy, scipy and pytest | primitives, the hand model and the tests |
| GNU make, patch | the build, and the faults that signoff plants |

`signoff run signoff/NAME.toml` ends in one line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which also holds every row, cell and fault not built yet. The configurations are signoff/pixel.toml (the pixel and its blocks) and signoff/primitives.toml (test cells drawn by the primitives).

## Repository

| folder | holds |
|---|---|
| primitives/ | layout primitives that write Magic Tcl |
| blocks/NAME/ | schematic, symbol, layout script and notes of each block |
| cace/ | testbench sources |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest tests, cases/ (inputs written here), faults/ (patches that signoff plants) |
| doc/ | design review and the decks of the plan's review |

Build output goes to build/ and is never committed.
