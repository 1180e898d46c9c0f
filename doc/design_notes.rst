Design notes
============

Each failure met while building BALIX, with its cause and the fix. Figures name the run
that showed them. The sections on the drawn core and on the behavioural model say where
the extracted core was in place, and the others are schematic simulations.

Core after the first circuit
----------------------------

The TCA sources are now grounded and the tail sink is gone. With the crossed pairs on a
grounded source the square-law terms still cancel, so i_p - i_n = 2kVB vin holds while
the magnitude of vin stays under 2A0, as before. Past 2A0 the Gm falls slowly instead of
clipping, because no tail
limits the current. The replica in balix_bias (M1R, four units of M3R, MQ, MQ0) now
moves vifcm instead of a tail gate: MQ0 sources 4 I(M1R)/54 into ntaildrv against M3R,
and the PMOS follower MF drives vifcm and the IF bias network from ntail. C1 (10 pF) on
ntail is the loop's dominant pole. The TIA's PMOS sources are fed from pbias, which
carries one M1 unit and one M3 unit (M1P, M3P) at the TCA's own gate voltages, so the
quad collectors still get exactly the TCA current.

M1 and M2 units are 68/15.6 um, 2.7 times the area of the first 36/11 um units. The
area lowers the threshold part of the input offset, and the longer L loses less to
mobility reduction at 1 V of overdrive. M3 and M4 units are 48/11 um, the same W/L at
half the gate, because their offset counts only A0/VB as much and their gate is the
load of the followers M5 and M6. The M1 gate is about 50 pF a side, so balix_ifin has
28 MIM units a side.

The quad is 16 separate Nx=1 units per device on the emitter nodes ep and en. An npn
common-base cascode (QC1, QC2, two Nx=1 units a side) keeps the TCA drains off ep and
en. Its base (vcasb) and the quad base level (vlob) are made in balix_quad from the
quad collector common mode: a rhigh divider from tinp and tinn sets tap1 at 0.78 and
tap2 at 0.645 of it, an npn follower drops each tap by a Vbe, and two diodes in series
lift it by two Vbe. The quad emitters then sit near 0.78 and the TCA drains near 0.645
of the collector level, so the quad and cascode Vce are fixed fractions of it that grow
with the supply. The LO reaches the bases through a resistive attenuator (R9 130 ohm,
R11 70 ohm, R1 66.7 ohm to vlob) that keeps 50 ohm at the port and puts 0.35 of the LO
on the bases.

balix_core lost the ports ntail and vlob. vlob from balix_tia is no longer used by the
core. The IF coupling caps and bias resistors are in the leaf balix_ifin, outside the
drawn core.

LO leakage mechanism
--------------------

These runs are scratch decks on the schematic at tt. Mismatch was off everywhere and one
npn13G2 unit got an area factor of 1.1 (the kit's one-sigma draw) through a copy of the
kit's mismatch subcircuit with the area as a parameter. Each run reads the LO over the
wanted sideband as a phasor, with the IF and inverted IF averaged as in the bench. We
used single units instead of sample 2 because setting ``mm_ok=0`` on any instance
shifts the random draws of every instance after it: sample 5 of a TCA offset deck moved
from -30 uV to +9 uV when the mismatch of the start-up device MS1 alone was turned off.
The sum over n units of one kind is sqrt(n) times one unit's figure.

First cascode core (8 quad units, 4 cascode units a side, no attenuator, 36/11 um TCA):

=================================================  ==================  =====
Change                                             LO/wanted, a unit   dB
=================================================  ==================  =====
quad unit, as built                                2.4e-3              52.4
quad unit, 16 units per device                     1.9e-3              54.6
quad unit, LO EMF 0.6x                             1.6e-3              55.8
quad unit, LO EMF 0.4x                             2.2e-3              53.2
cascode unit, as built                             1.25e-2             38.1
cascode unit, Vce raised 0.2 V                     1.21e-2             38.3
cascode unit, 8 units a side                       1.23e-2             38.2
cascode unit, 15 fF wire load on ep removed        1.25e-2             38.0
cascode unit, LO EMF 0.6x                          6.8e-3              43.3
cascode unit, LO EMF 0.4x                          4.0e-3              48.0
=================================================  ==================  =====

With the cascode the emitter nodes are no longer filtered by the TCA drains, so they
follow the higher base and carry a 2LO ripple of about 0.3 V peak to peak. A cascode
unit's collector capacitance (collector-base and collector-substrate, about 2.5 fF) is
scaled by its area draw, and the difference between the two sides' 2LO currents is
commutated into LO. The figure does not move with the cascode's Vce, its current density
or the symmetric load on ep, and it follows the LO swing, so fewer cascode units and a
smaller LO swing are the levers. The cascode alone gave a sigma of 3.5e-2 (29 dB).

Two cascode units a side, 48/11 um TCA, LO attenuator:

=================================================  ==================  =====
Change                                             LO/wanted, a unit   dB
=================================================  ==================  =====
8 quad units, LO 0.45 at the bases, quad unit      2.1e-3              53.7
8 quad units, LO 0.45, cascode unit                5.1e-3              45.9
4 quad units, LO 0.45, quad unit                   8.4e-3              41.5
16 quad units, LO 0.45, quad unit                  7.5e-4              62.5
16 quad units, LO 0.45, cascode unit               5.4e-3              45.3
16 quad units, LO 0.40, quad unit                  7.6e-4              62.4
16 quad units, LO 0.35, quad unit                  8.8e-4              61.1
16 quad units, LO 0.35, cascode unit               4.1e-3              47.8
32 quad units, LO 0.45, quad unit                  4.7e-4              66.6
32 quad units, LO 0.35, quad unit                  4.2e-4              67.6
32 quad units, LO 0.35, cascode unit               4.2e-3              47.5
=================================================  ==================  =====

At this current a quad unit's figure falls faster than 1/N up to 16 units (the units
run at a lower current density and switch more alike), so 16 units a device cut the
quad's sigma from 1.2e-2 to 7.0e-3. 32 units would give 4.7e-3 for twice the layout.
With 16 units and the LO at 0.35 the quad and cascode give sigmas of 7.0e-3 and
8.1e-3. The LO at 0.35 costs 0.24 dB of conversion gain.

The TCA's input offset is the third term, 2 Vos/Vif with Vif the IF at the gates. With
the TIA fixed, a larger Gm lowers Vif for the same output, so only the offset per unit
of Gm counts, which falls with the TCA area. In the whole circuit at tt with the
48/11 um TCA, the DC difference of the TCA drain currents over the 16 samples was
0.9 uA rms (1.1e-2 against the wanted sideband). The ``make offset-split`` run of
sample 2 of the TCA offset deck with the 68/15.6 um units reads:

=====  ========  =====  ========
Group  Vos (uV)  Group  Vos (uV)
=====  ========  =====  ========
M1     37.7      M5     42.5
M2     -105.6    M6     -21.3
M3     -4.5      M7     -5.7
M4     2.9       M8     -13.5
=====  ========  =====  ========

The groups add up to the -67.6 uV of the whole sample. The split turns a group's
mismatch on alone through a copy of the kit's hv MOS mismatch cards whose draws are
scaled by an instance parameter, so every draw is still taken and the other devices
keep theirs. The same sample with the 48/11 um units read 53.3 and -149.7 uV for M1
and M2, which is the expected 1/sqrt(2). The followers M5 and M6 now count about as
much as M1 and M2, through VB on the M3 and M4 gates.

Signal current against the TIA. The LO and the wanted sideband both pass the TIA, so at
a fixed -22 dBm output every term falls as the transimpedance falls and the IF needed
rises. Sample 10 of the 48/11 um core, which read 29.5 dB with the TIA as built, read
30.6 dB with Rf of a scratch TIA copy lowered by 1.1 dB (IF 17.2 mV peak).

LO leakage attempts
-------------------

==  ===================================================================  ===========
#   Circuit (schematic, tt, TIA as built)                                Worst of 16
==  ===================================================================  ===========
1   first circuit, TCA drains on the quad emitters                       -0.56 dB
2   grounded TCA (48/11 um), cascode 2 a side, 8 quad units, LO 0.45     28.35 dB
3   as 2 with 16 quad units, LO 0.35                                     29.53 dB
4   as 3 with 68/15.6 um TCA units, IF 13.9 mV, wanted -22.25 dBm        32.02 dB
5   as 4 with the IF at 14.3 mV for -22.0 dBm                            32.26 dB
6   as 5 with M3 and M4 at 48/11 um, IF 15.1 mV                          32.37 dB
==  ===================================================================  ===========

Attempt 6 met the row with the first-cut TIA. With the second-cut TIA and followers the
draws of the 16 samples moved, because every instance takes its draws in netlist order
and the bias block lost three devices. The IF was reset to 15.7 mV for -22.0 dBm.

==  ===================================================================  ===========
#   Circuit (schematic, tt, second-cut TIA)                              Worst of 16
==  ===================================================================  ===========
7   attempt 6 core with the second-cut TIA, Rf 775 ohm                   27.80 dB
8   as 7 with Rf 690 ohm, IF 17.6 mV (scratch copy)                      28.81 dB
9   as 7 with 0.25 of the LO on the bases (scratch copy)                 26.72 dB
==  ===================================================================  ===========

In attempt 7 sample 8 reads 27.8 dB and the next worst 34.7 dB. To find its cause we
turned mismatch off (``mm_ok=0``) in the last blocks of the netlist, which leaves the
draws of every earlier instance as they were. Sample 8 read 28.0 dB with the TIA and
followers matched, 28.0 dB with the quad's passives and level generator matched as well,
31.7 dB with the cascode units matched too, and 38.1 dB with the whole quad matched. The
cascode's collector capacitance and the quad units' area draws set it, as in the
mechanism above. A lower LO made it worse, so the quad term is the one that follows the
switching speed here. Rf 690 ohm gains the expected 1 dB but takes ff_3v6_85 to about
-2.6 dB of conversion gain, which leaves too little for extraction, so the circuit keeps
775 ohm. The row stays open. The next steps are 32 quad units a device and four cascode
units a side (design review DR20), which pull against each other in the cascode term.

