# titrello

titrello sizes chopper-stabilised amplifiers and carries them to a signed-off layout on SKY130. Its first block, `chopper_amp`, is a fully differential chopper amplifier at 1.2 V with a closed-loop gain of 40 dB, for sensor front ends that need microvolt DC accuracy and a wide output swing.

## Use

| command | result |
| --- | --- |
| `make` | builds every netlist and layout from `design/chopper_amp.toml` into `build/`, and prints the budget of `titrello plan` |
| `make test` | prints `signoff/pending`, runs pytest and the resistor check of the drawn cells, then `signoff run signoff/chopper_amp.toml` |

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

## The block

`chopper_amp` chops the input with four NMOS switches, amplifies it by 100 in an OTA with R1 and R2 feedback, demodulates it with four transmission gates and filters it with two RC sections per side. The two-phase clock makes non-overlapping phases and their complements from CLK. R1, R2, the filter resistors and R2's shorted dummies are each written as the one device that the layout draws. The stage inverts, so the demodulator's outputs cross over to the filter, and the gain from INP-INN to OUTP-OUTN is positive.

| pin | function |
| --- | --- |
| VDD, VSS | 1.2 V supply, from 1.08 V to 1.32 V, and ground |
| INP, INN | input, common mode from 0.1 V to 0.25 V |
| OUTP, OUTN | filtered output through two filter resistors in series (19.9 Mohm at typical), common mode near VDD/2, for 2 pF to VSS and no DC load (a resistive load lowers the gain) |
| CLK | chopping clock at f_ck = 10 kHz, 0 to VDD, 50 % duty cycle within 50 +/- 0.86 % (the bound of `titrello plan` for the offset target) |
| IREF | 1 uA sunk from a source tied to VDD |

The OTA, the bias, R2 and the filter come from `titrello size --seed 1 --evaluations 288 --population 24`, whose benches give the resistor body its temperature factor (see below) and whose guards come from the extraction of the OTA and bias drawn at commit 2b889ea (see The tool). It centred each R2 on one snake of six runs of 99.45 um and chose a filter whose resistors are each one snake of 12 runs of 113 um (9.95 Mohm at typical), with 10 and 8 differential units in its two sections. A snake is one res_xhigh_po device, so no node of the block is held by two resistor bodies alone (see below). The output gates (n 180/0.35, p 360/0.5) and R1 (5.73 um by 113.55 um) are entries of the design file that `titrello size` keeps as they are, chosen for the reasons of review rows 25 and 31. The figures below are from `signoff run signoff/chopper_amp.toml` on the eight cores of this machine, where its spec group took 541 s. Every cell but the top level is drawn, and the rows of the choppers, the clock and the OTA read the extracted cells. The block's rows still hold the schematic, because the top level is not drawn yet (see Layout).

| figure | typical | slow_cold | fast_hot | row |
| --- | --- | --- | --- | --- |
| gain (dB) | 40.01 | 40.08 | 39.80 | 39.5 to 40.5 |
| supply current (uA) | 29.0 | 27.4 | 30.0 | <= 50 |
| bandwidth (Hz) | 673 | 444 | 1117 | >= 400 |
| input noise, 10 to 100 Hz (nV/rtHz) | 47.5 | 46.5 | 49.4 | <= 80 |
| THD at 100 Hz (dB) | -93.7 | -75.7 | -80.1 | <= -60 |
| output amplitude of the THD run (mVpp) | 644 | 640 | 633 | >= 600 |
| CMRR at 100 Hz (dB) | 214.5 | 180.1 | 254.2 | >= 100, stretch |
| PSRR at 200 Hz (dB) | 200.7 | 167.7 | 238.2 | >= 90, stretch |

The residual input offset over 30 mismatch samples at typical is |mean| + 3 sigma = 0.67 uV against a row of 100 uV. The ten slow_cold samples of thd_mismatch give -75.7 to -74.5 dB. With mismatch, CMRR at typical is 120.8 to 135.3 dB and PSRR 111.2 to 129.4 dB over 10 samples, while the corners read the floor of identical halves. Every sample of the run was measured.

The same run holds gain and THD on 10 mismatch samples at fast_hot with VDD at 1.08 V, where the resistor body is 20 % down with low passives, and gain on 10 samples at slow_cold at 125 C.

| row | samples | row's limit |
| --- | --- | --- |
| gain, fast_hot at 1.08 V (dB) | 39.656 to 39.734 | 39.5 to 40.5 |
| THD, fast_hot at 1.08 V (dB) | -99.6 to -86.6 | <= -60 |
| THD level, fast_hot at 1.08 V (mVpp) | 622 to 628 | >= 600 |
| gain, slow_cold at 125 C (dB) | 39.656 to 39.739 | 39.5 to 40.5 |

