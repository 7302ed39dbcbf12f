# upmixer

upmixer is the transmit I/Q upconversion mixer of the 2.4 GHz radio in a low-power
microcontroller, built in SKY130 with 1.8 V devices only. It takes I and Q baseband from 1 to
20 MHz, DC-coupled at 1.1 V common mode, and a differential LO from 2.400 to 2.4835 GHz, and it
drives the upper sideband differentially into 300 fF per side. Two double-balanced Gilbert
cells sum their currents into one shared tank, so image rejection of at least 30 dB is reached
at every corner without trim. The mixer wakes from power-down in under 500 ns, and two static
pins select enable (EN) and the high-gain or low-power range (HG). Both Gilbert cells with their
tail mirrors are drawn in Magic as one common-centroid core. A Verilog-A model, fitted to block
runs at each corner, carries image rejection across the band, and doc/datasheet.rst is the
user's datasheet.

```
 LOP ─┐   ┌──────────────────┐ li± ┌────────┐ loi± ┌──────────────────────┐
 LON ─┴──▶│ qgen: AC couple, │────▶│ lobuf I│─────▶│ iqcore               │ tank±
          │ 1-stage RC-CR    │ lq± ┌────────┐ loq± │ Gm_I ─▶ quad_I ──┐   │──┬──▶ outbuf ─▶ RFP/RFN
          └──────────────────┘────▶│ lobuf Q│─────▶│ Gm_Q ─▶ quad_Q ──┴───│  │    (SF pair)   300 fF/side
 BBIP/BBIN, BBQP/BBQN (1.1 V cm) ─────────────────▶│ tails: mirror legs   │  ├── tank: MIM + poly R
 IREF (50 uA) ─▶ bias: reference diode, EN/HG decode, leg switches ───────▶│  └── coil: 5 nH, CT to VDD
 EN, HG ───────▶ (vbn_a, vbn_b, vb_lo)           every tail is a mirror leg
```

## Results

Every figure below comes from `signoff run`, the run that `make check` and CI make. It
simulates the whole mixer as transistors with iqcore extracted from its layout (wiring
capacitance only) and every other block as its schematic. signoff/upmixer.toml holds the rows of
the specification, and signoff/iqcore.toml checks the drawn core alone (DRC, LVS, extraction and
its image rejection inside the otherwise schematic mixer). "Extracted core" in the source column
means this mixed netlist. Results are the worst over the corners that each row names.