Bias and transconductor
-----------------------

Beta multiplier stuck at 6 uA
    The PMOS mirror diode sat on a net that the K-side devices did not drive, so only the
    start-up current flowed. The drains of MB2 were moved onto the mirror gate ``pg``.

Replica stuck at zero current
    vifcm was fed only by the M1 replica's mirror, so the all-off state was stable, and a
    kick on ntail alone did not leave it. MD4 was added to lift vifcm, gated by the same
    detector (``det``) as the ntail kick MD3, so both release once the replica conducts.

vifcm follower latched
    A source follower buffering vifcm ran out of headroom at 3.0 V with body effect on
    both stacked devices, and its ntail-gated sink formed a latch to a common source near
    0 V. It was replaced by the diode MV carrying the full M1-replica current, which also
    lowers the vifcm impedance.

Start-up settling of 11.5 us
    vifcm carries the two 103 pF IF coupling networks through 1.2 kohm, and MV at half
    current gave a time constant of about 1.8 us with overshoot. MV's current was doubled
    and MD4 made stronger, which brought the 10 ns ramp case to 6.2 us at tt.

M1 out of saturation at ss
    The first followers (100u/2u) gave VB of 1.06 V at tt and 1.15 V at ss, 3.0 V, which
    left M1 in triode. The follower units were made 200u/1u.

Tilted Gm curve in the DC sweep
    The coupling caps block DC, and a fast ramp made M5 and M6 slew into the 19 pF gate
    of M3. The sweep in ``benches/tca_dc.sp`` is a slow parabolic rise shaped against the
    150 ns input high-pass, read at the gate nodes, one side only since the transfer is
    odd.

False triode state in the ss block operating point
    In the block testbench at ss, -40 C, the operating point failed on npn13G2
    self-heating and fell back to ngspice's transient operating point, which left M1 in a
    triode state that looked converged. Each quad-emitter load in that bench got its own
    0 V source and the bench runs with gear integration, after which it converges.

Array instances through @
    ngspice cannot read a device parameter of an array instance (``@n.xtca.xm3[0]...``).
    ``benches/tca_dc.sp`` therefore takes A0 as Vgs of M3 less the threshold of the
    replica M3R at the same source voltage, and ``benches/oppoint.sp`` takes Vth from the
    replica M1R.

Replica loop node at 0.1 V
    The first vifcm follower (one hv PMOS of 20/1 um) needed 1.45 V of Vsg for the
    200 uA of its pull-up, which held ntail at 0.10 V and put M3R in triode. MF was made
    200/1 um, which brings ntail to 0.65 V at tt and 0.45 V at ff_3v6_85.

Gm at 20 MHz above its DC value
    With M3 and M4 at 68/15.6 um like M1, an AC run of balix_tca with balix_bias read a
    Gm of 7.70 mS at 20 MHz against 6.70 mS at DC (+1.2 dB, 9 degrees of lag). The
    followers M5 and M6 lag on the M3 and M4 gates, so less of the M3 current is taken
    back at the IF, and the planted-offset check of ``make dr3`` read 1.1 dB above
    20 log10(Vif/2Vos). M3 and M4 went back to 48/11 um, which gives +0.6 dB at 20 MHz.
    Doubling the follower current and width as well gave +0.4 dB for 2.6 mW, which was
    not taken because the power is close to its limit.

Flat range not found in the TCA sweep
    Without a tail sink the TCA's Gm falls slowly past 2A0, and the 260 ns sweep ended
    before Gm was 1 dB down. The sweep now runs 400 ns. The square-law A0 in the same
    bench divides the M3R current by its four units.

Quad, TIA and followers
-----------------------

Loop probe the wrong way round
    Tian's formula gave a loop gain of -0.6 on a test loop whose answer is 4.76. The
    probe's voltage source now has its + terminal on the loop side (fbp, or ntail in the
    replica loop), the current is injected there, and v and i are read at that node.

Quad emitter headroom against quad saturation
    With vlob about 0.15 V above tin, the quad emitters sit at 1.63 V at ss, -40 C,
    3.0 V, under the 1.7 V the TCA wants, while raising vlob would take the quad's Vce at
    the LO peak under 0.3 V at ff. The whole circuit reads 0.11 V at ff (``make
    oppoint``). No vlob setting meets both, because vlob fixes the quad's Vbc and not its
    Vce. This stays open with the corners.

TIA short of transimpedance
    With npn13G2 Nx=2 and Rf = 700 ohm the transimpedance was 591 ohm at 20 MHz and
    542 ohm at 2.44 GHz. Emitter and base resistance at 1 mA per emitter halved gm, and
    Rf with about 0.4 pF on tin made a pole near 500 MHz. The CE devices were made Nx=4
    and Rf 850 ohm, which gives 703 ohm at 2.44 GHz.

Bus instances in a hand deck
    A block bench written by hand with ``XMp[31:0]`` gave one device, not 32, because only
    xschem expands instance arrays. Every bench now takes the cells from the xschem
    netlists that the build writes.

TIA and followers, second cut
-----------------------------

The first TIA was the soft stage at every corner. Two-tone runs at tt put its IM3 13 to 17
dB above the quad's, and it also set OP1dB, which left OIP3 - OP1dB at 10.5 dB. The second
cut keeps the shunt-shunt feedback CE pair and the emitter followers and changes how they
are biased:

- The quad collectors (tinp, tinn) reach the TIA bases (bp, bn) through 3 pF MIM caps
  (C7, C8). The TIA collectors can then sit 1.0 V below vcc while the quad collectors stay
  0.5 V below it. The collector swing at the -12 dBm row is a fifth of the drop instead of
  two fifths, and gm times the load doubles at the same current. The CE pair runs at 3 mA a
  side. The TIA only ever carries the commutated current near the LO and its harmonics, so
  nothing is lost below the coupling corner (about 50 MHz).
- The quad's DC current comes from PMOS sources (Mp, Mn) whose gate ``pgate`` is driven by
  a small OTA (Ma, Mb, Mla, Mlb) that holds the quad collector common mode at
  vref = vcc - 0.5 V. The sources no longer copy pbias, so a mismatch between them and the
  TCA tail can't reach Rf. They are 1200 um wide at L = 0.5 um, which leaves 0.2 V of Vsd
  beyond the overdrive at ss_3v0_m40 with 5.5 mA.
- Every collector drop is a ratio of one Vbe. Qr's Vbe across Rr sets Iref, ``nref``
  carries Iref/2 per unit to the TIA tail and to the follower sinks, and the TIA loads, the
  follower collector resistor and Rv (which sets vref) are rsil like Rr. Qr is biased from
  an nbias unit, whose rise with temperature offsets part of the fall of Vbe.
- The followers are Nx=8 at 6 mA, with 22 ohm series resistors, and Rf is 775 ohm, which
  sets the typical gain near +0.6 dB.

The OTA loop has a DC gain of about 4900 and 73 to 78 deg of phase margin at 10.5 to
11.2 MHz over the three corners, with the 2 pF Cc and the PMOS gates as its dominant pole.
This was taken with Tian's probe between ``tcm`` and the gate of Ma in a scratch copy of the
netlist, because the loop lies inside balix_tia and the tia_loop bench does not open it.
The TIA's own loop keeps 68 to 69 deg with Rf = 500 ohm and 73 to 74 deg with 850 ohm at the
three corners (scratch runs of tia_loop), so Rf can move anywhere in that range if the
transconductor's Gm is raised.

The change to the TIA's topology (coupling caps and the common-mode loop) has not been
through a design review.

Attempts at OIP3 - OP1dB
    Every figure below is from the schematic at tt: two-tone runs at 20 and 40 mV per tone
    and the OP1dB sweep of ``balix_meas.im3``, OIP3 from the upper product.

    ==========================================================  =====  =====  ==========
    Circuit                                                     OIP3   OP1dB  Difference
    ==========================================================  =====  =====  ==========
    first circuit                                               +5.7   -4.8   10.5
    ratio drops, OTA on the sources, CE 3 mA, 0.5 V drop        +5.4   -5.5   10.9
    coupling caps and a 1.0 V drop                              +10.3  -2.9   13.2
    as above, TIA 2.5 mA a side and followers 6.8 mA            +10.1  -2.0   12.1
    as the third row, followers Nx=8 and Rf 775 ohm (built)     +10.3  -2.8   13.2
    ==========================================================  =====  =====  ==========

    ``make im3`` on the built circuit, with levels of 20, 28 and 40 mV, reads 13.4 dB at
    tt, 13.3 dB at ss_3v0_m40 and 10.7 dB at ff_3v6_85 (recorded runs). The row is missed
    at every corner, by 3.3 dB at ff. At ff the gain is 2.5 dB lower than at tt while
    OP1dB falls by only 0.4 dB, so the followers rather than the transconductor's clip
    set it there. The quad current also carries 7 dB more IM3 per level at ff, where the
    replica gives A0 = 0.11 V, and the TIA and followers run on 7 % less current, because
    nref follows Vbe.

    In the built circuit the followers set IM3 at tt. At 20 mV per tone the load reads -62.3
    dBc, the TIA output -66.6 dBc and the quad output current -79.3 dBc. At -8 dBm wanted
    the followers swing about 70 % of their 6 mA, and more current would both cost power (86.9
    mW at tt now) and raise OP1dB with it, so the fourth row came out worse.

