Design review
=============

The plan of ``chopper_amp`` was reviewed before any design work, and a second review of the plan followed. Rows 12 and 13 were found when the first two steps were read against the kit's model files, and rows 14 to 18 when the OTA's own rows were checked against the budgets before the OTA step. Each row below is a failing case found there, the fix that the design carries, and the test or run that covers it. A test marked open is not written yet, and the step of the plan that writes it is named.

The OTA figures of rows 13 to 21 are those of the OTA step's design, from ``signoff sim signoff/chopper_amp.toml ota --schematic``, and its crossings figures come from ``titrello crossings`` on that design. The block step's figures in rows 2, 5, 6, 9, 11 and 22 to 26 come from ``signoff run signoff/chopper_amp.toml`` at commit b2c0275 on the design written by ``titrello size --seed 1 --evaluations 288 --population 24`` with its block stage, and from the sizing runs of that step. Rows 22 to 26 were found while the block benches were brought up. The noise and rejection step's figures in rows 4, 10, 11, 19, 23 and 27 come from ``signoff run signoff/chopper_amp.toml`` on the design rewritten by ``titrello size --block-only`` in that step, which keeps the OTA and makes R2 and the filter resistors single snake devices, and row 27 was found in that step. Rows 28 and 29 come from the layout review. Row 28 is covered on flat and renumbered copies of the OTA's and the block's schematics, on the extracted OTA, and with ``signoff sim signoff/chopper_amp.toml BENCH --schematic --samples 0`` of the OTA and noise benches on the design of that step, and row 29 comes with the top-level layout. Rows 30 and 31 come from the review of the block steps, and the bench step's runs behind them, and the updates of rows 22, 23 and 25, are the campaigns named in each row, made by ``signoff sim signoff/chopper_amp.toml BENCH --schematic --corner CORNER --samples 40`` on the committed design.

