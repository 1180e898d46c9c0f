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

The transistor rows are from `signoff run signoff/balix.toml` on commit 0b94881, the
circuit of this release, with the drawn core (balix_core, extracted by Magic through
signoff, capacitance only) simulated in place of its schematic and the other blocks on
the schematic. signoff labels them "met on the schematic" because the blocks around the
core are schematics. The schematic column is from the sign-off run of commit cd38169,
before the third cut of the TIA and followers. The model rows are from `make
model-check` on commit 9dcfc98, whose model bench fits model/balix.va to block runs
with the extracted core at each corner. The margin is the distance of the worst corner
from the limit. doc/datasheet.rst gives the same figures as a datasheet, with its curves.

| Row | Limit | Schematic tt / ss / ff | Extracted tt / ss / ff | Model tt / ss / ff | Margin | Status |
|---|---|---|---|---|---|---|
| function, whole circuit from power-up | >= -3 dB | 1.31 / 4.42 / -1.79 dB | 0.66 / 3.23 / -2.37 dB | | 0.63 dB | met |
| conversion gain, 20 MHz IF | >= -3 dB | 1.34 / 4.40 / -1.93 dB | 0.70 / 3.25 / -2.32 dB | 0.69 / 3.21 / -2.31 dB | 0.68 dB | met |
| compression at -12 dBm wanted | <= 1 dB | 0.03 / 0.02 / 0.05 dB | 0.03 / 0.01 / 0.05 dB | | 0.95 dB | met |
| OIP3 - OP1dB, tones at 15 and 25 MHz | >= 14 dB | | 13.43 / none / 13.33 dB (40 and 60 mV tones) | 13.77 / 14.36 / 13.48 dB | -0.52 dB | missed at tt and ff, pending |
| LO leakage, worst of 16 samples at -22 dBm wanted, tt | >= 30 dB | 33.25 dB | 31.52 dB (sample 14) | | 1.52 dB | met |
| output return loss at 2.44 GHz | >= 10 dB | 12.8 / 11.4 / 13.3 dB | 16.24 / 17.16 / 15.32 dB | | 5.32 dB | met |
| highest npn13G2 Vce at 3.6 V, 100 mV IF a side | <= 1.5 V | 1.20 / 1.36 / 1.17 V | 1.22 / 1.39 / 1.17 V | | 0.11 V | met at this drive |
| supply power, tt | <= 90 mW | 88.4 mW | 88.8 mW | | 1.2 mW | met |
| TIA loop phase margin | >= 45 deg | 73.9 / 75.0 / 74.5 deg | 73.1 / 74.9 / 73.0 deg | | 28.0 deg | met |
| replica loop phase margin | >= 45 deg | 69.7 / 73.6 / 65.7 deg | 69.7 / 73.6 / 65.7 deg | | 20.7 deg | met |
| bias start-up, 10 ns ramp (1 ms ramp reads 0) | <= 10 us | 3.5 / 5.3 / 2.3 us | 3.5 / 5.3 / 2.3 us | | 4.7 us | met |
| model gain against the transistors, 20 MHz | <= 0.5 dB | | | 0.004 / 0.036 / 0.013 dB | 0.46 dB | met |
| OIP3 - OP1dB, stretch | >= 18 dB | | | 13.77 / 14.36 / 13.48 dB | | printed |
| gain flatness 10 to 200 MHz, stretch | <= 1 dB | | | 1.02 / 1.30 / 0.84 dB | | printed |

The transistor OIP3 - OP1dB comes from scratch runs of the im3 bench on the netlists of
commit 998bf68 (the same circuit) with tones of 40 and 60 mV. At ss_3v0_m40 those two
levels rise at 4.3 dB per dB, so they give no 3:1 reading. The model reads OIP3 from
10 and 14 mV tones, where its products rise on the 3:1 slope, and agrees with the im3
bench within 0.43 dB of IM3 at 60 mV tones and 0.53 dB of OP1dB at every corner
(doc/runs.rst). The breakdown row holds at the bench's 100 mV of IF per side. Driven
harder, the TIA pair passes 1.5 V at ss_3v0_m40, and no maximum IF is stated yet.

The drawn core passes DRC in the kit's deck and LVS, and `signoff run
signoff/balix_core.toml` ends SIGNOFF PASS with its core_conversion_gain row and the
planted layout fault (M3 and M4 drains left uncrossed) caught by LVS. Its area is
0.306 mm2 and its wiring capacitance 10.1 pF (signoff figures, commit 2bef7eb). The
layout costs 0.45, 0.32 and 0.53 dB of conversion gain at tt, ss_3v0_m40 and
ff_3v6_85. In the extracted core self-heating is off in the npn13G2, because with it on
the operating point fails in most mismatch samples (design notes). The crossings ran on
commit 0b94881 and met every row they measured; the TIA loop's operating point did not
converge at ff_3v0_85 (signoff/pending). The main configuration carries two planted
circuit faults. A start-up pull-down on the wrong node is caught by bias_startup.
Output followers drawn with one emitter take the model's OIP3 - OP1dB at ss_3v0_m40
from 14.36 to 5.25 dB, but signoff counts that fault as pending, because im3_margin
already fails without it at tt and ff_3v6_85.
Everything that is not met or not built yet is listed in `signoff/pending`.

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
`model/balix.va` into `build/model/balix.osdi`, `make model-check` runs the model bench
and the im3 bench with 60 mV tones at the three corners side by side (about 40 minutes)
and writes their comparison into `doc/runs.rst`, and `make curves` then draws the
datasheet's curves into `doc/`.

The project needs these tools, which the machine image provides: ngspice, xschem,
OpenVAF, Magic, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, and
`signoff`. `signoff` is the
project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is listed in `signoff/pending`. The Python
packages (numpy, scipy, scikit-rf, matplotlib, pytest) are installed from PyPI into
`build/venv` by the build.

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
