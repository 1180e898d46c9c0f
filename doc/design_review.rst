Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation on the kit's
model cards. The findings and their fixes are kept below, with the test or run that
shows each one fixed and whether that run has been made. DR1 to DR8 come from the first
review. DR9 to DR11 come from a second reading of the plan, and each of them held. DR12
to DR18 come from a reading of the first circuit's netlists and runs. DR19 to DR23 come
from a review of the changed plan (grounded-source TCA, cascoded Nx=1 quad, AC-coupled
TIA with a common-mode loop) by a reviewer given only the specification and that plan,
who checked numbers by hand and with short runs on the kit's models. DR24 to DR30 come
from a review of the drawn and extracted core's records (commit 998bf68), and DR31 on
from a reviewer given only the specification and the plan of the TIA's collector
clamps, read while the clamps were being drawn. DR35 comes from a power-up run of the
landed circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 20 8

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Run
   * - DR1
     - A tail copied from the beta multiplier (0.57 times typical at ss, -40 C) with VB
       rising to 1.08 V leaves A0 negative, so M3 and M4 are off and the TCA is a plain
       pair with about 10 dB between OIP3 and OP1dB.
     - blocks im3_margin and the technique
     - A replica in balix_bias sets the tail through its own ntail line, so that M3 and
       M4 keep a controlled overdrive at every corner.
     - ``make tca-dc`` prints A0 and Gm at the three corners; function and conversion at
       ss_3v0_m40.
     - run at tt, ss and ff (A0 0.155, 0.205, 0.109 V); function and conversion met at ss
   * - DR2
     - The LO budget counted only the threshold term. With the length error and the
       current-factor term, sigma(Vos) was 0.53 mV against 0.28 mV.
     - blocks lo_leakage
     - M1 and M2 at about 6300 um2, L = 11 um, each of M1 to M4 built of 16 separate
       unit instances.
     - lo_leakage with 16 samples in CI; the offset split of one sample.
     - 16 samples run, missed (see DR12); ``make offset-split`` run, M1, M2, M5 and M6
       dominate
   * - DR3
     - The IF coupling started from the operating point leaves a decaying offset that
       the quad puts in the LO bin, so a matched circuit reads 20 to 23 dB.
     - blocks lo_leakage falsely
     - Each sample runs with the IF and with the IF inverted, and the LO phasors are
       averaged.
     - lo_leakage with mismatch off reads at least 50 dB; a planted offset on M1 reads
       20 log10(Vif/2Vos) within 0.5 dB.
     - run on the first circuit: 223.8 dB matched, +0.32 dB; on the reworked core
       211.3 dB matched and +0.60 dB, because the followers lift the TCA's Gm at 20 MHz
       0.62 dB over its DC value. The check now adds that ratio, which tca_dc measures
       by an AC run, to its expectation. ``make dr3`` on the third core cut (24 quad
       units, schematic, tt): 212.2 dB matched, 27.70 dB planted against 27.71 dB
       expected (Gm ratio +0.61 dB), -0.01 dB
   * - DR4
     - With bypassed follower collectors and a TIA at up to 1.2 V, Vce reaches 1.5 to
       1.7 V at 3.6 V.
     - blocks breakdown
     - Every npn13G2 Vce is a Vbe plus a resistor-ratio drop, with no DC current in Rf.
     - breakdown at every corner, with each device's highest Vce.
     - run at every corner, met (1.40 V highest); the run at OP1dB has not run
   * - DR5
     - Drops made of beta-multiplier currents through resistors move 2.3 to 3.1 times
       over the corners and starve the quad at ff and at the 3.0 V crossing.
     - blocks conversion_gain, compression and function at ff
     - The quad's DC current comes from PMOS sources held by a common-mode loop, every
       TIA and follower drop is a ratio of one Vbe, and vlob follows the quad collector
       level less a Vbe replica (DR15).
     - ``make oppoint`` at the three corners.
     - run at tt, ss and ff on the present circuit; the crossings have not run
   * - DR6
     - The gain table multiplied to -0.6 dB, and Gm falls about 3.2 dB at ff, 85 C.
     - blocks conversion_gain at ff
     - Typical gain near +0.5 dB, at least -2 dB at every corner on the schematic.
     - conversion at every corner in CI.
     - run at every corner on the schematic, met (-0.89 dB lowest); extracted not run
   * - DR7
     - A function bench with the LO running through the power-up costs 210 CPU minutes.
     - misses the CI time aim
     - LO and IF switch on after the bias and coupling have settled.
     - CPU time of every bench from the CI log.
     - run: 53.9 CPU min, 10 min wall for the sign-off
   * - DR8
     - With M3 and M4 off and a lean TIA at ss, -40 C, the TIA compresses first and
       OIP3 - OP1dB is 12 to 13 dB.
     - blocks im3_margin at ss
     - DR1's replica, and TIA current and loop gain at ss so that the followers clip
       first.
     - per-stage compression and IM3 from the block benches that set the model.
     - run: the model bench prints each stage's OIP3 at the load and its share of the
       compression at the IF level of OP1dB at every corner. At ss_3v0_m40 (``make
       model-check`` on commit 9dcfc98) the transconductor alone gives +27.4 dBm of
       OIP3 at the load, the TIA +15.6 dBm and the followers +16.0 dBm, and of the 1 dB
       at OP1dB the followers take 0.89 dB, the TIA 0.30 dB and the transconductor
       0.01 dB, so the followers compress first. The TIA and followers miss +15 dBm at tt
       (+14.1 and +13.9 dBm) and ff_3v6_85 (+12.8 and +12.0 dBm)
   * - DR9
     - The model takes the TIA as a clipped transimpedance and the followers as a gain,
       so a soft TIA at ss, -40 C (OP1dB -7 dBm, OIP3 +3 dBm) would leave the model's
       im3_margin well above 14 dB while the transistors miss it by 4 dB.
     - im3_margin passes falsely
     - The TIA and follower nonlinearity, as loaded, is fitted to large-signal
       transistor runs near 2.44 GHz at each corner, and the model's IM3 and OP1dB are
       checked against transistor transients.
     - the model bench, and ``make model-check``, the model against the im3 bench at
       every level of its runs at each corner.
     - run: each soft stage is fitted to a rising 2.44 GHz tone and to two-tone runs at
       two levels of the TIA and followers with the core attached. ``make model-check``
       on commit 4032988 (the clamped circuit): at tt and ff_3v6_85 the model's IM3 is
       within 0.61 dB of the transistors at every level from 10 to 62 mV, and OP1dB
       within 0.15 dB. At ss_3v0_m40 the model reads 2.0 to 3.3 dB more IM3 at the
       levels of the 3:1 reading, so the check is missed there and listed in
       signoff/pending; one attempt to mend it is in the design notes
   * - DR10
     - One nbias line carried both the replica's tail bias and the sink bias. The tail
       moves from about 4 mA to 10 mA over the corners, so the follower and TIA currents
       and their resistor drops would move with it.
     - breakdown and headroom at the corners
     - balix_bias has a separate ntail line for the TCA tail. nbias stays on the beta
       multiplier for the other sinks.
     - breakdown and ``make oppoint`` at every corner.
     - ntail built, breakdown met; the nbias drops still move with the corner
   * - DR11
     - The replica loop that sets the tail drives large gates and had no stability
       check. An oscillating loop would pass every RF bench, which start from the
       operating point and last 100 ns.
     - gain and linearity modulated unseen
     - The replica loop is opened at a port pair (ntaildrv, ntail) and measured with its
       real gate load. settle_us takes the slowest of the bias current and the tail
       current.
     - replica_stability row at every corner; bias_startup with the tail current.
     - run at every corner on the first circuit, met (83.0 deg lowest, 6.9 us
       slowest); the start-up bench now reads the beta multiplier and the whole supply
       current (DR17)
   * - DR12
     - With about 1.5 pF of TCA drains on each quad emitter node, the 2LO ripple of the
       emitters draws a 2LO current of about 1.9 mA per pair. The kit's 10 % area draw of
       each npn13G2 instance makes the two pairs' 2LO currents differ by a few percent,
       and the switching turns the difference into LO. The worst of 16 samples read
       -0.6 dB.
     - blocks lo_leakage
     - The TCA drains reach the quad through an npn13G2 common-base cascode (two Nx=1
       units a side). Each quad device is 16 separate Nx=1 units. A resistive
       attenuator puts 0.35 of the LO on the quad bases.
     - lo_leakage, 16 samples at tt; the analysis of sample 2 in the design notes;
       ``make offset-split``.
     - run at tt on the schematic: 32.4 dB worst of 16 with the first-cut TIA, 27.8 dB
       on the present circuit (one sample 7 dB under the rest), open; the split of one
       TCA sample run
   * - DR13
     - Two-tone runs at tt gave OIP3 +5.3 to +6.5 dBm and OP1dB -4.8 dBm, 10 to 11.3 dB
       apart. The TIA's loop gain is 1.65 at 2.5 GHz, so it adds 13 to 17 dB of IM3 to the
       TCA's and also sets OP1dB.
     - blocks im3_margin, the point of the IP
     - The TIA bases are fed through 3 pF coupling caps, so the TIA collectors sit
       1.0 V below vcc and the CE pair runs at 3 mA a side. The quad collectors are held
       at vcc - 0.5 V by an OTA on the PMOS sources, and every collector drop is a ratio
       of one Vbe. The followers are Nx=8 at 6 mA.
     - ``make im3`` at the three corners on transistors, recorded.
     - ``make im3`` run at the three corners on the schematic; 14 dB missed at every
       corner (design notes, runs)
   * - DR14
     - The lo_leakage bench read a wanted sideband of -21.3 dBm, not -22 dBm, which
       flattered the row by 0.7 dB.
     - row read 0.7 dB high
     - The bench sets its IF for a wanted sideband of -22.0 dBm at tt and prints the
       wanted level of every sample.
     - the wanted level that lo_leakage prints.
     - run: -22.27 to -21.93 dBm over the 16 samples
   * - DR15
     - The quad's Vce at the LO peak was 0.11 V at ff_3v6_85 and M1 had 0.11 V of Vds
       margin at ss_3v0_m40, because vlob fixed the quad's Vbc and not its Vce.
     - gain and LO leakage at the extremes
     - vlob and the cascode base are made in balix_quad as fixed fractions of the
       quad collector level with Vbe replicas, so the quad and cascode Vce follow the
       supply and not the corner. The TCA sources are grounded, which gives M1 the
       0.3 V that the tail sink took.
     - ``make oppoint`` at the three corners and ``make crossings``.
     - ``make oppoint`` run at the three corners, every margin at least 0.30 V;
       the crossings not run
   * - DR16
     - ``make run`` printed the LO at -24 dBc. That was the IF coupling's start-up
       transient (about 124 ns), because the record ended 100 ns after the IF started.
     - misleads the user
     - The IF runs from the start of the function bench, so its coupling has settled
       with the bias before the LO starts.
     - ``make run``'s printed levels.
     - run: the LO reads -74.4 dBc at tt (make run, schematic)
   * - DR17
     - The start-up bench took its reference currents from an operating point that fell
       back to ngspice's transient operating point, and wired the blocks by hand.
     - a reference that can be wrong unseen
     - The bench instantiates balix from the netlist and settles each current to the end
       of its own record, which must be flat over its last quarter. A current that ends
       under a floor (20 uA for the beta multiplier, 5 mA for the supply) has not
       started.
     - bias_startup at every corner, and its planted fault.
     - run at every corner in the sign-off; the planted fault reads 20 us at tt
   * - DR18
     - Every leaf schematic was a grid of devices joined only by net labels.
     - review and layout against the schematic
     - The core's cells are redrawn as wired circuits with the layout. balix_bias,
       balix_tia and balix_outbuf follow with the datasheet.
     - reading the schematics; their netlists compared before and after.
     - done for all five cells. balix_bias, balix_tia and balix_outbuf were redrawn
       with their netlists unchanged line for line
   * - DR19
     - The vlob and cascode-base followers Q5 and Q8 of balix_quad had their collectors
       on vcc with emitters near 0.78 and 0.645 of the quad collector level less a Vbe,
       so their Vce reached about 2.1 and 2.5 V at 3.6 V. The breakdown bench did not
       probe them, nor the cascode, and read the quad's Vce across quad and cascode.
     - blocks breakdown, which read as met
     - Q5's collector hangs from vcc through one diode-connected npn13G2 and Q8's
       through two, which gives 0.22 vcc + 0.39 V and 0.36 vcc + 0.32 V - Vbe. The
       bench reads every npn13G2 of the quad, the cascode and the level followers.
     - breakdown at every corner.
     - run: level followers 1.23 V and 0.84 V highest, the row 1.38 V (TIA, ss)
   * - DR20
     - At ss, -40 C, 3.0 V each cascode unit carries 2.86 mA, above the model's ikf of
       2.25 mA for Nx=1, where its fT at Vce 0.45 V falls to 22 GHz. ff, -40 C, 3.6 V
       gives 2.34 mA.
     - cascode isolation lost at the cold corners; gain, compression, LO leakage
     - Decided by run. Two and four units a side give the same gain and quad-output IM3
       at ss, and four would raise the cascode's LO term, so it stays at two a side.
     - ``make cascode-units``, an AC run of one unit at ss, and lo_leakage.
     - run: 4.40 against 4.32 dB of gain and -72.9 against -72.0 dBc of IM3 at ss
       (schematic); the unit keeps a beta of 331 and 38 GHz at 2.86 mA
   * - DR21
     - The plan's own OIP3 - OP1dB at tt is 13.2 dB, and the followers that set IM3 run
       on Vbe(Qr)/Rr, which falls about 10 % at 85 C, so ff is worse. More follower
       current does not fit under 90 mW.
     - blocks im3_margin
     - The followers' OIP3 must rise about 1.5 dB at the same power, for instance by
       moving current from M5, M6 and the bias sinks into them. Not yet done.
     - ``make im3`` at every corner.
     - run, missed (see DR13)
   * - DR22
     - The quad's Vce is a fixed 0.22 of the collector level, so at the ff, 85 C, 3.0 V
       crossing it falls to about 0.19 V at the LO peak, under the 0.2 V rule.
     - gain and distortion at the lowest-gain crossing
     - None needed. The estimate did not hold.
     - oppoint at ff_3v0_85 (tools/crossings.toml).
     - run: quad Vce at the LO peak 0.430 V, cascode 0.445 V (schematic, commit 09e1798)
   * - DR23
     - The IF pole near 64 MHz (50 ohm against the 50 pF gate) takes about 10 dB between
       10 and 200 MHz.
     - the stretch flatness row only, which gates nothing
     - None needed. Conversion gain is referred to the IF voltage at ifp and ifn, so the
       source's loss against the gate capacitance lies outside it, and the followers'
       lag raises Gm with frequency instead.
     - the model's flatness sweep.
     - run: 1.02, 1.30 and 0.84 dB at tt, ss_3v0_m40 and ff_3v6_85 (model, ``make
       model-check`` on commit 9dcfc98)

   * - DR24
     - The im3 bench read OIP3 above a fixed -90 dBm floor and a slope of 3 +- 0.75, so at
       ff_3v6_85 its 20 mV products (-90.4 dBm) fell under the floor and it printed no
       figure, and the figure moved with the levels chosen.
     - the main figure not stated on transistors
     - The bench measures its own floor with the 25 MHz tone alone at the lowest and
       highest level, for each product. OIP3 is read on the 3:1 asymptote from the lowest
       pair of levels 3 dB apart from 10 mV whose products stand 10 dB over that floor and
       rise at 3 +- 0.5, the worse of the two products. A corner without such a pair
       prints ``oip3_resolved = 0`` and fails. The model bench uses the same rule.
     - ``make im3`` at the three corners; ``make model-check``.
     - run: resolved at every corner, floors -116 to -117 dBm (lower product) and -132
       to -134 dBm (upper), at least 10 dB under the products used (runs, commits dde8b91
       and de7a91b)
   * - DR25
     - OP1dB is the followers' soft compression, so OIP3 - OP1dB read near OP1dB stays
       near that of a soft class-A stage whatever its size.
     - the main figure at high levels
     - The bench prints the difference at 10 dB under OP1dB a tone beside the 3:1
       reading, and the datasheet shows IM3 against tone level. Changes are decided by
       runs and recorded as attempts.
     - ``make im3``; the attempts in doc/runs.rst.
     - run: 3:1 reading 13.90 to 17.24 dB with the clamps (commit de7a91b), 13.74 to
       16.40 dB and 12.55 to 14.82 dB at 10 dB back-off before them, missed at ff_3v6_85
       (runs); attempts recorded, none reached 16 dB at every corner
   * - DR26
     - Past OP1dB the TIA pair steers and its off collector rises toward vcc, 1.82 V at
       ss_3v0_m40 and 3.6 V with 300 mV of IF per side.
     - breakdown at full drive
     - A Vbe-multiplier clamp from each TIA collector to the tail (DR31). The datasheet
       states a maximum IF of 310 mV open-circuit peak per side, the highest OP1dB drive
       of the three corners plus 3 dB, and the breakdown bench drives it.
     - breakdown at every corner at 310 mV; Vce against IF level in doc/runs.rst.
     - run: 1.423, 1.452 and 1.386 V at tt, ss_3v0_m40 and ff_3v6_85 (extracted core,
       commit de7a91b)
   * - DR27
     - At ss_3v0_m40 each Nx=1 cascode unit carries 2.8 mA at rest, near the card's
       3 mA per Nx, and more at signal peaks.
     - figures computed outside the model card
     - The card bench holds every npn13G2 against the card's current per Nx and Vce range
       at rest and at the OP1dB peak. Figures that depend on a device outside the card
       are marked so in the datasheet.
     - ``make card`` at the three corners.
     - run with the clamps: every device inside at rest; at the OP1dB peak the TIA pair
       (Vce 0.31 V) at every corner, and the cascode (3.46 mA), followers and quad at
       ss_3v0_m40, are outside; OP1dB and the figures built on it are marked (extracted
       core, commit 4032988)
   * - DR28
     - The start-up bench judges the supply current and the beta multiplier alone, so a
       replica or vifcm left in its all-off state would still read met.
     - bias_startup blind to a partial latch
     - Each bias line judged against a settled power-up at the same corner, with a planted
       latch fault.
     - bias_startup with the planted fault, at every corner.
     - not yet run
   * - DR29
     - At ff_3v6_85 an AC bench's operating point, stepped from a ramped transient, landed
       in a second solution (return loss 0.5 dB, no TIA loop crossing).
     - a state the circuit may hold
     - A transient started from that solution at ff_3v6_85 shows whether it stays.
     - the transient from a nodeset of that solution.
     - not yet run
   * - DR30
     - The OTA loop that holds the quad collectors' common mode is opened by no sign-off
       bench.
     - tia_stability judged without one of the TIA's loops
     - tia_loop opens the OTA loop too and reports the lowest margin.
     - tia_loop at every corner and crossing.
     - not yet run
   * - DR31
     - The Vbe-multiplier clamp conducts inside the normal swing. On the clamp alone it
       carries 0.61 mA at 1.47 V of Vce at tt and 1.29 mA at ss, -40 C, its IM3 rises
       about 7:1 with level, and its divider's MIM cap gives the base more of the swing at
       2.44 GHz than at DC, so the clamp bites earlier at RF. Near OP1dB its own intercept
       stands only 9.4 to 12.4 dB above the swing.
     - im3_margin, mostly in the reading near OP1dB; compression at cold corners
     - The reviewer proposes an sg13_hv NMOS cascode on each collector instead. Runs on
       the TIA found only about one Vbe of room to share with the pair without more
       current, so the clamp was kept, and its cost is measured at both readings.
     - ``make im3`` at every corner with the clamps; the attempts in doc/runs.rst.
     - run: IM3 at the load 0.77 dB worse at 40 mV tones at tt; 3:1 reading and back-off
       reading in doc/runs.rst (commit de7a91b); the cascode not built
   * - DR32
     - The clamp level spreads 0.27 V over corners, because rppd and rhigh do not track
       in process (rhigh moves 25 %, rppd 10 %), and rhigh's 5 % mismatch gives about
       30 mV between the two sides.
     - breakdown at the crossings; even-order products from unequal clamping
     - None yet. Between the pair's swing at OP1dB (up to 1.42 V) and 1.5 V there is
       less room than the clamp's spread, so no divider ratio fits every crossing. A
       clamp level that tracks in process and temperature, or the hv cascode of DR31,
       is a new topology and has not been reviewed or built.
     - breakdown at every corner and at the crossings, at 310 mV.
     - run: 1.386 to 1.452 V at the three corners, and at the five crossings 1.386 V
       (ff_3v0_85), 1.541 V (ff_3v6_m40), 1.329 V (ss_3v6_85), 1.590 V
       (ss_3v0_m40_rc_bcs) and 1.280 V (ff_3v6_85_rc_wcs), so missed cold with
       best-case resistors. There 1.5 V is crossed from about 200 mV of IF per side
       (breakdown bench, extracted core, commit 4032988, doc/runs.rst); listed in
       signoff/pending
   * - DR33
     - The 1.5 V hold at ff, 85 C relies on the MIM cap at 2.44 GHz. With a slow
       excursion, as when the IF passes the quad with the LO held still, the clamp alone
       lets Vce reach about 1.59 V.
     - breakdown in a state no bench drives
     - A breakdown run at 310 mV with the LO held still.
     - breakdown with a static LO at ff_3v6_85.
     - run: the LO reaches the quad's bases through series capacitors, so an LO held at
       its peak (0.632 V DC a side) does not steer the quad, the IF splits evenly and
       the TIA pair stays at 0.834 V (highest Vce 1.207 V, on Q5). The slowest LO that
       steers, 1 GHz and 500 MHz, gives 1.445 and 1.444 V against 1.386 V at 2.42 GHz
       (ff_3v6_85, 310 mV, scratch copies of the breakdown deck, extracted core, commit
       4032988)
   * - DR34
     - The clamps add 10 to 12 fF and 45 to 86 uS on each output at rest, which may cost
       the TIA loop 2 to 4 degrees.
     - tia_stability
     - None needed if the loop keeps its margin.
     - tia_loop at the three corners with the clamps.
     - run: 71.7, 73.4 and 72.0 deg at tt, ss_3v0_m40 and ff_3v6_85, against 73.1, 74.9
       and 73.0 deg before (extracted core, commit de7a91b)
   * - DR35
     - After a ramp to 3.6 V the quad reached 2.88 V and Q5 2.15 V.
     - breakdown at power-up
     - Level caps to vcc, Cc to gnd, a 1.4 Vbe multiplier over Q5.
     - powerup rows, five ramps.
     - met, 1.291 V worst (commit 3374f9d)
