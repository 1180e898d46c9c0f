# BALIX

BALIX is a 2.4 GHz Gilbert upconverter IP for the transmit path of a WLAN radio on IHP
SG13G2. A 20 MHz differential IF is turned into current by a bias-offset MOS
transconductor (TCA), commutated by an npn13G2 quad at the 2.42 GHz LO, turned back into
voltage by a shunt-feedback TIA and driven into 100 ohm differential by emitter
followers. The wanted sideband is LO + IF at 2.44 GHz. The TCA is what sets BALIX apart:
two cross-coupled MOS pairs offset by the gate-source drop VB of a level-shift follower,
so that the transconductance stays at 2kVB over a wide swing and OIP3 can sit well above
OP1dB. A beta-multiplier bias generator with a TCA replica feeds every block.

```
          vcc ───────────────┬──────────────────────┬──────────────┐
                       ┌─────┴─────┐          ┌─────┴─────┐   ┌────┴─────┐
 ifp ─┤├─┐  ┌───────┐  │ npn quad  │ tinp/n   │ TIA: CE   │   │ emitter  │ rfp
 ifn ─┤├─┴─►│  TCA  ├─►│ Q1-Q4     ├─────────►│ npn + Rf  ├──►│ followers├──► 100 ohm diff
            │M1..M6 │qe│           │          │ (rsil)    │   │ + series │ rfn  0.2 pF/side
            └───┬───┘  └─────┬─────┘          └─────┬─────┘   └────┬─────┘
 lop/lon ─┤├── 50 ohm ──────►┘ bases at vlob        │              │
            nbias, vifcm from balix_bias; vlob and the cascode base made in the quad; nref in the TIA
```

## Results

The extracted column has the drawn core (balix_core, extracted by Magic through signoff,
capacitance only) simulated in place of its schematic and the other blocks on the
schematic, which is why signoff labels such rows "met on the schematic". The runs are:

- A: `signoff run signoff/balix.toml` on the netlists of commit 3374f9d, the circuit of
  this release, with its model bench (doc/runs.rst, sign-off run of the power-up change).
- B: `make im3` on commit 3374f9d, OIP3 read on the 3:1 asymptote (doc/runs.rst).
- C: `make model-check` on commit 3374f9d, the model at every level of B (doc/runs.rst).
- D: the sign-off run of commit cd38169, before the third cut of the TIA and followers
  (schematic column).
- E: `signoff run signoff/balix.toml` on commit 43ea5be by `.ci/run` on a clean clone,
  with the substrate tie diffusion in the core (doc/runs.rst, sign-off run of the
  substrate tie diffusion). It reads every row of A as A does at this table's precision,
  but the model's OIP3 - OP1dB, which the table takes from E.

The margin is the distance of the worst corner from the limit.

| Row | Limit | Schematic tt / ss / ff (D) | Extracted tt / ss / ff | Model tt / ss / ff (A unless named) | Margin | Status |
|---|---|---|---|---|---|---|
| function, whole circuit from power-up | >= -3 dB | 1.31 / 4.42 / -1.79 dB | 0.72 / 3.28 / -2.34 dB (A) | | 0.66 dB | met |
| conversion gain, 20 MHz IF | >= -3 dB | 1.34 / 4.40 / -1.93 dB | 0.754 / 3.314 / -2.284 dB (A) | 0.746 / 3.274 / -2.275 dB | 0.72 dB | met |
| compression at -12 dBm wanted | <= 1 dB | 0.03 / 0.02 / 0.05 dB | 0.03 / 0.01 / 0.05 dB (A) | | 0.95 dB | met |
| OIP3 - OP1dB, tones at 15 and 25 MHz | >= 14 dB | | 14.50 / 17.12 / 13.89 dB (B) | 14.02 / 15.92 / 13.37 dB (E) | -0.63 dB | missed at ff on the model, pending; met at tt by 0.02 dB |
| LO leakage, worst of 16 samples at -22 dBm wanted, tt | >= 30 dB | 33.25 dB | 32.20 dB, sample 6 (A) | | 2.20 dB | met |
| output return loss at 2.44 GHz | >= 10 dB | 12.8 / 11.4 / 13.3 dB | 16.25 / 17.17 / 15.33 dB (A) | | 5.33 dB | met |
| highest npn13G2 Vce at 3.6 V, 310 mV open-circuit IF per side | <= 1.5 V | | 1.423 / 1.452 / 1.386 V (A) | | 0.048 V | met at the three corners; 1.590 V at the ss_3v0_m40_rc_bcs crossing, pending |
| highest npn13G2 Vce after a supply ramp to 3.6 V, 10 ns to 1 ms, LO and IF idle | <= 1.5 V | | 1.202 / 1.291 / 1.231 V (A) | | 0.209 V | met |
| the same at ff, 3.6 V, -40 C | <= 1.5 V | | 1.284 V (A) | | 0.216 V | met |
| supply power, tt | <= 90 mW | 88.4 mW | 88.97 mW (A) | | 1.03 mW | met |
| TIA loop phase margin | >= 45 deg | 73.9 / 75.0 / 74.5 deg | 71.7 / 73.4 / 72.0 deg (A) | | 26.7 deg | met |
| replica loop phase margin | >= 45 deg | 69.7 / 73.6 / 65.7 deg | 69.7 / 73.6 / 65.7 deg (A) | | 20.7 deg | met |
| start-up: from the end of a 10 ns ramp until the supply current stays within 2 % of its final value (1 ms ramp reads 0) | <= 10 us | 3.5 / 5.3 / 2.3 us | 3.5 / 5.3 / 2.3 us (A) | | 4.7 us | met |
| model gain against the transistors, 20 MHz | <= 0.5 dB | | | 0.008 / 0.040 / 0.009 dB | 0.46 dB | met |
| OIP3 - OP1dB, stretch | >= 18 dB | | | 14.02 / 15.92 / 13.37 dB (E) | | printed |
| gain flatness 10 to 200 MHz, stretch, the model's figure | <= 1 dB | | | 1.01 / 1.29 / 0.83 dB | | printed; the circuit is not flat (below) |