| Figure | Limit | Result | Corner | Source | Run, bench |
|---|---|---|---|---|---|
| Image rejection, HG, every corner | at least 30 dB | 36.51 dB | ff_hot | extracted core | signoff/iqcore.toml and signoff/upmixer.toml, ssb |
| Image rejection at tt, both ranges | at least 30 dB | 68.29 dB | tt, HG | extracted core | signoff/upmixer.toml, ssb |
| Image rejection, both ranges, every corner | at least 30 dB | 36.51 dB | ff_hot, HG | extracted core | signoff/upmixer.toml, ssb |
| Image rejection over 1 to 20 MHz and 2.400 to 2.4835 GHz, HG | at least 30 dB | 35.60 dB (2.400 GHz, 1 MHz) | ff_hot | model | signoff/upmixer.toml, band |
| Model gain less transistor gain | within 0.5 dB | -0.024 to 0.164 dB | ss_cold, LP | model and extracted core | signoff/upmixer.toml, model |
| Carrier suppression, worst of 20 seeds | at least 20 dBc | 28.78 dBc | tt, HG, seed 11 | extracted core | signoff/upmixer.toml, ssb |
| Conversion gain, HG | at least -6 dB | -4.25 dB | ss_hot | extracted core | signoff/upmixer.toml, ssb |
| Conversion gain, LP | at least -12 dB | -9.81 dB | ss_hot | extracted core | signoff/upmixer.toml, ssb |
| Gain at 30 mV less gain at 150 mV, HG | within 1 dB | 0.089 dB | ff_hot | extracted core | signoff/upmixer.toml, compress |
| Wake-up to within 1 dB of final amplitude | at most 500 ns (stretch 200 ns) | 32.4 ns | ss_hot, HG | extracted core | signoff/upmixer.toml, wake |
| Supply current, HG | at most 14 mA | 10.11 mA | tt | extracted core | signoff/upmixer.toml, ssb |
| Supply current, LP | at most 6 mA | 5.04 mA | tt | extracted core | signoff/upmixer.toml, ssb |
| Power-down current | at most 5 uA | 0.019 uA | ff_hot | extracted core | signoff/upmixer.toml, pd |
| Counter-IM3 (fLO - 3fBB) below the wanted sideband | reported | 41.3 dBc | ss_cold, LP | extracted core | signoff/upmixer.toml, ssb |
| 3fLO - fBB below the wanted sideband | reported | 32.9 dBc | ff_hot, HG | extracted core | signoff/upmixer.toml, ssb |
| Output noise at 2.45 GHz, estimate from .noise at the LO crossing | reported | 5.39 nV/rtHz | ss_hot | extracted core | signoff/upmixer.toml, noise |
| Output noise, transconductor noise folded by the conversion gain, estimate | reported | 8.18 nV/rtHz | tt, HG | block run and extracted core | signoff/upmixer.toml, model |
| Core area (iqcore.area_um2) | | 5026 um2 (43.0 x 116.8 um) | | layout | signoff/iqcore.toml |
| Core wiring capacitance (iqcore.wiring_fF) | | 884 fF | | extracted core | signoff/iqcore.toml |

At tt the HG gain is -1.92 dB. Both configurations end in SIGNOFF PASS, and all three planted
faults are caught: one CR-branch capacitor of qgen at twice its area (function_tt), the Q cell's
degeneration resistor drawn short in the layout (function_tt), and lobuf's limiter loads left at
the geometry of the poly loads they replaced (irr_band, 27.2 dB at ss_hot). With the core
extracted, one ssb run at tt in HG takes about 70 s of CPU time, four to five times the
schematic's. The whole CI run on a clean clone, with the 20 mismatch seeds in both ranges and the
three faults, took 183 minutes of CPU time and 25 min 41 s on 8 cores, apt included. Two earlier
runs that gave the same values took 163 and 191 minutes and 23 min 16 s and 26 min 40 s.

## Drawn core

![iqcore layout](doc/iqcore_layout.png)

layout/iqcore.tcl draws iqcore in Magic from the kit's own device procedures, and `make layout`
writes it to build/layout/iqcore.gds. The four Gm devices are sixteen two-finger units in one row,
I and Q interleaved and mirrored about the axis, with dummies at both ends. The 80 tail units are
single 10/0.5 fingers, the geometry of the reference diode, in a 3 x 27 grid inside a dummy ring
with the centre unit a dummy, so that every leg of every side has its centroid on the centre.
The two switch quads mirror each other about the axis, each differential pair shares its
centroid, and the degeneration resistors lie side by side between dummies.

Only capacitance is extracted, so the 0.4 ps LO skew budget rests on equal drawn routes and
matched capacitance. Every LO line drives the same gates through the same tracks and vias. The
extracted wiring capacitance, from `make core-nets` (doc/results/core_nets.txt), is:

| Net | Wiring capacitance | Difference |
|---|---|---|
| loi_p, loq_p | 9.497 fF, 9.496 fF | Q less I: -0.001 fF |
| loi_n, loq_n | 9.527 fF, 9.527 fF | Q less I: 0.000 fF |
| loi_p, loi_n | | p less n: -0.030 fF |
| loq_p, loq_n | | p less n: -0.031 fF |
| out_p, out_n | 24.95 fF, 25.04 fF | p less n: -0.096 fF |

Gate and junction capacitance come from the device models, and they are equal by construction.

## Behavioural model

