Design review
=============

The plan was reviewed before design work, and the findings below were fixed in the plan. The last column gives the test or run that covers each one and its result in `signoff run signoff/biquad.toml` of the commit named in the README, with the extracted ota_prog.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - Krummenacher pair in weak inversion gives -12 to -21 dBc at 200 mVpp
     - fatal
     - pair in strong inversion at the 1 MHz setting, fine law in logic
     - thd -41.9 dBc worst (ss_cold); dr 55.0 dB at 1 MHz and 51.3 dB at 10 kHz worst (ff_cold); at the trimmed codes, third table
   * - vcm = vdd/2 leaves no headroom for the pair and tail at ss_cold
     - serious
     - vcm = 0.68 vdd, and level-shifted mirrors 1 and 2 in ota_prog and a level-shifted load in the buffer, because simulation showed the plain diode at 1.16 V at ss_cold (doc/notes/buffer_headroom.md)
     - buffer alone at 100 mV peak, 200 kHz: -77 dBc at ss_cold, -55 dBc at ff_cold. Filter thd -41.9 dBc at ss_cold
   * - noise budget without flicker
     - serious
     - thermal and flicker of every device budgeted, C2 = 15 pF
     - dr rows as above; noise by device in doc/records/noise.md
   * - unary DAC too large to simulate
     - serious
     - floating-point DAC, law in logic
     - monotonic_mismatch and monotonic_3sigma rows (README, Results)
   * - low-range output mirror mismatch sets Q
     - serious
     - input side switched between 10 and 100 units, 10 output units kept
     - q_10khz_mismatch row (README, Results)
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
     - trim rows within 3.8 % at every corner
   * - 5 MHz tone compresses the input OTA
     - minor
     - tones of 50 mVpp and 20 mVpp
     - function rows: -0.26 dB at 200 kHz and -28.4 dB at 5 MHz at tt
   * - output conductance and excess phase move Q
     - minor
     - Q budget corrected
     - q rows 0.693 to 0.703 at the 1 MHz setting and 0.722 to 0.737 at the 10 kHz setting over the corners
   * - buffer phase margin needs 90 to 150 uA
     - minor
     - GBW 10 to 20 MHz with a zero resistor, 105 uA
     - buffer_phase_margin row: 74 deg at tt, 72 to 81 deg over the four corners in block runs
   * - systematic offsets of the OTAs
     - serious
     - mirror 3 and output units sized for gain error, input DC from the vcm pin
     - thd and dr rows; x and y against vin at each corner in doc/records/dc_levels.md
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
     - pytest case for the 2.4 % part, passing; trim rows within 3.8 % at every corner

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
     - ratio_table_reference 0 and ratio_table_drift under 0.1 % at tt, for the tables at -40, 27 and 85 C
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
     - trim_low_10k and trim_high_1m within 3.4 % at every corner on that commit (3.8 % on this one)