The transfer bench without mismatch at every supply (1.08 and 1.32 V) and temperature (-40 and 125 C) at each corner's process and passives (`signoff sim signoff/chopper_amp.toml transfer --corner typical,slow_cold,fast_hot --at vdd=1.08,1.32 --at temp=-40,125 --samples 0`) gives 39.72 dB (slow_cold's process at 125 C and 1.08 V) to 40.16 dB (fast_hot's process at -40 C and 1.32 V). The gain falls about 0.35 dB from -40 C to 125 C, mostly because R1 falls with the body while the 1 kohm source and the switch in series with it do not, and partly because B and the loop gain fall.

On the design of commit 94e1c8e, before the benches gave the resistor body its temperature factor, the benches were also run over seeds 1 to 40 at every corner (`signoff sim signoff/chopper_amp.toml BENCH --schematic --corner CORNER --samples 40 -j 7`, on eight cores), and every sample gave a value. One offset and one distortion sample at slow_cold were made again at the tighter reltol.

| campaign | typical | slow_cold | fast_hot | wall time |
| --- | --- | --- | --- | --- |
| offset, input offset (uV) | -0.39 to 0.55 | -0.72 to 0.93 | -0.37 to 0.40 | 73, 88 and 63 s |
| distortion, THD (dB) | -100.8 to -81.9 | -85.0 to -73.5 | -86.3 to -76.2 | 492, 541 and 423 s |

The clock's own bench runs the extracted clock with the extracted choppers as its load (`signoff sim signoff/chopper_amp.toml clock --corner CORNER`, one corner at a time).

| figure | typical | slow_cold | fast_hot | row |
| --- | --- | --- | --- | --- |
| non-overlap (ns) | 70.2 | 145.1 | 47.0 | >= 5 |
| complement inside its phase (ns) | 39.6 | 78.3 | 29.9 | >= 0 |
| last output edge after CLK (ns) | 245 | 466 | 197 | <= 1000 |
| duty of phi1 (%) | 49.93 | 49.85 | 49.95 | 49.5 to 50.5 |
| duty of phi2 (%) | 49.92 | 49.84 | 49.95 | 49.5 to 50.5 |
| current from the clock's VDD (nA) | 46.3 | 38.5 | 87.5 | <= 100 |

The schematic clock on the same bench gives 36.4 to 100.1 ns of non-overlap, edges done in 157 to 330 ns and 31 to 78 nA, so the drawn cell's 308 fF of wiring slows every edge by about a third. The current at fast_hot keeps 12.5 nA of margin.

### Benches

| bench | method | figures |
| --- | --- | --- |
| `transfer` | DC input stepped from -2 mV to +2 mV one pre-roll after the release, and one pre-roll after the step in all; means over the last two whole clock periods before the step and at the end | `gain_db` with its sign, `supply_current_ua`, `bandwidth_hz` from the 10 to 90 % time |
| `offset` | zero input, 30 fixed mismatch seeds at typical, 2 ms; mean over the last five clock periods divided by the design's gain of 100 | `input_offset_uv` |
| `distortion` | a 100 Hz sine of 3.25 mV peak from t = 0, recorded over one whole period that starts one pre-roll after the release; Fourier integrals over that period on the simulator's own points, held within 1 dB of ngspice's `fourier` on the same run | `thd_db` from harmonics 2 to 5, `output_mvpp` |
| `noise` | static case with CLK held: `.noise` at the OTA outputs and at the block outputs, `.ac` of the signal and of a current across each resistor, and the resistors alone by `.op`; the post script `titrello.noisebench` folds the spectrum at the OTA outputs with the odd harmonics of f_ck, adds the noise after the demodulator unfolded and divides by the chopped gain | `inband_noise_nv`, the mean power from 10 to 100 Hz referred to the input |
| `rejection` | a 100 Hz sine of 50 mV on the input common mode and a 200 Hz sine of 10 mV on VDD; synchronous detection of the differential output at each frequency over the last 10 ms, which start one pre-roll after the release, divided by the design's gain of 100 | `cmrr_db`, `psrr_db`, at the corners and on 10 fixed mismatch seeds at typical |
| `clock` | the clock cell with both choppers as its load, two periods | non-overlap, edge time, duties, supply current |

Every transient of the block starts from zero and solves no operating point (`uic`). VDD, IREF and its reference ramp up over 20 us while CLK stays low for half a period. The bench holds OUTP and OUTN at their chopped value (VDD/2, or VDD/2 -/+ 100 mV for the first level of the transfer bench) through 1 kohm until the filter's first node has settled, and lets go over one clock period. That hold is eight time constants of the first capacitor through both filter resistors at the slowest corner, 0.6 ms, and the outputs are free at 0.7 ms. Every record then starts at least one pre-roll after the release. The pre-roll is eight time constants of the slowest filter pole at the corner where it is longest (2.74 ms at slow_cold, in whole clock periods 2.8 ms), so every corner gets at least eight of its own. `titrello netlist` writes these times and the clock period from f_ck into `build/bench.spice`, which every block bench includes, and `titrello plan` prints them with the pre-roll of each corner. The decks keep Gear's rule, a largest step of 1 us and CLK edges of 10 ns, each with its reason.

The kit's res_xhigh_po body falls to zero and then turns negative some hundreds of volts across it, and the schematic's MOS had no junctions, so Newton could settle, or step at a CLK edge, where a node held only by resistor bodies and gates sat at tens of volts to kilovolts. The design therefore gives every MOS its junction areas, as the kit's symbols compute them, and puts small clamp devices (0.42/4) on every node that a resistor body holds without a diffusion of each kind: the OTA's inputs and common-mode sense node, the divided reference and both cascode bias nodes of the bias cell, and the inputs of the gain resistors. R1 is drawn 5.73 um wide and 113.55 um long, where 0.69 um by 12.7 um gave the same 40 kohm but turned its body to zero at about 100 V, and single steps at CLK edges put its ends 50 to 80 V apart. The clock's cross-coupled stage is made of NAND gates, because the series PMOS of a NOR left a stack node that floated for half a period and went 2 to 11 V under VSS. Each deck writes every node on a 20 us grid to `nodes.raw` besides its own nets at every point, and `titrello.blockbench` fails a run in which any of them lies more than 0.5 V past a supply, naming the node furthest out. The noise and OTA benches write their whole operating point and are held to the same bound. Review rows 22, 23, 30 and 31 give the runs behind each choice.

The noise row is computed from `.noise`, because trnoise does not repeat between runs. ngspice gives the res_xhigh_po body no thermal noise, so `titrello.noisebench` drives an `.ac` current across R1, R2 and each filter resistor and weights each transfer with 4kT/R, R from a lone copy of each resistor cell by `.op`. The devices and resistors ahead of the demodulator are folded from the odd harmonics of f_ck into the baseband with |C_k|^2, those after it are added unfolded, and the sum is divided by the squared chopped gain, the static gain times alpha from the static response. The resistor bodies give 38.8 of the 47.5 nV/rtHz at typical.

### The resistor body at temperature

The kit gives the res_xhigh_po body tc1 = -1.47e-3 - 5e-7 R_s per K and tc2 = 2.7e-6 per K^2 about 25 C, with R_s the sheet resistance of the passive corner, in a resistor model that ngspice 45 leaves out because the body's value is an expression of its own voltage. Every simulation of the project therefore puts the factor into the kit's sheet resistance, `sw_sky130_fd_pr__res_xhigh_po_rs`, by one `.param` line after the kit's models. ngspice keeps the last definition only of a parameter that draws at random, so the line keeps the kit's random term, which also leaves every mismatch draw in place.

| corner | R_s at 25 C (ohm/sq) | factor | R_s at temperature (ohm/sq) |
| --- | --- | --- | --- |
| typical, 27 C | 2000 | 0.9951 | 1990.1 |
| slow_cold, -40 C | 2300 | 1.1817 | 2717.9 |
| fast_hot, 125 C | 1700 | 0.7950 | 1351.5 |
| slow_cold at 125 C | 2300 | 0.7650 | 1759.5 |

The factor depends on the passive corner, and a deck that `signoff` runs itself is told only the supply and the temperature. The benches that hold resistor bodies (`ota`, `transfer`, `offset`, `distortion`, `noise` and `rejection`) therefore run as `signoff` commands through `titrello.deck`, which takes the header and the cells that `signoff` gives, adds the line for the corner's process, passive corner and temperature, runs the deck in the run folder and prints what ngspice printed. The bench's post script follows it in the same command. The switch and clock benches hold no resistor body and stay plain decks. `tests/test_deck.py` holds a body at 125 C with low passives to 0.795 of its value at 25 C and one at -40 C with high passives to 1.1817, and two mismatched bodies to the same ratio with and without the line.

### Noise by device

signoff's extracted netlist of a drawn cell is flat and numbers its devices X0, X1 and so on, but every net keeps its schematic name, and a net x1/n inside an instance becomes x1_n. The noise post scripts therefore class each device by the nets it touches, read from the run's own deck (`run.sp` in the run folder and the netlists that it includes, as ngspice reads them there). Files under `$PDK_ROOT` are not read, because they hold the kit's models and no device of the project. A repeated subcircuit counts once, with its first definition, as in ngspice, because signoff's `cells.spice` repeats the cells that a bench also places alone.

`titrello.otabench` groups the OTA's devices by their nets in the OTA's own frame, and the first row below that takes a device gives its group. The bias, the two choppers, the gain resistors and the filter stay separate instances in the OTA bench and are grouped by their cell. The bias cell is the group `bias`, the choppers are `switches`, and the gain resistors and the filter (their clamps and dummies included) are `resistors` with the source resistors. The OTA's noise rows sum the groups `pair` to `clamps` and `bias`.

| group | a device of the OTA whose |
| --- | --- |
| `clamps` | gate is on VDD or VSS |
| `pair` | gate is on INP or INN |
| `sinks` | gate is on VBN |
| `cascodes` | gate is on VBNC or VBPC, with a channel end on fp, fn, xp, xn, yp or yn |
| `cascode_sources` | channel end is on yp or yn |
| `second_stage` | channel end is on OUTP or OUTN |
| `cmfb` | terminal is on tail, vtc, etail, ea, eb, xc, stail, sd, sint, cms, SENSEP or SENSEN |

`titrello.noisebench` takes a device of the block as after the demodulator when a channel end lies on demp, demn, midp, midn, OUTP, OUTN, CLK or a phase, or when it touches a net inside the clock (Xclock_n after extraction). A phase on a gate does not count, because the phases also drive the input switches. A device is before the demodulator when it touches INP, INN, chopp, chopn, sump, sumn, ota_outp, ota_outn, IREF or a bias net, or a net inside the input chopper, the gain resistors, the OTA or the bias, and so is a shorted dummy with every terminal on the supplies. The source resistors and the bench's lone resistor cells, which are not wired to the block, count as before it.

A device that no rule takes stops either script with its name, as does a noise contribution of no device in the netlist, or device contributions that differ from ngspice's total by more than 0.1 % of its power. `titrello.noise`, which makes the static runs of `titrello study`, gives the OTA bench's grouping no netlist, so there the devices are grouped by the schematic's instance paths, and a renumbered OTA stops it.

## The OTA

The amplifier between the choppers is a folded-cascode OTA with a PMOS input pair (bulk at VDD), NMOS folding sinks and cascodes, a Miller-compensated NMOS second stage, and a common-mode loop with a fast path that steers the pair's tail and a slow integrating path that removes its static error. The bias cell makes every bias from IREF, and the common-mode reference VDD/8 is compared with the outputs through a resistive divide-by-4. The sense and the reference are drawn in runs of one length, 6 runs a sense resistor and 1 for the divide resistor, 7 above VCMREF and 1 below it.

The NMOS cascodes' gate VBNC is a diode of 1/1 at 1 uA over a resistor of about 20 um (148 kohm at typical), so the folding nodes lie the resistor's drop and a V_GS difference under it. The drop falls with the resistor body, by a fifth at fast_hot, where the sinks need the most headroom, so the diode is ten times denser than the cascodes and adds a part that rises with temperature. The sized OTA's folding nodes lie at 0.287, 0.253 and 0.225 V at slow_cold, typical and fast_hot (the sizer's probe).

