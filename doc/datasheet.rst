BALIX datasheet
===============

BALIX is a 2.4 GHz Gilbert upconverter for the transmit path of a WLAN radio on IHP
SG13G2. It takes a differential IF of 10 to 200 MHz from 100 ohm and a 2.42 GHz LO of
0 dBm per side, and delivers the wanted sideband at LO + IF into a 100 ohm differential
load. The IF is turned into current by a bias-offset MOS transconductor: two
cross-coupled hv NMOS pairs whose second pair takes the IF shifted down by the
gate-source drop VB of a level-shift follower, so that its transconductance stays near
2kVB over a wide swing. An npn13G2 quad commutates that current, a shunt-feedback TIA of
npn13G2 common-emitter stages turns it back into voltage, and emitter followers with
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
temperature                     -40 to 85 C
LO                              2.42 GHz, 0 dBm per side from 50 ohm, in antiphase
IF                              10 to 200 MHz, from 100 ohm differential
load                            100 ohm differential, 0.2 pF a side to ground
==============================  ====================================================

Electrical characteristics
--------------------------

Minimum and maximum are taken over the three sign-off corners, tt (3.3 V, 27 C),
ss_3v0_m40 (slow, 3.0 V, -40 C, worst-case resistors, capacitors and HBTs) and
ff_3v6_85 (fast, 3.6 V, 85 C, best case), and typical is tt. The source column says
whether a figure comes from the transistors with the drawn core extracted (extracted),
from the behavioural model (model), and which run made it:

- S1: ``signoff run signoff/balix.toml`` on commit 0b94881, the circuit of this release.
- S2: ``make model-check`` on commit 9dcfc98: the model bench and the im3 bench with
  60 mV tones at each corner, recorded in doc/runs.rst.
- S3: scratch runs of the im3 bench on commit 998bf68 (tones of 40 and 60 mV per side).

Conversion gain is the wanted sideband on the load over the differential IF voltage at
ifp and ifn.

====================================  ==============================  ======  ======  ======  =====  =============
Parameter                             Conditions                      Min     Typ     Max     Unit   Source
====================================  ==============================  ======  ======  ======  =====  =============
conversion gain                       20 MHz IF, 10 mV peak           -2.32   0.70    3.25    dB     extracted, S1
conversion gain from power-up         supply ramp, then 50 mV IF      -2.37   0.66    3.23    dB     extracted, S1
gain change                           IF for -12 dBm wanted           0.01    0.03    0.05    dB     extracted, S1
output 1 dB compression (OP1dB)       20 MHz IF                       -3.70   -2.60   -1.24   dBm    model, S2
OP1dB                                 20 MHz IF                       -3.99   -3.02   -1.77   dBm    extracted, S2
OIP3                                  tones at 15 and 25 MHz          9.77    11.16   13.12   dBm    model, S2
OIP3 - OP1dB                          lowest levels on the 3:1 slope  13.48   13.77   14.36   dB     model, S2
OIP3 - OP1dB                          from 40 and 60 mV tones         13.33   13.43           dB     extracted, S3
upper IM3                             60 mV tones per side            -46.33  -42.34  -39.12  dBc    extracted, S2
upper IM3                             60 mV tones per side            -45.96  -41.90  -39.45  dBc    model, S2
LO leakage below the wanted sideband  -22 dBm wanted, 16 samples, tt  31.52                   dB     extracted, S1
output return loss                    2.44 GHz, 100 ohm               15.32   16.24   17.16   dB     extracted, S1
highest npn13G2 Vce                   3.6 V, 100 mV IF per side       1.17    1.22    1.39    V      extracted, S1
supply power                          tt                                      88.8            mW     extracted, S1
TIA loop phase margin                 lower of differential and CM    73.0    73.1    74.9    deg    extracted, S1
replica loop phase margin                                             65.7    69.7    73.6    deg    extracted, S1
bias start-up                         10 ns supply ramp               2.3     3.5     5.3     us     extracted, S1
gain flatness                         10 to 200 MHz IF                0.84    1.02    1.30    dB     model, S2
model gain against transistors        20 MHz IF                       0.004   0.004   0.036   dB     model, S2
====================================  ==============================  ======  ======  ======  =====  =============

OIP3 - OP1dB on transistors from 40 and 60 mV tones has no ss_3v0_m40 figure, because
there the products rise at 4.3 dB per dB, off the 3:1 slope, so its maximum is left
blank. The LO leakage is the worst of the 16 samples at tt, and supply power is stated
at tt alone. The IM3 at the lowest
levels lies under the simulator's numerical floor on transistors, which is why the
main figure is read on the model. With a 1 ms supply ramp the bias has settled before
the ramp ends, and start-up reads 0 us.

Limits met and missed
---------------------

Every transistor row of the specification is met at the three corners with the core
extracted (S1). The model meets its agreement with the transistors within 0.5 dB at
every corner (S2). OIP3 - OP1dB, which the specification asks to be at least 14 dB on
the model, reads 13.77 dB at tt, 14.36 dB at ss_3v0_m40 and 13.48 dB at ff_3v6_85, so
it is missed at tt and ff_3v6_85 and stays open. The stretch rows (18 dB of OIP3 - OP1dB and 1 dB of flatness) are printed and gate
nothing.

Not characterised
-----------------

- Noise. ngspice has no periodic noise analysis and its devices are silent in a
  transient, so the noise of this switching circuit could only be estimated from
  ``.noise`` at a frozen LO phase. No such estimate has been made.
- A maximum IF input. The breakdown figure above is taken at 100 mV of IF per side,
  2 to 6 dB under OP1dB. Driven harder, the TIA pair's off collector rises toward vcc,
  and at ss_3v0_m40 and 3.6 V its Vce passes 1.5 V near 150 mV per side. Until a maximum
  IF is stated and met, the IF must stay at or under 100 mV per side.
- The TIA loop's phase margin at the ff_3v0_85 crossing, whose operating point did not
  converge on the extracted core.

Curves
------

The curves are drawn by ``make curves`` from the runs of ``make model-check`` (S2) and an
``output_match`` run at the three corners on the same source. ``make lo-leakage`` drew
the leakage histogram from its 16 samples on that source too (worst 31.52 dB, sample
14, as in S1), and ``make layout-png`` draws the layout.

.. figure:: linearity.png

   Wanted output and IM3 against IF level, model at the three corners, with the
   transistor points at tt.

.. figure:: if_response.png

   Conversion gain against IF frequency, model.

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
