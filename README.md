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

Every figure below is a schematic simulation (the leaf cells netlisted by xschem, with
junction areas and estimated wire loads) from the sign-off run of `.ci/run` on a clean
clone of commit cd38169, recorded in `doc/runs.rst`. The core is not yet drawn to match
the present circuit, so no row has run on an extracted layout, and the model is not
written. The margin is the distance of the worst corner from the limit.

| Row | Limit | tt | ss_3v0_m40 | ff_3v6_85 | Margin | Status |
|---|---|---|---|---|---|---|
| function, whole circuit from power-up | >= -3 dB | 1.31 dB | 4.42 dB | -1.79 dB | 1.21 dB | met (schematic) |
| conversion gain, 20 MHz IF | >= -3 dB | 1.50 dB | 4.56 dB | -1.76 dB | 1.24 dB | met (schematic) |
| compression at -12 dBm wanted | <= 1 dB | 0.03 dB | 0.02 dB | 0.05 dB | 0.95 dB | met (schematic) |
| LO leakage, worst of 16 samples at -22 dBm wanted | >= 30 dB | 27.7 dB | | | -2.3 dB | missed (schematic), open |
| output return loss at 2.44 GHz | >= 10 dB | 12.8 dB | 11.4 dB | 13.3 dB | 1.4 dB | met (schematic) |
| highest npn13G2 Vce at 3.6 V | <= 1.5 V | 1.20 V | 1.37 V | 1.17 V | 0.13 V | met (schematic) |
| supply power | <= 90 mW | 88.4 mW | | | 1.6 mW | met (schematic) |
| TIA loop phase margin | >= 45 deg | 73.9 deg | 75.0 deg | 74.5 deg | 28.9 deg | met (schematic) |
| replica loop phase margin | >= 45 deg | 69.7 deg | 73.6 deg | 65.7 deg | 20.7 deg | met (schematic) |
| bias start-up, 10 ns and 1 ms ramps | <= 10 us | 3.5 us | 5.3 us | 2.3 us | 4.7 us | met (schematic) |
| OIP3 - OP1dB, transistors (make im3) | >= 14 dB | 13.4 dB | 13.3 dB | 10.7 dB | -3.3 dB | missed, on the second-cut TIA with the first core; the row itself is judged on the model, not written |
| model against transistors | <= 0.5 dB | | | | | open, no model |

LO leakage reads 32.4 dB in the worst of 16 samples with the reworked core and the
first-cut TIA, and 27.7 dB on the present circuit, where one sample sits 7 dB under the
rest. The design notes give the attempts and the cause. With mismatch off, the function
bench reads the LO 74 dBc under the wanted sideband at tt (`make run` on commit 57f5482, schematic). The spectrum is
`doc/spectrum_tt.png`, which `make run` writes as `build/spectrum_tt.png` with
`balix_meas/plot.py`. Everything that is not met or not built yet is listed in
`signoff/pending`.

`make im3` runs the two-tone IM3 and OP1dB bench on transistors at the three corners (two
at a time, about 30 minutes) and writes its table into `doc/runs.rst`. It has not run on
the present circuit.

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
of the project).

The project needs these tools, which the machine image provides: ngspice, xschem, the IHP
SG13G2 PDK under `$PDK_ROOT`, Python 3 with venv, and `signoff`. `signoff` is the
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

- Every npn13G2 is simulated with self-heating on. Some benches reach their operating
  point only through ngspice's transient fallback at some corner, which signoff notes.
  Each bench checks that the quad's vlob is biased.
- The simulator options carry `rshunt=1e10`, without which the whole circuit's operating
  point falls back to ngspice's transient operating point.
- Sinks and mirrors are kit devices with `m`. M1 to M4 of the TCA are 16 separate unit
  instances each, and the follower units M5 and M6 are 4 each, so that their length
  errors average as the LO leakage budget assumes. Every npn13G2 of the quad and its
  cascode is a separate Nx=1 instance, because the kit draws the area per instance.

## Documents

- `doc/design_review.rst`: the review findings and the runs that cover them
- `doc/design_notes.rst`: design failures met, with cause and fix
- `doc/runs.rst`: the results of the make targets and the CPU time of each bench
