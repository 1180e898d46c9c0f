# BALIX measurement code

Each testbench deck writes its vectors with ngspice `wrdata`, and a post script in this package turns them into figures. The scripts run from the project root as `python -m balix_meas.post BENCH`, read the records in `$SIGNOFF_DIR` (or `--dir DIR`) and print one `name = number` line per figure. Any missing, garbled or unusable record ends the script with a message on stderr and a non-zero exit, and nothing is printed on stdout.

The package needs numpy, scipy and scikit-rf, so the scripts must be started with the project's venv Python.

## Records

A deck sets `wr_singlescale` and `wr_vecnames` before its first `wrdata`, and writes one analysis per file. The first line holds the names and the first column is the scale (time or frequency). Names are compared in lower case.

ngspice 45 names a complex AC vector over both of its columns (`vx vx`), while other versions name it once. The reader accepts both layouts. It refuses a file whose names and columns can't be matched, a value that is not a number, nan or inf, and a scale that does not increase.

| Bench | Records | Columns after the scale |
|---|---|---|
| function | function.txt | v(rfp) v(rfn) v(ifp) v(ifn) |
| conversion | conversion.txt | v(rfp) v(rfn) v(ifp) v(ifn) |
| lo_leakage | lo_a.txt, lo_b.txt (IF, inverted IF) | v(rfp) v(rfn) |
| breakdown | breakdown.txt | one Vce per npn13G2, any names |
| powerup | powerup.txt | one Vce per npn13G2, each named vce_* (other columns are left out) |
| power | power.txt | i(vvcc) |
| output_match | match.txt (AC) | v(rfp) v(rfn) |
| tia_loop | loop_dm_v.txt, loop_dm_i.txt, loop_cm_v.txt, loop_cm_i.txt (AC) | vx ix |
| replica_loop | loop_v.txt, loop_i.txt (AC) | vx ix |
| startup | startup.txt | one current per column, any names, each with an optional NAME_floor column holding the least final value of a running circuit |
| im3 (two tones) | im3_NNmv.txt, one per level, and im3_backoff.txt | quad, tia, load: i(vquadp) - i(vquadn), v(outp) - v(outn), v(rfp) - v(rfn) |
| im3 (floor) | floor_NNmv.txt, the 25 MHz tone alone | as the two tones |
| im3 (single tone) | op1db_N.txt, one per level | as compression |
| card | rest.txt, peak.txt | the collector current of every npn13G2 and its collector and emitter voltages |

## Figures

| Bench | Figure | Definition |
|---|---|---|
| function, conversion | gain_db | 20 log10 of the wanted phasor of v(rfp) - v(rfn) over the 20 MHz phasor of v(ifp) - v(ifn) |
| | wanted_dbm | wanted sideband (2.44 GHz) into 100 ohm, P = Vpk²/2R |
| | image_dbc, lo_dbc | image (2.40 GHz) and LO (2.42 GHz) relative to the wanted |
| lo_leakage | rejection_db | mean wanted magnitude of both runs over the magnitude of the mean LO phasor |
| | wanted_dbm | that mean wanted magnitude into 100 ohm |
| breakdown | vce_max_v | highest value of any column over the whole record |
| | vce_1, vce_2, ... | each device's highest value, in column order |
| powerup | vce_max_v | highest value of any vce_* column from the end of the supply ramp (SIGNOFF_RAMP) to the end of the record |
| | peak_after_ramp_ns | time of that highest value after the end of the ramp |
| | vce_1, vce_2, ... | each device's highest value after the ramp, in column order |
| power | supply_mw | -mean(i(vvcc)) × SIGNOFF_VDD |
| output_match | return_loss_db | -20 log10 \|Sdd22\| at 2.44 GHz, 100 ohm reference |
| tia_loop | phase_margin_deg | lower of dm_phase_margin_deg and cm_phase_margin_deg |
| | dm_unity_gain_ghz, cm_unity_gain_ghz | where each \|T\| first falls through 1 |
| replica_loop | phase_margin_deg, unity_gain_ghz | the one loop |
| startup | settle_us | slowest of settle_1_us, settle_2_us, ... |

The scripts also name on stderr the device behind each vce line, the signal behind each settle line and the loop with the lower margin. A powerup record whose vce_* columns still move by more than 0.5 % over their last quarter after the ramp has not settled, so a later peak can't be ruled out, and the script fails.

## Transient records