Ideas that were tried and dropped
    These came from 60 ns single-tone runs that read the product at LO + 60 MHz, which the
    TIA and followers make from the wanted sideband and the image. They rank circuits,
    but they are not IM3.

    - Cross-coupled neutralizing caps of 30 fF from each TIA base to the opposite
      collector raised the loop gain at 2.44 GHz from 1.65 to 3.7 but left 38 deg of
      margin, and 20 fF made the product 5 dB worse. The cancellation follows the CE
      gain, which itself moves with the signal.
    - A multi-tanh doublet (Nx 1:4 pairs) in place of the CE pair cost 1.8 dB of gain and
      made the product 3 dB worse.
    - Driving each follower sink through 0.5 to 1.8 pF from the opposite emitter, for a
      class-AB pull-down, made it 1 to 15 dB worse.
    - With the TIA alone on ideal quad currents, taking tin from 0.33 pF to 0.03 pF made
      the TIA's own product 10 dB better, while a square commutated current in place of
      the two sidebands changed it by under 2 dB, so the quad's 3LO content is not what
      limits it. An ideal current-source collector load (1.2 kohm carrying 0.5 mA) made it
      14 dB better, which led to the larger drop behind the coupling caps.

TIA and followers, third cut
----------------------------

The figures in this section come from the im3 bench (two tones at 20 and 40 mV per tone,
and the OP1dB sweep) on scratch copies of the netlists of commit 024c9f8, with the
extracted core in place, at tt unless a corner is named. IM3 is the worse product.

Where the IM3 came from
    On 024c9f8 OIP3 - OP1dB read 12.04 dB at tt (OIP3 +9.75 dBm, OP1dB -2.29 dBm). At 20
    mV per tone the quad current read -72.6 dBc, the TIA output -63.0 dBc and the load
    -60.4 dBc. The tia_loop records give a differential loop gain of 13.2 at 20 MHz but
    1.38 at -98 degrees at 2.44 GHz, with its pole near 0.4 GHz, so the feedback barely
    linearises the CE pair at the output frequency. The TIA's IM3 then follows the part of
    its bias current that the signal takes, and the followers' IM3 follows the load they
    drive, including the drain capacitance of their sinks: 0.22 pF for 48 units of 10/2
    um at 1.2 V (a device run), beside the 0.2 pF of the specification's load.

Attempts at OIP3 - OP1dB, third cut
    ==================================================================  ======  =====  ==========
    Circuit                                                             OIP3    OP1dB  Difference
    ==================================================================  ======  =====  ==========
    024c9f8 as it stands                                                +9.75   -2.29  12.04
    A0 lowered by the replica ratio (MQ0 3 units against 54)            +9.71   -2.29  12.00
    A0 lowered further (MQ0 2 units against 54)                         +9.66   -2.28  11.94
    PMOS source capacitance kept off tin (scratch only, 1 uH with 2k)   +10.76  -2.05  12.81
    followers at 0.8 of their current                                   +8.65   -3.80  12.46
    TIA tail 75 units with the loads scaled to keep a 1.0 V drop        +10.65  -2.14  12.79
    TIA tail 75 units, 333 ohm loads kept, followers at 0.8             +10.14  -3.81  13.95
    as above, sink capacitance kept off the emitters (scratch only)     +10.95  -3.49  14.44
    as the seventh row with the 28 ohm rppd series resistors            +10.15  -3.80  13.95
    ==================================================================  ======  =====  ==========

    The transconductor does not set OP1dB: with its grounded sources its Gm falls slowly
    past 2A0, and lowering A0 moved nothing. The followers do when their current is
    lowered, because an emitter follower cuts off hard when the load takes its sink
    current, while the TIA's soft IM3 falls with more tail current and the same load
    resistors. That trade costs no power: the seventh row draws 87.1 mW at tt, against
    88.4 mW before. Its tail drop of 1.4 V leaves the TIA tail 0.75 V of Vds at
    ss_3v0_m40 (oppoint), but its followers, 0.4 V lower and on less current, reached
    1.73 V of Vce in the breakdown bench at ss_3v0_m40. At ss_3v0_m40 and ff_3v6_85 the seventh row read 14.58 and
    13.61 dB.

    Built: the seventh row with the rppd series resistors, follower sinks of 48 units of
    5/1 um (the nref W/L at half the size, 0.11 pF of drain against 0.22 pF) and a 115 ohm
    follower collector resistor, which brings the followers' peak Vce back to 1.39 V
    (breakdown, ss_3v0_m40). The im3 bench on its netlists (tones of 20 and 40 mV)
    read 14.17 dB at tt (OIP3 +11.15 dBm, OP1dB -3.02 dBm) and 15.56 dB at ss_3v0_m40
    (+13.80 and -1.77 dBm). At ff_3v6_85 the 20 mV products read -90.4 dBm, under the
    bench's -90 dBm floor, so the bench gave no figure; its sweep puts OP1dB near -4.0
    dBm and the 40 mV tones alone put OIP3 near +9.6 dBm, about 13.6 dB, which would miss
    the row by about 0.4 dB there. This is a reading of one level, not the bench's figure. Two further scratch variants of
    the built circuit, each with two tones at 20 mV: followers Nx=6 read -64.4 dBc at the
    load against -64.1 dBc, and followers at 0.7 with a TIA tail of 86 units read -62.7
    dBc, because the followers then set the IM3.

PMOS sources in triode at ss
    The first sources (640 um at L = 1 um) need 0.65 V of overdrive for 5.5 mA at
    ss_3v0_m40, against 0.54 V of Vsd (a DC sweep of the device alone). They were made
    1200 um at L = 0.5 um, which needs 0.33 V.

Quad current in Rf
    With the sources copying pbias, 40 uA (tt), 132 uA (ss_3v0_m40) and 9 uA (ff_3v6_85)
    of difference between the sources and the quad flowed in Rf and moved tin by up to
    0.11 V (scratch operating points). The OTA now sets the sources to the quad's current,
    and the coupling caps keep any residue out of the TIA.

Follower Vce at ss
    With an 80 ohm collector resistor the followers reached 1.419 V in the breakdown bench
    at ss_3v0_m40, where Vbe is highest. 86 ohm brings their DC Vce to about 0.9 V at tt
    and the peak at ss to 1.346 V. The TIA pair still reaches 1.442 V there, because its
    collector can rise by the whole 1.0 V drop when the pair is driven hard.

Vbe spread against the tin window
    With Qr biased from a pbias copy, which falls with temperature, its Vbe spread from
    0.708 to 0.873 V over the corners, 23 %, wider than the 0.45 to 0.55 V window of tin
    (22 %). From an nbias unit it spreads from 0.736 to 0.853 V, and vcc - tin reads 0.47
    to 0.55 V.

Whole circuit
-------------

Operating point fell back to a transient
    The whole circuit's operating point failed gmin and source stepping, and ngspice fell
    back to its transient operating point (2.5 min at tt). The failure appears once the
    followers' 120 sink units join the nbias line. With ``rshunt=1e10`` in the simulator
    options, source stepping converges in about 14 s. The shunt puts 0.3 nA on a node at
    3 V, which no bias node here notices.

HBT self-heating in the operating point
    With self-heating on, the npn13G2 thermal node received NaN during gmin stepping.
    ``rshunt=1e10`` let source stepping converge at the nominal point, but in the first
    16-sample LO leakage run one sample (sample 8) still failed, down to the transient
    operating point, with a timestep too small on a quad device. The same deck with
    ``selft=0`` on every npn13G2 converged by plain gmin stepping. Self-heating is now off
    in every npn13G2 instance (an instance ``format`` in the schematics). The largest
    dissipation is about 6 mW in an output follower, so the Vbe shifts that are left out
    are some tens of mV at most. No figure was run with self-heating on then.

    Since the second cut of the TIA, self-heating is on in every npn13G2 of balix_tia
    and balix_outbuf. Their operating point converges at the three corners, at
    ss_3v0_m40 by source stepping after gmin stepping fails. The quad keeps selft=0.

Self-heating back on in the quad
    Every npn13G2 of balix_quad (64 quad units, 4 cascode units and the six level
    devices) now runs with the kit's default self-heating. The operating point converged
    at the three corners and in all 16 LO leakage samples, so
    no instance of the core needs it off. balix_tia and balix_outbuf keep ``selft=0``.

Benches an order of magnitude slower than planned
    The first whole-circuit conversion run took 5.5 min at tt, most of it in some 470
    PSP instances: every sink and mirror was drawn as separate units. The units of the
    sinks and mirrors are now one kit device each with ``m``, which the kit's mismatch
    model scales by area. M1 to M4 (16 separate units each) and M5, M6 stay separate,
    because their length errors must average. The same run now takes 57 s.

Function bench read 6 dB low
    With the LO and IF switched on at 700 ns, the bench read -6.0 dB at tt against +1.0 dB
    for the conversion bench. The bias settles 5.4 to 6.9 us after the supply ramp (the
    vifcm network), so the tail was still low. The LO and IF now start at 9 us, and the
    bench runs with a 1 ns step limit and lets the truncation error set the RF steps.

Start-up reference by the transient operating point
    The start-up bench takes its reference currents from an operating point at full
    supply, with the blocks wired one by one. At tt and ss that operating point still
    falls back to ngspice's transient operating point (signoff notes it). Its currents
    are those that the 10 ns and 1 ms ramps settle to, so the reference holds, but the
    fallback is not cured.

Operating point computed twice
    A deck with ``op`` ahead of ``tran`` ran the operating point twice, because a
    transient without ``uic`` computes its own. The steady-state benches now check the
    first point of the transient, which is that operating point, for a biased circuit.

TIA common-mode loop has no crossing
    The common-mode loop gain of the TIA stays below -21 dB at every frequency, because
    the tail sink takes the common-mode current. Such a loop cannot oscillate, and the
    tia_loop bench gives the differential margin as the lower one, with the common-mode
    loop named on stderr as having no crossing.