The fast common-mode amplifier (its tail a single unit of 1 uA) and the slow path share the current at xc, which the steering diode mirrors into the tail. The slow path's amplifier runs at about 8 nA a side from a tail of 0.5/8, and its trim device (17/4) carries half of xc, so the loop can take current out of the tail as well as add it, as mismatch and the hot corners ask of it. `titrello size` holds the trim device's share of xc between 0.3 and 0.7 at every corner. The slow path's pair (16/16) and loads (4/16) are large for their offset, which the divide-by-4 multiplies at the outputs. The sense capacitors (12 um) and the divide capacitor (13 um) give the network a capacitive share of about 0.6 against the resistors' 1/4, a lead that the loop's margin needs at fast_hot. The figures below are from the same `signoff run`, on the extracted OTA and bias, in the block's loop with its own R1, R2, output chopper and filter, all extracted.

| figure | typical | slow_cold | fast_hot | row |
| --- | --- | --- | --- | --- |
| loop phase margin (deg) | 80.1 | 79.1 | 81.2 | >= 60 |
| CMFB phase margin (deg) | 62.8 | 69.6 | 62.1 | >= 60 |
| closed-loop bandwidth B (kHz) | 115.2 | 111.9 | 106.4 | >= 100 |
| open-loop gain (dB) | 102.8 | 106.0 | 86.9 | >= 80 |
| output swing, differential peak (V) | 0.945 | 0.877 | 0.708 | >= 0.55 |
| supply current, OTA and bias (uA) | 29.0 | 27.3 | 30.0 | <= 40 |
| input noise, 20 to 100 kHz (nV/rtHz) | 24.4 | 21.0 | 29.3 | <= 40 |
| flicker corner (kHz) | 1.52 | 1.76 | 1.18 | <= 2.5 |

