Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and the findings
F1 to F8 below were fixed in the plan. S1 comes from a second reading of the plan and the
specification, and S2 from the bias block's bench while the core was drawn. Each row gives the
failing case, its severity, the fix, and the test or run that covers it, with its result where
the part exists. "signoff run" is ``signoff run signoff/upmixer.toml`` as CI makes it, which
simulates iqcore extracted from its layout inside the otherwise schematic mixer. The review runs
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
     - ``make review-tank`` on the extracted core (doc/results/tank_tuning.txt): 13.5 um stays the
       best size, with -1.92 dB at tt and -4.25 dB at ss_hot. 13.0 um would give -4.55 dB at
       ff_hot. model_agreement in the signoff run: -0.024 to 0.164 dB at every corner in both
       ranges, with the tank from an AC run of the whole mixer less qgen, quads held steered.
       ``make model-vs-transistors``: the tank block's f0 at tt is 2.4699 GHz, 0.70 % below the
       whole mixer's gain peak of 2.4873 GHz (limit 1 %). The first fit held the quads at the
       crossing and gave a switching efficiency above one (doc/design_notes.rst).
   * - F2
     - Switch-pair offsets were given most of the carrier budget, but an offset leaks only DC and
       even harmonics of fLO. Switches sized for it load the lobuf and the tank, and LO skew had
       no budget.
     - serious
     - Switches are 20 um lvt, sized for η and LO drive. The lobuf output pole is at 4.5 GHz or
       above. The drawn core gets a skew budget of 0.4 ps.
     - ``make review-switch-offset`` (schematic core): 3.3 mV on one switch moves the carrier by
       0.05 dB (limit 1 dB). ``make review-lo`` (extracted core): at least 0.580 V (HG, ff_hot)
       and 0.477 V (LP, ss_cold) at the quad gates. carrier_suppression in the signoff run on
       the extracted core: 28.78 dBc worst of 20 seeds (HG, seed 11). Only capacitance is
       extracted, so the 0.4 ps skew budget is argued from equal drawn routes and matched
       capacitance: ``make core-nets`` gives 9.50 to 9.53 fF on every LO line, with I and Q
       within 0.001 fF and p and n within 0.031 fF, and 24.95 and 25.04 fF on out_p and out_n.
   * - F3
     - A single soft-limiting pair turns the RC-CR's +2.6 to -2.3 dB amplitude split into 0.8 to
       1.8 degrees of I/Q phase error.
     - serious
     - Each lobuf is a preamplifier and a limiter, and the limiter sees at least 0.6 V. The RC-CR
       uses res_high_po and MIM only.
     - ``make review-lo`` (extracted core): at most 0.64 degrees at ss_hot and ff_hot at 2.400
       and 2.4835 GHz. function and image_rejection in the signoff run: 36.51 dB worst (ff_hot,
       HG). irr_band in the signoff run: 35.60 dB worst (ff_hot, 2.400 GHz, 1 MHz).
   * - F4
     - At 150 mV and ss_cold the Gm device falls into triode at the LO crossing, and the tail
       meets its V_dsat at the trough.
     - serious
     - The stack is budgeted at the crest and the crossing together, with lvt switches and tails
       of V_ov at most 0.2 V. The Gm devices are regular-Vt, which moves about 90 mV of the stack
       from the tails to the Gm.
     - ``make review-headroom`` (schematic core, since it probes devices by name): least
       V_DS - V_dsat of 100.8 mV for the Gm and 85.8 mV for the tails, both at ss_hot. The compress
       bench of the signoff run gives the plain V_DS on the extracted core. The limiter loads are
       n+ diffusion of 1/3.55, and ``make review-lo`` puts the LO common mode 0.222 V below VDD at
       ss_cold in HG. At the ff_rc_high crossing it is 0.2477 V (``make crossings``, block
       bench); with 1/3.6 loads it was 0.2511 V (doc/design_notes.rst).
   * - F5
     - A detuned tank lifts the image against the wanted tone by up to 0.71 dB at 20 MHz and
       2.4835 GHz.
     - minor
     - The image rejection budget carries 0.7 dB of tank tilt.
     - ``make review-band-edge`` (extracted core): ssb in HG at 2.400 and 2.4835 GHz with 20 MHz
       baseband, at every corner, gives 36.32 dB worst (ff_hot, 2.400 GHz). irr_band in the
       signoff run: 39.11 dB at ss_hot (2.4835 GHz, 20 MHz), 35.60 dB worst (ff_hot). ``make
       model-vs-transistors``: at ss_hot and 2.4835 GHz with 20 MHz the model gives 38.99 dB and
       the transistors 39.05 dB.
   * - F6
     - The high-gain gain at ss_hot was 0.2 dB inside its limit, and 1.1 dB outside it with the
       MIM tuned on the tank alone.
     - serious
     - The HG target at tt is -2 dB, with 3 dB budgeted for the worst corner. The MIM is tuned on
       the whole mixer.
     - gain_hg and gain_lp in the signoff run on the extracted core, at every corner: -4.25 dB
       (ss_hot, HG) and -9.81 dB (ss_hot, LP). At tt the HG gain is -1.92 dB.
   * - F7
     - Raising HG while EN is high shares charge between the gate lines and blanks every tail
       until they recharge. No row toggles HG.
     - minor
     - A change of HG while EN is high is allowed and must settle within the wake-up limit. The
       datasheet must say so.
     - wake bench in the signoff run on the extracted core: after HG rises with EN high, 53.8 ns
       worst (ss_hot); after HG falls, 4.7 ns; with HG rising 50 ns after EN, 102.8 ns from EN
       (ss_hot). At the crossings (``make crossings``) the same figures reach 58.0, 4.5 and 107.3 ns (ss_rc_low). The
       datasheet (doc/datasheet.rst, "Power-down and wake-up") says that HG may change while EN
       is high, with these times.
   * - F8
     - The compression row did not fix the range, so in LP it could fail while HG works.
     - minor
     - The locked row sets HG.
     - compression in the signoff run on the extracted core: 0.089 dB worst (ff_hot).
   * - S1
     - The model's image rejection takes ε and φ from qgen and the lobufs only, so an I/Q error of
       the drawn core never reaches it. With 2.3 degrees more from the core, the mixer gives
       29.7 dB at 20 MHz while the model reports about 38.9 dB and irr_band passes.
     - serious
     - The model takes ε and φ from the extracted iqcore's output, one channel at a time, driven
       through qgen and both lobufs, and applies them in the Q path without counting the lobuf
       error twice (doc/model.rst).
     - The model's block runs take the Q current over the I current at the core's outputs in a
       transient of the whole mixer, and ε and φ are what remains after the model's own LO path
       and transconductors (doc/model.rst). model bench in the signoff run: the model's image
       rejection at 2.44 GHz and 10 MHz is within 0.9 dB of the transistors' at every corner and
       range where it is below 45 dB (worst ss_hot LP, 40.05 against 40.91 dB).
   * - S2
     - The bias bench loaded vb_lo with 1 pF, but qgen's couplers take about 4 pC after EN rises,
       so vb_lo really settled in 220 to 364 ns against the 50 ns target.
     - minor (wake_up was met)
     - The bench loads vb_lo with qgen and the preamplifier gates. A fast path, a 20-unit copy of
       the reference timed by one-shots, pre-charges vbn_a and boosts vb_lo for about 60 ns.
     - bias bench (schematic): 30 to 38 ns at every corner in both ranges, and 26 to 42 ns at the
       crossings (``make crossings``). wake_up in the signoff run: 32.4 ns worst.

