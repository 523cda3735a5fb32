# Plaxel

Plaxel compiles the switched-capacitor front stages of a 1.5-bit-per-stage pipeline ADC on SKY130. One Rust program, `plaxel`, places typed leaf cells and writes the GDS, the LEF and the SPICE netlist of every cell from that one placement. The stages follow the flip-around MDAC of "A Low-Power Reconfigurable Analog-to-Digital Converter" (sections III-B, IV and VI-C).

This version sizes the first stage from a kT/C noise budget and holds the common-centroid Cs/Cf capacitor arrays `caparray_4` to `caparray_32`, the first-stage transmission gate `tg_s1`, the cells of the clock generator (the inverter `inv_lv`, the series resistor `rpoly_s1`, the level-shifter channel `ls_channel`, the gate cells `inv_x1` to `nor3_x1`, the sense inverter `sense_inv`, the gate load `rc_load`, the nonoverlap core `clkgen_core` and the whole clock generator `clkgen`, the core over seven channels), and the stage cores `stage1_core` to `stage4_core`, each an array with the bottom-plate switches of its 1.5-bit MDAC. The bench `core_residue` of `signoff run signoff/mdac.toml` holds the residue gain of each extracted core within 0.2 % at tt, ss and ff, and `clkgen_residue` holds that of the first core within 0.2 % with the phases of the extracted `clkgen`. The first-stage tile comes next. `signoff/pending` lists every item that is not built or not met yet, and while it holds a row this is a version, not a release.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every layout and view into `build/` from `stages.toml` |
| `make test` | runs the unit tests, the project's layout checks and `signoff run signoff/mdac.toml`, then the coupling check, and prints the figures of the sign-off, the coupling table, `signoff/pending` and the listed misses |
| `make figures` | prints every figure of the last sign-off, one line for each corner and temperature, and each line that a bench printed, with the figures that no row bounds |
| `make check-noise` | compares the compiler's sampled noise kT/(Cs + Cf) with an ngspice `.noise` run, which `make test` also does |
| `make check-implants` | holds every cell with diffusion to the kit's rules on implants and hvi that the kit's KLayout deck does not run, which `make test` also does |
| `make check-residue` | runs the residue bench on the schematic `stage1_core` without and with 2.5 fF from ampin to vout, and holds the change of gain against the hand calculation, which `make test` also does |
| `make coupling` | prints the extracted coupling between the summing node, the amplifier input and the other signals of every stage core, from the last sign-off |
| `make check-coupling` | compares the extracted coupling of the longest facing bus rows of `stage1_core` with a hand estimate from their run length and spacing |
| `make review-sense-well` | runs the deck of the second design review's case 2 with the kit's tt models |
| `make review-powerup` | runs the deck of the fourth design review's power-up case with the kit's tt models |
| `make review-thirty` | builds the stages at a 30 µm unit side and runs the fourth design review's case S12, the φ1 channel on their top switches, with the kit's ss models at 125 °C |
| `make review-skew` | runs the case of finding T1 of the review of the tile plan, the residue gain of the last sign-off's extracted `stage1_core` with ideal phases and the complement of φ1 late by 0.1, 0.2 and 0.38 ns and early by 0.2 ns, with the kit's tt models at 27 °C, and prints the gain error of each case |
| `make size-shifter` | runs the sizing candidates of `ls_channel` at ss and fs and prints their delay, edge and energy |

`make views` copies the built LEF and netlists over the committed ones in `lef/` and `netlist/`. The sign-off holds the committed views equal to the built ones. The layout checks and `make views` take the cells that `signoff/mdac.toml` lists, so a listed cell that was not built fails.

A test case that fails and is kept as a known fault is marked as an expected failure and listed with its reason in `tests/misses.txt`, which `make test` prints.

## Known issues

| Name | Issue |
|---|---|
| hvntm.3 | No cell draws hvntm, the tip implant of the thick-oxide nfets, which the kit's rule hvntm.3 wants 0.185 µm around each n diffusion under hvi. Every thick-oxide nfet misses it, one in `tg_s1` and `sense_inv`, six in `ls_channel`, and so the cells that place them, 18 in each stage core, 14 in `clkgen_core` and 56 in `clkgen`. Magic ignores hvntm when it reads the GDS, so LVS and extraction do not see it, and neither the kit's KLayout deck nor Magic's rules find it missing. The unit test `tests/test_implants.py BuiltTip` holds the built cells to the rule and is a listed miss. |

## Tools

Plaxel needs Rust, ngspice, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff` runs the kit's DRC and LVS, extracts parasitics, runs the benches on the extracted netlists and holds every figure to the locked specification in `signoff/mdac.limits.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that all that failed is on the pending list.

`.ci/run` installs what is missing and runs `make test`.

## Documents

| Document | Content |
|---|---|
| doc/user_guide.rst | `plaxel build`, `stages.toml` and the noise budget, the arrays and the layout checks |
| doc/cells.rst | the leaves, `tg_s1`, `inv_lv`, `rpoly_s1`, `ls_channel`, the clock generator and the stage cores, with their ports, sizes and figures |
| doc/design_review.rst | the findings of the design reviews and where each is covered |