The input offset is 0.445 mV sigma over 30 mismatch samples at typical, against a row of 0.7 mV. Over the same seeds and at the hot corners (`signoff sim signoff/chopper_amp.toml ota --corner CORNER --samples 30`, with `--at vdd=1.08` or `--at temp=125` for the crossings) the OTA's figures move as below. B and the common-mode margin are rows of the corners without mismatch, and over 30 seeds at fast_hot their lowest samples lie just under them (`signoff/pending`).

| over 30 seeds | typical | fast_hot | fast_hot at 1.08 V | slow_cold at 125 C |
| --- | --- | --- | --- | --- |
| output common mode from VDD/2, mean and sigma (mV) | +3.2, 7.7 | +4.3, 8.1 | +7.9, 6.8 | +5.7, 7.0 |
| output common mode from VDD/2, range (mV) | -11.4 to +22.3 | -10.4 to +23.7 | -6.5 to +23.6 | -7.2 to +23.3 |
| B (kHz) | 106.5 to 123.1 | 99.4 to 115.0 | 95.7 to 110.7 | 82.0 to 92.7 |
| CMFB phase margin (deg) | 60.2 to 66.3 | 59.9 to 65.2 | 66.1 to 70.1 | 63.5 to 69.5 |
| output swing (V) | 0.915 to 0.962 | 0.666 to 0.733 | 0.441 to 0.503 | 0.674 to 0.730 |