.. list-table::
   :header-rows: 1
   :widths: 4 28 14 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A PMOS input pair loading the NMOS second stage directly keeps only 20 to 65 mV across the pair at fast_hot with a 0.2 V input common mode, so the first stage loses its gain.
     - blocks gain, thd and bandwidth at fast_hot
     - Folded-cascode first stage. The NMOS cascode bias holds the folding nodes near 0.28 V. The input common mode is limited to 0.1 V to 0.25 V, and ``titrello plan`` checks the pair's window at every corner and both ends of that range.
     - Window tests of ``tests/test_theory.py``, a case just inside and just past each bound, and the window lines of ``titrello plan``. Note that those lines still take V_fold = 0.15 V from the design file. With 0.28 V and the assumed V_SG of 0.3 V, the pair drain misses by 17 mV at fast_hot and 0.1 V. The OTA bench ``benches/ota.sp`` holds the OTA's rows at all three corners in signoff. The sized design gives an open-loop gain of 81.9 dB at fast_hot and 101.2 and 103.6 dB at typical and slow_cold, a loop phase margin of 76 to 77 degrees and a closed-loop bandwidth of 140.0 to 146.0 kHz. ``titrello size`` and ``titrello plan`` hold the pair's window at both ends of the range (row 16). Open: transfer bench at fast_hot (step 4), a bench run at 0.1 V and 0.25 V (step 7).
   * - 2
     - An output transmission gate sized for R_TG,max <= R_LPF/20 reaches about 490 kohm at mid-supply at slow_cold, and THD is -54 to -59 dB, or -50 dB with a 3-sigma OTA offset.
     - blocks thd at slow_cold
     - The gate is sized for R_TG,max <= R_LPF/100 at slow_cold. It is n 60/0.35 and p 120/0.5 in 5 um fingers, which peaks at 74 kohm in the schematic. THD with a 3-sigma offset becomes an objective of ``titrello size``.
     - Row ``output_gate`` of the cell bench ``chopper_switch`` at all corners on the extracted cell. The OTA bench loads the OTA with the output chopper and the filter's first resistor. The sizing bench of ``titrello size`` runs the block at slow_cold with a +3-sigma OTA offset for each filter (row 25). On the schematic, THD is -76.2 dB at typical and -61.9 dB at slow_cold, and five of the ten slow_cold samples of thd_mismatch give -60.2 to -62.2 dB; the fast_hot run and the other samples stepped onto false points (row 23). Open: crossings with the worst-offset seeds (step 7).
   * - 3
     - The fault ``inflated_input_switch`` drawn as a wider switch shifts the offset by at most 68 uV, and its extra charge pulls the other way, so the offset row would not fail.
     - an uncaught fault fails CI
     - The fault lengthens one input switch from 0.35 um to 7 um, about 1 mV of shift. Each switch has its own entry in ``design/chopper_amp.toml``, and the layout places each switch from its own size.
     - Open: fault entry ``inflated_input_switch`` failing spec:offset (step 6).
   * - 4
     - A noise bench that folds the static spectrum of the block output sees only what the filter left, 0.05 to 0.5 nV/rtHz whatever the OTA does.
     - the noise row cannot fail
     - The spectrum is folded at the labelled OTA outputs, the filter's baseband transfer is applied, the noise after the demodulator is added unfolded, and the sum is divided by the squared gain.
     - The noise bench ``benches/noise.sp`` runs ``.noise`` with CLK held at the OTA outputs and at the block outputs, and its post script ``titrello.noisebench`` folds the OTA outputs' spectrum with the odd harmonics of f_ck, adds the devices after the demodulator unfolded and divides by the chopped gain, with the folding, alpha and the tables from ``titrello.theory``. The row reads 48.0, 44.5 and 53.3 nV/rtHz at typical, slow_cold and fast_hot. Its chopped gain, the static gain times alpha from the static response, is 39.92 dB at typical against 39.94 dB from the transfer bench. ``tests/test_noisebench.py`` doubles R1 at typical: the figure rises from 47.9 to 62.5 nV/rtHz, within 10 % of a hand calculation from 4kT R, the two runs' alpha and the post-demodulator part scaled by the gain, and its synthetic cases check the sum by hand. The chopped trnoise comparison is in ``doc/study/README.md``.
   * - 5
     - Benches that start from the static operating point hold the amplified OTA offset in the filter, so a 3-sigma sample reads 366 uV and the transfer bench can read the gain high.
     - false offset failures, a possible false gain pass
     - Transients start with ``.ic`` on the filter nodes at their chopped values, or after a pre-roll of 8 time constants of the slowest filter pole, both computed by titrello.
     - Pre-roll test of ``tests/test_theory.py`` and the pre-roll lines of ``titrello plan``. The offset bench starts with ``.ic`` at VDD/2. At its worst seed (typical sample 2) it reads -0.49 uV with ``.ic`` and -0.01 uV without, over the same last five clock periods, while without ``.ic`` the mean of the first 0.25 ms is 427 uV and falls to 3 uV by 1 ms, so the 2 ms record settles either way at typical. The ``.ic`` start leaves an error that decays with the slowest pole, which row 26 covers.
   * - 6
     - The gain set by R2/R1 alone ignores the 1 kohm source and the input switch in series with R1, and comes out at 39.25 to 39.45 dB at typical.
     - blocks gain at typical
     - R1 is about 40 kohm, and R2 is centred between the corner extremes of alpha, switch resistance and loop gain. The resistor's temperature coefficient, which ngspice does not apply, is applied in titrello's budget.
     - Row ``input_switch`` of ``chopper_switch`` bounds the switch part, and ``tests/test_theory.py`` checks the gain formula and the centred R2 against a hand calculation. The OTA bench now takes R1 and R2 from the design. ``titrello size`` centres R2 from the simulated alpha, switch resistance and loop gain, and the transfer bench gives 39.94, 39.93 and 39.82 dB at typical, slow_cold and fast_hot. ``tests/test_block_checks.py`` compares the transfer bench's gain at typical with the formula: within 0.25 dB it passes, and within 0.1 dB it is a listed miss, because the bench reads 0.12 dB under the formula (``titrello:case:gain_formula``).
   * - 7
     - A fault patch that reaches the netlist but not the layout leaves the extracted gain at +40 dB, and one shared switch width can't make one switch differ.
     - both faults uncaught
     - The netlist writer and the Magic scripts read one entry for each switch instance. The phase-swap patch edits the netlist template and the Magic script together, and each fault's build remakes netlists and layouts.
     - ``tests/test_netlist.py`` makes one switch differ from the other three. Open: both fault entries, with their planted copies passing LVS (step 6).
   * - 8
     - With a 50 Hz THD test, starts from the static point and 60 offset runs, a whole sign-off run takes 60 to 120 CPU minutes, past the CI limit on 2 cores.
     - CI limit missed
     - ``.ic`` starts, one period of a 100 Hz sine, a first filter pole near 1 kHz, CMRR and PSRR in one run, resistors drawn as long segments.
     - CI time in the closing note of each step that adds a bench. At commit b2c0275, ``.ci/run`` on a clean clone under ``taskset -c 0,1`` took 44.3 minutes, of which pytest took 8.3 and the spec group of ``signoff run`` 35. The same ``signoff run`` took 11.4 minutes on six cores. The block benches run at the default reltol for this reason, although reltol 1e-4 loses fewer runs to false points (row 23).
   * - 9
     - ngspice applies no temperature coefficient to res_xhigh_po, so a filter simulated at 400 to 467 Hz at slow_cold is below 400 Hz in silicon, where the resistors are 17 % higher at -40 C.
     - false pass of bandwidth
     - The transfer bench's post script divides the simulated bandwidth by the kit's factor 1 + tc1 (T - 25 C) + tc2 (T - 25 C)^2 of row 12 wherever that lowers it, and prints that as ``bandwidth_hz``. ``titrello size`` uses the same figure.
     - ``titrello plan`` applies the factor to the filter at every corner (480 Hz at slow_cold). The transfer bench prints the simulated and the corrected bandwidth, 538 and 459 Hz at slow_cold, and ``tests/test_blockbench.py`` checks the correction with tc1 of each sign and temperatures on each side of tnom against hand calculations. ``tests/test_block_checks.py`` drives the block at typical with a sine at the rise-time bandwidth and reads -3.0 dB within 0.5 dB.
   * - 10
     - The rejection bench at the corners has identical halves, so CMRR and PSRR read the solver's floor. A switch mismatch that gives the 30 uV offset target moves with the input common mode, about 75 uV/V or 82 dB, and chopping does not remove it.
     - cmrr and psrr pass whatever the circuit does
     - The rejection bench also runs with mismatch on fixed seeds at typical. The worst CMRR and PSRR are printed beside the nominal figures, and a miss is listed in ``signoff/pending``.
     - The rejection bench ``benches/rejection.sp`` runs at the three corners and on 10 fixed mismatch seeds at typical (stretch rows ``cmrr_mismatch`` and ``psrr_mismatch``). The corners read 190 to 241 dB of CMRR and 180 to 228 dB of PSRR, the floor of identical halves, and the samples 108.5 to 144.0 dB and 93.4 to 134.4 dB, within the stretch rows. On four samples of an earlier design, runs at reltol 1e-4 read within 2 dB of the default's. The fast_hot run stops with a time step too small at a clock edge (row 23) and is listed.
   * - 11
     - A clock duty cycle d leaves (2d - 1) times the OTA offset at the input. With a 3-sigma offset of 2.1 mV, a 49 % clock adds 42 uV and a 45 % clock adds 210 uV, while every bench uses an ideal clock.
     - a user's clock breaks the offset row
     - The allowed duty error is derived from the 3-sigma OTA offset and stated with the CLK pin in the datasheet. One offset run at that duty with the worst-offset seed confirms it.
     - ``titrello plan`` prints the duty bound, 50 +/- 0.71 % for a 3-sigma OTA offset of 2.1 mV. ``tests/test_duty_cycle.py`` drives the drawn output chopper at typical with 210 mV of OTA output offset and a 49 % or 51 % clock, and the mean output (-4.20 mV and +4.20 mV) agrees with (2d - 1) times the offset. ``titrello plan`` now prints 50 +/- 0.90 % for the present design. At 50.9 % the whole amplifier reads 12.4 uV on typical sample 2 and 8.1 uV on sample 23, whose OTA offset of +1.20 mV is the largest of the 30, so the bound holds the target of 30 uV. The shift from 50 % (+12.9 and +8.4 uV) does not follow (2d - 1) V_os (-8.8 and +21.5 uV), and ``titrello:case:clock_duty`` stays open until the term that sets it is found.
   * - 12
     - The plan's temperature coefficient of res_xhigh_po, -2.5e-3 per K, came from no kit file, so every corrected bandwidth and gain figure rested on a number with no source. The kit's model gives the body tc1 = -1.47e-3 - 5e-7 R_s, where R_s is the sheet resistance (2000 ohm per square nominal, 2300 high, 1700 low), and tc2 = 2.7e-6 per K^2 about a tnom of 25 C. At nominal R_s that is tc1 = -2.47e-3 per K, so the body is 17.2 % higher at -40 C and 22 % lower at 125 C. The reading of tc1 as -1.47e-3 per K, and the 11 % at -40 C that follows from it, leaves out the R_s term.
     - figures without a source
     - ``design/chopper_amp.toml`` carries the kit's tc1 at nominal R_s, tc2 and tnom. ``titrello plan`` scales the filter resistors about the kit's tnom, because ngspice gives every res_xhigh_po body its value at tnom whatever the temperature. The passive corner stays with the plan's resistor spread. With the high R_s of slow_cold, the kit's tc1 is -2.62e-3 per K and the rise at -40 C is 18.2 %, so the plan's resistors there are 0.8 % low. The correction of row 9 is unchanged.
     - ``tests/test_kit.py`` evaluates the model and the sheet resistance from the kit's files and fails when the design file's coefficients differ from them, with cases for the old -2.5e-3, a wrong tc2, a wrong tnom and missing or garbled kit files. ``tests/test_plan.py`` checks the filter at each corner against a hand calculation.
   * - 13
     - With a fixed IREF, gm in weak inversion falls as 1/T, and with the Miller capacitor's spread B was expected to move about 15 % each way between slow_cold and fast_hot. At B = 10 f_ck that moves 1/alpha by 0.19 dB, and a B of 70 to 145 kHz moves it by 0.44 dB, against a gain window of 0.5 dB that also holds the switch, loop-gain and resistor terms.
     - threatens gain at slow_cold and fast_hot
     - The sized OTA keeps the spread of alpha within 0.15 dB by a wider B or a lower f_ck, and ``titrello size`` prints alpha at each corner from the simulated B. Row 17 corrects the expected spread.
     - OTA row ``ota_bandwidth`` (B of at least 100 kHz) at all three corners. ``titrello size`` holds the spread of alpha within 0.15 dB, and ``tests/test_sizing.py`` has a case just past that bound. The sized design gives B = 144.7, 140.0 and 146.0 kHz at typical, slow_cold and fast_hot, a spread of alpha of 0.017 dB. Open: transfer bench at all corners (step 4).
   * - 14
     - The OTA's white-noise row of 25 nV/rtHz can't be met within 40 uA. At 4 uA per input device the pair alone gives 16.2, 12.6 and 21.7 nV/rtHz at typical, slow_cold and fast_hot. The folding sinks, held under 0.13 V of V_DS,sat by V_fold = 0.15 V, give 1.7 pA/rtHz each whatever their size, about 4.5 times the pair's noise power, so the OTA reaches about 39 and 50 nV/rtHz. The budget gave the pair and folding devices about half of that, and its 8 uA for the first stage left out the folding current.
     - an OTA row out of reach, noise budget wrong
     - OTA row of at most 40 nV/rtHz white, with 8 uA per input device. The budget is 54 nV/rtHz at 27 C and 64 nV/rtHz at 125 C against the 80 nV/rtHz of the specification, with 16 uA in the first stage and 4 uA of folding current.
     - OTA row ``ota_input_noise`` at all three corners. The sized design, at 6 uA per input device, gives 24.8, 21.3 and 29.6 nV/rtHz at typical, slow_cold and fast_hot. The OTA bench also prints the input-referred noise of each device group at 10 Hz and 50 kHz, and at 50 kHz and typical the folding sinks give 20.2 nV/rtHz against 12.2 nV/rtHz for the pair. Open: the noise bench (step 4).
   * - 15
     - The plan's pair mismatch of 1.5 mV for two 20/2 devices is wrong for pfet_01v8_lvt. 40 to 60 tt_mm seeds give 2.3 to 2.7 mV (A_VT near 16 mV um), and 200/2 input devices (400 um2) alone give 0.82 mV. The sinks' mismatch reaches the input multiplied by gm_n/gm_p, about 1.5, so the planned OTA reaches about 1.4 mV against its 0.7 mV row. At 10 Hz a 20/2 sink gives 1050 nV/rtHz referred to the input, far above the pair, which puts the flicker corner well above f_ck/2.
     - OTA offset and flicker rows missed, output swing and thd_mismatch at risk
     - Input devices near 1000 um2 and sinks of 700 to 1000 um2, about 4000 um2 in all and inside the area budget. The plan's kit facts are corrected.
     - OTA rows ``ota_offset`` (sigma over 30 tt_mm seeds at typical, at most 0.7 mV) and ``ota_flicker_corner`` (at most 2.5 kHz). The sized design, with input devices of 949/3.75 (3560 um2 each) and sinks of 32.4/13.35, gives a sigma of 0.545 mV and flicker corners of 1.17, 1.38 and 0.91 kHz at typical, slow_cold and fast_hot. At 10 Hz and typical the sinks give 391 nV/rtHz referred to the input against 67 nV/rtHz for the pair. ``tests/test_devices.py`` holds the device tables' mismatch figure against a direct tt_mm pair run of 20 seeds at a third size. At the level of the OTA the estimate runs low. On the designs of three earlier full sizing runs of this step it read 0.503, 0.544 and 0.589 mV against 30-sample sigmas of 0.585, 0.630 and 0.686 mV, 14 to 16 % low each time. ``titrello size`` therefore raises the estimate by 16 % before the guard of 15 % under the row, and for the committed design the raw estimate of 0.467 mV stands against 0.545 mV. Open: the share that the estimate leaves out. It counts the pair, the sinks and the PMOS loads only.
   * - 16
     - The window check used assumed V_SG values of 0.45, 0.6 and 0.3 V. A 200/2 device at 4 uA gives 0.41, 0.66 and 0.11 V with its bulk at the source, and 0.52, 0.70 and 0.31 V with its bulk at VDD. With the bulk at VDD the tail keeps 0.18 V at slow_cold and 0.2 V common mode, and with the bulk at the source the pair keeps 74 mV at fast_hot and 0.1 V. Neither covers 0.1 V to 0.25 V at V_fold = 0.15 V.
     - the check passes a pair that leaves saturation at an end of the range
     - V_SG is taken from the device tables at the candidate's size and current. W/L, the bulk, V_fold and the tail's V_SD are sizing variables held by the window, and an end that no size reaches becomes a listed crossings case.
     - Window tests of ``tests/test_theory.py``, a case just inside and just past each bound. ``tests/test_devices.py`` holds a table value of V_SG against a direct ``.op`` of one device within 2 %. ``titrello plan`` takes V_SG from the tables at the sized pair and both ends of the range, with V_fold and the tail's V_SD,sat simulated. ``titrello size`` holds the pair's headroom at 0.1 V and the tail's at 0.25 V at every corner, from headrooms simulated at 0.2 V and moved by the full change of the common mode, and ``tests/test_sizing.py`` has a case just inside and just past each. Open: a bench run at 0.1 V and 0.25 V (step 7).
   * - 17
     - The gain-bandwidth figures were optimistic, and row 13 left out the capacitor corner. gm at 4 uA is 60, 71 and 83 uS at fast_hot, typical and slow_cold, not 70 to 115 uS, and the feedback factor is about 1/108, so a Miller capacitor of 1.1 pF gives B = 91 kHz at fast_hot with low C, under 10 f_ck. The MIM corner moves the same way as gm (high C at slow_cold), so over the three corners B moves by about 9 % (0.05 dB of alpha) and not 15 % each way. The crossings with ss and low passives and with ff and high passives move B by a factor of 1.7, or 0.24 dB at a lowest B of 10 f_ck. This corrects the gain-bandwidth check of the first review and row 13.
     - OTA bandwidth row missed at fast_hot, spread of alpha misjudged
     - Miller capacitor of at most about 0.95 pF nominal at 4 uA per input device. The loop crosses over near B, so the non-dominant poles need only a few times B. The alpha spread of 0.15 dB holds at the three corners, and the crossings run states the spread there.
     - OTA rows ``ota_bandwidth``, ``ota_loop_phase_margin`` and ``ota_cmfb_phase_margin`` (at least 60 degrees each) at all three corners. The sized design gives B = 140.0 to 146.0 kHz, a loop phase margin of 76 to 77 degrees and a CMFB margin of 64.3 to 67.6 degrees. ``tests/test_ota_checks.py`` compares both margins with the overshoot of a small step at typical, and the Tian loop gain with an open-loop ``.ac`` times the feedback factor computed from the simulated resistances. ``titrello crossings`` gives B = 174.5 kHz with ss and low passives and 114.4 kHz with ff and high passives, so the spread of alpha is 0.174 dB over the corners and crossings against 0.017 dB over the corners. Open: the sf and fs crossings and the transfer bench at the crossings (step 7).
   * - 18
     - The swing row of 0.51 V counted a 0.3 V signal and 100 times a 3-sigma offset. The OTA output carries 0.3 V/alpha (0.32 V) of signal, and the offset sees the noise gain 1 + R2/R1eff of about 108, so 3 sigma of 0.7 mV is 0.23 V and 0.55 V is needed. An OTA that just meets 0.51 V can fail thd_mismatch at slow_cold with the 3-sigma seeds.
     - thd_mismatch missed while the OTA row passes
     - The swing row is 0.55 V, computed by titrello from alpha, the noise gain and the offset sigma.
     - OTA row ``ota_output_swing`` (at least 0.55 V) at all three corners. ``titrello.theory`` computes the swing from alpha, the noise gain and the offset sigma, and ``tests/test_sizing.py`` holds it against a hand calculation. ``titrello size`` takes the larger of the row and that swing at each corner. The sized design gives 0.956, 0.881 and 0.679 V at typical, slow_cold and fast_hot.
   * - 19
     - ngspice 45 gives the body of res_xhigh_po no thermal noise, and only the contacts of each instance are noisy. A 40 kohm R1 (w = 1, l = 19) reads 1.6 nV/rtHz against the 25.8 nV/rtHz of 4kTR. Every ``.noise`` run of the amplifier leaves out the noise of R1, R2 and the filter, and the 40 kohm pair alone adds about 36 nV/rtHz at the input.
     - noise row passes on a false figure
     - The noise bench adds the resistors' thermal noise by calculation from their simulated resistance. The OTA's own noise figures are not affected, because R1 and R2 are outside the OTA.
     - ``tests/test_kit.py`` runs ``.noise`` on one 40 kohm instance and fails when the body becomes noisy, so that the added term is not counted twice. The noise bench drives a current across R1, R2 and each filter resistor in turn and weights the transfer with 4kT/R, R taken by ``.op`` from a lone copy of each resistor cell at the corner. The heads, which ngspice counts, are counted again, which adds 0.5 % to R1's noise power. R is the model's, which ngspice holds flat with temperature, so at fast_hot, where the body is 22 % lower in silicon, the figure is high by that share of the resistors' power. The resistor bodies give 39 of the 48 nV/rtHz at typical.
   * - 20
     - The slow integrating path of the CMFB pulls the phase of the common-mode loop to -155 to -170 degrees between 1 and 10 kHz. A common-mode loop that crosses unity below about 150 kHz can overshoot a step far more than its phase margin at the crossing predicts, so a 60 degree margin does not bound the common-mode step by itself. In an earlier sizing run of this step, a candidate with a 71 degree margin at 130 kHz overshot by 9.5 % against 0.9 % predicted.
     - the CMFB row can pass a common-mode loop that rings
     - The common-mode loop of the sized design crosses at 348, 309 and 236 kHz at typical, slow_cold and fast_hot. The step of the common-mode loop is compared with its margin at typical.
     - ``tests/test_ota_checks.py`` compares the overshoot of a 1 mV step of VCMREF with the overshoot predicted from the margin, within 5 points. Open: the same comparison at slow_cold and fast_hot, and a constraint of ``titrello size`` on the phase of the common-mode loop below its crossing.
   * - 21
     - The output common mode of the sized OTA moves with mismatch by 28 mV (sigma of 30 samples at typical, from -43 to +76 mV), while its nominal error is under 15 mV at every corner. The sense divider of 1/8 multiplies the offset of both common-mode amplifiers by 8. At typical the swing of the worst sample falls from 0.956 to 0.816 V. The same drop at fast_hot, where the nominal swing is 0.679 V, would leave about 0.54 V, under the row. No mismatch run was made there.
     - swing and thd_mismatch at risk at fast_hot with mismatch
     - None yet. Larger devices in the slow path (16/16 pair, 8/16 loads) cut the sigma from 33 to 22 mV in one trial run on the design of an earlier full sizing run of this step, but they lowered its CMFB margin at fast_hot from 69 to 63 degrees, and one sample stayed at -92 mV, at the end of the slow path's range.
     - Open: a mismatch run of the swing at fast_hot, and a bound on the common-mode error under mismatch in ``titrello size``, listed as ``titrello:case:cm_mismatch``.
   * - 22
     - The kit's pfet_01v8_lvt carries a gate-to-drain transcapacitance even when it is off. A 1/4 device at zero V_SG has cdg = -0.81 fF at fast_hot, and the schematic's devices have no junction area to hold a node. A node that floats between two off PMOS then takes the charge that every gate edge moves. An isolated stack of two 1/4 devices goes to -62 V at fast_hot in simulation, and the NOR stack node of the first clock went to -10 to -28 V. With 1 um devices the same stack stays within 0.27 V of its rails, but the trapezoidal rule still rang the clock's stack node to -5.8 V at fast_hot.
     - false transient points in every bench that holds the clock
     - The clock's cross-coupled stage is made of NAND gates, so that no PMOS stack is left, and its PMOS are 4 um long for leakage. Every MOS of the schematic carries its junction areas and perimeters, as the kit's symbols compute them. Every transient bench of the clock and the block uses Gear's rule. With the NOR stage, junction areas and the bench step's start, the stack node still went 1.7 to 2.3 V under VSS in 29 of 40 offset samples at slow_cold and 5.0 to 5.9 V under VSS in 9 of 40 at typical, and without junction areas 8.9 to 11 V under VSS in most samples at slow_cold.
     - ``tests/test_clock.py`` bounds every inner node of the clock within 0.5 V of the supplies at typical, and ``tests/test_netlist.py`` checks the junctions of every MOS against a hand calculation. Every block transient writes every node of the block to ``nodes.raw`` and fails past the same bound (row 31). The drawn clock gives every MOS its own guard ring, so each stack node has a well or substrate tie within its device's ring, and the clock rows hold on the extracted cell at all three corners.
   * - 23
     - The body of res_xhigh_po is 1.1228 - 0.1228 sqrt(1 + (1.304 |V| Efac)^2) times its nominal value, which falls to zero and turns negative past about 1100 V across a 99 um segment, 360 V across the OTA's 34 um divider and 100 V across R1. Newton can therefore settle where a node held only by resistor bodies sits at hundreds of volts, and the run goes on from there. With R2 drawn as a chain of six segments, one accepted step of 10.6 ns at a CLK edge put its inner nodes at -3556, +1064, +654 and +312 V while the written nets stayed within 1 V, and the outputs then ran to -0.8 V or VDD + 0.5 V. The operating point failed the same way, with the summing nodes near 3.1 kV after gmin stepping. At b2c0275, 3 of 30 offset samples, the fast_hot THD run and 5 of 10 thd_mismatch samples were lost, and with the rejection bench 6 of its 10 samples.
     - false figures, runs lost at random
     - R2 and the filter resistors are each one snake device, so no node of the block is held by two bodies alone. Every node that a resistor body holds without a diffusion of each kind has small clamp devices (row 31), and R1 is drawn 5.73 um wide and 113.55 um long, which puts its body's zero beyond 500 V. The benches start from zero with a supply ramp and no operating point (row 31), and every node is bounded.
     - ``tests/test_blockbench.py`` fails a node planted at 1 kV, one 0.51 V past either supply and a missing or garbled ``nodes.raw``, and passes one 0.49 V past; ``tests/test_noisebench.py`` does the same for the noise bench's operating point. The 40-seed campaigns of row 31 measured every sample at all three corners.
   * - 24
     - Two RC poles that hold 440 Hz at slow_cold, where R and C are high and the resistor's temperature factor is 1.17, leave only about 27 dB at f_ck at fast_hot, where R and C are low and no factor applies. The plan's 40 dB of ripple attenuation can't be had with the bandwidth row.
     - ripple at the output, several mV with a 3-sigma OTA offset
     - ``titrello size`` holds at least 26 dB at f_ck at every corner, and ``titrello plan`` prints the ripple of a 3-sigma offset at each corner.
     - ``tests/test_block.py`` checks that the chosen filter holds the bandwidth and the ripple and that one capacitor unit fewer misses one of them.
   * - 25
     - THD at slow_cold with a +3-sigma OTA offset of 1.63 mV (an ideal source, sizing bench only) is -56.6, -57.7, -57.9 and -58.9 dB for filters of 8, 10, 12 and 14 segments of 833 kohm. With the 12-segment filter, output gates 4 times wider give -59.6 dB, and with no offset THD is -61.0 dB, or -61.2 dB with gates twice as wide. The output gate's resistance, which row 2 names, is therefore not the main source, and the source that is was not found.
     - thd_mismatch missed on samples with a large offset
     - The source was the bench, not the circuit (row 30). With a settled record the +3-sigma case of the sizing bench read -67.2 dB at slow_cold with the landed gates, and the remaining distortion came from the output gates, whose resistance near mid-supply carries the offset's square-wave current into the filter. The gates are three times wider (n 180/0.35 and p 360/0.5 in 5 um fingers), which gave -75.0 and -75.1 dB at +3 and -3 sigma with R1 still 0.69 um wide, and ``titrello size`` holds the case 15 dB under the row, at -75 dB. Its rerun with the final R1 chose the 14-run filter again at -74.9 dB, because no filter reached -75 dB and the 16-run filter's run stopped with a time step too small (it read -76.1 dB in the pass before, at 6 % more filter area). The wider gates take the clock's current at fast_hot from 51 to 78 nA, against a row of 100 nA, its slowest edge at slow_cold from 223 to 330 ns, and the output chopper from 1610 to 4467 um2. They also took the CMFB margin from 61 to 57 degrees at typical, so the sense capacitors are 8 um square instead of 6 (66.9, 68.8 and 71.4 degrees at the three corners).
     - Rows thd and thd_mismatch on the schematic, and the sizing bench's +3-sigma figure in the design file (``thd_offset_slow_cold_db``).
   * - 26
     - The offset bench starts the filter at VDD/2, which is right only for no offset, and the error decays with the slowest filter pole. A known input of 50 uV read 44.0 uV as the mean of 10 clock periods from 0.5 ms.
     - offset read low by a few percent
     - The offset bench runs 2 ms and takes the mean of its last 5 clock periods.
     - ``tests/test_block_checks.py`` runs the offset bench with a known input at typical and holds its figure within 1 uV of the input times the simulated gain.
   * - 27
     - The voltage-dependent body of every res_xhigh_po instance takes most of a transient's time. On a 2 ms distortion run at typical, with each filter resistor a chain of 14 segments, 22.9 of the 29.9 s of analysis went into loading the matrix, and with the bodies made linear the run took 8.4 s. The plan's 4.4 ms per accepted point, and with it the CI budget, rested on that count of instances, and the rejection bench with 10 samples would have taken the two-core CI past 60 minutes.
     - CI limit missed, fewer samples than the rows need
     - Each filter resistor and each R2 is one snake device of the same runs, which ran the same 2 ms case in 14.2 s with an output within 3 uV of the chain's. ``titrello size`` sizes both as snakes, with the resistance of one device of the whole length.
     - ``tests/test_netlist.py`` and ``tests/test_block.py`` check the snake's single device and its resistance against the chain's. The CI time of the step is in its closing note. Open: the snakes' extracted length, bends included, against the schematic (step 6).
   * - 28
     - The noise post scripts grouped devices by instance path, the OTA bench's by ``xota.xpair``, ``xota.xsink`` and the like and the noise bench's by ``xdut.x(output|filter|clock).``. signoff's extracted netlist of a drawn cell is flat and renumbers its devices (X0, X1 and on, with a net x1/n written x1_n). With the OTA drawn its groups would match nothing, and a device that no group matched was dropped without a word, so ota_input_noise and ota_flicker_corner could pass on the bias alone. With the top level drawn the noise bench would find no device after the demodulator and stop at every corner. The paths also matched no device of the gain resistors' cell in the OTA bench, so its resistor heads and clamps were left out of the resistor group.
     - noise row fails on a good design, two OTA rows cannot fail
     - Both post scripts read the run's own deck and the netlists that it includes, as ngspice reads them in the run folder, and class each device by the nets it touches in the OTA's or the block's own frame, whose names extraction keeps. In the OTA bench the bias, the choppers, the gain resistors and the filter stay separate instances and are grouped by their cell. A device that no rule takes stops the run with its name, and so do a noise contribution of no device and device contributions that differ from ngspice's total by more than 0.1 % of its power. ``otabench.figures`` names the rawfile of a missing vector.
     - ``tests/test_otabench.py`` and ``tests/test_noisebench.py`` read flat, renumbered copies of the OTA and of the top level (``tests/cases/flat/``, written by its ``flatten.py`` from the schematic netlists), hold every group and both sides of the demodulator to the schematic's, device by device through their nets and in the summed power, and fail on an added device that no rule takes, naming it. ``tests/test_otabench.py`` also runs the OTA bench at typical on a renumbered copy of the present OTA and gets the schematic's noise figures within 1e-6. On the schematic the OTA and noise benches print the same figures at every corner as with the instance paths, except the OTA bench's resistor group, which gains the gain resistors' cell (5.70 to 5.85 nV/rtHz at typical, no row reads it). The same tests run on the extracted OTA of ``tests/fixtures/ota_extracted.spice``, made by ``signoff extract``, where the layout's end fingers, each with its gate and channel on one net, form a group of their own. ``titrello.noise`` groups its static runs by the nets of its own run folder too. On the extracted OTA at typical the pair, sinks and loads stay within 0.1 % of the schematic's, while at 50 kHz the cascodes move by 6.1 %, the second stage by 14.5 % and the bias and common-mode groups from under 1e-3 to 0.29 and 0.05 nV/rtHz, each under 2 % of the input noise density (a listed miss of the 5 % test). Open: the noise bench on the extracted top level, whose nodesets wait for row 29.
   * - 30
     - The distortion bench switched its sine on at t = 0 and took the record after a pre-roll of 1 ms, while the slowest filter pole at slow_cold has a time constant near 0.3 ms, so the record still held the decaying start. THD at slow_cold read -62.0 dB with harmonics 2 to 5 at -66 to -70 dB, and -75.1 to -75.3 dB with a pre-roll of 2 to 21 ms. The +3-sigma case of row 25 was this error.
     - a false near-miss of thd and thd_mismatch, and sizing that chased the wrong term
     - Every block transient holds its outputs until the filter's first node has settled, lets go, and starts its record one pre-roll later. The pre-roll is eight time constants of the slowest pole at the corner where it is longest, in whole clock periods (2.8 ms), and ``titrello netlist`` writes it with the clock period and the start into ``build/bench.spice``, which every block bench includes. ``titrello plan`` prints it with each corner's own. The sizing bench takes the same from each candidate's filter.
     - ``tests/test_block_checks.py`` runs the distortion bench at slow_cold with the bench's pre-roll and with one five times longer, and holds them within 0.5 dB (-75.75 and -75.76 dB in the last run). ``tests/test_plan.py`` checks the pre-roll and the hold against a hand calculation, the slowest corner in either order and a hold just past a whole period.
   * - 31
     - Over seeds 1 to 40 at slow_cold, 8 of 40 offset samples gave no value: 5 printed the resistor body's overflow during source stepping, and 3 settled with the OTA's common-mode sense node near -1665 V and the outputs at -0.53 V, which the post script caught only because an output lay 0.2 to 0.5 mV past its bound. Written out in full, the same runs also put the clock's NOR stack node 7.4 to 7.7 V under VSS in 3 of 8 samples, which no bound saw.
     - rows left unmeasured at the slow corner, false points a little shallower taken as figures
     - The benches solve no operating point: VDD, IREF and its reference ramp from zero over 20 us under ``uic``, CLK stays low for half a period, and the outputs are held as in row 30. Every MOS has its junctions (row 22), and every node that a resistor body holds without a diffusion of each kind has a clamp of 0.42/4 (the OTA's inputs and sense node, the divided reference, both cascode bias nodes and the gain resistors' inputs). The clock's stage is made of NAND gates (row 22), and R1 is 5.73 um wide instead of 0.69 um. A run in which a written net leaves the supplies by 0.5 V is made once more at a reltol of 1e-4, and says so (``reruns``). The attempts, each over 40 seeds at slow_cold unless named: the supply ramp with an operating point at VDD = 0 lost 1 sample (an overflow in a filter body during source stepping); the ramp under ``uic`` lost 1 (the sense node at -1664 V during the ramp) and left the NOR stack node 8.9 to 11 V under VSS in 22; junction areas as well lost none at slow_cold but 1 of 40 at typical (a summing node at 3.1 kV during the ramp); clamps on the sense node, the summing nodes and the divided reference as well lost none at typical; the NAND stage removed the stack node's excursion. The distortion bench then lost 5 of 10 samples at slow_cold to steps at CLK edges that put an input of R1 at 158 V or a summing node at 24 V, and clamps on R1's inputs and the cascode bias nodes brought that to 10 of 10. Over 40 seeds, 2 distortion samples still had a summing node at 54 V or an OTA output at -0.63 V for tens of ns after a CLK edge, which R1 drawn wide removed on those seeds. With it, 1 of 40 distortion and 1 of 40 offset samples at slow_cold still jumped an OTA output to 2.2 to 2.5 V at the first step after a CLK edge. Tighter absolute tolerances (abstol 1e-13, vntol 1e-7) then lost 2 of 40 distortion samples to a time step too small, a largest step of 0.5 us lost 1 of 40, and a reltol of 1e-4 lost none in 809 s against 496 s, which is why only a run that leaves the bound is made again at 1e-4.
     - The campaigns of offset and distortion over seeds 1 to 40 at slow_cold, typical and fast_hot (every sample measured, two of them made again at 1e-4; the README gives the ranges and times), ``tests/test_blockbench.py`` for the bound on every node, and ``tests/test_plan.py`` for the single rerun block of every block bench.
   * - 32
     - Benches left out the resistor body's temperature factor. At 125 C and 1.08 V the common-mode loop lost range on mismatch seeds.
     - gain and thd missed
     - Factor in every bench, diode folding bias, trim path centred.
     - Rows gain_hot_low_supply, thd_hot_low_supply, gain_slow_hot.