The specification asks for OIP3 - OP1dB on the model. The transistor figure beside it
is the im3 bench's 3:1 reading from the lowest pair of levels 3 dB apart whose products
stand 10 dB over the bench's measured floor, with its reading at 10 dB under OP1dB a tone
in doc/runs.rst. The model reads its own two-tone sweep by the same rule. Its IM3 agrees
with the transistors' within 0.51 dB at ff_3v6_85 and at tt at every level of the im3
runs, but for the lower product at 10 mV at tt (1.18 dB low), and reads 1.8 to 2.9 dB
high at the levels of the 3:1 reading at ss_3v0_m40 (C, signoff/pending). Past OP1dB the
TIA pair steers, and each collector now has a Vbe-multiplier clamp to the tail, which
holds every npn13G2 under 1.5 V at the three corners up to the datasheet's maximum IF of
310 mV open-circuit per side. Every IF level in this section is the open-circuit peak of
each 50 ohm half of the 100 ohm source; the pins carry less, and much less toward
200 MHz IF. The clamps cost 0.77 dB of IM3 at 40 mV tones at tt and lower OP1dB at
ss_3v0_m40. At the OP1dB peak the TIA pair saturates to 0.31 V of Vce, under the model
card's 0.4 V, at tt and ff_3v6_85, and the cascode carries 1.15 times the card's current
at ss_3v0_m40 (the card bench, `make card`, commit 3374f9d), so OP1dB and the figures
built on it are computed with a device outside its card.

The gain flatness row is the model's figure, and the model does not describe the circuit
at high IF. On transistors the gain over the voltage at ifp and ifn rises steeply toward
200 MHz IF, because the long TCA devices pass the IF to the quad as channel displacement
current above their transit frequency, which lies inside the IF band. So the flatness
stretch row fails on transistors. This comes from conversion runs at 20, 100 and 200 MHz
IF recorded in the design review of the BALIX plan (review of the model and the clamps);
no run of the project records the transistors' gain against IF frequency.