The OTA's inputs and its common-mode sense node each carry an NMOS and a PMOS clamp of 0.42/4, whose junctions keep Newton off the resistor body's negative region (review row 31). On the design of commit 2b889ea, at fast_hot the PMOS clamp leaked 1.0 nA into its node and the NMOS 11 pA out of it (one `.op` of the pair at 0.2 V). At the inputs that current is chopped away like the OTA's offset, and at the sense node and at the divided reference it moved the output common mode by about 2 mV each, in opposite senses, through the divide-by-8 of that design.

## Layout

Each drawn cell is a Magic script in `layout/` that reads the sizes from `build/params.tcl` and draws every device with the kit's generators, so a new design file reaches the netlist and the layout by one path. `layout/common.tcl` holds the shared placement and wiring procedures. `signoff run` checks DRC (Magic's full rules and the kit's KLayout deck), LVS and extraction, and gives each cell's area.

| cell | area (um2) | wiring (fF) | drawing |
| --- | --- | --- | --- |
| `input_chopper` | 133 | 23 | four NMOS switches in one row, signal tracks over the diffusion |
| `output_chopper` | 4467 | 1036 | four transmission gates, PMOS row over NMOS row |
| `clock_phases` | 2510 | 308 | one row of 46 devices, phi1's half mirroring phi2's about the input inverter, a five-track channel above |
| `gain_resistors` | 3358 | 19 | R1a, dummy, R2a, R2b, dummy, R1b in one substrate ring, PMOS clamps above |
| `output_filter` | 11573 | 644 | four snakes under a MIM array of two columns |
| `ota` | 37769 | 3974 | six device rows joined by channels and metal 3 lanes, the pair in two rows of half fingers, the slow common-mode path's pair and loads in a row of their own, MIM over the pair and the sense resistors beside it |
| `bias` | 3086 | 167 | the reference set and the PMOS set each in one ring with dummies, the resistor snakes in one ring under the reference set |

Every MOS is drawn with its own guard ring, a well tie for each PMOS and a substrate tie for each NMOS. In the clock this keeps a tie next to each stack node that floats between edges (review row 22). Supply sources tie to their own ring, and stack nodes and facing drains are joined by metal 1 across the rings.

The gain resistors are one array, mirrored about its centre. Each R2 is one snake of six runs drawn by the kit's generator, and two snakes can't interleave in one poly layer without a jumper, which would split R2 into a chain (see The block). So the two R2 lie side by side in the same orientation between the two dummies, and the two R1 take the ends of the array, each 0.48 um from the next body as the generator spaces its runs. The substrate under the array is tied by its own ring. The generator counts each bend of a snake as one square, so the layout draws each run (n - 1) w / n shorter than the design's run, and the snake's length stays the design's.

The output filter's MIM units lie over its four snakes. No rule of either deck keeps MIM off the res_xhigh_po bodies. The MIM's own spacings decide the array: metal 3 of another net keeps 1.34 um from a MIM (capm.11) and 1.2 um from its bottom plate (capm.2b), which sets the width of the bus channel between the two columns. The differential units are drawn in both orientations, as in the schematic. The generator joins the plates within a column, so bottom plates are joined in metal 3 and top plates by a metal 5 strap.

The extracted netlist holds no node inside a resistor body, so the coupling of the plates to the snakes' bodies does not appear in it. Between the plates and the snakes' end nets it holds 4.5 fF from MIDN to OUTP, 1.5 fF from MIDP to OUTN and 1.7 fF from MIDP to OUTP. It also adds 203 fF between MIDP and MIDN and 135 fF between OUTP and OUTN, 5.4 % of the differential units. Magic adds about that share to every MIM: the generator's 3-by-2 array of 10 um units, with no wiring of the project, extracts with 19.4 fF beside each column of two units (4.7 %). Since the kit's MIM model already holds the plate capacitance, this reads as counted twice, and the block's bandwidth after extraction carries it (below).

