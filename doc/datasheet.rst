BALIX datasheet
===============

BALIX is a 2.4 GHz Gilbert upconverter for the transmit path of a WLAN radio on IHP
SG13G2. It takes a differential IF of 10 to 200 MHz from 100 ohm and a 2.42 GHz LO of
0 dBm per side, and delivers the wanted sideband at LO + IF into a 100 ohm differential
load. The IF is turned into current by a bias-offset MOS transconductor: two
cross-coupled hv NMOS pairs whose second pair takes the IF shifted down by the
gate-source drop VB of a level-shift follower, so that its transconductance stays near
2kVB over a wide swing. An npn13G2 quad commutates that current, a shunt-feedback TIA of
npn13G2 common-emitter stages, each collector clamped to the tail by a Vbe multiplier,
turns it back into voltage, and emitter followers with
28 ohm back-termination drive the load. A beta-multiplier bias block with a replica of
the transconductor sets every current. The output holds both sidebands with equal
weight, and the image at LO - IF is left to the filter that follows.

Block diagram
-------------

::

              vcc ──────┬───────────────┬─────────────┬────────────┐
                   ┌────┴─────┐    ┌────┴────┐   ┌────┴────┐  ┌────┴─────┐
   ifp ─┤├─┬──────►│   TCA    ├───►│ cascode ├──►│  TIA    ├─►│ emitter  ├──► rfp
   ifn ─┤├─┘       │ M1 to M6 │ qe │ + quad  │tin│ CE pair │  │followers ├──► rfn
                   └────┬─────┘    └────┬────┘   │ Rf rsil │  │ 28 ohm   │
                        │               │        └────┬────┘  └────┬─────┘
   lop/lon ─┤├── attenuator ────────────┘             │            │
          balix_bias: nbias, replica (ntail, vifcm)   nref (Vbe ratios) for TIA and sinks

Pins
----

=========  =========  =======================================================================
Pin        Type       Function
=========  =========  =======================================================================
vcc        supply     3.0 to 3.6 V
gnd        supply     ground and substrate
ifp, ifn   input      IF, AC coupled inside and biased from vifcm, from 100 ohm differential
lop, lon   input      LO, AC coupled inside, 50 ohm a side
rfp, rfn   output     wanted sideband, 100 ohm differential load with up to 0.2 pF a side
=========  =========  =======================================================================

Operating conditions
--------------------

==============================  ====================================================
Condition                       Range
==============================  ====================================================
supply                          3.0 to 3.6 V
supply ramp                     linear from 0 V, 10 ns or longer
temperature                     -40 to 85 C
LO                              2.42 GHz, 0 dBm per side from 50 ohm, in antiphase
IF                              10 to 200 MHz, from 100 ohm differential
maximum IF                      310 mV open-circuit peak per side at the three sign-off
                                corners, 190 mV over the whole range (see below)
load                            100 ohm differential, 0.2 pF a side to ground
==============================  ====================================================

The maximum IF is the open-circuit peak voltage of each 50 ohm half of the 100 ohm
source, the level that the breakdown bench drives. The pins carry less: a little less at
20 MHz, and much less toward 200 MHz, where the source's 50 ohm a side and the
transconductor's input capacitance form a pole near 64 MHz (design review, DR23). A level
set at ifp and ifn instead of at the source overdrives the circuit, most of all at high IF.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the three sign-off corners, tt (3.3 V, 27 C),
ss_3v0_m40 (slow, 3.0 V, -40 C, worst-case resistors, capacitors and HBTs) and
ff_3v6_85 (fast, 3.6 V, 85 C, best case), and typical is tt. The source column says
whether a figure comes from the transistors with the drawn core extracted (extracted),
from the behavioural model (model), and which run made it:

- A: ``signoff run signoff/balix.toml`` on the netlists of commit 3374f9d, the circuit of
  this release, with its model bench.
- B: ``make im3`` on commit 3374f9d.
- C: ``make model-check`` on commit 3374f9d, the model at every level of B.
- D: ``make card`` on commit 3374f9d.
- E: ``signoff run signoff/balix.toml`` on commit 43ea5be, run by ``.ci/run`` on a clean
  clone, with the core of this release.

Each run is recorded in doc/runs.rst. The core of this release has substrate tie
diffusion between the transconductor rows that the core of A to D lacks (commit
f895bfc; design notes, substrate ties of the transconductor array). It adds 6.5 to 7.3
fF to each gate track of 1.16 to 2.04 pF. E reads every row that the table takes from A
as A does, to the table's precision, but the model's OIP3 - OP1dB, whose rows come from
E. B, C and D were not run again on it.