LO leakage from the quad's area mismatch
    The first 16-sample LO leakage run read -0.56 to 36.4 dB, 14 samples under the 30 dB
    limit. With mismatch off the bench reads 227.7 dB, so the bench and its IF-inversion
    average are sound. In the worst sample (sample 2), turning off the mismatch of the
    four quad devices alone raised it to 39.4 dB, and turning off every MOS mismatch but
    that of M1 to M4 left it at 8.9 dB. The kit draws each npn13G2 instance's area with a
    10 % sigma, which moves the quad emitter voltage by a few mV between the halves of
    the LO cycle and unbalances the large 2LO swing on qep and qen. The drains of M1 to
    M4 (32 devices of 36 um on each node) load qep and qen with an estimated 1.5 pF,
    which turns that into an LO current as large as the wanted one in the worst sample.
    This mechanism is our reading of the two runs, not a separate measurement. The fix
    must isolate the quad emitters from the TCA drain capacitance (a cascode) or average
    the quad's area mismatch over many instances, and it needs the headroom at ss,
    -40 C, 3.0 V that the stack does not have now. The row stays open with its best
    figure.

Merging the core and the TIA
----------------------------

Level followers over the Vce limit
    Q5 and Q8 of balix_quad, the followers that make vlob and the cascode base, had
    their collectors on vcc and reached about 2.1 and 2.5 V of Vce at 3.6 V. The
    breakdown bench did not read them, nor the cascode, and it read the quad across quad
    and cascode together. Q5's collector now hangs from vcc through one diode-connected
    npn13G2 and Q8's through two. The bench reads every npn13G2 of the core. The level
    followers now read 1.23 V and 0.84 V at most (breakdown, three corners, schematic).

Power over the limit
    The first sign-off run of the merged circuit read 90.2 mW at tt. The TIA tail went
    from 60 to 54 nref units (2.7 mA a side), which gives 88.4 mW (power, tt) and costs
    0.1 dB of gain.

Start-up fault read as an error
    In the planted start-up fault the supply current at ff_3v6_85 still moved by 10 % over
    the last 5 us of the record, and the post refused the run instead of failing the row.
    A current that still moves over the last quarter of its record now takes the whole
    record, as one that never started does.

Operating point by the transient fallback
    The sign-off notes that conversion, output_match, breakdown, tia_loop and
    replica_loop reached their operating point only through ngspice's transient
    fallback at some corner, after self-heating went on in every npn13G2. Each bench
    still checks that vlob is biased, and its figures are in range, but the cause has not
    been found.


Core, third cut: LO leakage, cascode current and quad headroom
----------------------------------------------------------------

The quad is now 24 separate Nx=1 units a device (96 units). The cascode stays at two
Nx=1 npn13G2 units a side, the LO stays at 0.35 on the bases, and the transconductor is
unchanged. balix_core keeps its ports. Attempt 10 below reads 33.25 dB in its worst of
16 samples, so the row is met on the schematic, 0.75 dB short of the 34 dB wanted as
margin for extraction.

The figures in this section are schematic runs at tt unless a corner is named. The
single-unit runs use the method of "LO leakage mechanism", on scratch copies of the
lo_leakage deck: every mismatch off and one npn13G2 unit given an area factor of 1.1.
The decomposition of a sample uses copies of the kit's npn13G2 and hv MOS mismatch
cards whose draws are scaled by an instance parameter, so every draw is still taken and
a group can be turned off without moving the draws of the others (as in ``make
offset-split``).

Single-unit runs on the present core
    Run on the source of commit 272d83f (16 quad units a device), and on scratch copies
    of its netlist where the count changes. LO over wanted, one unit at +10 % area.

    =====================================================  ===========  =====  ============
    Change                                                 LO/wanted    dB     wanted (dBm)
    =====================================================  ===========  =====  ============
    none, mismatch off                                     2.1e-11      213.6  -22.11
    quad unit (Q1)                                         8.0e-4       62.0   -22.11
    cascode unit (QC1)                                     3.8e-3       48.4   -22.11
    quad unit, 200 fF more on ep and on en                 1.16e-3      58.7   -22.13
    cascode unit, 200 fF more on ep and on en              3.95e-3      48.1   -22.13
    cascode unit, one unit a side                          4.6e-2       26.7   -22.07
    cascode unit (QC1 or QC2), four units a side           3.5e-3       49.1   -22.10
    quad unit (Q1), 32 units a device                      3.6e-4       68.9   -22.45
    quad unit (Q2), 32 units a device                      4.2e-4       67.5   -22.45
    quad unit (Q1), 24 units a device                      4.5e-4       66.9   -22.27
    cascode unit, 24 quad units a device                   3.9e-3       48.2   -22.27
    =====================================================  ===========  =====  ============

    A sum over n units of one kind is sqrt(n) times one unit's figure. A QC2 unit reads
    the QC1 figure with the opposite sign, and a Q2 unit reads close to a Q1 unit with
    the same phase, so the quad term follows the total area of the ep pair against the
    en pair. This gives these sigmas of LO over wanted:

    ============================  =======  =======  =======
    Term                          16 quad  24 quad  32 quad
    ============================  =======  =======  =======
    quad, 4N units                6.4e-3   4.4e-3   4.4e-3
    cascode, 2 units a side       7.6e-3   7.8e-3
    cascode, 4 units a side       9.9e-3
    transconductor offset         6.6e-3
    conversion gain change (dB)   0        -0.17    -0.34
    ============================  =======  =======  =======

    The transconductor's sigma comes from 40 seeds of the ``tca_offset`` deck (input
    offset 82 uV rms over all groups, of which M1 and M2 give 54 and 66 uV, the
    followers M5 and M6 23 and 22 uV, the sinks M7 and M8 18 uV each and M3 and M4 7 uV
    each) and 23.3 mV of peak differential IF at the gates for -22 dBm. Above 24 units
    the quad term stops falling, while the quad's collector capacitance keeps taking
    gain, so 24 units a device were taken.

Why the cascode term does not fall
    The emitter nodes ep and en are the low-impedance output of the switching pair, so
    200 fF more on them leaves the 2LO ripple that the cascode collector sees as it was
    (the cascode unit moves by 4 %), while the 2LO current that the extra capacitance
    draws through the quad raises the quad term 1.45 times. A symmetric capacitor on ep
    and en therefore cannot cut the cascode term. The collector of a cascode unit
    carries cjcp (1.5 fF) to the substrate and cbco, cjc and cjep (1.9 fF) to the base,
    all scaled by the unit's area draw. More units add draws, so the cascode term grows
    as the square root of the unit count, and one Nx=2 unit in place of two Nx=1 units
    carries the same capacitance under one draw, which is worse by about sqrt(2).

    With one unit a side each unit carries 3.35 mA at tt, above the 2.25 mA ikf of an
    Nx=1 unit, and its LO figure rises twelve times. In high injection the area draw
    changes the unit's current gain and its quasi-saturation charge, not only its
    capacitance. At two units a side (1.7 mA a unit at tt) part of that effect remains:
    the per-unit figure is 3.8e-3 at -61 degrees against 3.5e-3 at -43 degrees at four
    units a side.

hv NMOS common-gate cascode (not built)
    The kit's hv NMOS mismatch draws Vth, the current factor and 3 nm of W and L, while
    the junction areas follow the drawn W, so an hv NMOS cascode would carry no
    area-drawn capacitance. It was not built, because it does not fit at
    ss_3v0_m40. A DC sweep of one hv NMOS at L = 0.45 um, ss, -40 C, with its source at
    the 1.43 V that M1 needs there and 5.6 mA through it, puts the gate at 2.98, 2.83,
    2.71 and 2.64 V for W = 100, 200, 400 and 800 um. The body effect of the 1.43 V
    source leaves the gate 0.2 to 0.35 V under the 3.0 V supply, and the wide devices
    add about 100 to 250 fF of drain and overlap capacitance on ep and en, which the
    runs above turn into a 1.3 to 1.5 times larger quad term. With 24 quad units that
    would trade 7.8e-3 of cascode term for about 2e-3 more quad term, for a gate
    generator within 0.3 V of the supply.

Cascode current at ss (design review DR20)
    Two units a side carry 2.86 mA a unit at ss_3v0_m40. An AC run of one Nx=1
    npn13G2 at Vce = 0.47 V, ss, -40 C (scratch deck) gives:

    ========  ====  ==========
    Ic (mA)   beta  fT (GHz)
    ========  ====  ==========
    0.84      727   338
    1.43      625   360
    2.00      545   354
    2.50      471   192
    2.86      331   38
    3.30      150   12
    ========  ====  ==========

    At tt, 27 C, 1.67 mA gives beta 547 and 364 GHz. So at ss each unit sits on the
    edge of quasi-saturation, but the cascode carries only the IF current, for which
    38 GHz and a beta of 331 cost nothing that the whole circuit shows. The same core
    with two and with four units a side (scratch copy) reads at ss_3v0_m40:

    ==============================================  ========  =========
    Figure (ss_3v0_m40, schematic)                  2 a side  4 a side
    ==============================================  ========  =========
    conversion gain (dB)                            4.40      4.32
    IM3 of the quad output current, 20 mV (dBc)     -72.9     -72.0
    IM3 of the quad output current, 40 mV (dBc)     -59.4     -59.1
    IM3 at the load, 40 mV (dBc)                    -45.4     -45.6
    OIP3 (dBm)                                      11.98     11.95
    ==============================================  ========  =========

    The high injection at ss costs no gain and no linearity that the benches can see,
    and four units a side would raise the cascode term at tt from 7.8e-3 to 9.9e-3. The
    cascode stays at two units a side. Its LO figure at ss is not judged, since the row
    is at tt alone.

Quad Vce at the ff, 85 C, 3.0 V crossing (design review DR22)
    ``oppoint`` at ff_3v0_85 (tools/crossings.toml, on commit 09e1798) reads the quad
    Vce at the LO peak as 0.430 V, the cascode's lowest Vce 0.445 V, the M1 margin
    0.720 V, the M3 replica margin 0.376 V and the level sinks 0.861 V. The quad's DC
    Vce there is 0.543 V and the LO takes 0.11 V off it at the peak, so the estimate of
    0.19 V does not hold, and no change was made.

