# upmixer

upmixer is the transmit I/Q upconversion mixer of the 2.4 GHz radio in a low-power
microcontroller, built in SKY130 with 1.8 V devices only. It takes I and Q baseband from 1 to
20 MHz, DC-coupled at 1.1 V common mode, and a differential LO from 2.400 to 2.4835 GHz, and it
drives the upper sideband differentially into 300 fF per side. Two double-balanced Gilbert
cells sum their currents into one shared tank, so image rejection of at least 30 dB is reached
at every corner without trim. The mixer wakes from power-down in under 500 ns, and two static
pins select enable (EN) and the high-gain or low-power range (HG). Every block but the bias block
and the coil is drawn in Magic: the quadrature network, both LO buffers, the two Gilbert cells
with their tail mirrors as one common-centroid core, the tank and the output followers. A
Verilog-A model, fitted to block runs at each corner, carries image rejection across the band,
and doc/datasheet.rst is the user's datasheet.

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

Every figure below comes from `signoff run`, the run that `make check` and CI make. The mixer's
configuration, signoff/upmixer.toml, simulates the whole mixer as transistors with qgen, both
lobufs, iqcore, the tank and the followers extracted from their layouts (wiring capacitance
only), and the bias block and the coil as schematics; "all drawn" in the source column means
this netlist. Each drawn block also has a configuration of its own (signoff/BLOCK.toml) that
checks DRC, LVS and extraction, and simulates that block extracted inside the otherwise
schematic mixer. Results are the worst over the corners that each row names, from the
clean-clone run of the commit that drew the four blocks (the later commits change no circuit).

| Figure | Limit | Result | Corner | Source | Run, bench |
|---|---|---|---|---|---|
| Image rejection, HG, every corner | at least 30 dB | 39.85 dB | ff_hot | all drawn | signoff/upmixer.toml, ssb |
| Image rejection at tt, both ranges | at least 30 dB | 61.90 dB | tt, LP | all drawn | signoff/upmixer.toml, ssb |
| Image rejection, both ranges, every corner | at least 30 dB | 39.85 dB | ff_hot, HG | all drawn | signoff/upmixer.toml, ssb |
| Image rejection over 1 to 20 MHz and 2.400 to 2.4835 GHz, HG | at least 30 dB | 38.97 dB (2.400 GHz, 1 MHz) | ff_hot | model | signoff/upmixer.toml, band |
| Model gain less transistor gain | within 0.5 dB | -0.020 to 0.239 dB | ss_cold, LP | model and all drawn | signoff/upmixer.toml, model |
| Carrier suppression, worst of 20 seeds | at least 20 dBc | 30.30 dBc | tt, HG, seed 1 | all drawn | signoff/upmixer.toml, ssb |
| Conversion gain, HG | at least -6 dB | -3.25 dB | ss_hot | all drawn | signoff/upmixer.toml, ssb |
| Conversion gain, LP | at least -12 dB | -9.82 dB | ff_hot | all drawn | signoff/upmixer.toml, ssb |
| Gain at 30 mV less gain at 150 mV, HG | within 1 dB | 0.144 dB | ff_hot | all drawn | signoff/upmixer.toml, compress |
| Wake-up to within 1 dB of final amplitude | at most 500 ns (stretch 200 ns) | 39.6 ns | ss_hot, HG | all drawn | signoff/upmixer.toml, wake |
| Supply current, HG | at most 14 mA | 10.58 mA | tt | all drawn | signoff/upmixer.toml, ssb |
| Supply current, LP | at most 6 mA | 5.48 mA | tt | all drawn | signoff/upmixer.toml, ssb |
| Power-down current | at most 5 uA | 0.018 uA | ff_hot | all drawn | signoff/upmixer.toml, pd |
| Counter-IM3 (fLO - 3fBB) below the wanted sideband | reported | 39.2 dBc | ss_cold, LP | all drawn | signoff/upmixer.toml, ssb |
| 3fLO - fBB below the wanted sideband | reported | 32.8 dBc | ss_cold, HG | all drawn | signoff/upmixer.toml, ssb |
| Output noise at 2.45 GHz, estimate from .noise at the LO crossing | reported | 5.36 nV/rtHz | ss_hot | all drawn | signoff/upmixer.toml, noise |
| Output noise, transconductor noise folded by the conversion gain, estimate | reported | 7.96 nV/rtHz | tt, HG | block run and all drawn | signoff/upmixer.toml, model |
| Image rejection with the core alone drawn, HG | at least 30 dB | 37.46 dB | ff_hot | iqcore drawn | signoff/iqcore.toml, ssb |
| Image rejection with qgen alone drawn, HG | at least 30 dB | 40.46 dB | ff_hot | qgen drawn | signoff/qgen.toml, ssb |
| Conversion gain, HG, with one block drawn | at least -6 dB | -4.56 dB (lobuf), -3.39 dB (tank), -4.58 dB (outbuf) | ff_hot | that block drawn | signoff/lobuf.toml, tank.toml, outbuf.toml, ssb |

