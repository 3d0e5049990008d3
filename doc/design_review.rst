Design review
=============

The plan was reviewed before design work, and the findings below were fixed in the plan. The last column gives the test or run that covers each one and its result so far. Results come from the schematic at tt unless the row says otherwise. A row that says "not run yet" is on the pending list.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - Krummenacher pair in weak inversion gives -12 to -21 dBc at 200 mVpp
     - fatal
     - pair in strong inversion at the 1 MHz setting, fine law in logic
     - thd and dr rows at every corner, not run yet
   * - vcm = vdd/2 leaves no headroom for the pair and tail at ss_cold
     - serious
     - vcm = 0.68 vdd, and level-shifted mirrors 1 and 2 in ota_prog and a level-shifted load in the buffer, because simulation showed the plain diode at 1.16 V at ss_cold (doc/notes/buffer_headroom.md)
     - buffer alone at 100 mV peak, 200 kHz: -77 dBc at ss_cold, -55 dBc at ff_cold. Filter thd at ss_cold not run yet
   * - noise budget without flicker
     - serious
     - thermal and flicker of every device budgeted, C2 = 15 pF
     - dr rows, not run yet
   * - unary DAC too large to simulate
     - serious
     - floating-point DAC, law in logic
     - monotonic_mismatch row, not run yet
   * - low-range output mirror mismatch sets Q
     - serious
     - input side switched between 10 and 100 units, 10 output units kept
     - q_10khz_mismatch row, not run yet
   * - ratio table without its reference code
     - serious
     - table records range, reference code, corner and digest, and the trim refuses another code
     - pytest cases for a wrong reference code and a stale digest, passing
   * - outputs loading one edge after the write
     - serious
     - output flip-flops load on the write edge
     - logic bench cases with the clock stopped after each write, 0 failures. The whole bench stops its clock on the write edge and the 1 MHz setting reaches the filter
   * - trim offset clips fine codes
     - minor
     - sat output
     - logic bench cases at both ends, 0 failures
   * - trim error above 4 %
     - minor
     - r = 1.052, law and table errors held small
     - trim rows at every corner, not run yet
   * - 5 MHz tone compresses the input OTA
     - minor
     - tones of 50 mVpp and 20 mVpp
     - function rows: -0.26 dB at 200 kHz and -28.4 dB at 5 MHz at tt
   * - output conductance and excess phase move Q
     - minor
     - Q budget corrected
     - q rows: 0.698 at the 1 MHz setting and 0.720 at the 10 kHz setting at tt, other corners not run yet
   * - buffer phase margin needs 90 to 150 uA
     - minor
     - GBW 10 to 20 MHz with a zero resistor, 105 uA
     - buffer_phase_margin row: 74 deg at tt, 72 to 81 deg over the four corners in block runs
   * - systematic offsets of the OTAs
     - serious
     - mirror 3 and output units sized for gain error, input DC from the vcm pin
     - thd and dr rows, not run yet
   * - transmission gate in series with the output current
     - minor
     - range switch acts on mirror gates
     - ota_prog switches only gates (cells/ota_prog.spice)
   * - Q defined as a plain biquad fit
     - minor
     - fit of a biquad and one real pole over 0.1 to 3 times the cutoff
     - pytest cases on known biquads with and without the pole, passing
   * - one stored trim offset rounds twice and misses 1 MHz by 4.5 % on a part 2.4 % low
     - serious
     - the trim procedure runs once for each target from the one measured cutoff, and the trim bench trims to 100 kHz in both ranges, 10 kHz in the low range and 1 MHz in the high range
     - pytest case for the 2.4 % part, passing. Trim bench rows at every corner not run yet