LO leakage attempts, continued
    ==  ===================================================================  ===========
    #   Circuit (schematic, tt, second-cut TIA)                              Worst of 16
    ==  ===================================================================  ===========
    10  24 quad units a device, cascode 2 a side, LO 0.35, IF 16.2 mV        33.25 dB
    ==  ===================================================================  ===========

    Attempt 10 ran on commit 09e1798, with the wanted sideband between -22.15 and
    -21.87 dBm. Its samples read, in order: 47.4, 50.0, 46.9, 36.7, 52.3, 43.1, 37.0,
    33.3, 42.3, 36.4, 41.9, 35.9, 40.4, 37.3, 46.4 and 33.4 dB, 1.21e-2 rms of LO over
    wanted against the 1.11e-2 that the terms above add to. The worst sample is sample 8
    again, because the transconductor is instantiated before the quad, so its draws did
    not move with the quad's unit count. Sample 8 splits into the transconductor at
    1.21e-2 and 46 degrees, the cascode at 9.6e-3 and 118 degrees and the quad at 4.7e-3
    and 44 degrees, which add to 2.17e-2 (33.27 dB). The transconductor term is a 1.8
    sigma draw there and is now the largest.

    The next step toward 34 dB would act on the transconductor term: four times the
    area of the follower units M5, M6 and of the sinks M7, M8 would take about 7 % off
    it. It needs the replica in balix_bias to follow, and it was not tried. A lower TIA
    transimpedance with a larger Gm at the same gain lowers the cascode and quad terms
    alone.

Core layout
-----------

``layout/balix_core.tcl`` draws balix_core in Magic and ``make gds`` writes
``build/gds/balix_core.gds``. ``make pex`` extracts it through signoff and writes the
netlist that both sign-off configurations simulate, and ``make layout-png`` redraws
``doc/balix_core_layout.png``. The unit counts and pitches are variables at the top of
the script. From the bottom up the core holds:

- the follower block, four rows of M7 unit, M5 and M6 units and M8 unit, the pairs and
  their sinks running A B B A down the rows;
- the TCA array, 8 x 8 units with a ring of gnd-tied dummies. Rows run A B C D D C B A
  (M1 to M4) and odd rows swap the devices of each size, so columns hold one unit size
  (68/15.6 um for M1 and M2, 48/11 um for M3 and M4) and every device has its centroid
  at the centre. Substrate tie diffusion fills the gap between two rows and stops 0.6 um
  short of each, and a contacted tie row on gnd runs along its middle;
- the cascode row (QC1 and QC2 as A B B A), with ep and en between three gnd shields at
  equal spacing;
- four quad rows of 24 kit npn13G2 cells (below);
- one row of quad bias devices between two channels of metal3 tracks, with the LO
  attenuator of each side mirrored about the centre line and the two level followers
  between them;
- the MIM capacitors, C1 and C2 at the outer ends with lop and lon labelled at the
  edges.

Metal4 spines on the left join the tracks of the TCA, follower and bias nets. The
quad's own nets (tinp, tinn, ep, en, basep, basen) have no spine. Every port and every
inner net that a bench probes is labelled in the top cell with its flat name
(``xquad_vlob``).

Quad rows
    Rows alternate upright and flipped (the kit cell mirrored about its x axis), so
    rows 0 and 1 share one collector bus, rows 2 and 3 another, and rows 1 and 2 share
    a base bus. Rows 0 and 3 have a base bus each on their outer side. A bus holds the
    two tracks of its pair 4 um apart, and a base bus also holds a substrate tie row
    between them. Row 0 runs A B C D D C B A (Q1 to Q4). Rows 1, 2 and 3 are row 0
    with the pair nets relabelled by the quad's three symmetries (tinp with tinn and ep
    with en; tinp with tinn and basep with basen; basep with basen and ep with en), so
    every column holds Q1 to Q4 once and each bus is its own mirror image with its two
    nets exchanged. Every cell has both emitter tracks (metal3, 0.6 um wide, 0.6 um
    apart) across its centre, and ep is the upper one in every row.

    The collector buses are on metal4. Stubs run on metal2 from the terminal bars. The
    two rows of a bus put their stubs at opposite ends of the bar, and a stub to the
    far track jogs 1.3 um out first, because the other row's stub to its own far track
    comes down the same column. The tinp and tinn drops from R3 and R4 in the bias row
    run on metal5 through the quad and join both collector buses, and they carry the
    tinp and tinn port labels, so the TIA connects next to the quad. basep and basen
    take metal4 straps at the left and right ends of the quad up to the bottom of the
    low channel. Four metal5 jumpers join the cascode row to the emitter tracks: ep in
    the inner gap on the left and the outer gap on the right, en in the other two, so
    the mirror image of each ep jumper is an en jumper.

The figures below are extracted, from ``make pex`` and the runs named. Net capacitances
are the sums of the extracted capacitors on each net. Gains are on the main
configuration with the extracted core and the other blocks on the schematic. The
schematic reference is the same bench with balix_core on its schematic, without wire
loads, in a scratch copy of the main configuration on commit 2bef7eb (1.47, 4.51 and
-1.81 dB at tt, ss_3v0_m40 and ff_3v6_85).

===================================  ===================  ===================
Figure (extracted)                   first cut, 37e15f9   paired rows, 2bef7eb
===================================  ===================  ===================
area (balix_core.area_um2)           0.335 mm2            0.306 mm2
wiring (balix_core.wiring_fF)        10970 fF             10116 fF
qep / qen                            505 / 493 fF         505 / 493 fF
tinp / tinn                          207 / 213 fF         77.3 / 77.3 fF
between tinp and tinn                26 fF                11.2 fF
tinp to ep and en                    15.6 fF              17.8 fF
ep / en                              237 / 237 fF         147.3 / 147.3 fF
between ep and en                    132 fF               65.1 fF
basep / basen                        357 / 360 fF         99.0 / 99.2 fF
conversion gain, tt                  0.33 dB              1.02 dB
conversion gain, ss_3v0_m40          3.59 dB              4.19 dB
conversion gain, ff_3v6_85           -3.11 dB             -2.34 dB
cost against the schematic           1.14, 0.92, 1.30 dB  0.45, 0.32, 0.53 dB
LO rejection, mismatch off, tt       62.5 dB              56.5 dB
===================================  ===================  ===================

The gains of 2bef7eb come from ``signoff sim signoff/balix.toml conversion --corner
tt,ss_3v0_m40,ff_3v6_85``, and ``signoff run signoff/balix_core.toml`` on 2bef7eb ended
SIGNOFF PASS (DRC, LVS, extraction, the core row at all three corners and the planted
fault). The LO rejection with mismatch off is ``lo_leakage --samples 0`` at tt, run
through a scratch copy of the main configuration on an extraction identical to that of
2bef7eb. The first cut's 62.5 dB is the run in "LO leakage from the routing", with
cshunt in a scratch copy. qep and qen were left as they are, because removing every wiring capacitor on
them moved the gain at ff_3v6_85 by 0.002 dB (below).

LO leakage with the extracted core
    ``signoff sim signoff/balix.toml lo_leakage --corner tt`` on 2bef7eb (16 samples,
    extracted core) failed the operating point in 9 of 16 samples (1, 2, 3, 5, 6, 7,
    8, 10 and 16): dynamic and true gmin stepping, source stepping and the transient
    operating point all failed. The schematic core converged in every sample of attempt
    10 and in sample 1 here (op only), and with mismatch off the extracted core
    converges too. Operating-point
    runs of single samples (scratch decks, op only) showed that neither a nodeset on
    tinp, tinn, qep and qen, nor ``itl1=1000 gminsteps=20``, nor KLU, nor removing the
    wiring capacitors makes the failing samples converge reliably. A nodeset on all 53
    named nodes outside the devices, taken from the mismatch-off operating point at
    tt, let samples 1, 3, 7 and 8 converge at once without any stepping.

    The 16 samples were then run through a scratch copy of the lo_leakage deck that
    carries that nodeset in place of the deck's own, with the main configuration
    otherwise unchanged. Every sample converged, and the seven samples that had run
    before read the same to 0.1 mdB:

    ======  ========  ======  ========  ======  ========  ======  ========
    Sample  LO (dB)   Sample  LO (dB)   Sample  LO (dB)   Sample  LO (dB)
    ======  ========  ======  ========  ======  ========  ======  ========
    1       36.20     5       37.07     9       41.10     13      35.51
    2       40.42     6       34.88     10      47.02     14      31.02
    3       36.04     7       39.64     11      35.76     15      37.72
    4       37.88     8       48.10     12      47.55     16      33.69
    ======  ========  ======  ========  ======  ========  ======  ========

    The worst is sample 14 at 31.02 dB with the wanted sideband at -22.30 dBm (all
    samples between -22.55 and -22.23 dBm), against 33.25 dB in the worst sample of
    attempt 10 on the schematic. The row holds 1.0 dB of margin on the extracted core, but only through
    the scratch deck. The lo_leakage deck as it stands cannot run the extracted core in
    most samples and needs a nodeset on the whole operating point, or another start,
    before the row can be judged in sign-off.

