Behavioural model
=================

model/upmixer.va is a continuous-time Verilog-A model of the whole mixer, with the same pins as
the transistor-level upmixer. ``make model`` compiles it with OpenVAF into
build/model/upmixer.osdi. You load it in ngspice with ``osdi build/model/upmixer.osdi`` in the
start-up file and place it as an N instance of a model card:

.. code-block:: spice

   .model umx upmixer g_in=... eta=... r_t=...
   N1 vdd vss en hg iref lop lon bbi_p bbi_n bbq_p bbq_n rf_p rf_n umx

Every parameter is a model parameter, so one card holds one corner and one range. The model reads
no figure of its own: the ``model`` and ``band`` benches fit the card from block runs at the
corner and range they simulate, and write it to model.params in their run folder.

Equation
--------

The core's output current is

.. math::

   i_{out} = \frac{4}{\pi}\,\eta\,\left[i_I(v_I)\,c_I(t) + (1 +
   \varepsilon)\,i_Q(v_Q)\,c_Q(t)\right]

where :math:`v_I` and :math:`v_Q` are the differential baseband voltages at the pins and each
transconductor follows :math:`i(v) = G_m V_{sat} \tanh(v / V_{sat})`. The LO across LOP and LON
passes through the RC-CR, :math:`a_{lo}/(1 + s\tau)` to I and :math:`a_{lo}\,s\tau/(1 + s\tau)` to
Q, and each branch through the lobuf's law, so that

.. math::

   c(t) = \frac{\pi}{4} \tanh\!\left(\frac{g_{lim}\,x(t)}{V_{lim}}\right)

has a unit fundamental when the LO is hard-limited. The phase error :math:`\varphi` rotates Q's
drive before its limiter, using I scaled by :math:`2\pi f_{cal}\tau`, which is exact at
:math:`f_{cal}` and off by under 2 % of :math:`\varphi` across the band. :math:`i_{out}` drives a
parallel tank of :math:`R_t`, :math:`L_t` and :math:`C_t`, and the followers give
:math:`A_{sf}` times the tank voltage about :math:`V_{out}` at RFP and RFN. The LO pins load the
source with :math:`g_{in}` and :math:`c_{in}`, and EN gates the output current.

The model has no noise, no mismatch and so no carrier, no supply current, and no wake-up
transient. The lobuf's law is memoryless, so it carries no AM-to-PM conversion, and the baseband
path has no phase error between I and Q. HG is not read: each range has its own card.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 12 8 40 40

   * - Parameter
     - Unit
     - Meaning
     - Block run
   * - g_in, c_in
     - S, F
     - differential LO input admittance
     - AC, fixture l: LO pins through 50 ohm per side, at the LO
   * - a_lo, tau_lo
     - V/V, s
     - RC-CR asymptote and time constant
     - AC, fixture l: I and Q lobuf inputs over the pins' voltage, at the LO
   * - lim_gain, lim_sat
     - V/V, V
     - lobuf law: small-signal gain and saturated differential peak
     - DC, fixture g: one lobuf's input swept by ±0.3 V about vb_lo
   * - gm_i, gm_q, vsat_i, vsat_q
     - S, V
     - each transconductor's law, as the current the tank sees
     - DC, fixture g: each channel swept by ±0.3 V, both quads held static
   * - eta
     - 1
     - switching efficiency against the model's own LO fundamental
     - transient, fixture a: the I channel alone at 100 mV DC
   * - eps, phi, f_cal
     - 1, degrees, Hz
     - I/Q gain and phase error left for the Q path
     - transient, fixture a: Q alone against I alone
   * - r_t, l_t, c_t
     - ohm, H, F
     - tank with every load on it
     - AC, fixture t: a current across the core's outputs, 2.36 to 2.52 GHz
   * - a_sf, v_out
     - V/V, V
     - followers into 300 fF, and the RF common mode
     - AC and operating point, fixture t

Block runs
----------

scripts/model.tcl makes every fixture from the netlist of the run itself: the corner's header, the
blocks that the bench lists in ``cell`` (every drawn block extracted, with the lobufs, the core and
the followers taken with their fingers merged, and any block a configuration leaves out taken as
its schematic), and two variants of the top level that
bring the core's outputs and the LO nets out to ports. Each fixture has its own 50 uA reference,
the bench's 50 ohm LO sources and 200 ohm baseband sources, and 300 fF per RF pin.

- Fixture l is the whole mixer with the LO at rest and an AC LO. It gives the LO input admittance
  and the RC-CR's two transfers at the LO.
- Fixture t is the mixer without qgen, both lobufs held 0.3 V apart about vb_lo, and an AC
  current across the core's outputs (tank, coil, followers, wires and the core's own drains). The
  susceptance from 2.36 to 2.52 GHz is fitted by least squares to :math:`\omega C - 1/(\omega L)`
  and R is read at the LO. The current that enters the core through its output ammeters gives the
  core's own output admittance. The quads are held steered and not at the crossing, because a
  limited LO keeps them steered most of its period: at the crossing the core loads the tank with
  about twenty times the conductance (doc/design_notes.rst).