At tt the HG gain is -1.31 dB. Every configuration ends in SIGNOFF PASS, and all four planted
faults are caught: one CR-branch capacitor of qgen entered at twice its area in the schematic
(LVS of qgen), qgen's CR-branch resistors built from one unit in schematic and layout (irr_band,
15.9 dB at ff_hot), the Q cell's degeneration resistor drawn short (image_rejection of iqcore,
20.4 dB at ss_cold), and qgen's li_p track drawn wider than its twins (qgen_quadrature, 0.34
degrees at ff_hot). Magic writes every finger as a device of its own, so the mixer's
configuration takes the lobufs, the core and the followers with their parallel fingers merged
(`make reduced`). On the same 30 ns transient at tt, the schematic mixer took 16 s of CPU time,
the mixer with the core extracted 45 s, with every block extracted 72 s, and with every block
extracted and merged 19 s (ngspice runs side by side on a loaded machine). The clean-clone CI run of the commit that drew
the blocks took 158 minutes of CPU time and 29 min 47 s on 8 cores, apt included; the
configurations of the drawn blocks now run side by side, and the latest clean-clone run, with
identical values, took 160 minutes of CPU time and 24 min 48 s. The last run with only the core
drawn took 183 minutes and 25 min 41 s.

## Drawn blocks

![drawn blocks](doc/blocks_layout.png)

From left to right: qgen, one lobuf (the top level places it twice), iqcore, the tank and the
followers, all at one scale (`make layout-png`). Each block is drawn in Magic by its own script,
layout/BLOCK.tcl, from the kit's own device procedures and the few drawing procedures that
layout/draw.tcl gives every script, and `make layout` writes build/layout/BLOCK.gds. The coil is
a lumped model and is never drawn, and the bias block stays a schematic until the blocks are
assembled into one macro.

| Block | Area | Bounding box | Wiring capacitance | What the layout keeps |
|---|---|---|---|---|
| qgen | 4995 um2 | 109.1 x 45.8 um | 373 fF | RC and CR units interleaved about one centre with dummies, both sides mirrored, li and lq on mirror-image tracks, one vb_lo spine |
| lobuf | 1312 um2 | 39.0 x 33.6 um | 127 fF | both pairs interdigitated about the axis with dummies, loads side by side between dummies, p and n mirrored |
| iqcore | 5026 um2 | 43.0 x 116.9 um | 883 fF | common-centroid tail array, interleaved Gm row, mirrored quads |
| tank | 1081 um2 | 40.5 x 26.7 um | 202 fF | one MIM unit with its top plate on each node, mirrored, loads side by side, coil pins on metal5 at one edge |
| outbuf | 1172 um2 | 81.7 x 14.4 um | 171 fF | followers and sinks mirrored, sinks in common centroid with dummies |

Areas and wiring capacitance are the figures BLOCK.area_um2 and BLOCK.wiring_fF of each block's
configuration. The wiring capacitance of the nets that matching rests on, and the wiring
resistance that a capacitance-only extraction leaves out, are read by `make readings`
(doc/results/readings.txt, Magic's resistance extraction at the kit's typical sheet values):