Where the gain went
    Each run removes the extracted capacitors that touch one group of nets from a copy
    of the first cut's extraction (commit 37e15f9) and reads conversion at ff_3v6_85 on
    the main configuration:

    ==========================================  ==========
    Extraction of the first cut                 ff_3v6_85
    ==========================================  ==========
    as extracted                                -3.11 dB
    without tinp and tinn                       -2.05 dB
    with tinp and tinn scaled by 0.5            -2.10 dB
    with tinp and tinn scaled by 0.3            -2.08 dB
    without ep and en                           -2.95 dB
    without basep and basen                     -3.00 dB
    without qep and qen                         -3.12 dB
    ==========================================  ==========

    The quad collectors took nearly the whole loss, the emitters and bases a few
    tenths and the TCA drains nothing. The same test on the third step below (-2.34 dB)
    read -1.94 dB without tinp and tinn, -2.24 dB without the capacitor between them
    and -2.25 dB without theirs to ep and en. By Magic's capacitance rules, about half
    of the 45 fF that each collector net keeps to gnd is its metal4 tracks and half
    its 48 metal2 stubs, and neither gets shorter with this cell and pitch.

Attempts on the quad routing
    Each step was extracted (``make pex``) and run at ff_3v6_85 on the main
    configuration through a scratch copy pointing at a copy of the extraction.

    ==  ==================================================  ===========  =========
    #   Layout                                              tinp (tinn)  ff_3v6_85
    ==  ==================================================  ===========  =========
    1   paired rows, metal3 buses 3 um apart, stubs 0.35    93.4 (32.1)  -2.51 dB
        um off the cell centre
    2   stubs at the ends of the terminal bar               78.4 (17.9)  -2.38 dB
    3   far stubs jogged, buses 4 um apart, collector       77.4 (11.3)  -2.34 dB
        buses on metal4, drops and jumpers on metal5
    4   R3 and R4 moved away from the base stubs,           77.3 (11.2)  -2.34 dB
        jumpers mirrored ep to en, lowest base bus 4 um
        from the cascode shield
    ==  ==================================================  ===========  =========

    The third column gives the capacitance of tinp and, in brackets, that between
    tinp and tinn, in fF. One more step between 2 and 3 (buses spread on metal3, stubs
    jogged) was extracted and not simulated: 80.3 fF with 13.2 fF between.

Failures met while drawing:

LVS against the wire loads
    LVS refused the schematic because its cap_cpara wire loads are ideal elements. The
    loads in balix_tca, balix_quad and balix_core are removed, since the extraction
    replaces them. Their wire stubs and ground symbols are removed from the schematics
    as well, with the netlists unchanged.

Probes inside the extracted core
    The benches probe inner core nets such as ``xdut.xopen.xcore.xquad.vlob``. signoff
    turns such a probe into the flat name (``xcore.xquad_vlob``) only where the deck
    instantiates the core itself. Under balix_open it left the probe as written, so
    every bench stopped with "vector not available". ``make pex`` renames the inner nets
    of the extraction to ``xquad.vlob``, which ngspice flattens to exactly the probe's
    name, and both configurations name that netlist as ``extracted``.

Operating point at ff_3v6_85
    On the extracted core the operating point at ff_3v6_85 failed in every stepping
    method and in the transient fallback, with the trouble reported at one quad unit.
    Magic hands one gnd-tied dummy the whole gnd diffusion (5,500 um2 of source area),
    so ``make pex`` drops the dummies whose four terminals are on gnd. ``cshunt=1e-16``
    in the core configuration then let gmin stepping complete for the 16-unit quad but
    not for the 24-unit one. Every steady-state bench now sets the follower outputs
    g3p and g3n as a ``.nodeset`` start, and with it the core configuration runs
    without cshunt: the core row converged at all three corners in the sign-off run of
    2bef7eb, so cshunt was removed. With mismatch on, the operating point still fails in
    most lo_leakage samples (see "LO leakage with the extracted core").

Collector stubs of two rows in one column
    The first paired layout put the stubs of both rows of a collector bus on the
    centre line of the column. Where both rows cross to their far track the two stubs
    overlap, and LVS found tinp and tinn shorted. The rows now use opposite ends of the
    bar.

Far stubs past the end of the tracks
    Jogging the far stubs 1.3 um out put the outermost columns' stubs beyond the ends
    of the bus tracks, and LVS found those collectors open. The bus tracks now run 2.5
    um past the outer cells.

LO from the tap resistors
    With the paired rows (step 3) the LO rejection with mismatch off read 43.6 dB. The
    drop of R3 (tinp) ran beside the basep stub of R11, and R4 beside that of R12, so
    each collector net coupled more to its own side's base. The term
    C(tinp,basep) - C(tinp,basen) - C(tinn,basep) + C(tinn,basen) was 193 aF (94 aF in
    the first cut). R7 and R8 now sit between them, which brought it to 17 aF. The
    jumpers were mirrored ep to en in the same step, which brought the ep and en
    difference from 257 aF to 67 aF.

Base imbalance from the cascode shield
    The lowest base bus had basen 1.65 um from the cascode row's top gnd shield, while
    the highest had basep 4 um from the channel's shield, and basen carried 1.1 fF more
    to gnd. The lowest bus now sits 4 um above that shield, which runs as far right as
    the channel's shield does, and the difference is 0.12 fF. With both changes the LO
    rejection with mismatch off reads 56.5 dB.

LO leakage from the routing (first cut)
    The first drawn core read -1.1 dBc of LO in the conversion bench at tt, against
    -26.9 dBc on the schematic. The bias channel had basen next to tinp (24 fF, against
    5 fF to tinn). We then put the base spines outermost, flanked the bases in the
    channels with gnd shields, dropped R3 and R4 straight onto the top quad row, swapped
    every pair's tracks in alternate TCA, follower and quad rows, and put ep and en
    between gnd shields. ``signoff sim signoff/balix.toml lo_leakage --samples 0`` at tt
    (mismatch off) read each step, the last with cshunt added in a scratch copy:

    ===================================================  =================  =========
    Layout                                               ep / en            Rejection
    ===================================================  =================  =========
    base spines outermost, pair tracks swapped per row   141.5 / 141.0 fF   35.4 dB
    gnd shields beside the bases in the channels         141.5 / 141.0 fF   38.5 dB
    tin taps dropped onto the quad, ep above en          142.8 / 141.1 fF   27.6 dB
    ep and en between gnd shields, all pairs swapped     154.2 / 154.0 fF   56.3 dB
    the same with the 24-unit quad in four rows          237.0 / 236.8 fF   62.5 dB
    schematic                                                               225.6 dB
    ===================================================  =================  =========

    The emitter nodes weigh most: 1.7 fF of imbalance on them cost 11 dB. Any change
    near ep and en must keep them mirrored.

Benches of balix_tca alone
    tca_dc and tca_offset instantiated balix_tca, which the main configuration no
    longer lists, so they stopped with "unknown subckt". They now include the
    schematic balix_tca themselves.

Extracted core in the main configuration
----------------------------------------