A second review was made of the first filter that ran end to end. Its findings are below, with the run that shows each one mended. Figures are from the schematic in `signoff run signoff/biquad.toml` unless the row names another run.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - input sides of mirrors 1 and 2 in triode in the low range (32 mV at ss_hot), mirror 1 gain 1.48, paths 1.67 apart
     - fatal
     - follower sinks on the tail gate vbt so the level shift tracks the current density, cascoded mirror 3 (doc/notes/ota_mirrors.md)
     - input sides keep at least 0.20 V at every corner and word; paths agree within 0.7 % at the 1 MHz word (ota_prog alone). The top high-range word at ss_cold still differs by about 5 %
   * - dr_10khz 26.1 to 36.9 dB, swing capped by second harmonic, flicker-led noise
     - serious
     - mirror fix, larger mirror 3 and buffer input pair (doc/notes/buffer_noise.md)
     - dr_10khz 50.0 to 50.4 dB over the corners, met without the 53 dB aim
   * - thd -32.7 dBc at ss_cold
     - serious
     - pair W/L 3 on 1.5 times the tail current, short tail units for less second harmonic from the common-mode swing
     - thd -44.9 dBc tt, -40.1 dBc ss_cold, met without the -43 dBc aim at ss_cold
   * - Q over mismatch, worst 0.603, from per-OTA DAC chains and bias branches
     - serious
     - exponent chain moved into bias and shared by the four OTAs
     - 20 samples: 0.692 to 0.721 at 1 MHz, 0.717 to 0.775 at 10 kHz, met; the 10 kHz setting is outside the 7 % aim by 0.3 %
   * - unsettled operating point (x 0.77 V below vcm at ss_cold)
     - serious
     - nodeset, 4 ms fallback transient, and every bench fails when x or y is more than 50 mV from vcm (doc/notes/operating_point.md)
     - tests/test_bench.py, and op_mv of every bench, 37 mV worst (ac, ss_cold, top code)
   * - benches simulated the installed package's cells
     - serious
     - project root from the working folder
     - bench.root() refuses a folder without cells/biquad_core.spice
   * - make ratio-table copied a failed run's file
     - serious
     - the table is built by tools/make_ratio_table.py, which exits on any failed simulation
     - ratio_table_reference 0 and ratio_table_drift 0.018 % at tt
   * - logic outputs drove the OTAs without driver resistance
     - minor
     - 2 kohm and 30 fF from each logic output
     - function rows at every corner, -0.18 dB worst pass-band gain
   * - level-shift loops of ota_prog never shown stable
     - serious
     - 30 um MIM from each pair drain to its mirror gates, wider range switches (doc/notes/ota_mirrors.md)
     - ota_step_overshoot 3.6 to 7.4 % over the corners, limit 15 %

ota_prog was then drawn and placed back, and every row now runs on its extracted netlist. The failures met on the way are below, each with the run that shows it mended; doc/notes/layout.md has the details. Figures are from `signoff run signoff/biquad.toml` with the extracted ota_prog unless the row names another run.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1,030 extracted units: ac bench 4 min against 32 s, 14 of 20 mismatch samples killed for memory
     - fatal
     - parallel units merged into one instance with mult=N m=N (tools/merge_parallel.py), as the schematic writes its arrays
     - tests/test_merge_parallel.py; the ac bench at tt gave the same nominal figures merged and unmerged (969.9 kHz, Q 0.7133), and all 20 samples ran
   * - schematic devices were not the drawn units; gm 3 % apart
     - serious
     - schematic written in the drawn units
     - ota_gm at tt and ss_hot: 131.2 and 112.4 uS on both (signoff sim, with and without --schematic)
   * - MIM capacitors overlapped, LVS short
     - fatal
     - capacitors at least 36 um apart
     - ota_prog.toml: LVS match, DRC zero errors
   * - drawn wiring lowered the second pole at the 10 kHz setting (99 to 68 kHz); 1 MHz setting at 970 kHz
     - serious
     - C1 of 39 units, law anchored again on the extracted ota_prog
     - Q 0.713 to 0.762 at 10 kHz and 0.686 to 0.708 at 1 MHz over 20 samples; 998.4 kHz at code 54 (make ratio-table)
   * - 18 mV offset at the top code at ss_cold, y 50.1 mV from vcm, benches stopped
     - serious
     - mirror 3's lower devices 32/1
     - 10.6 mV offset (ota_prog alone); y 37.7 mV from vcm (ac, ss_cold)
   * - ripple of the source's return current on vcm, stop band -23.9 dB
     - serious
     - vcm_gen decoupling about 13 pF
     - function_stop -25.9 dB worst (ff_cold), -31.7 dB at tt
   * - largest code step 6.29 % at the two top high-range codes at ss_cold, where Q rises from 0.703 to 0.784, because mirror 2's output units are in triode (doc/notes/step_top.md)
     - serious
     - mirror 3's cascodes in an isolated p-well tied to a3, law anchored again at 139.8 uS
     - step_max 5.75 % worst (ss_hot), 5.64 % at ss_cold
   * - Verilog-A model 11.8 % low at the top high-range code at ss_cold, for the same cause (doc/notes/model.md)
     - serious
     - the same fix
     - model_agreement 1.70 % worst (ss_cold, code 63)
   * - trim to 10 kHz 6.1 % low and to 1 MHz 5.1 % high at ss_cold, from the 27 C ratio table (doc/notes/trim_drift.md)
     - serious
     - ratio tables at -40, 27 and 85 C, and the trim takes the table at the test temperature
     - trim_low_10k and trim_high_1m within 3.4 % at every corner
