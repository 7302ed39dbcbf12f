Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and the findings
F1 to F8 below were fixed in the plan. S1 comes from a second reading of the plan and the
specification, S2 from the bias block's bench while the core was drawn, and D1 to D5 from the
review of the plan to draw every block. Each row gives the
failing case, its severity, the fix, and the test or run that covers it, with its result where
the part exists. "signoff run" is ``signoff run signoff/upmixer.toml`` as CI makes it, which
simulates qgen, both lobufs, iqcore, the tank and the followers extracted from their layouts,
with the bias block and the coil as schematics. The review runs
are the make targets whose results are kept in ``doc/results/``, and each says whether it ran the
extracted or the schematic core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A model tank taken from tank and coil alone sits 3 to 6 % high, because switch drains,
       follower gates and wires add 100 to 200 fF per side. The model then reads 0.5 to 1.6 dB
       off the transistors. η had no source.
     - serious (blocks model_agreement)
     - The MIM is tuned on the whole mixer. The model takes the tank from an AC run loaded by
       iqcore and outbuf with 300 fF, and η from a transient of iqcore driven by both lobufs.
     - ``make review-tank`` with every drawn block extracted (doc/results/tank_tuning.txt): 13.0 um
       is the best size for the worse of ss_hot and ff_hot, with -3.25 dB (ss_hot) in HG and -9.82
       dB (ff_hot) in LP, against -4.18 and -10.86 dB at 12.5 um and -4.66 and -10.81 dB at 13.5 um.
       model_agreement in the signoff run: -0.020 to 0.239 dB at every corner in both ranges, with
       the tank from an AC run of the whole mixer less qgen, quads held steered. The tank_resonance
       row of signoff/tank.toml, with the drawn tank in the otherwise schematic mixer: the tank
       block's f0 lies 0.56 % below the LO frequency of the mixer's gain peak (limit 1 %). ``make
       model-vs-transistors`` on the whole mixer: the tank block's f0 at tt is 2.4854 GHz, 0.63 %
       below the gain peak at 2.5011 GHz (limit 1 %). The first fit held the quads at the crossing
       and gave a switching efficiency above one (doc/design_notes.rst).
   * - F2
     - Switch-pair offsets were given most of the carrier budget, but an offset leaks only DC and
       even harmonics of fLO. Switches sized for it load the lobuf and the tank, and LO skew had
       no budget.
     - serious
     - Switches are 20 um lvt, sized for η and LO drive. The lobuf output pole is at 4.5 GHz or
       above. The drawn core gets a skew budget of 0.4 ps.
     - ``make review-switch-offset`` (schematic): 3.3 mV on one switch moves the carrier by 0.05 dB
       (limit 1 dB). ``make review-lo`` (every drawn block extracted): at least 0.506 V (HG) and
       0.425 V (LP) at the quad gates, both at ff_hot. carrier_suppression in the signoff run: 30.30
       dBc worst of 20 seeds (HG, seed 1). Only capacitance is extracted, so the 0.4 ps skew budget
       is argued from equal drawn routes and matched capacitance: ``make core-nets`` gives 9.50 to
       9.53 fF on every LO line of the core, with I and Q within 0.001 fF and p and n within 0.031
       fF, and 24.95 and 25.04 fF on out_p and out_n.
   * - F3
     - A single soft-limiting pair turns the RC-CR's +2.6 to -2.3 dB amplitude split into 0.8 to
       1.8 degrees of I/Q phase error.
     - serious
     - Each lobuf is a preamplifier and a limiter, and the limiter sees at least 0.6 V. The RC-CR
       uses res_high_po and MIM only.
     - ``make review-lo`` (every drawn block extracted): at most 0.27 degrees in HG and 0.80 degrees
       in LP at ss_hot and ff_hot at 2.400 and 2.4835 GHz. function and image_rejection in the
       signoff run: 39.85 dB worst (ff_hot, HG). irr_band in the signoff run: 38.97 dB worst
       (ff_hot, 2.400 GHz, 1 MHz).
   * - F4
     - At 150 mV and ss_cold the Gm device falls into triode at the LO crossing, and the tail
       meets its V_dsat at the trough.
     - serious
     - The stack is budgeted at the crest and the crossing together, with lvt switches and tails
       of V_ov at most 0.2 V. The Gm devices are regular-Vt, which moves about 90 mV of the stack
       from the tails to the Gm.
     - ``make review-headroom`` (schematic, since it probes devices by name): least V_DS - V_dsat of
       127.8 mV for the Gm and 91.5 mV for the tails, both at ss_hot, and 125.6 and 91.3 mV with the
       wiring in series with each limiter load. The compress bench of the signoff run gives the
       plain V_DS on the drawn core. The limiter loads are res_high_po of 2.85 um by 1.65 um, and
       ``make review-lo`` puts the LO common mode 0.242 V below VDD at ss_cold in HG, 0.245 V with
       the load wiring. At the ff_rc_high crossing the common mode is 0.2499 V below VDD (``make
       crossings``, block bench with the drawn buffers).
   * - F5
     - A detuned tank lifts the image against the wanted tone by up to 0.71 dB at 20 MHz and
       2.4835 GHz.
     - minor
     - The image rejection budget carries 0.7 dB of tank tilt.
     - ``make review-band-edge`` (every drawn block extracted): ssb in HG at 2.400 and 2.4835 GHz
       with 20 MHz baseband, at every corner, gives 39.64 dB worst (ff_hot, 2.400 GHz). irr_band in
       the signoff run: 44.97 dB at ss_hot (2.4835 GHz, 20 MHz), 38.97 dB worst (ff_hot). ``make
       model-vs-transistors``: at ss_hot and 2.4835 GHz with 20 MHz the model gives 44.73 dB and the
       transistors 47.19 dB, and at ff_hot, where image rejection is lowest, 39.56 and 41.07 dB
       against 39.64 and 41.05 dB.
   * - F6
     - The high-gain gain at ss_hot was 0.2 dB inside its limit, and 1.1 dB outside it with the
       MIM tuned on the tank alone.
     - serious
     - The HG target at tt is -2 dB, with 3 dB budgeted for the worst corner. The MIM is tuned on
       the whole mixer.
     - gain_hg and gain_lp in the signoff run with every drawn block extracted, at every corner:
       -3.25 dB (ss_hot, HG) and -9.82 dB (ff_hot, LP), 2.75 and 2.18 dB inside their limits. At tt
       the HG gain is -1.31 dB.
   * - F7
     - Raising HG while EN is high shares charge between the gate lines and blanks every tail
       until they recharge. No row toggles HG.
     - minor
     - A change of HG while EN is high is allowed and must settle within the wake-up limit. The
       datasheet must say so.
     - wake bench in the signoff run with every drawn block extracted: after HG rises with EN high,
       58.2 ns worst (ss_hot); after HG falls, 4.8 ns; with HG rising 50 ns after EN, 107.2 ns from
       EN (ss_hot). At the crossings (``make crossings``) the same figures reach 62.4, 4.6 and 111.8
       ns (ss_rc_low). The datasheet (doc/datasheet.rst, "Power-down and wake-up") says that HG may
       change while EN is high, with these times.
   * - F8
     - The compression row did not fix the range, so in LP it could fail while HG works.
     - minor
     - The locked row sets HG.
     - compression in the signoff run with every drawn block extracted: 0.144 dB worst (ff_hot).
   * - S1
     - The model's image rejection takes ε and φ from qgen and the lobufs only, so an I/Q error of
       the drawn core never reaches it. With 2.3 degrees more from the core, the mixer gives
       29.7 dB at 20 MHz while the model reports about 38.9 dB and irr_band passes.
     - serious
     - The model takes ε and φ from the extracted iqcore's output, one channel at a time, driven
       through qgen and both lobufs, and applies them in the Q path without counting the lobuf
       error twice (doc/model.rst).
     - The model's block runs take the Q current over the I current at the core's outputs in a
       transient of the whole mixer, and ε and φ are what remains after the model's own LO path and
       transconductors (doc/model.rst). model bench in the signoff run: the model's image rejection
       at 2.44 GHz and 10 MHz is within 0.6 dB of the transistors' at every corner and range where
       it is below 45 dB (worst ss_hot LP, 39.98 against 40.54 dB).
   * - S2
     - The bias bench loaded vb_lo with 1 pF, but qgen's couplers take about 4 pC after EN rises,
       so vb_lo really settled in 220 to 364 ns against the 50 ns target.
     - minor (wake_up was met)
     - The bench loads vb_lo with qgen and the preamplifier gates. A fast path, a 20-unit copy of
       the reference timed by one-shots, pre-charges vbn_a and boosts vb_lo for about 60 ns.
     - bias bench (schematic): 30 to 38 ns at every corner in both ranges. At the crossings (``make
       crossings``) vb_lo settles in 29 to 44 ns. wake_up in the signoff run: 39.6 ns worst.
   * - D1
     - A clean-clone CI took 205 CPU minutes and 29 minutes on 8 cores with only the core
       extracted, and every block extracted makes every run dearer.
     - serious
     - The ssb bench settles for 85 ns instead of 100, the compress bench for 40 ns, and the
       wake bench's three records last 280 ns instead of 620, 420 and 620. The mixer's runs take
       the lobufs, the core and the followers with parallel fingers merged and shorted dummies
       left out (``make reduced``).
     - Before and after the cuts, on the same design (doc/results/ci_cuts.txt, values.csv of two
       runs of signoff/upmixer.toml): no figure moved more than 0.024 dB or 0.003 ns. One ssb run at
       tt in HG with every drawn block extracted took 8.2 minutes of CPU time as Magic writes the
       blocks and 1.8 minutes with the fingers merged, and one wake run did not finish within 30
       minutes and took 4.0 minutes merged (``signoff sim``, a loaded machine). Clean-clone CI of
       the commit that drew the blocks: 158 CPU minutes and 29 min 47 s on 8 cores; with the
       drawn blocks' configurations side by side, 160 CPU minutes and 24 min 48 s, against 205
       minutes and 29 minutes at this review with only the core drawn.
   * - D2
     - The n+ limiter loads' contacts are in no simulated netlist and would add up to 70 % to
       the load at res high.
     - serious
     - The limiter loads are res_high_po, whose model carries its heads. An n+ load with
       contacts under 5 % would have pulled the pole under 3.5 GHz (doc/design_notes.rst).
     - ``make readings``: 5.3 ohm of wiring on the vdd side of each limiter load. ``make review-lo``
       with it added: LO common mode 0.245 V below VDD at ss_cold (0.25 V or less) and pole 4.97
       GHz; at ss_hot 0.254 V, 0.251 V without it, and pole 4.86 GHz (4.5 GHz or more). ``make
       review-headroom`` at ss_hot with it: 125.6 mV (Gm) and 91.3 mV (tails). The 0.004 V over at
       ss_hot stays on the pending list with the I/Q balance, since the poly load that holds the
       ff_hot swing sets it.
   * - D3
     - A block's one locked row cannot see what its layout breaks.
     - serious
     - Each drawn block's configuration adds the project's own rows on a short bench of the
       extracted block: qgen's quadrature against its schematic, lobuf's LO drive, common mode
       and pole, the tank's resonance against the mixer's gain peak, and the followers' gain.
     - Own rows in the block configurations, each on the extracted block: qgen_quadrature 0.049
       degrees (ss_hot) and 0.025 degrees (ff_hot), limit 0.15; lobuf_drive_hg and lobuf_drive_lp at
       least 0.516 and 0.434 V (ff_hot), lobuf_pole at least 5.84 GHz (ss_hot), lobuf_common_mode
       0.240 V (ss_cold); tank_resonance -0.56 %; outbuf_gain at least -3.18 dB (ss_hot). The
       planted li_p track fault is caught by qgen_quadrature (0.21 and 0.34 degrees) while image
       rejection barely moves.
   * - D4
     - The limiters compress rather than limit, and the LO routes have no estimate.
     - serious
     - The top level carries route estimates for li, lq (4 fF) and loi, loq (8 fF), and rf (20 fF).
       The preamplifier pair is 16 um and the limiter pair 12 um. I and Q at the quad gates stay
       above the 0.2 dB budget after three attempts (doc/design_notes.rst).
     - ``make review-lo`` with every drawn block extracted: I and Q differ by up to 0.49 dB at
       ss_hot and 0.46 dB at ff_hot in HG (0.2 dB budget, pending). ``make review-lo-drive``
       (doc/results/lo_drive_sweep.txt): with the LO 2 dB under, image rejection is at least 36.22
       dB (ff_hot, HG), and 35 dB or more at every corner in both ranges.
   * - D5
     - Budgets that rest on resistance cannot be read from a capacitance-only extraction.
     - serious
     - ``make readings`` reads the wiring resistance of qgen, the lobuf loads and the tank from
       Magic's resistance extraction of each block, and the tank is retuned for the worse of
       ss_hot and ff_hot.
     - ``make readings`` (doc/results/readings.txt): tank coil-MIM loop 0.13 ohm (0.3 ohm or less);
       qgen CQ straps 0.78 ohm and the vb_lo return 0.82 ohm (1 ohm or less); qgen CI straps 1.12
       ohm from the pins, on the pending list. The tank retuned to 13.0 um on the whole mixer for
       the worse of ss_hot and ff_hot (``make review-tank``), and gain_hg at ss_hot in the signoff
       run is -3.25 dB.