Operating point of the extracted core
    With the extracted core in place of the schematic one, the operating point failed in
    every stepping method and in ngspice's transient fallback at ff_3v6_85 in the
    conversion bench, at tt in tia_loop, and in 9 of the 16 lo_leakage samples at tt
    (``signoff sim``, commit 37e15f9). The same decks with the schematic core converge
    by dynamic gmin stepping. Every failing run starts with the kit's HBT thermal
    limiting receiving a NaN in the first iteration, and which runs fail moves from
    sample to sample with any change to the solver options (rshunt 1e9 or none, more
    source steps, KLU), so none of those is a fix. We tried three cures:

    - ``.nodeset`` of the whole circuit at the tt levels of the schematic. All 16
      samples converged at tt, but conversion at ff_3v6_85 and tia_loop at tt still
      failed.
    - ngspice's transient operating point with the supplies ramped over 20 us. Every
      bench converged, but the AC benches then solve their own operating point by gmin
      stepping from that point, and at ff_3v6_85 it landed in another solution
      (output_match read 0.5 dB of return loss and tia_loop found no crossing). Forcing
      the ramped transient alone failed at once on the same NaN.
    - Self-heating off in the extracted core's npn13G2 only. Every bench converged by
      stepping at the three corners and in the mismatch samples, with the same figures
      as the converged runs above to within 0.1 dB.

    ``make pex`` now adds ``selft=0`` to every npn13G2 of the extracted core and checks
    that none is missed. The schematic keeps self-heating on everywhere, and the TIA and
    followers keep it in both. The core's devices dissipate little: a quad unit takes
    about 0.4 mW (about 5 K with the kit's thermal resistance for one emitter) and a
    cascode unit 0.7 mW (about 8 K), so we expect the core's figures to move by a few
    tenths of a dB at most. The conversion gain with and without it on the extracted
    core read 0.33 and 0.31 dB at tt and -3.11 and -3.14 dB at ff_3v6_85.

Output match at two crossings
    ``make crossings`` on the extracted core (first layout, commit 95e9cb6) read an
    output return loss of 7.98 dB at ff_3v6_m40 and 8.88 dB at ss_3v0_m40_rc_bcs, and
    the output_match operating point did not converge at ff_3v0_85. At the three corners
    it read 11.4 dB or more.

    Cause: the 22 ohm series resistors were rsil, whose sheet resistance falls 14 % at
    the bcs corner and 21 % more from 27 to -40 C (tc1 of 3100 ppm/K in the kit's model).
    The differential output impedance read 62.7 ohm at tt but 43.1 ohm at ff_3v6_m40
    (schematic output_match runs on the second layout): about 7 ohm a side of that
    came from the resistor and the rest from the colder, faster followers. The
    operating point at ff_3v0_85 converged on the second layout without a change.

    Fix: the series resistors are rppd (tc1 of 170 ppm/K), 20/1.9 um for 28 ohm. Scratch
    output_match runs with 25 and 28 ohm of rppd read 11.06 and 12.49 dB at ff_3v6_m40
    and 12.10 and 13.62 dB at ss_3v0_m40_rc_bcs; 28 ohm was taken. It costs 0.2 dB of
    conversion gain at ff_3v6_85 (-2.57 dB in a scratch run). ``make crossings`` on commit
    0b94881 then read 12.65 dB at ff_3v6_m40 and 13.81 dB at ss_3v0_m40_rc_bcs.

TIA loop operating point at ff_3v0_85
    In the same ``make crossings`` run on commit 0b94881, the tia_loop deck's operating
    point did not converge at ff_3v0_85 on the extracted core: dynamic gmin, true gmin and
    source stepping all failed, and a resistor in the core logged a vmax warning. The other
    five benches converged at that crossing. On commit 95e9cb6 the output_match deck
    failed there instead. The cause has not been analysed and nothing has been tried yet.
    The item is open in signoff/pending.

Behavioural model
-----------------

model/balix.va follows the signal through the blocks: the IF coupling network, the
bias-offset pair in square law (k, VB, A0, with a smooth turn-on and mobility
reduction) behind the level-shift followers' pole and zero, a tanh commutator scaled to
the quad's conversion, the TIA and the followers as soft stages, the output resistance
and a fitted LO feedthrough. Every parameter comes from a block run of the model bench
at the same corner (balix_meas/README.md lists them). The figures below are from scratch
runs of the bench at tt on the netlists of commit 998bf68 with the extracted core, and the
circuit was not changed.

Model gain 6 dB high
    The first model read +6.73 dB against +0.70 dB on transistors. The TIA block's test
    source pushed its current into one collector and pulled it out of the other, which is
    twice the difference current that the quad's two collectors carry. The block's
    current is now defined as the difference current, half in each source. The model
    then read +0.707 dB.

Output resistance taken with the load on
    The output impedance was first read from an AC injection with the 100 ohm load still
    in place, which gave 21.5 ohm a side. With the load taken away it is 37.9 ohm a side
    (28 ohm of rppd and the followers), which also fixes the follower gain that the model
    derives from it.

IM3 in the wrong stage
    With each soft stage fitted to a rising 2.44 GHz tone alone (its gain against its
    drive), the model read -47.4 dBc of IM3 at the load for 40 mV tones against -51.2 dBc
    on transistors. A two-tone block run (0.5 mA per tone) showed why: the fit put the
    IM3 in the followers (model -44.3 dBc at the load, transistors -47.8 dBc) and took it
    out of the TIA (model -60.3 dBc, transistors -54.7 dBc). Compression alone can't tell
    a stage's small-signal cubic from its clip, so each stage got a cubic term, and the
    TIA block now runs two tones at two levels (0.15 and 0.30 V per tone at the TIA
    output) beside the rising tone.

Low-level IM3 left open by one two-tone level
    With one two-tone level, two fits of the same records from different starting points
    read -70.5 and -62.0 dBc at 20 mV in the whole circuit, because the level did not fix
    how the products fall. Two levels fix the slope, the fit now starts from three points
    and keeps the best, and 1 dB of IM3 weighs as much as 0.5 dB of compression. The
    ramp's fundamental is read against the drive demodulated in the same windows, because
    a rising peak biases each window's amplitude by its slope over 4 pi f (0.14 dB at
    the first window).

The model's floor
    The im3 bench's fixed -90 dBm floor rejected every level pair of the model, whose
    products rise on 3:1 only below about 14 mV. The model bench runs the 25 MHz tone
    alone at each level and reads the upper product's frequency in that record, which
    holds only the simulation's own error (about -115 dBm). OIP3 comes from the lowest
    pair that rises at 3 +- 0.75 dB per dB with both products 10 dB above the highest
    floor.

Level-shift follower distortion
    The held-collector core with 40 mV tones carries -70.5 dBc of upper IM3 in its
    sideband current, where the model's pair, driven by a linear follower, gives about
    -77 dBc. The followers M5 and M6 distort: their output carries -56.6 dBc against
    -82.4 dBc at the gates, because their 0.4 mA sink slews the 40 pF of M3 and M4 gate at
    large IF. The model keeps the followers linear. The core's IM3 is about 19 dB under
    that of the whole circuit at the load (-51.2 dBc at 40 mV, tt), so the omission is
    worth at most 0.9 dB there, and less where the products of the stages do not add in
    phase.

Agreement at ss_3v0_m40 and 40 mV
    At 60 mV tones the model's upper IM3 lies within 0.43 dB of the im3 bench at all three
    corners (``make model-check`` records the check). At 40 mV it lies within 0.4 dB at tt
    and ff_3v6_85, but at ss_3v0_m40 it reads -49.1 dBc against -50.9 dBc on transistors
    (scratch runs of the im3 bench and of the model at the same levels). The model's
    stages match the TIA block's two-tone runs within 0.3 dB there, so the difference lies
    in how the four in-band tones of the whole circuit meet the stages, which a memoryless
    stage fitted to two tones can't follow exactly. The model errs on the high side of
    IM3 there, and the cause has not been run down.

Planted fault for the model
    The planted fault must move a figure of the model, and im3_margin must catch it. Eight
    slips a designer could make were read with the model bench, each in a scratch copy of
    the project. The first six rows used the fit as it stood before the last weighting
    change, whose reading of the unchanged circuit at tt was 14.30 dB. The last two use the
    present fit, whose reading at ss_3v0_m40 is 14.36 dB.

    ============================================  ==========  ==========================
    Slip                                          Corner      OIP3 - OP1dB (model)
    ============================================  ==========  ==========================
    replica mirror MQ0 with one unit, A0 lower    tt          14.52 dB
    feedback resistors R3 and R4 twice as long    tt          14.63 dB
    TIA pair Q1 and Q2 with one emitter           tt          15.21 dB
    followers with two emitters                   tt          13.62 dB
    TIA loads R1 and R2 1.5 times as long         tt          15.03 dB
    TIA tail with 25 units                        tt          no figure: the fit stopped
    follower sinks drawn as 20/4 um units         ss_3v0_m40  14.44 dB
    followers with one emitter                    ss_3v0_m40  5.25 dB
    ============================================  ==========  ==========================

    A smaller A0 or more gain moves OIP3 and OP1dB together, because the followers set
    both. Followers drawn with the npn13G2 symbol's default of one emitter run their
    4.7 mA and the load peak in one emitter, past the card's high-injection knee, and
    soften long before their sinks cut off, so OIP3 falls 13 dB while OP1dB falls 4 dB at
    ss_3v0_m40. That slip is the planted fault (tests/faults/followers_single_emitter.patch).
    With the TIA tail at a third, the TIA block's rising tone grew faster than linear and the
    bench stopped, which signoff would count as a crash, not a catch.

TIA and followers, fourth cut
-----------------------------

A fixed floor in the im3 bench
    The im3 bench read OIP3 from the lowest pair of levels whose products stood above a
    fixed -90 dBm, with a slope of 3 +- 0.75. At ff_3v6_85 the 20 mV products fell under
    that floor and the bench gave no figure, and at the other corners the figure moved
    with the levels chosen. The bench now measures its floor with the 25 MHz tone alone,
    for each product, and reads the worse product on the 3:1 asymptote from levels
    starting at 10 mV (balix_meas/README.md). Its floors, near -117 dBm for the lower
    product and -133 dBm for the upper, are set by the IF coupling's start-up and not by
    the simulator's tolerance (doc/runs.rst, floor of the im3 bench).

TIA pair past 1.5 V at full drive
    Past OP1dB the TIA pair steers, and the off collector rises toward vcc by nearly its
    whole 1.24 V load drop, because at rest Rf holds each pair device at Vce = Vbe. At
    3.6 V with 310 mV of IF per side the pair read 1.674, 1.821 and 1.445 V at tt,
    ss_3v0_m40 and ff_3v6_85. At ss_3v0_m40 it already read 1.576 V at its own OP1dB
    drive. An hv NMOS cascode would share about one Vbe of room with the pair, and a DC
    level shift to make more room needs current that the power row does not leave. A
    shared resistive drop small enough to help costs 2 to 3 dB of gain against 0.68 dB of
    margin at ff_3v6_85. Each collector now has a Vbe-multiplier clamp to the tail (Q3
    and Q4, Nx=2), with an rppd over rhigh divider (8.3 and 10 kohm) and 20 fF across the
    upper resistor. rhigh falls with temperature, so the ratio rises when hot as Vbe
    falls, and the clamp level stays near 1.45 V at tt and ss. The pair now reads 1.423,
    1.452 and 1.386 V at 310 mV.

IM3 cost of the clamps
    With the clamps, two tones of 40 mV at tt read -50.43 dBc at the load against -51.20
    dBc without them. The divider and its capacitor alone (no Q3 and Q4) read -50.84 dBc,
    a clamp of Nx=1 with 10 fF -50.44 dBc and a sharper one with 80 fF -50.48 dBc, so the
    loss does not follow the clamp's sharpness. About half of it comes from the divider
    network and half from the clamp device. Its cause was not found. The reviewer's runs
    of the clamp alone show it carrying 0.6 to 1.3 mA at 1.47 V of Vce at tt and ss, -40
    C (design review DR31).

Clamp level over the crossings
    The breakdown bench at the five crossings put the TIA pair at 1.541 V at ff_3v6_m40
    and 1.590 V at ss_3v0_m40_rc_bcs with 310 mV of IF, and the followers at 1.508 V at
    the second. Cold, the clamp's Vbe rises, and with best-case resistors rhigh moves
    further than rppd, so the divider ratio rises too. Over the crossings the clamp level
    spreads from 1.28 to 1.59 V, wider than the 80 mV between the pair's swing at OP1dB
    (1.42 V at ss_3v0_m40) and 1.5 V, so no ratio of the same divider fits. Not fixed. The
    maximum IF holds at the three sign-off corners, and over the whole range the pair
    stays under 1.5 V up to about 190 mV per side. A clamp that tracks, or the hv cascode
    of design review DR31, is the way on.

Model IM3 high at ss_3v0_m40
    Against the im3 bench at its own levels, the model reads the IM3 at ss_3v0_m40 2.0 to
    2.4 dB high in the upper product and 3.3 dB in the lower at 10 and 14 mV, while tt and
    ff_3v6_85 agree within 0.61 dB. So the model puts the main figure at 15.92 dB there,
    where the transistors give 17.24 dB. The soft stages are fitted to two-tone levels of
    0.15 and 0.30 V at the TIA output, where the cold clamps add to the products. A third
    level of 0.075 V (with a 50 ns window, because the LO's leakage into a 25 ns window's
    bin reaches a product that small) was tried in the model bench at ss_3v0_m40. The
    block then rose only 2.1:1 between 0.075 and 0.15 V, and the model still read 2.7 dB
    high at 10 and 14 mV and 15.77 dB for the figure, so the change was dropped. Not fixed.
    The cause was not found.

Card record of the wrong circuit
    The first ``make card`` table was labelled as the circuit before the clamps, but it
    ran on build/netlist after the clamped TIA had been netlisted there, and its
    cells.spice holds Q3 and Q4. A rerun on commit 4032988 gave the same figures to the
    last digit. The table now names the commit whose netlists it ran, and the card figures
    quoted before the clamps were corrected.

Cross-coupled follower sinks
    Each follower sink driven from the opposite emitter through a capacitor (gate fed
    from nbias through 20 kohm) was read in the TIA block run of the model bench at tt,
    two tones at 2.44 and 2.48 GHz. With 1 pF the load IM3 rose from -60.0 to -57.7 dBc
    at 0.15 V tones and from -46.0 to -43.1 dBc at 0.30 V, while the level of 1 dB
    compression at the load rose by 1.0 dB. With 3 pF the IM3 read -52.7 and -36.1 dBc.
    The sink's gm modulates the load current at the wrong phase at 2.44 GHz, so the
    class-AB pull-down stays dropped.

im3 bench stopped at its time limit
    ``make im3`` with three corners side by side and two runs each ran past the bench's
    60-minute limit in signoff, which stopped every corner during its back-off run, after
    all other runs had written their records. The summaries were rebuilt from those
    records with the bench's own functions, and the back-off reading of the clamped
    circuit was not recorded. The limit is now 120 minutes.

Model fit stopped behind the clamped TIA
    At ss_3v0_m40 the clamps make the TIA clip first, and the followers behind it compress
    by only 0.73 dB along the model bench's rising tone, under the 0.92 dB that the
    soft-stage fit asked for, so the bench stopped. The fit now asks for 0.5 dB (a test of
    known answer covers a stage at about 0.9 dB), and the bench was run again at that
    corner.

Power-up
--------

Vce past 1.5 V after a supply ramp
    The breakdown bench starts from the operating point and the start-up bench reads
    only currents, so no bench looked at a device voltage while the supply came up. The
    powerup bench (a linear ramp to 3.6 V, LO and IF idle, every npn13G2 read from the
    end of the ramp until the circuit settles) failed at every corner on the netlists of
    commit d5ce6b3 with the extracted core: after a 10 ns ramp the quad reached 2.73,
    2.88 and 2.57 V at tt, ss_3v0_m40 and ff_3v6_85 (2.65 V at ff, -40 C), and after
    100 ns and 300 ns ramps the level follower Q5 reached 1.85 to 2.15 V. Ramps of 1 us
    and 1 ms stayed at or under 1.31 V. Two causes:

    - At a fast ramp the TIA input (tin) follows vcc through the PMOS sources'
      junctions, while vlob charges through R7 into C3, C4 and the LO coupling caps, so
      the quad's bases and emitters lag by more than a volt for 10 to 25 ns.
    - pgate follows vcc through the PMOS gate capacitance, so the sources are off when
      the bias comes up. The TIA's tail then pulls its collectors down by about 1.2 V,
      which reaches tin through Rf and C7, C8, and tin stays 1 to 1.5 V low for 100 to
      250 ns until the OTA has slewed pgate down. tap1 and fl fall with it, and Q5,
      whose collector sat one diode under vcc, carried vcc less fl and that diode.

    Fix, in three parts:

    - C3, C4, C5, C6 and C7 return to vcc instead of gnd, and C3 and C4 grow to 25 pF
      each, so vlob, vcasb and the taps start with vcc and the quad's bases stay within
      a diode of tin. At these nodes vcc and gnd are the same AC ground, because the LO
      reaches vlob only as common mode. C3 and C4 are three 75 um MIM units each: a
      single 130 um cap was drawn first and the kit's rule MIM.g refused it, because a
      MIM device may cover at most 5625 um2.
    - The OTA's compensation cap Cc moves from pgate to gnd. pgate then starts near two
      thirds of vcc, the sources are on when the bias comes up, and tin is held near vcc
      until the OTA takes over. The loop sees the same capacitance at AC, so its margin
      does not move: 76.4, 79.1 and 73.1 deg at tt, ss_3v0_m40 and ff_3v6_85 against
      76.4, 79.3 and 73.0 deg before (probe between tcm and Ma's gate in scratch copies
      of the netlists, core on the schematic).
    - Q11 becomes a 1.4 Vbe multiplier (R13, R14), with half an nbias unit (Mb5) as a
      bleed so that the drop holds when Q5's current collapses. At rest Q5 now carries
      0.71 to 0.87 V of Vce instead of 1.02 to 1.23 V, and Q11 carries 1.4 Vbe, 1.08 to
      1.24 V (schematic operating points at 3.0 and 3.6 V at the three corners' process
      and temperature).

Attempts at the power-up fault
    Scratch copies of the netlists at tt, ss_3v0_m40 and ff_3v6_85 at 3.6 V and at ff,
    -40 C, core on the schematic, 100 ns ramp unless a ramp is named:

    - Every level cap to vcc at its old size, with Cc to gnd: 1.93 V on the quad after
      10 ns at tt, so the caps must outweigh the LO coupling caps on vlob. With Cc on
      vcc, C3 and C4 of 74 and 90 um read 1.47 and 1.18 V after 10 ns at tt. With Cc on
      gnd, which lets tin reach vcc sooner, 110 um caps read 1.30 V at tt and 1.40 V at
      ss_3v0_m40 after 10 ns and 1.44 V at ss_3v0_m40 after 3 ns, and 130 um caps 1.26
      V at ss_3v0_m40 after 10 ns.
    - Cc to gnd with Q11 left a diode: the OTA slews pgate past its final value while
      tin is held at vcc, so tin dropped 0.3 to 0.4 V under vref when the sources let
      go, and Q5 read 1.45 V at tt.
    - An OTA with three times the tail, loads and pair held Q5 to 1.38 V at tt but 1.44
      and 1.45 V at ss_3v0_m40 and at ff, -40 C, and five times to 1.33 V at tt. They
      cut the common-mode loop's margin from 76.4 to 60.8 and 49.7 deg at tt (probe
      between tcm and Ma's gate). Three times the tail and loads with the old pair held
      70.0 deg and read 1.47 to 1.48 V cold, and six times the tail 1.46 to 1.47 V.
      The OTA was left as it was.
    - An sg13_hv NMOS cascode in Q5's and Q8's collectors, gate on vlob and vcasb, held
      every device under 1.39 V through power-up, but its body effect puts Vgs near
      1.35 V, so Q5 rested at 0.14 to 0.29 V of Vce. Dropped.
    - Q5's collector fed from tinp and tinn through 20 kohm each, and Q8's collector on
      fl: Q8's collector current adds to Q5's, so Q5 rested saturated (0.02 V at
      ss_3v0_m40) and still reached 1.68 V when it was cut off during the recovery.
      Dropped.
    - A Vbe multiplier on Q11 without a bleed: when Q5 turns off, R13 and R14 carry no
      current and c5 rises to vcc, so Q5 read 2.0 to 2.2 V cold. The bleed keeps the
      multiplier's own current.

Substrate ties of the transconductor array
------------------------------------------

N+Activ out of reach of a substrate tie
    The kit's latch-up rule LU.b (SG13G2 layout rules, 7.2 Latch-up) allows no part of
    an N+Activ outside NWell further than 20 um from a substrate tie. In the TCA array
    each row of 34 um fingers had a 0.8 um tie row 1.7 um under it and the next one
    5.5 um over it, past the gate tracks, so the ties were 41.2 um apart and the middle
    1.2 um of every finger lay 20.6 um from both: 100 parts, one in each unit and dummy
    of the 10 by 10 array. The kit's deck flags an N+Activ shape only when no part of
    it comes within 20 um, so the sign-off DRC passed.

    Fix: tie diffusion (psd) now fills the gap between two rows, from 0.6 um over one
    row's fingers to 0.6 um under the next, clear of the thick oxide (TGO.b, 0.27 um)
    and the gate contacts (Cnt.e, 0.14 um), under the gate tracks and with its contacts
    in the gnd tie row as before. ``tools/tie_reach.py`` reads every part of N+Activ
    against the ties grown by a polygon inside the circle; on the drawn core of commit
    f895bfc the worst part lies 17.60 um from a tie, against 20.60 um on bfea06f.
    tests/test_tie_reach.py runs it on the core and on a copy with the diffusion taken
    out again, which it fails with the same 100 parts.

    The diffusion sits under the gate tracks, so ``make pex`` (f895bfc against bfea06f)
    gives gp and gn 7.3 fF more to gnd (2.036 to 2.044 pF) and g3p and g3n 6.5 fF more
    (1.160 to 1.166 pF), the same on both sides of each pair, and the wiring capacitance
    grows from 10528 to 10555 fF. The core's conversion gain (``signoff run
    signoff/balix_core.toml`` on f895bfc, extracted core) reads 0.754, 3.314 and -2.284
    dB at tt, ss_3v0_m40 and ff_3v6_85, the figures of the main sign-off run on commit
    3374f9d to the third decimal. The main sign-off run on commit 43ea5be reads every
    row as on 3374f9d, but the model's OIP3 - OP1dB, which moved by up to 0.11 dB
    (doc/runs.rst, sign-off run of the substrate tie diffusion).