The OTA is six rows of devices, each under a channel of metal 2 tracks: the PMOS devices, the pair in two rows, the slow common-mode path's pair and loads, and two NMOS rows. The pair's fingers (14 a side of 51 um) are drawn in halves of 25.5 um, so that no point of the diffusion lies 15 um or more from a tap (LU.3), on two rows of 28 live fingers each with a shorted dummy at both ends. Fingers that share a drain belong to one side, so each row holds pairs of fingers between source columns and one single finger at each end, ordered so that the two sides' centroids come together (within 0.04 finger pitches for an odd count a side, which the lower row's swapped sides cancel). The sinks (8 fingers a side) take two rows of 4 fingers a side, and the loads one row as A B B A, both with shorted end dummies. The slow path's pair (16/16 a side) and loads (4/16 a side) are each split into two fingers a side as A B B A, with shorted end dummies on sint rather than on the diode node sd. LVS drops a dummy whose gate, source and drain are one net, and the extracted netlist keeps it, so `titrello.otabench` classes it as a dummy (0.001 nV/rtHz at 50 kHz). Each channel gives a net one track. A gate stub coming down from the row above ends above any riser of another net coming up under it, and nets that no other channel holds share tracks where they fit. The nets that span channels, and the ports, run to metal 3 lanes right of the rows, where the ports are labelled.

Two choices came from the common-mode loop after extraction. The bias nets run between VSS and VDD in every channel and among the lanes, away from the signals. On the design before this one (commit 2b889ea), with the MIM over the sinks, the Miller capacitors' bottom plates (the outputs) coupled onto VBN, and the common-mode margin at typical read 58.1 degrees against 67.0 on the schematic. With the MIM over the pair it read 63.7. Each MIM has its bottom plate on the lower-impedance node: the output for the Miller and sense capacitors, VSS for the divide and trim capacitors. The sense resistors are snakes of 6 runs, each as long as the divide resistor (68 um), which stands straight between them. The kit's MIM generator draws at most 30 um a side, so the trim capacitor is four units of half its side, in the schematic as in the layout.

The bias draws its reference device and its two copies as one ring of five whole devices with a dummy at each end, and the PMOS diode and its two copies likewise. Its resistors lie in one substrate ring, turned under the reference set: the divided reference's lower part is one straight run of 68 um and its upper part a snake of 7 runs of 67.72 um (0.4 % apart, so that Magic's count of the bends gives the design's length), and the two cascode resistors are snakes of two runs. Above the channel come the PMOS set, then a row of the NMOS cascode diode, the sink diode and the NMOS clamps, with the PMOS cascode diode and the PMOS clamps on the set's VDD rail.

### Resistors after extraction

LVS does not compare resistor bodies, so `make resistance` extracts `ota`, `bias`, `gain_resistors` and `output_filter` with `signoff extract` and `titrello resistance` holds each resistor to the schematic within 0.5 %. The values are ngspice's at typical, with the body's factor at 27 C.

| cell | instances | design (ohm) | extracted (ohm) | deviation |
| --- | --- | --- | --- | --- |
| `gain_resistors` | Xr1a_1, Xr1b_1 | 39859.7 | 39859.7 | 0.000 % |
| `gain_resistors` | Xr2a, Xr2b | 4379316.1 | 4380123.5 | +0.018 % |
| `gain_resistors` | Xdummy1_1, Xdummy2_1 | 726040.5 | 726040.5 | 0.000 % |
| `output_filter` | Xr1p, Xr1n, Xr2p, Xr2n | 9952258.7 | 9943377.8 | -0.089 % |
| `ota` | Xsense1, Xsense2 | 2994337.5 | 2995144.8 | +0.027 % |
| `ota` | Xdivide | 498880.5 | 498880.5 | 0.000 % |
| `bias` | Xpcasres | 293372.3 | 293298.9 | -0.025 % |
| `bias` | Xncasres | 147681.6 | 147681.6 | 0.000 % |
| `bias` | Xreftop | 3493428.9 | 3493575.6 | +0.004 % |
| `bias` | Xrefbottom | 498880.5 | 498880.5 | 0.000 % |

### Block with extracted passives

On the design of commit 0641042, before the benches gave the resistor body its temperature factor, the transfer and distortion benches were run with the extracted `gain_resistors` and `output_filter` in place of their schematics and every other cell as schematic (`signoff sim signoff/chopper_amp.toml BENCH --schematic --samples 0` on a copy of the project whose `build/netlist` held the two extracted netlists).

| figure | typical | slow_cold | fast_hot | schematic | row |
| --- | --- | --- | --- | --- | --- |
| gain (dB) | 39.94 | 39.95 | 39.82 | 39.94, 39.95, 39.82 | 39.5 to 40.5 |
| bandwidth (Hz) | 652 | 438 | 853 | 681, 455, 893 | >= 400 |
| THD at 100 Hz (dB) | -90.7 | -76.1 | -76.9 | -90.6, -76.2, -76.9 | <= -60 |
| output amplitude (mVpp) | 638 | 635 | 632 | 639, 636, 633 | >= 600 |