Conversion gain is the wanted sideband on the load over the differential IF voltage at
ifp and ifn. Figures marked "card" are computed with an npn13G2 outside the range that
its model card states (at the OP1dB peak the TIA pair saturates to 0.31 V of Vce at
ff_3v6_85, and the cascode carries 1.15 times the card's current at ss_3v0_m40, D).

======================================  ================================  ======  ======  ======  =====  ==================
Parameter                               Conditions                        Min     Typ     Max     Unit   Source
======================================  ================================  ======  ======  ======  =====  ==================
conversion gain                         20 MHz IF, 10 mV peak             -2.28   0.75    3.31    dB     extracted, A
conversion gain from power-up           supply ramp, then 50 mV IF        -2.34   0.72    3.28    dB     extracted, A
gain change                             IF for -12 dBm wanted             0.01    0.03    0.05    dB     extracted, A
output 1 dB compression (OP1dB)         20 MHz IF                         -4.02   -3.22   -2.90   dBm    extracted, B, card
OP1dB                                   20 MHz IF                         -3.88   -3.08   -2.61   dBm    model, A
OIP3                                    3:1 reading, 15 and 25 MHz tones  9.88    11.28   14.23   dBm    extracted, B
OIP3 - OP1dB                            3:1 reading                       13.89   14.50   17.12   dB     extracted, B, card
OIP3 - OP1dB                            tones 10 dB under OP1dB           12.33   13.36   14.81   dB     extracted, B, card
OIP3 - OP1dB                            3:1 reading                       13.37   14.02   15.92   dB     model, E
OIP3 - OP1dB                            tones 10 dB under OP1dB           11.96   12.71   13.51   dB     model, E
LO leakage below the wanted sideband    -22 dBm wanted, 16 samples, tt    32.20                   dB     extracted, A
output return loss                      2.44 GHz, 100 ohm                 15.33   16.25   17.17   dB     extracted, A
highest npn13G2 Vce                     3.6 V, 310 mV open-circuit IF     1.386   1.423   1.452   V      extracted, A
                                        per side
highest npn13G2 Vce from power-up       ramp to 3.6 V, 10 ns to 1 ms      1.202   1.202   1.291   V      extracted, A
supply power                            tt                                        89.0            mW     extracted, A
TIA loop phase margin                   lower of differential and CM      71.7    71.7    73.4    deg    extracted, A
replica loop phase margin                                                 65.7    69.7    73.6    deg    extracted, A
start-up time                           10 ns supply ramp, until the      2.3     3.5     5.3     us     extracted, A
                                        supply current stays within
                                        2 % of its final value
gain flatness                           10 to 200 MHz IF, model alone,    0.83    1.01    1.29    dB     model, A
                                        not the circuit (below)
model gain against transistors          20 MHz IF                         0.008   0.008   0.040   dB     model, A
======================================  ================================  ======  ======  ======  =====  ==================

The LO leakage is the worst of the 16 samples at tt, and supply power is stated at tt
alone. The power-up Vce is the highest of any npn13G2 from the end of a linear supply
ramp until the circuit has settled, with the LO and IF idle, taken at its worst over
ramps of 10 ns, 100 ns, 300 ns, 1 us and 1 ms at each corner's process and temperature;
it reads 1.284 V at ff, 3.6 V, -40 C and at most 1.328 V for ramps of 3 to 500 ns
(doc/runs.rst). The start-up time runs from the end of a 10 ns supply ramp until the
supply current stays within 2 % of its final value. The bias current itself settles
within 0.1 us (0.076 to 0.096 us, A), and the supply current is the slower of the two; the
bench reads no other node, so the figure does not say when every node has settled. With a
1 ms supply ramp the circuit has settled before the ramp ends, and the start-up time
reads 0 us. OIP3 depends on the tone level, because the followers and the TIA are soft
class-A stages: doc/runs.rst gives OIP3 from each level, and the linearity curve below
shows the IM3 product against IF level.

Limits met and missed
---------------------

Every transistor row of the specification is met at the three corners with the core
extracted (A), and no npn13G2 passes 1.5 V after a supply ramp to 3.6 V. The model's gain
agrees with the transistors' within 0.5 dB at every corner (A). OIP3 - OP1dB, which the
specification asks to be at least 14 dB on the model, reads 14.02 dB at tt, 15.92 dB at
ss_3v0_m40 and 13.37 dB at ff_3v6_85 (E), so it is missed at ff_3v6_85 and stays open.
At tt it is met by 0.02 dB, where A, on the core without the tie diffusion, read 13.92
dB: 6.5 to 7.3 fF on each gate track moved the model's figure by up to 0.11 dB, more
than that margin. On transistors the 3:1 reading gives 14.50, 17.12 and 13.89 dB (B), so it is missed
at ff_3v6_85 by 0.11 dB, and 10 dB under OP1dB a tone the difference is 13.36, 14.81 and
12.33 dB. The model's IM3 agrees with the transistors' within 0.51 dB at ff_3v6_85 and at
tt, but for the lower product at 10 mV (1.18 dB low), and reads 1.8 to 2.9 dB high at
ss_3v0_m40 (C), so there the model understates the figure. The stretch rows (18 dB of OIP3 -
OP1dB and 1 dB of flatness) are printed and gate nothing.

The gain flatness is the model's figure, and the model does not describe the circuit at
high IF. On transistors the gain over the voltage at ifp and ifn rises steeply toward
200 MHz IF, because the long transconductor devices pass the IF to the quad as channel
displacement current above their transit frequency, which lies inside the IF band. The
model has no such path, so on transistors the 1 dB flatness stretch row fails by far
more than the model's figure shows. This comes from conversion runs at 20, 100 and 200 MHz IF recorded
in the design review of the BALIX plan (review of the model and the clamps, model at high
IF); no run of the project records the transistors' gain against IF frequency.

The highest Vce holds under 1.5 V at the maximum IF of 310 mV open-circuit per side at
the three sign-off corners. At the crossings of the ranges, cold with best-case
resistors, the clamps' level rises, and the TIA pair passes 1.5 V from about 200 mV
open-circuit per side (1.590 V at 310 mV at ss_3v0_m40_rc_bcs, extracted core, breakdown
bench on commit 4032988, doc/runs.rst). Over the whole range the IF must therefore stay
under about 190 mV open-circuit per side, under the IF of OP1dB at ff_3v6_85 (219 mV, D).

Not characterised
-----------------

- Noise. ngspice has no periodic noise analysis and its devices are silent in a
  transient, so the noise of this switching circuit could only be estimated from
  ``.noise`` at a frozen LO phase. No such estimate has been made.
- The conversion gain against IF frequency on transistors.
- The TIA loop's phase margin at the ff_3v0_85 crossing, whose operating point did not
  converge on the extracted core.

Curves
------

The curves are drawn by ``make curves`` from the runs of ``make im3`` (B) and ``make
model-check`` (C) and an ``output_match`` run at the three corners on commit 3374f9d.
``tools/lo_hist.py`` drew the leakage histogram from the 16 samples of A (worst 32.20 dB,
sample 6), and ``make layout-png`` draws the layout.

.. figure:: linearity.png

   Wanted output and the larger IM3 product against IF level, model at the three
   corners, with the transistor points at tt.

.. figure:: if_response.png

   Conversion gain against IF frequency, model alone; the circuit's gain is not flat
   (Limits met and missed).

.. figure:: output_match.png

   Output return loss against frequency, extracted core.

.. figure:: lo_leakage_hist.png

   LO leakage of the 16 mismatch samples at tt, extracted core.

.. figure:: balix_core_layout.png

   The drawn core: transconductor array, quad and cascode rows, bias and LO paths.

Behavioural model
-----------------

model/balix.va is the Verilog-A model of the whole IP, with the same pins as the
circuit. ``make model`` compiles it with OpenVAF into build/model/balix.osdi, which
ngspice loads with ``pre_osdi`` (or an ``osdi`` line in .spiceinit). The model bench
fits its parameters at each corner and leaves them as a ``.model balix_model balix``
card in model_card.spice of its run folder (build/signoff/balix/spec/model/CORNER for
the sign-off). A card holds for its own corner only, for the LO and load above, and for
IF levels up to about 6 dB past OP1dB. The model draws the supply current of its corner
as a constant and keeps the followers' DC level at its outputs.

====================  ===========================================================
Model part            Behaviour
====================  ===========================================================
IF coupling           series coupling capacitor, gate capacitance with its series
                      resistance, bias resistor to AC ground
transconductor        square law with a smooth turn-on and mobility reduction, M1
                      and M2 at overdrive a0 + vb, M3 and M4 at a0 behind the
                      followers' gain, pole and zero
quad                  sideband current alpha tanh(vLO / vsw) times the pair's current,
                      plus a fitted LO feedthrough
TIA and followers     a pole, then two soft stages, each g x = y + a atanh(y / Y) + c y³
output                the followers' EMF behind rout a side
====================  ===========================================================