Tones are taken over the last 50 ns of the record, which holds a whole number of periods of the LO, both sidebands and the IF. The window is resampled to 8192 uniform points by linear interpolation and each tone gets a single-bin DFT with no window function. A phasor is the peak value with its cosine phase against absolute time, so the LO phasors of the two lo_leakage runs can be averaged as complex numbers. The IF coupling offset flips sign with the IF and cancels in that average.

The window may start up to 0.1 % of its length before the first sample, because ngspice saves its first point after tstart a little late.

Settling is counted from the end of the supply ramp (SIGNOFF_RAMP, a SPICE number such as 10n) until the signal last leaves a band of ±2 % around its final value. Where the record holds a column NAME_op beside NAME, the final value is the operating point in it, so that a bias that never starts is not taken as settled at zero. Otherwise the final value is the time-weighted mean of the last 2 % of the record. A signal still outside the band at the end of the record has not settled within it, and gets the whole time from the end of the ramp to the end of the record.

## AC records

For output_match the deck injects an AC current of 1 A into rfp and 1 A out of rfn (`iinjp 0 rfp ac 1`, `iinjn 0 rfn ac 1 180`), so Zdd = v(rfp) - v(rfn) in ohms. scikit-rf turns Zdd into a one-port referred to 100 ohm, and S is interpolated linearly in frequency when 2.44 GHz falls between points.

The loop gain follows Tian's double injection:

T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2))

Run 1 drives the probe voltage source with AC 1 and run 2 drives the probe current source with AC 1. The probe must be wired as in the TIA loop bench:

- `vprobe x y dc 0 ac {va}`, with x the node that the current source drives
- `iprobe 0 x dc 0 ac {ia}`
- `vx = v(x)` and `ix = i(vprobe)`

For the differential and common-mode loops the deck writes the half-difference or the mean of the two sides under the same names. The margin is 180° plus the unwrapped phase of T where \|T\| first falls through 1, both interpolated linearly in log f. A loop with \|T\| < 1 at every frequency is an error unless `--allow-no-crossing` is given, in which case tia_loop leaves it out and names it on stderr. A sweep that ends before \|T\| falls through 1 is always an error.

## Compression search