A third review looked at the filter where a trimmed part runs, and at the verification around it. Its findings are below with the run or test that covers each one. Figures are from `signoff run signoff/biquad.toml` of this commit with the extracted ota_prog (README, Results) unless the row names another run, and the attempts are in doc/notes/trimmed_thd.md.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - one pair geometry spreads its overdrive about three times over the trimmed corners; THD -35.7 dBc at ff_cold, code 47
     - serious
     - not mended. Three attempts (vcm 18/25 vdd, pair W/L 2, pair at four times the area) moved the trade and did not close it; switched triode segments that set Gm at one tail current are the next step, and a hand-set prototype met -40 dBc at both ends (schematic)
     - thd_trimmed_1mhz row, pending: -34.2 dBc at ff_cold (code 47), -38.9 dBc at ss_hot (code 61), -44.5 tt, -41.7 ss_cold
   * - tail units in triode at the top words at ss_hot (60 mV against 123 mV)
     - serious
     - not mended, for the same cause: at a fixed gm the hot, slow part needs the most overdrive
     - tail_headroom_mv row, pending: -43 mV at ss_hot (code 63), -8 mV at the trimmed code 61; +28 mV at ss_cold
   * - supply current 0.597 mA at code 54 and 0.650 mA at code 55
     - serious
     - buffer second stage from 80 to 50 uA (4/0.5 NMOS, Cc 2 pF), buffer model with a pole pair (doc/notes/margins.md)
     - supply_current 0.545 mA, supply_current_code55 0.593 mA (tt); buffer_phase_margin 69 to 82 deg
   * - pair flicker led the 10 kHz noise (12 um2 devices)
     - minor
     - pair and triode units of 6/4, four times the area at W/L 3; C2 of 17 units for the Q that the larger gates raised
     - in-band noise at ss_cold 60 to 48 uV; dr_10khz 51.3 to 53.4 dB, dr_trimmed_10khz 50.9 to 53.9 dB
   * - monotonicity under mismatch rests on the exponent stages
     - minor
     - none in the circuit. The spread of a single OTA's step at the x16 carry (codes 37 to 38) is 0.98 % (20 samples, ota_prog with bias, scratch run)
     - monotonic_3sigma 1.50 % (mean less 3 sigma of 20 samples), smallest sample 2.11 %
   * - comments that were not true (bias currents and units, mirror 1 drain voltage, mirror 3 units, buffer bench exponent, margins note, layout fault text, trim fault text, layout area printout)
     - minor
     - comments corrected; the area now comes from the GDS bounding box (tools/layout_area.py, 40,071 um2)
     - read against the runs named in each comment
   * - ratio tables' digests renewed by hand, -40 and 85 C tables never rebuilt
     - serious
     - digest over the simulated netlists with comments dropped; the steps bench rebuilds all three tables at tt
     - ratio_table_reference and ratio_table_drift at -40, 27 and 85 C (steps); tests in tests/test_trim.py and tests/test_bench.py
   * - tests that did not bite (temperature weight, log distance, corner check, Q window, higher harmonics)
     - minor
     - a case for each, each seen to fail against its mutation
     - tests/test_trim.py, tests/test_measure.py
   * - dr took the swing of its check run and set the tone at the nominal fc/5; ota_step could not fail its -5 % side
     - minor
     - swing interpolated at -40 dBc between the two runs nearest it, tone at the measured fc/5; ota_step prints its smallest and largest overshoot
     - tests/test_trimmed.py; dr rows; ota_step_overshoot 0.0 to 5.9 %, both ends judged
   * - the logic bench checked the logic against a model of the logic only
     - serious
     - biquad_ctrl under d_cosim drives the Verilog-A filter through writes, trims and saturations (tb/logic_model.py)
     - logic_bench 0 failures; the trim fault gives 2062 failures
   * - records of operating points, noise by device and DC levels not built
     - minor
     - `make records` writes them (doc/records/)
     - no analog device with a negative margin at any corner at the 1 MHz setting
   * - CI did not check klayout, openroad and FLOW_HOME; README without tool sources and versions; figures from an older commit
     - minor
     - .ci/run checks them first and prints versions; README tool table
     - the clean-clone run of this commit
   * - signoff's LVS passes one of 128 tail units on the other tail half
     - serious
     - make layout compares the merged unit counts with the schematic exactly (tools/check_units.py); listed as a tool row in signoff/pending
     - tests/test_check_units.py with a one-unit patch; make layout on a copy with one bit-7 unit moved fails
   * - ota_prog's only row did not see wiring
     - minor
     - excess_phase_1mhz row, limit 5.05 degrees of lag from the Q budget and the C2 to C1 ratio
     - 2.7 to 3.9 degrees of lag over the corners (extracted), 1.8 to 2.7 on the schematic with the earlier 3/2 pair
   * - the THD benches set 100 mV peak from vout against ground, while vcm moves with the input current (6 % at 200 kHz with the larger pair), so the tone was 188 mVpp
     - minor
     - drive scaled from vout against vcm
     - thd vout_vpp 0.199 at every corner
   * - no corner crossed 1.98 V with 85 C, where the buffer's xm2 left saturation: thd -24.9 dBc, dr 42.7 dB (ff)
     - serious
     - second stage 1.5/0.5, zero resistor 19 kohm (doc/notes/buffer_headroom.md)
     - thd_hot_high_supply -45.2 dBc worst; dr_1mhz_hot_high_supply 56.0 dB, dr_10khz_hot_high_supply 52.0 dB
   * - the datasheet did not say that vcm carries part of the signal (-18 to -21 dB at fc/5), that iref is drawn to vss, or that the buffer can oscillate with no load
     - minor
     - Pins table and conditions say so
     - documents only

The plan's modes beyond the specification were reviewed next (power-down and a trim finer than a code). Its findings are below with the run or test that covers each one. Figures are from `signoff run signoff/biquad.toml` of the commit named in the README with the extracted ota_prog, unless the row names another run.

.. list-table::
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - a trim to the nearest code leaves up to half a step (2.9 % at a 5.75 % step) of the 4 % budget
     - serious
     - a signed fraction per range in bits [11:7] of the trim registers scales the law's mantissa by (256 + f) / 256; the trim returns the nearest code and fraction, the fraction read from the ratio table between neighbouring codes
     - logic_bench 0 failures in 74,197 word checks, the fraction-sign fault gives 3102; tests/test_trim.py and tests/test_law.py
   * - the trim with a fraction from one measurement at the reference code missed 1.5 % at three corners (-1.71 % for 10 kHz at ss_cold, -1.82 % for 1 MHz at ff_cold), the ratio table's drift over process
     - serious
     - a second measurement at the setting of the first step, and a retrim from it (doc/notes/trim_fraction.md)
     - trim_fine_100k_low, trim_fine_100k_high, trim_fine_10k and trim_fine_1m within 0.23 % at every corner; the first step's errors are printed beside them
   * - power-down leakage is worst at ff, 1.98 V and 85 C, and the reference current flows through the bias diode unless it is off
     - minor
     - reference off in power-down, DAC word forced to zero, vbt to vss, mirror gates off, the buffer's bias off, the vcm string opened
     - pd_current_ua 2 to 14 nA, pd_current_typ_ua 6 nA, pd_current_hot_ua 0.73 uA (ff_cold at 85 C), wakeup_us 8.7 to 13.1 us; the fault with the vcm switch held on reads 3.0 uA at tt and is caught
   * - mirror 3's pull-down does not set the power-down current, because mirror 2 feeding it is already off
     - minor
     - the pull-down stays for a defined level on a3; the planted circuit fault is the vcm switch instead (doc/notes/power_down.md)
     - scratch run of the pd bench at ff_cold and 85 C without the pull-down: 0.766 uA, as with it (schematic)
   * - power-down through the register port not exercised with the circuit
     - minor
     - whole_pd bench: biquad_ctrl under d_cosim writes the setting, sets pd and clears it, with a reference that follows pd
     - pd_register_lines 0 and pd_register_current_ua 28 to 102 nA at every corner
