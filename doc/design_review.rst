Design review
=============

The plan of ``chopper_amp`` was reviewed before any design work, and a second review of the plan followed. Each row below is a failing case found there, the fix that the design carries, and the test or run that covers it. A test marked open is not written yet, and the step of the plan that writes it is named.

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
     - Folded-cascode first stage with the folding nodes near 0.15 V. The input common mode is limited to 0.1 V to 0.25 V, and ``titrello plan`` checks the pair's window at every corner and both ends of that range.
     - Window tests of ``tests/test_theory.py``, a case just inside and just past each bound, and the window lines of ``titrello plan``. Open: transfer bench at fast_hot (step 4), crossings at 0.1 V and 0.25 V (step 7).
   * - 2
     - An output transmission gate sized for R_TG,max <= R_LPF/20 reaches about 490 kohm at mid-supply at slow_cold, and THD is -54 to -59 dB, or -50 dB with a 3-sigma OTA offset.
     - blocks thd at slow_cold
     - The gate is sized for R_TG,max <= R_LPF/100 at slow_cold. It is n 60/0.35 and p 120/0.5 in 5 um fingers, which peaks at 74 kohm in the schematic. THD with a 3-sigma offset becomes an objective of ``titrello size``.
     - Row ``output_gate`` of the cell bench ``chopper_switch`` at all corners on the extracted cell. Open: rows thd and thd_mismatch, a kept deck of the gate and filter at slow_cold (step 4), crossings with the worst-offset seeds (step 7).
   * - 3
     - The fault ``inflated_input_switch`` drawn as a wider switch shifts the offset by at most 68 uV, and its extra charge pulls the other way, so the offset row would not fail.
     - an uncaught fault fails CI
     - The fault lengthens one input switch from 0.35 um to 7 um, about 1 mV of shift. Each switch has its own entry in ``design/chopper_amp.toml``, and the layout places each switch from its own size.
     - Open: fault entry ``inflated_input_switch`` failing spec:offset (step 6).
   * - 4
     - A noise bench that folds the static spectrum of the block output sees only what the filter left, 0.05 to 0.5 nV/rtHz whatever the OTA does.
     - the noise row cannot fail
     - The spectrum is folded at the labelled OTA outputs, the filter's baseband transfer is applied, the noise after the demodulator is added unfolded, and the sum is divided by the squared gain.
     - Open: a test that doubling R1 raises the figure (step 4), the chopped trnoise comparison of the study (step 5).
   * - 5
     - Benches that start from the static operating point hold the amplified OTA offset in the filter, so a 3-sigma sample reads 366 uV and the transfer bench can read the gain high.
     - false offset failures, a possible false gain pass
     - Transients start with ``.ic`` on the filter nodes at their chopped values, or after a pre-roll of 8 time constants of the slowest filter pole, both computed by titrello.
     - Pre-roll test of ``tests/test_theory.py`` and the pre-roll lines of ``titrello plan``. Open: offset bench with and without ``.ic`` at one seed (step 4).
   * - 6
     - The gain set by R2/R1 alone ignores the 1 kohm source and the input switch in series with R1, and comes out at 39.25 to 39.45 dB at typical.
     - blocks gain at typical
     - R1 is about 40 kohm, and R2 is centred between the corner extremes of alpha, switch resistance and loop gain. The resistor's temperature coefficient, which ngspice does not apply, is applied in titrello's budget.
     - Row ``input_switch`` of ``chopper_switch`` bounds the switch part, and ``tests/test_theory.py`` checks the gain formula and the centred R2 against a hand calculation. Open: transfer bench at all corners (step 4).
   * - 7
     - A fault patch that reaches the netlist but not the layout leaves the extracted gain at +40 dB, and one shared switch width can't make one switch differ.
     - both faults uncaught
     - The netlist writer and the Magic scripts read one entry for each switch instance. The phase-swap patch edits the netlist template and the Magic script together, and each fault's build remakes netlists and layouts.
     - ``tests/test_netlist.py`` makes one switch differ from the other three. Open: both fault entries, with their planted copies passing LVS (step 6).
   * - 8
     - With a 50 Hz THD test, starts from the static point and 60 offset runs, a whole sign-off run takes 60 to 120 CPU minutes, past the CI limit on 2 cores.
     - CI limit missed
     - ``.ic`` starts, one period of a 100 Hz sine, a first filter pole near 1 kHz, CMRR and PSRR in one run, resistors drawn as long segments.
     - CI time in the closing note of each step that adds a bench. Open: the timed two-core run before the top-level layout (step 6).
   * - 9
     - ngspice applies no temperature coefficient to res_xhigh_po, so a filter simulated at 400 to 467 Hz at slow_cold is below 400 Hz in silicon, where the resistors are 17 % higher at -40 C.
     - false pass of bandwidth
     - The transfer bench's post script divides the simulated bandwidth by 1 + tc1 (T - 27 C) wherever that lowers it, and prints that as ``bandwidth_hz``. ``titrello size`` uses the same figure.
     - ``titrello plan`` applies the coefficient to the filter at every corner (482 Hz at slow_cold). Open: the transfer bench and a test of its correction with tc1 of both signs (step 4).
   * - 10
     - The rejection bench at the corners has identical halves, so CMRR and PSRR read the solver's floor. A switch mismatch that gives the 30 uV offset target moves with the input common mode, about 75 uV/V or 82 dB, and chopping does not remove it.
     - cmrr and psrr pass whatever the circuit does
     - The rejection bench also runs with mismatch on fixed seeds at typical. The worst CMRR and PSRR are printed beside the nominal figures, and a miss is listed in ``signoff/pending``.
     - Open: the rejection bench with mismatch (step 4).
   * - 11
     - A clock duty cycle d leaves (2d - 1) times the OTA offset at the input. With a 3-sigma offset of 2.1 mV, a 49 % clock adds 42 uV and a 45 % clock adds 210 uV, while every bench uses an ideal clock.
     - a user's clock breaks the offset row
     - The allowed duty error is derived from the 3-sigma OTA offset and stated with the CLK pin in the datasheet. One offset run at that duty with the worst-offset seed confirms it.
     - ``titrello plan`` prints the duty bound, 50 +/- 0.71 % for a 3-sigma OTA offset of 2.1 mV. ``tests/test_duty_cycle.py`` drives the drawn output chopper at typical with 210 mV of OTA output offset and a 49 % or 51 % clock, and the mean output (-4.20 mV and +4.20 mV) agrees with (2d - 1) times the offset. Open: the offset run of the whole amplifier at the duty bound (step 4).