`python -m balix_meas.compression` is a command bench. It reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR`, and takes its body from benches/compression_body.sp (or `--body FILE`). The body is an ordinary deck that uses the parameter `if_amplitude` (IF peak per side in volts) and writes compression.txt with the columns of the conversion bench. For each run its title and `.end` are dropped, `$ROOT` is replaced by the project root, the header and the netlist are included ahead of it and the bench puts `.param if_amplitude=...` after it, so that this value wins over any default in the body. Each run leaves compression_N.sp, .log and .txt in the run folder.

The first run is at 10 mV and gives the small-signal gain. The IF level is then searched with a secant on dB levels until the wanted sideband is -12.0 ± 0.05 dBm, with at most 6 more runs, steps of at most 20 dB and at most 1 V per side. A failed ngspice run (non-zero exit, or a log line such as `Error`, `error:` or `Timestep too small`), a missing record and a search that does not converge all end with a non-zero exit.

| Figure | Meaning |
|---|---|
| gain_deviation_db | \|small-signal gain - gain at the level\|, never negative |
| if_amplitude_v | IF peak per side at the level |
| wanted_dbm | wanted sideband at the level |
| small_signal_gain_db, gain_at_level_db | the two gains |

## Two-tone linearity

`python -m balix_meas.im3` is a command bench like the compression search, with the bodies benches/im3_body.sp (parameter `tone_amplitude`, the peak of each IF tone per side) and benches/compression_body.sp. It first sweeps a single 20 MHz tone for OP1dB: 10 mV for the small-signal gain, then 40 mV and up in 3 dB steps until the gain has fallen by 1 dB, then one more run at the level interpolated between the last two. OP1dB is the wanted output at that level, interpolated linearly in input dB.

The two-tone body puts IF tones at 15 and 25 MHz on each side, raised under a 100 ns raised cosine, and records 500 ns. The wanted tones (LO + 15 and LO + 25 MHz) and the IM3 products (LO + 5 and LO + 35 MHz) are single-bin DFTs over the last 200 ns, resampled to 32768 points. Each product is given against its neighbouring tone, and the larger one is named as the worst. The tones at the load must agree within 1 dB. With `low_tone` at 0 the same body carries the 25 MHz tone alone, and what its record holds at the two product frequencies is the bench's floor for that product: the simulator's own error and what the IF coupling's start-up leaves near the LO, which falls mostly on the lower product.

The body wires the blocks as balix_open does, with 0 V sources between the quad collectors and the TIA, so the quad output current is read at the bench and the TIA output and load as nets.

The levels rise 3 dB apart from 10 mV (10, 14, 20, 28 and 40 mV, the `im3_levels` entry of [vars] in signoff/balix.toml), and floor runs are made at the lowest and highest of them. The floor of each product is the higher of its two floor runs. OIP3 is read on the 3:1 asymptote: for each product, P + (P - Pim3)/2 averaged over the lowest pair of neighbouring levels whose products stand at least 10 dB above that product's floor and rise at 3 ± 0.5 dB per dB. The lower OIP3 of the two products is the figure. Where the lowest pair rises steeper than 3.5:1 and a product 9 dB lower would still clear its floor, one more level is added 3 dB under the lowest, at most twice. Where neither product gives a pair, the bench prints `oip3_resolved = 0` with its other figures and exits non-zero with the slopes of both products, and that is a miss. After the sweep one more two-tone run is made at the IF that puts each tone 10 dB under OP1dB, scaled from the small-signal run, and OIP3 is read there from its larger product. `--jobs N` runs N decks side by side, each writing its own record, and `--skip-op1db` leaves the sweep and the back-off run out.

| Figure | Meaning |
|---|---|
| oip3_resolved | 1 where the 3:1 reading was found, 0 where it was not |
| oip3_dbm, op1db_dbm, oip3_minus_op1db_db | the 3:1 reading of the main figure and its parts, at the load |
| oip3_slope, oip3_level_mv | the IM3 slope of the pair that OIP3 came from, and its lower level |
| backoff_tone_dbm, backoff_oip3_dbm, backoff_oip3_minus_op1db_db | the tone, OIP3 and the difference at 10 dB under OP1dB a tone |
| floor_lower_dbm, floor_upper_dbm | the floor of each product |
| tone_NNmv_dbm, oip3_NNmv_dbm | the upper tone at the load and OIP3 from the larger product for a tone peak of NN mV per side |
| im3_quad_NNmv_dbc, im3_tia_NNmv_dbc, im3_load_NNmv_dbc | the worse product at each stage |

Each run also leaves im3.json in its folder, and `python -m balix_meas.im3 record FOLDER doc/runs.rst` writes the table of every CORNER/im3.json under FOLDER into the section "Two-tone linearity (make im3)", replacing the table that is there. A corner with no summary is left blank, and one without a 3:1 pair reads "not resolved".

## Card range

`python -m balix_meas.card` is a command bench that holds every npn13G2 against the range that the kit's model card states: a collector current under 3 mA per Nx and a Vce of 0.4 to 2.0 V. It lists the devices by walking the netlist from the deck's xdut (the first definition of a cell wins, as in ngspice, so the extracted core is the one read), and benches/card_body.sp saves `@q.PATH.qnpn13g2[ic]` and the collector and emitter voltages of each. Vce comes from the node voltages, because the device's own junction voltages leave out its series resistances. One record is taken at rest (LO on, IF off, 4 to 10 ns) and one over a whole IF period at the IF of OP1dB, found by a 10 mV run and at most five single-tone runs by the rule of the im3 sweep. It prints the highest current per Nx, the lowest and highest Vce and the number of devices outside the card in each state, and writes card.json with every device. A device outside the card is a finding and the bench still exits 0, while a failed run or an unreadable record ends it non-zero. `python -m balix_meas.card record FOLDER doc/runs.rst` writes the table of the three corners into the section "npn13G2 card range (make card)".

## Behavioural model

`python -m balix_meas.model` is the model bench, a command bench like the compression search. At each corner it runs the blocks on transistors, fits the parameters of model/balix.va to them (balix_meas.fit), writes them into model_card.spice in the run folder, and then runs the model (benches/model_run.sp) for the records that the transistors cannot carry. It keeps every deck, log and record of the run, and model.json with the parameters, the block figures and every sweep.

| Block run | Body | What it sets |
|---|---|---|
| DC sweep of the pair, gates about vifcm, drains held at 0.645 of the quad collector level | model_tca.sp | k, vb, a0, delta, theta from the differential drain current within ±1.2 V, and gf, the slope of the shifted-gate difference at rest |
| AC of the whole circuit at its operating point | model_ac.sp | cc, cg, rb, rg from the gate over the source EMF (1 MHz to 1 GHz), tauf and tauz from the shifted gates over the gates (1 to 300 MHz), taut from the TIA output per difference current (2 to 8 GHz); the small-signal gains of the TIA and followers at 2.44 GHz; rout from the output impedance with the load taken away |
| The core with its collectors held at vdd - 0.5 V, 10 mV of IF at 20 MHz, LO on | model_quad.sp | vsw from the third LO harmonic of the sideband current over the first, alpha from the sideband current over the model's own Gm at 20 MHz |
| The whole circuit with a test current between the quad collectors, LO on | model_tia.sp | gft from the LO alone, then two tones at 2.44 and 2.48 GHz at two levels and one 2.44 GHz tone whose peak rises linearly for the soft stages of the TIA (gt, at, yt, ct) and of the followers (go, ao, yo, co); vocm and idd |
| The whole circuit, 10 mV of IF at 20 MHz | compression_body.sp | the transistor gain that the model is held to |

Each soft stage's output y solves g x = y + a atanh(y / Y) + c y³. The small-signal gain g / (1 + a / Y) is the AC run's, and a, Y and c are fitted to the rising tone (by its fundamental, one window of 12 periods at a time) and to the upper product of the two-tone levels, 1 dB of IM3 weighing as much as 0.5 dB of compression. The cubic is held above the value that would let the stage's slope fall under a tenth of its small-signal slope.

The model runs are the conversion gain (10 mV at 20 MHz, the conversion bench's record), OP1dB (a 20 MHz tone from 10 mV, then from 40 mV up in 1 dB steps until the gain has fallen by 1 dB), two tones at 15 and 25 MHz of 5 to 56 mV each with a 25 MHz tone alone at each level for the floor, two tones 10 dB under OP1dB a tone, the gain at every 10 MHz from 10 to 200 MHz (100 ns windows), and each stage alone with the soft terms of the others removed.

| Figure | Meaning |
|---|---|
| gain_error_db | \|model gain - transistor gain\| at 20 MHz, never negative, with model_gain_db and transistor_gain_db beside it |
| oip3_minus_op1db_db, oip3_dbm, op1db_dbm | the im3 bench's 3:1 reading: the worse product at the lowest pair of levels that rise at 3 ± 0.5 dB per dB with both products 10 dB above that product's highest floor of the sweep (im3_floor_dbm the highest of all), with oip3_level_mv the lower level of that pair |
| backoff_tone_dbm, backoff_oip3_dbm, backoff_oip3_minus_op1db_db | as the im3 bench, at 10 dB under OP1dB a tone |
| flatness_db | highest less lowest gain from 10 to 200 MHz |
| im3_NNmv_dbc | the worse product at each two-tone level (NpN for fractions of a mV) |
| tca_oip3_dbm, tia_oip3_dbm, followers_oip3_dbm | OIP3 at the load with only that stage's soft terms left, from 20 mV tones |
| tca_compression_db, tia_compression_db, followers_compression_db | the gain lost by that stage alone at the IF level of OP1dB |
| tia_block_im3_N_dbc, load_block_im3_N_dbc | the block's two-tone IM3 at the TIA output and at the load for its two levels |

`python -m balix_meas.model check MODEL_FOLDER IM3_FOLDER doc/runs.rst` reruns the model at the levels of the im3 bench's records (its back-off level too) with the card of each corner, marks the levels of the transistors' 3:1 pair, and writes the table of both into the section "Model against transistors (make model-check)".

## Plots

`python -m balix_meas.plot spectrum FOLDER OUT.png` draws the spectrum of v(rfp) - v(rfn) in FOLDER/function.txt (or in a record named directly) over the same 50 ns window, in dBm into 100 ohm, with the wanted, image and LO levels marked. `linearity MODEL_FOLDER IM3_FOLDER OUT.png [--corner tt]`, `if-response MODEL_FOLDER OUT.png` and `match FOLDER OUT.png` draw the model's output power and larger IM3 product against IF level with the transistor points of one corner, the model's conversion gain against IF frequency, and \|Sdd22\| of the output_match records against frequency.

## Tests

The cases in tests/ use signals with known answers, and run with `build/venv/bin/python -m pytest -q tests` from the project root. A few of them run ngspice on small decks in tests/cases/ to check the record layouts and the probe's current sense as ngspice writes them.
