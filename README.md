# titrello

titrello sizes chopper-stabilised amplifiers and carries them to a signed-off layout on SKY130. Its first block, `chopper_amp`, is a fully differential chopper amplifier at 1.2 V with a closed-loop gain of 40 dB, for sensor front ends that need microvolt DC accuracy and a wide output swing.

## Use

| command | result |
| --- | --- |
| `make` | builds every netlist and layout from `design/chopper_amp.toml` into `build/`, and prints the budget of `titrello plan` |
| `make test` | runs pytest, then `signoff run signoff/chopper_amp.toml`, and prints `signoff/pending` |

Both commands set up what they need on a fresh machine. Python packages go into a virtual environment under `build/venv`.

The tools below come with the machine and are not installed by the project.

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction and every row of the specification on the extracted netlists |
| Magic 8.3 | layout from the device generators of the sky130A PDK, extraction |
| Netgen 1.5 | LVS, called by `signoff` |
| ngspice 45 | every simulation |
| KLayout 0.30 | the PDK's DRC deck, called by `signoff` |
| sky130A in `$PDK_ROOT` | models, device generators and rule decks |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, a row each with its reason. The list is empty only once every row of the specification is met and every cell and fault is built.

## The tool

`python -m titrello COMMAND` runs from the project's root, or `build/venv/bin/python -m titrello` after `make`.

| command | result |
| --- | --- |
| `titrello netlist` | `build/netlist/*.spice` and `build/params.tcl` from the design file |
| `titrello plan` | the budget table and the input-pair window check against the specification, from the equations of the reference and the `[plan]` figures of the design file |
| `titrello plan --plot` | also `doc/plots/alpha.png`, the gain loss alpha against f_ck/B |

`titrello plan --spec FILE` takes another limits file. A bad design or limits file stops either command with a message that names the file and the key, and a non-zero exit.

## Sources

| path | content |
| --- | --- |
| `design/chopper_amp.toml` | device sizes, one entry for each switch instance |
| `cells/` | SPICE templates of the cells |
| `layout/` | Magic scripts, one for each cell |
| `benches/` | ngspice testbenches |
| `titrello/` | the Python package |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `tests/` | pytest; `tests/cases/` holds inputs written for the tests |
| `doc/` | design review table, plots |

`signoff/chopper_amp.limits.toml` is an exact copy of the locked specification, made with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root. `signoff run` compares the two.