| Reading | Budget | Result |
|---|---|---|
| qgen: li against lq | within 1 % | 0.48 % |
| qgen: straps of each CI and CQ array | 1 ohm or less | 1.12 ohm (CI, from the pins), 0.78 ohm (CQ) |
| qgen: return from the farthest CI unit to the vb_lo pin | 1 ohm or less | 0.82 ohm |
| lobuf: out_p against out_n, pa_p against pa_n | within 1 % | 0.20 %, 0.06 % |
| lobuf: wiring in series with each limiter load, vdd side | | 5.3 ohm |
| tank: out_p against out_n | within 1 % | 0.11 % |
| tank: coil-MIM loop, every MIM unit a short | 0.3 ohm or less | 0.13 ohm |
| outbuf: in_p against in_n, out_p against out_n | within 1 % | 0.01 %, 0.03 % |

The CI straps' reading includes about 0.3 ohm of the li track towards the pin, which carries no
RC current, and stays on the pending list. Magic gives no resistor network for qgen's a nets, so
those count as one point.

### The drawn core

![iqcore layout](doc/iqcore_layout.png)

The four Gm devices are sixteen two-finger units in one row,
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
rejection is within 0.2 dB of the transistors' at ff_hot, where it is lowest, and within 2.5 dB at
ss_hot, and its gain within 0.20 dB everywhere.

The IP has no synthesisable logic: EN and HG are decoded by transistor gates in the bias block,
so no logic bench and no OpenROAD flow apply.

## Getting started

You need the SKY130 PDK (sky130A under `$PDK_ROOT`), xschem, ngspice, OpenVAF, Magic, tclsh
8.6, GNU make and `signoff`, the project's sign-off command. `make layout-png` also needs
KLayout's Python module under `$PYTHON_EXE`, and `make datasheet` needs gnuplot (Debian's
gnuplot-nox). On a fresh machine:

```
make          # netlist and draw every block, extract them, and run the ssb bench at tt in both ranges
make check    # what CI runs: netlists and layouts from source, the tests, then signoff run on each configuration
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
| layout/ | the Magic script of each drawn block, and the drawing procedures they share |
| model/ | the Verilog-A model of the whole mixer |
| benches/ | the sign-off decks (ssb, compress, wake, pd, noise) and the stimulus they share |
| benches/blocks/ | block testbenches: the LO path and the bias block, and the drawn blocks' own rows (quadrature, lodrive, follower) |
| benches/review/ | the headroom bench of the design review runs |
| scripts/ | measurement scripts read by the benches, the model's block runs and its command benches, the tank bench, the finger merge, the resistance and capacitance readings, the review, crossing, run and datasheet scripts, and the layout pictures |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, which CI does not run |
| tests/ | tests of the measurement and reading scripts, their inputs, and the planted faults |
| doc/ | the datasheet with its plots, design review, design notes, the model's description, the layout pictures and the review results |

## Design review runs

`make review` runs the design review's checks that CI does not, and writes each result under
`doc/results/`. These run the whole mixer with every drawn block extracted: the LO drive,
common mode and output pole at the quad gates at every corner, also with the wiring that the
readings find in series with each limiter load (`review-lo`), image rejection and gain against
LO drive from 2 dB under to 3 dB over the 300 mV per side (`review-lo-drive`), the tank MIM sweep
(`review-tank`) and image rejection at the LO band edges with 20 MHz baseband
(`review-band-edge`). A switch threshold shift against carrier (`review-switch-offset`) and the
Gm and tail headroom at 150 mV (`review-headroom`, also with the load wiring) probe devices by
name, so they run on the schematic. `make readings` reads the drawn blocks' wiring capacitance
and resistance against their budgets, and `make model-vs-transistors` runs the model and the
transistors at the band edges at every corner and checks the tank block's resonance against the
whole mixer's gain peak. `make crossings` runs the mixer benches and the block benches at the
crossing corners (doc/results/crossings.txt). The table of findings is in
`doc/design_review.rst`.