The bandwidth falls by 4 %, as the 5 % of extra capacitance above predicts, and slow_cold keeps 38 Hz of margin.

### Floorplan

The area row allows 50000 um2 for the block. Every cell but the top level is drawn, and the top level's routing and rings are taken as 10 % of the cells.

| part | area (um2) |
| --- | --- |
| input and output choppers | 4599 |
| clock_phases | 2510 |
| gain_resistors | 3358 |
| output_filter | 11573 |
| ota | 37769 |
| bias | 3086 |
| top-level routing and rings | 6290 |
| total | 69185 |

So the block exceeds the area row by about 38 %. The OTA takes 60 % of the cells. Its devices, each drawn alone with its ring, come to about 16400 um2 (`make floorplan`), and its channels, which give every net a track to the lanes, take about a third of its height. The slow common-mode path's row, whose pair and loads are 16 um long, sets the OTA's width of 219 um.

## The tool

`python -m titrello COMMAND` runs from the project's root, or `build/venv/bin/python -m titrello` after `make`.

| command | result |
| --- | --- |
| `titrello netlist` | `build/netlist/*.spice` and `build/params.tcl` from the design file, and `build/bench.spice`, the clock period and the start times that every block bench includes, from the design file and the specification's corners |
| `titrello plan` | the budget table and the input-pair window check against the specification, from the equations of the reference, the `[plan]` figures of the design file and, where the design has them, the simulated figures of `[plan.simulated]`; each line says which it used |
| `titrello plan --plot` | also `doc/plots/alpha.png`, the gain loss alpha against f_ck/B |
| `titrello size` | sizes the OTA and the bias by differential evolution over the three corners, then centres R2 and sizes the output filter, and rewrites `design/chopper_amp.toml` |
| `titrello size --block-only` | keeps the design file's OTA and bias and sizes R2 and the filter only |
| `titrello study` | `doc/study/`: the gain loss alpha against transient runs over f_ck/B from 0.05 to 1, chopped trnoise runs against S_BB/alpha, the chopper against auto-zero and CDS, and the rise-time bandwidth against sines; `make study` runs it, outside CI |
| `titrello resistance` | each `sky130_fd_pr__res_*` instance of an extracted cell against the schematic's, by an ngspice `.op` of both at one corner; fails past 0.5 % or on an instance without a partner (pairs are found by their nets) |
| `titrello crossings` | B, alpha and both loop margins of the OTA at the three corners and at ss with low passives and ff with high passives, and the spread of alpha over each set |

`titrello plan --spec FILE` takes another limits file. A bad design or limits file stops every command with a message that names the file and the key, and a non-zero exit.

`titrello size --seed N --evaluations E --population P` runs E candidates in generations of P (E a multiple of P, P at least 5), each through the `ota` bench at every corner, with `--workers` ngspice runs at once in their own folders under `build/size`. The cost is the largest supply current over the corners; the constraints are the OTA's rows of `signoff/chopper_amp.toml` at their worst corner, a spread of alpha of at most 0.15 dB, an output common mode within 50 mV of VDD/2, a share of 0.3 to 0.7 of the current at xc in the slow common-mode path's trim device, and saturated sinks, a saturated pair at the low end and a saturated tail at the high end of the input common-mode range of `[plan]`. Each row is held within a guard, in the row's unit, that `GUARDS` in `titrello/sizing.py` adds to a lower limit or takes off an upper one. The guards stand for the wiring of the drawn OTA and bias. Each is the largest move of its row over the three corners from the schematic to the extraction of commit 2b889ea, rounded up (2 degrees of loop margin, 3.5 degrees of common-mode margin, 5 kHz of B, 0.1 dB of gain, 0.2 uA, 0.3 nV/rtHz, 0.01 kHz of flicker corner, and none on the swing, which rose). On the OTA and bias drawn for the present design, B at fast_hot moved by 7.3 kHz, more than its guard, and the common-mode margin at typical by 3.5 degrees. The offset's guard is 0.105 mV (15 % of its row), because the sigma of 30 samples scatters by about 13 %. The bench runs at 0.2 V, and the pair and tail headrooms are moved to each end by the full change of the common mode. The offset row is held by an estimate from the device tables, which `offset_estimate` raises by 16 % because it read 14 to 16 % under the sigma of 30 samples on three sized designs. The swing requirement, `[plan.simulated]` and the block stage all take the raised estimate. The same seed and count give the same file. The first line of the design file names the command that wrote it. The switches, the clock, R1, the gain resistors' clamps and `[plan]` are kept as they were, except the filter sections of `[plan]`, which the block stage rewrites. A candidate whose run fails numerically (time step too small, no convergence, a value out of range, a node past a supply), or whose run the post script refuses, counts as infeasible, and the summary gives their number. Any other failed run stops the search with the run's deck named and leaves the design file as it was.