- Fixture g is fixture t's circuit at DC, and gives both transconductor laws, the lobuf law, and
  the transconductors' input-referred noise at baseband (``.noise`` with both quads steered).
- Fixture a is the whole mixer in a transient with the LO running, the baseband held at rest to
  60 ns, I alone at 100 mV DC to 70 ns, and Q alone to 80 ns. The core's current at the LO is read
  over the last ten LO periods of each step, with what the core's own output admittance draws
  added back. The rest step's current is taken off both.

η is the I current's fundamental over :math:`(4/\pi)\,c_1\,i_I(v)`, where :math:`c_1` is the
fundamental of the model's own :math:`c_I` at the LO drive the model computes. The ratio of the Q
current to the I current carries the I/Q error of qgen, both lobufs and the drawn core together.
:math:`\varepsilon` is its magnitude over what the model's own LO path and transconductors give,
less one, and :math:`\varphi` is its angle less 90 degrees. The LO path's error is therefore
counted once, and the core's own I/Q error reaches the model (design review S1).

Benches
-------

Two command benches of signoff/upmixer.toml use the model. Both list every block in ``cell``,
include signoff's header and netlist, and rerun their block runs, so no result passes between
benches.

- ``model`` (scripts/model_bench.tcl) fits the card at the row's corner and range, simulates the
  model in the ssb bench's conditions, runs benches/ssb.sp on the same netlist as transistors, and
  prints gain_err_db (model less transistors) with both gains and both image rejections, the
  tank block's resonance (tank_f0_ghz), and the folded noise estimate vn_fold_nv.
- ``band`` (scripts/band_bench.tcl) fits the card in HG at 2.44 GHz and simulates the model at
  LO 2.400, 2.44 and 2.4835 GHz with baseband 1, 5, 10 and 20 MHz, each point over whole baseband
  periods of a 1 us record. It prints irr_min_db and the point where it falls, and leaves band.dat
  and level.dat (gain against baseband level) in its run folder for the datasheet.

vn_fold_nv is an estimate: the transconductors' input-referred noise density at 10 MHz,
including the 200 ohm sources, times the transistors' conversion gain. Noise that the LO's odd
harmonics fold down is not in it.

Results
-------

The model bench in the clean-clone CI run (``signoff run signoff/upmixer.toml``, model; every
transistor figure is the whole mixer with every drawn block extracted) gives:

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Model gain (dB)
     - Transistor gain (dB)
     - gain_err_db
     - Model IRR (dB)
     - Transistor IRR (dB)
     - Tank f0 (GHz)
   * - tt, HG
     - -1.32
     - -1.31
     - -0.008
     - 61.96
     - 63.18
     - 2.485
   * - tt, LP
     - -7.31
     - -7.49
     - 0.183
     - 61.06
     - 61.90
     - 2.480
   * - ss_cold, HG
     - -1.46
     - -1.45
     - -0.013
     - 59.56
     - 61.96
     - 2.355
   * - ss_cold, LP
     - -6.81
     - -7.05
     - 0.239
     - 41.94
     - 41.94
     - 2.351
   * - ss_hot, HG
     - -3.27
     - -3.25
     - -0.020
     - 46.49
     - 46.49
     - 2.354
   * - ss_hot, LP
     - -9.25
     - -9.38
     - 0.128
     - 39.98
     - 40.54
     - 2.350
   * - ff_hot, HG
     - -3.15
     - -3.16
     - 0.010
     - 40.06
     - 39.85
     - 2.629
   * - ff_hot, LP
     - -9.70
     - -9.82
     - 0.125
     - 50.58
     - 50.73
     - 2.624

The band bench's least image rejection is 59.08 dB at tt (2.4835 GHz, 1 MHz), 58.07 dB at ss_cold
and 44.97 dB at ss_hot (both at 2.4835 GHz and 20 MHz), and 38.97 dB at ff_hot (2.400 GHz and 1
MHz). At the band edges with 20 MHz baseband, ``make model-vs-transistors`` finds the model within
0.20 dB of the transistors' gain everywhere, and within 0.2 dB of their image rejection at ff_hot,
where it is lowest (doc/results/model_vs_transistors.txt). At ss_hot it differs by up to 2.5 dB, and
where the image lies 50 to 60 dB down, at tt and ss_cold, by up to 7.4 dB, because the model carries
no baseband phase error between I and Q. The same run puts the tank block's resonance at tt 0.63 %
below the whole mixer's gain peak, inside the 1 % of design review F1.

Run alone with every drawn block extracted and the fingers merged, one model bench run took 99 s
of CPU time (``time tclsh scripts/model_bench.tcl --corner ss_hot --hg 0 --dir ...``), most of it
the transistor ssb run and the block runs' transient, and one band bench run took 76 s (``time
tclsh scripts/band_bench.tcl --corner ff_hot --dir ...``). With only the core drawn, as Magic wrote
it, they took 107 and 53 s.