model/upmixer.va is a continuous-time Verilog-A model of the whole mixer with the mixer's own
pins, compiled by OpenVAF (`make model`). Its LO path (input admittance, RC-CR, the lobuf's
law), each transconductor's law, the switching efficiency, the I/Q error of qgen, lobufs and
drawn core together, the loaded tank and the followers all come from block runs that the
`model` and `band` benches make on the run's own netlist at the run's corner
(doc/model.rst). The model bench compares its gain with the whole mixer as transistors, and the
band bench sweeps it over 1 to 20 MHz and three LO frequencies. `make model-vs-transistors`
compares both at the band edges (doc/results/model_vs_transistors.txt), where the model's image
rejection is within 0.9 dB of the transistors' at ss_hot and ff_hot and its gain within 0.22 dB.

The IP has no synthesisable logic: EN and HG are decoded by transistor gates in the bias block,
so no logic bench and no OpenROAD flow apply.

## Getting started

You need the SKY130 PDK (sky130A under `$PDK_ROOT`), xschem, ngspice, OpenVAF, Magic, tclsh
8.6, GNU make and `signoff`, the project's sign-off command. `make layout-png` also needs
KLayout's Python module under `$PYTHON_EXE`, and `make datasheet` needs gnuplot (Debian's
gnuplot-nox). On a fresh machine:

```
make          # netlist every schematic and run the ssb bench at tt in both ranges
make check    # what CI runs: netlists and layout from source, the tests, then signoff run on each configuration
```

xschem needs a `$HOME/.xschem` folder, which the Makefile creates. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which `make check` prints first.
`make datasheet` redraws the datasheet's plots and its table of characteristics
(doc/datasheet/) from the last `signoff run signoff/upmixer.toml`.

## Pins

| Pin | Kind | Notes |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | CMOS 1.8 V, static | low selects power-down |
| HG | CMOS 1.8 V, static | high selects the high-gain range, low the low-power range |
| IREF | current in | 50 uA from its own supply, present before EN rises |
| LOP, LON | RF in | AC-coupled inside, 300 mV peak per side through 50 ohm |
| BBIP, BBIN, BBQP, BBQN | baseband in | DC-coupled at 1.1 V common mode |
| RFP, RFN | RF out | source followers near VDD - 0.95 V; the next stage AC-couples |

With I = cos and Q = sin at the baseband pins, the wanted output lies at fLO + fBB.

## Contents

| Path | Contents |
|---|---|
| xschem/ | one schematic and symbol for each block, and the top level upmixer |
| layout/ | the Magic script that draws iqcore |
| model/ | the Verilog-A model of the whole mixer |
| benches/ | the sign-off decks (ssb, compress, wake, pd, noise) and the stimulus they share |
| benches/blocks/ | block testbenches of the LO path and the bias block |
| benches/review/ | the LO drive and headroom benches of the design review runs |
| scripts/ | measurement scripts read by the benches, the model's block runs and its two command benches, the review, crossing, run and datasheet scripts, and the layout picture |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, which CI does not run |
| tests/ | tests of the measurement scripts, their inputs, and the planted faults |
| doc/ | the datasheet with its plots, design review, design notes, the model's description, the layout picture and the review results |

## Design review runs

`make review` runs the design review's checks that CI does not, and writes each result under
`doc/results/`. The LO drive at the quad gates at every corner (`review-lo`), the tank MIM sweep
on the whole mixer (`review-tank`) and image rejection at the LO band edges with 20 MHz baseband
(`review-band-edge`) run with the core extracted. A switch threshold shift against carrier
(`review-switch-offset`) and the Gm and tail headroom at 150 mV (`review-headroom`) probe
devices by name, so they run on the schematic core. `make model-vs-transistors` runs the model
and the transistors at the band edges at every corner, and checks the tank block's resonance
against the whole mixer's gain peak. `make crossings` runs the mixer benches and
the block benches at the crossing corners (doc/results/crossings.txt). The table of findings is
in `doc/design_review.rst`.