The drawn core passes DRC in the kit's deck and LVS, and `signoff run
signoff/balix_core.toml` ends SIGNOFF PASS with its core_conversion_gain row and the
planted layout fault (M3 and M4 drains left uncrossed) caught by LVS. Its area is
0.368 mm2 and its wiring capacitance 10.6 pF (signoff figures, commit f895bfc). The
kit's latch-up rule LU.b is also read part by part, which the kit's deck does not do:
no part of an N+Activ outside NWell lies more than 17.60 um from a substrate tie, under
the limit of 20 um (`tools/tie_reach.py` in the tests, commit f895bfc). The substrate
tie diffusion between the transconductor rows that brings this about came after run A
and is in run E. The
layout costs 0.45, 0.32 and 0.53 dB of conversion gain at tt, ss_3v0_m40 and
ff_3v6_85. In the extracted core self-heating is off in the npn13G2, because with it on
the operating point fails in most mismatch samples (design notes). The crossings ran on
commit 0b94881 and met every row they measured, but the TIA loop's operating point did not
converge at ff_3v0_85. With the clamps, the breakdown bench at the crossings (extracted core,
commit 4032988) reads 1.541 V
at ff_3v6_m40 and 1.590 V at ss_3v0_m40_rc_bcs at 310 mV of open-circuit IF, because the
clamp level spreads with temperature and resistor corner, so the maximum IF holds over the
whole range only up to about 190 mV open-circuit per side (signoff/pending). The main
configuration carries two planted circuit faults. A start-up pull-down on the wrong node is caught by bias_startup.
Output followers drawn with one emitter take the model's OIP3 - OP1dB at ss_3v0_m40
from 14.36 to 5.25 dB (before the clamps), but signoff counts that fault as pending,
because im3_margin already fails without it at ff_3v6_85 (E).
Everything that is not met or not built yet is listed in `signoff/pending`.

Every npn13G2 stays at or under 1.5 V from the end of a supply ramp to 3.6 V. The
powerup rows ramp vcc linearly in 10 ns, 100 ns, 300 ns, 1 us and 1 ms with the LO and
IF idle, and `signoff sim` of the same bench at 3 to 500 ns reads at most 1.328 V at
ss_3v0_m40 (doc/runs.rst, power-up breakdown). The quad's level caps return to vcc, so
vlob rises with the supply, the TIA's common-mode compensation cap returns to gnd, so
the PMOS sources are on when the bias comes up, and Q5's collector sits under a 1.4 Vbe
multiplier.

## Setting up and running

Two commands do all the set-up on a fresh machine, from the repository root:

| Command | What it does |
|---|---|
| `make run` | the main job: builds the netlists, runs the whole circuit at the typical corner from power-up, prints the wanted sideband, image and LO levels and writes the output spectrum to `build/spectrum_tt.png` |
| `make test` | builds the Python environment and the netlists and runs the measurement tests (pytest); this is what `.ci/run` calls |

`make signoff` runs the sign-off on `signoff/balix.toml` and prints `signoff/pending`.
The design-review runs are make targets whose results are kept in `doc/runs.rst`:
`make tca-dc` (DC sweep of balix_tca at the three corners), `make oppoint` (headroom at
the three corners), `make replica-loop` (replica loop margin at the three corners),
`make lo-leakage` (the 16 LO leakage samples as a list and `doc/lo_leakage_hist.png`),
`make offset-split` (the input offset of one TCA sample split over its device groups)
and `make dr3` (LO leakage with mismatch off, then with a planted input offset in a copy
of the project). `make gds` draws the core in Magic into `build/gds/balix_core.gds`, `make pex`
extracts it through signoff into the netlist that both configurations simulate, `make
layout-png` redraws `doc/balix_core_layout.png`, and `make crossings` runs the shortest
benches once at the crossings of `tools/crossings.toml`. `make model` compiles
`model/balix.va` into `build/model/balix.osdi`. `make im3` runs the two-tone bench on
transistors at the three corners (about an hour with `IM3_CORNERS=3 IM3_JOBS=2` on 6
cores), `make card` holds every npn13G2 against its model card at rest and at OP1dB,
`make model-check` then runs the model bench and the model at every level of the im3
runs, and `make curves` draws the datasheet's curves into `doc/`. Each writes its table
into `doc/runs.rst`.

The project needs these tools, which the machine image provides: ngspice, xschem,
OpenVAF, Magic, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, and
`signoff`. `signoff` is the
project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. The Python
packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed from PyPI into
`build/venv` by the build, and `.ci/run` installs make, rsync and patch from apt where
the machine lacks them.

## Ports

| Cell | Ports as built | Note |
|---|---|---|
| balix | vcc gnd ifp ifn lop lon rfp rfn | the whole IP |
| balix_open | as balix, plus outp outn fbp fbn ntail ntaildrv | balix with its two feedback loops brought out for the loop benches; balix ties each pair |
| balix_core | vcc gnd gp gn lop lon nbias tinp tinn | TCA and quad, the drawn part; vlob and the cascode base are made in the quad |
| balix_bias | vcc gnd nbias ntail vifcm ntaildrv | ntail is the gate of the vifcm follower; ntaildrv is the replica loop's driving end, tied to ntail above |
| balix_ifin | gnd ifp ifn vifcm gp gn | IF coupling caps and bias resistors, in balix_open and not drawn, because they set no matching |
| balix_tca | vcc gnd gp gn nbias qep qen | sources grounded, no tail sink |
| balix_quad | vcc gnd nbias lop lon qep qen tinp tinn | quad, cascode, LO attenuator, vlob and cascode base |
| balix_tia | vcc gnd tinp tinn nbias outp outn fbp fbn nref | tinp and tinn reach the CE bases through coupling caps, and Rf runs from fbp to the base, so the loop can be opened; an OTA on the PMOS sources holds tinp and tinn at vcc - 0.5 V; nref is the Vbe-scaled sink line of the TIA and the followers |
| balix_outbuf | vcc gnd inp inn nbias rfp rfn | nbias takes nref from balix_tia |

Leaf cells are xschem schematics in `cells/`, netlisted into `build/netlist/` by the
build. `netlist/balix_core.spice` and `netlist/balix.spice` are written by hand. Benches
are plain ngspice decks in `benches/`, and the measurements are the Python package
`balix_meas` (its own README lists the record formats).

## Simulation notes

- Every npn13G2 outside the extracted core is simulated with self-heating on. Some benches reach their operating
  point only through ngspice's transient fallback at some corner, which signoff notes.
  Each bench checks that the quad's vlob is biased.
- The simulator options carry `rshunt=1e10`, without which the whole circuit's operating
  point falls back to ngspice's transient operating point.
- Sinks and mirrors are kit devices with `m`. M1 to M4 of the TCA are 16 separate unit
  instances each, and the follower units M5 and M6 are 4 each, so that their length
  errors average as the LO leakage budget assumes. Every npn13G2 of the quad and its
  cascode is a separate Nx=1 instance, because the kit draws the area per instance.

## Documents

- `doc/datasheet.rst`: the datasheet, with its curves
- `doc/design_review.rst`: the review findings and the runs that cover them
- `doc/design_notes.rst`: design failures met, with cause and fix
- `doc/runs.rst`: the results of the make targets and the CPU time of each bench