The search and `titrello crossings` run the bench as `signoff run` does. The deck and the post script are those of the command of the `[[bench]]` named `ota` in `signoff/chopper_amp.toml`, the deck is run unchanged with the kit's models of the corner and the sheet resistance at its temperature, as `titrello.deck` runs it, and the post script is started from the project's root with `SIGNOFF_DIR` and `SIGNOFF_VDD` set, so the figures are the digits that it prints. Every drawn cell of the bench (the input and output choppers, the gain resistors and the output filter) is taken from `signoff extract`, which runs once at the start into `build/size/extracted`, and the OTA and the bias are the candidate's schematics. The search stops where a drawn cell of the design file differs from its netlist in `build/netlist`, because that netlist is what the layout was matched to, so `make` must run after the design changes. The operating-point probe of the sizer (gm of the pair, sinks and loads, and the headrooms) is a separate `op` run of the bench's circuit. With the schematic choppers in their place, the sizer read a CMFB margin of 60.2 degrees at slow_cold on the design of commit 40e7752 where `signoff run` read 59.8. The extracted output chopper holds 432 transistors, one for each finger, against 8 in the schematic, so a bench run at typical takes 21 s in place of 2.5 s. The search holds the rows with the design file's own R2 and filter. The block stage then runs the OTA bench on the schematics of every cell, with the probe in the same deck, because it changes R2 and the filter, and `signoff run` takes the new ones only after `make` has drawn them.

The block stage follows the search. At each corner it runs the OTA bench with the sized OTA, a deck that measures each resistor segment and capacitor unit, and the chopper switch bench. R2's segment length is then set so that the gain R2/(R1 + R_s + R_sw) alpha (1 - 1/T), with alpha from the simulated B and T the simulated loop gain, lies midway in dB between its lowest and highest corner. This is done twice, because R2 moves B and T a little. For each resistor length of the filter, the stage takes the smallest capacitors whose two poles hold 440 Hz at every corner (10 % over the row) and at least 23 dB of attenuation at f_ck. That is about the most that 440 Hz at slow_cold leaves at fast_hot, where R and C are low and the resistor body 20 % down, and no row reads the ripple at f_ck. It then runs the distortion bench at slow_cold for each of these filters, with the bench start of that filter and an ideal source of +3 sigma of OTA offset at the OTA's input. The smallest filter whose THD is 15 dB under the row (-75 dB) is kept, or the one with the lowest THD when none is, because the worst of ten mismatch seeds lay 4.2 dB above the +3-sigma case. A filter whose run fails, or leaves a node past a supply, is left out and named.

## Device tables

`titrello.devices` sweeps one nfet_01v8_lvt and one pfet_01v8_lvt finger of 10 um with ngspice at each corner and length in use, and caches the tables in `build/devices/`, keyed by the device, the corner, the lengths and the contents of every kit file that the sweep reads, which are the model library and the files that its corner section includes, followed through every level. Each file is hashed once a process and again only when its size or time stamp changes, and a missing file stops the lookup with an error. The tables are read through the `Lookup` class of pygmid; pygmid's own sweep drives Spectre only, so the ngspice sweep and a range check (pygmid extrapolates past its grid without warning) are written in titrello. The mismatch coefficient of each device is fitted from diode-connected pairs in the kit's tt_mm section at two areas and 40 fixed seeds, and the sizer estimates a candidate's offset from it. Its cache is keyed in the same way by the files of tt_mm. Fingers under about 7 um fall in other model bins than the 10 um reference, and there the tables can be off by a few percent.

## Sources

| path | content |
| --- | --- |
| `design/chopper_amp.toml` | device sizes, one entry for each switch instance and for each matched group of the OTA and the bias |
| `cells/` | SPICE templates of the cells |
| `layout/` | Magic scripts, one for each drawn cell, `common.tcl` shared by them, and `device_area.tcl` for the floorplan |
| `benches/` | ngspice testbenches; `ota.sp` holds the OTA and the bias in the block's loop, with `titrello.otabench` as its post script, `transfer.sp`, `offset.sp`, `distortion.sp` and `rejection.sp` hold the whole block, with `titrello.blockbench`, and `noise.sp` holds it with CLK held, with `titrello.noisebench`; `titrello.deck` runs each of them for `signoff` |
| `titrello/` | the Python package |
| `signoff/` | sign-off configuration, the locked specification and the pending list |
| `tests/` | pytest; `tests/cases/` holds inputs written for the tests |
| `doc/` | design review table, plots, and `doc/study/`, written by `titrello study` |

`signoff/chopper_amp.limits.toml` is an exact copy of the locked specification, made with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root. `signoff run` compares the two.
