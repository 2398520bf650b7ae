=====================
pudu-rx design review
=====================

The plan was reviewed before any circuit existed, by reading it against the requirements and
working concrete cases through it. Findings R1 to R10 came from the first round and were folded
into the plan. S1 and S2 came from a second reading of the plan and the specification and are
handled in the benches and measurements. Results of the tests and runs named here are kept in
``doc/review.md``. L1 to L12 came from a design review of the first cut, which ran its benches at
the crossings of the ranges and fed the measurements synthetic cases. D1 to D7 came from a design
review of the signed-off receiver, which read the netlists, layout, model and run folders and
profiled the CPU time of the benches. F1 to F5 came from a review of the channel-select filter's
plan, which worked its noise, levels, settling, stability and CI time from the kit's models and
the measured pin levels. W1 came from runs of the QVCO waking from sleep.

.. list-table:: Findings, fixes and the tests that cover them
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Asleep at ff_hot, each baseband pin draws VDD / (RL + 10 kohm) through the mixer loads,
       about 0.7 mA for four pins.
     - High
     - A PMOS header between VDD and each mixer's loads, opened by EN_MIX; no path from VDD to a
       pin except through an off device.
     - sleep bench at ff_hot, row sleep_current.
   * - R2
     - A phase error taken as (phi_I - phi_Q) - 90 reads 180 or 360 deg on a good receiver, and
       swapping I and Q does not flip its sign.
     - High
     - D wrapped into (-180, 180], e = D - 90 sign(D), the intended sense a design constant; a
       wrong sense reads near 180 deg.
     - pytest ``tests/test_iq.py``.
   * - R3
     - The MOS-coupled QVCO has two stable modes, and start-up may pick the one with Q leading I.
     - High
     - A phase lead in the coupling path so that only the mode with LO_Q lagging LO_I starts;
       every QVCO bench prints the sense.
     - startup bench, wrong-mode burst case, every corner.
   * - R4
     - A dead oscillator or a target outside the tune range still prints plausible figures.
     - High
     - A run is valid only with settled tanks, the intended sense and the LO within 1 MHz of its
       target; otherwise the post exits non-zero.
     - pytest ``tests/test_valid.py``; edges and startup benches.
   * - R5
     - The sequencer keeps its state across a power-down with the clock stopped, so a second
       wake raises READY at once.
     - High
     - PD clears every flop asynchronously; reset synchroniser with its first D tied high.
     - seq bench (Verilator, ``--x-initial unique``) and the Icarus reset test.
   * - R6
     - Gate-bias RC networks start from the rails and settle for 200 to 290 ns at ss_cold.
     - Medium
     - Every gate bias comes up with EN_BIAS; RC at most 40 ns; settled amplitude taken at least
       5 tau past READY.
     - wake bench at every corner, ready_margin_ns.
   * - R7
     - The complementary QVCO with an NMOS tail has almost no headroom at ss_cold and 1.62 V.
     - High
     - Wide pairs near weak inversion, a wide short tail, the enable stacked apart; tail headroom
       printed.
     - startup bench at ss_cold, tail_headroom_mv.
   * - R8
     - A +-5 % tune range misses 2483.5 MHz at ss_cold once corners, extraction and coupling
       offset are counted.
     - High
     - Range +8 / -6 % at tt; coarse varactors carry the corners.
     - edges bench, rows band_low and band_high.
   * - R9
     - CI time was under-counted by a factor of two to three.
     - Medium
     - One transient for the tune search, noise stimulus only at start-up, held runs started
       enabled, faults on short benches.
     - Bench run times and CI wall time in ``doc/review.md``.
   * - R10
     - The gain drop from tt to ss_hot was optimistic: 25.3 to 26.7 dB from a 32 dB typical.
     - Medium
     - Aim for at least 36 dB at tt and 29 dB at ss_hot, the extra gain in the LNA.
     - wake bench at every corner, row gain.
   * - S1
     - A negative phase error of any size passed every phase row, since the rows bound only the
       maximum of a signed figure.
     - High
     - Every printed phase figure is the magnitude of the error; the signed error stays inside
       the fit for the swap test.
     - pytest ``tests/test_iq.py`` (a -8 deg error prints 8); rows typical_phase, wake_phase,
       phase_low, phase_high and both mismatch rows.
   * - S2
     - Gain was checked only with the LO at 2.44 GHz, so fixed LNA and pre-amp tanks pulled off by
       a corner could leave the band edges under 25 dB.
     - Medium
     - The edges bench measures the gain in its two held runs at the band edges.
     - Rows band_gain_low and band_gain_high of ``signoff/rx.toml``, every corner.
   * - L1
     - At ss, 1.62 V, -20 C, res and cap low the lowest LO with VTF at 0.9 V was 2420 MHz: the
       varactors' C-V rode on the tank's common mode (0.90 to 1.41 V over corners), and Kvco ran
       from 45 to 449 MHz/V.
     - High
     - Each tank node drives two varactor banks through 30 x 30 um MIMs (top plate on the tank);
       bank A's gates sit at VDD through 4.3 kohm, bank B's on a 0.45 VDD divider that EN
       switches. The fixed tank MIM went and the coils became 2.75 nH for the extracted core.
       The Kvco ratio along VTC is still 12 to 62 at the 1.62 V corners, since the top of VTC
       would need a gate level above VDD. Three other varactor networks did not mend it (design
       note 53), and the ratio stays open in ``signoff/pending``.
     - QVCO tune bench at every locked corner and crossing (``make crossings``); rows band_low
       and band_high; the crossing kept as corner ss_cold_lo of ``benches/crossings.toml``.
   * - L2
     - The -50 dBm test tone was already in compression (input P1dB about -49 dBm at tt), so the
       gain rows measured a compressed mixer.
     - High
     - The LNA tank is loaded by 0.92 kohm (about 4 dB less gain ahead of the mixer), the mixer's
       RF pair has two tails with 0.42 kohm of degeneration between its sources, and the loads
       fell to 0.71 kohm.
     - ``make compression`` at tt and ff_hot_lv (``doc/compression.md``); row gain at every
       corner.
   * - L3
     - No res_high_po was drawable (1 and 2 um wide), the coupling lag was 30.7 to 38.9 deg over
       the crossings, and the LNA's 32 um MIM exceeded the kit generator's 30 um side.
     - High
     - Every res_high_po at a kit width and every MIM at most 30 um a side, with the values that
       the models give in the comments; the coupling network recomputed with the real gate
       capacitance.
     - LVS of the drawn core (``signoff/qvco.toml``); netlists read against the kit widths.
   * - L4
     - At ff_hot_lv the baseband pins sat at 0.764 V and the quad was in triode while switching:
       41.5 dB against 45.6 dB at 1.98 V.
     - Medium-High
     - The LO gate bias comes from a replica of the load (one tail-diode finger sinking about
       50 uA through 7.8 kohm from VDD), so it falls with the load drop. The quad's VDS at the LO
       peak at ff_hot_lv was not measured.
     - wake bench at ff_hot_lv, row gain; ``make compression`` at ff_hot_lv.
   * - L5
     - The QVCO tail was in triode at the operating point that start-up begins from (VDS 25 mV at
       ss_cold); the bench subtracted the operating Vdsat from the oscillating VDS.
     - Medium
     - Not met at the operating point: VDS less Vdsat is -30 mV at ss_cold, since the two pairs
       need about 1.59 V of 1.62 V. The start-up margin stands for it: the extracted core starts
       in 51.5 ns at ss_cold against 200 ns, and the oscillating headroom is 334 mV. Both
       figures are printed.
     - startup bench, tail_headroom_op_mv at every corner and crossing.
   * - L6
     - The pre-amp's outputs were unbalanced (ratio 0.56 to 0.61, 149 to 165 deg apart).
     - Medium-Low
     - The pre-amp's tail gate is held at AC ground by 3.6 pF, a 20 nH coil tunes out the tail
       node, and the tail has 0.39 V of VDS. The tank capacitors float between the outputs, so
       the common mode sees little more than the coils (74 ohm against 440 ohm differential at
       tt). Across the band the ratio is 0.97 to 1.02 and the outputs are 178.3 to 179.8 deg
       apart at every corner and crossing.
     - noise bench, pre-amp balance figures.
   * - L7
     - Mirror outputs ran up to 10.8 % low at ss_cold, replicas had other finger widths than the
       devices that they copy, and the startup bench fed the QVCO an ideal 20 uA.
     - Medium-Low
     - Every replica has the finger width and length of the device that it copies, the comments
       give the model's currents, and the startup bench takes the QVCO's and mixers' currents
       from the bias block. Every mirror device is a self-cascode, so the lower devices see the
       same drain voltage in every branch, and the reference has an enable device matching the
       copy's.
     - noise and startup benches at the crossings (``make crossings``).
   * - L8
     - Each start-up noise source held its first sample (about 3 uA) from t = 0, and that offset
       started the QVCO; the noise window was placed by hand at the enable.
     - Low
     - A seeded ``trrandom`` source (Gaussian) behind 2 x 1 Mohm across each tank, zero at t = 0
       and running over the whole transient of every deck.
     - startup bench and every receiver bench at every corner.
   * - L9
     - 15 fF more on one tank gives 1.0 deg of quadrature error, and the LO nets to the mixers lay
       outside the core.
     - Low, layout
     - I and Q halves mirrored in the drawn core, tank nets routed symmetrically, LO routes to the
       mixers matched I against Q in ``rx.spice``. The tank bridges across the axis go in
       oscillator pairs with a grounded shield between them, so the I-Q coupling capacitances
       balance (design note 43).
     - Extracted tank capacitance, I against Q (``doc/design-notes.md``); rows phase_low,
       phase_high and both mismatch rows on the extracted core.
   * - L10
     - A baseband that is still settling was measured silently low (tau 100 ns: -0.56 dB).
     - Medium
     - Every baseband window is fitted in two halves, which must agree within 0.1 dB, or the run
       is refused.
     - pytest ``tests/test_rx.py`` (a settling tone refused, a settled one measured).
   * - L11
     - A one-period hold window passed a half-IF ripple as 31.01 dB and 15.9 deg.
     - Medium
     - Held runs fit two whole IF periods; a window that is not an even number of periods is
       refused, and the halves check refuses a strong half-IF component.
     - pytest ``tests/test_rx.py`` (half-IF ripple in one and in two periods, both refused).
   * - L12
     - Both held runs of the edges bench wrote ``hold.raw``, so the low edge's waveform was lost.
     - Low
     - Every receiver run keeps its raw file under its own name (``hold_low.raw``,
       ``hold_high.raw``, ``tune_coarse.raw``).
     - edges bench run folders.
   * - D1
     - CI took 108 min on 8 cores, against an aim of 30 min. The seeded start-up noise on the
       tanks places a breakpoint every 10 ps for the whole transient, so the median step is
       about 2 ps whatever the maximum step. A tune deck with no stimulus after start-up ran at
       its 5 ps maximum step in 2.5 times less CPU time. The faults shared the cores with the
       rows, and the LNA wire-load fault's six model runs had two of them.
     - Medium
     - Start-up noise only while the QVCO starts, a maximum step chosen for the integration's
       frequency error, fewer tune steps and shorter settling, tune and held decks started
       from the enabled operating point, both band edges in one held run, and both
       configurations run at once with six times the cores, so that the model fault's six runs
       run together. On the redrawn core also KLU, coarse tune searches at 15 ps referred to
       the run step, and block sweeps side by side. No row, corner, sample or validity check is
       dropped.
     - ``.ci/run`` wall time; the bench-time and accuracy records in ``doc/``.
   * - D2
     - The gates of varactor bank A sit at VDD and carry part of the tank swing through the
       coupling MIM while the channel side sits on the tune pin. At ff_hot with both tune pins
       at 0 V the gate reaches about 2.36 V against 0 V, beyond the 1.98 V that a 1.8 V device
       may see. No bench printed it.
     - High
     - Every gate node on its own resistor from a level shared by the four tank sides: bank A
       and its fine node (now a node of its own) at 0.72 VDD, bank B at 0.45 VDD, bank A's fine
       varactor with its channel on 0.65 VTF. The peak gate-to-source and gate-to-drain voltage
       of every varactor and tank-connected device at four tune settings is printed as row
       gate_oxide. A first repair with a divider on every gate node was not kept (design notes
       69, 73); the second showed that the phase spread over mismatch came from the lag
       resistors, the tail mirrors and the mixers' tail diodes, which were enlarged (notes 78,
       79).
     - startup bench, row gate_oxide at every corner; rows band_low and band_high; ``make
       crossings``.
   * - D3
     - The model treats each RF stage as flat across the band, while the transistor gain
       tilts with the fixed LNA and pre-amp tanks by up to 2 dB between the band edges. Row
       model_gain compares them only at 2.44 GHz.
     - Medium
     - Each RF stage of the model is a cubic into a band-pass whose centre and Q are fitted
       from small-signal steps at the band-edge tones and at 2.45 GHz, in the same block sweeps.
       A CI row at the band edges would add three whole-receiver runs a corner, so the
       comparison is a make target.
     - ``make model-band``, ``doc/model-band.md``; row model_gain at 2.44 GHz; pytest cases
       of the band-pass fit.
   * - D4
     - At 1.62 V the mixer's RF pair is in triode at the operating point (VDS 87 mV against
       a Vdsat of 118 mV at ss_cold). The gain rows hold, but the pair compresses early.
     - Medium
     - Open, for the next piece of work.
     - None yet.
   * - D5
     - Eight mismatch samples at tt put the 3 deg limit less than three standard deviations of
       the signed error out, and ss_cold, the corner with the largest error without mismatch,
       had no mismatch run.
     - Medium
     - ``make mismatch`` runs 30 samples at tt and at ss_cold outside CI and records mean,
       standard deviation, worst sample, failed samples and the estimated yield to 3 deg. The
       spread's sources were found device class by device class (design note 78): the lag
       resistors, the QVCO's tail mirrors and each mixer's one-finger tail diode, now four
       times their area.
     - ``make mismatch``, ``doc/mismatch.md``; rows phase_low_mismatch and
       phase_high_mismatch.
   * - D6
     - The wrong quadrature mode was shown to lose only during start-up. Nothing showed that
       it decays once established at full amplitude, for example after a disturbance at
       EN_MIX.
     - Medium
     - A start-up case that holds the wrong mode at full amplitude, releases it and prints the
       final sense and the time to recover.
     - startup bench, wrong-mode hold-and-release case.
   * - D7
     - Supply pushing was not measured. Bank A is biased from VDD and bank B from a fraction of
       it, so a supply step moves the LO, and every bench used an ideal supply.
     - Low
     - The LO's pushing in MHz/V printed at tt and at the extremes.
     - startup bench, pushing figure, given in the datasheet and the README.
   * - F1
     - A first section of input resistors of 100 kohm or more at 0 dB gives about 81 nV/sqrt(Hz)
       at its input, while the filter may add only about 10 nV/sqrt(Hz) at 500 kHz to keep the
       receiver's noise figure within 0.5 dB at ff_hot_lv at both band edges.
     - High
     - A first section with MOS-gate inputs and gain (a transconductor into the first biquad),
       so that the pins see only gates and the later resistors' noise is divided; a budget of
       10 nV/sqrt(Hz) input-referred.
     - bbf_noise bench, row bbf_noise at every corner, with the poly resistors' noise listed.
   * - F2
     - Filters started at EN_MIX need 0.4 to 2.4 us to settle after it, and READY at 376 ns
       says nothing about the filtered outputs.
     - Medium
     - The filters enabled with EN_BIAS; a second ready output, READY_BB, counted by the
       sequencer (48 clocks after EN_BIAS); a row on the model with the filter at every corner.
     - Sequencer bench and reset test (READY_BB); the settling row on the model is not built
       (``signoff/pending``, bbf_settling).
   * - F3
     - The pins sit at 0.99 to 1.44 V over the corners, beyond the plan's 0.8 to 1.3 V, and a
       resistive input would move the first amplifier's input level with them.
     - Medium
     - Gate inputs take the pins' level as it comes, with the input pair sized for it; every
       filter bench drives the filter from the mixer netlist at its corner's operating point.
     - bbf_ac, bbf_loop, bbf_noise and bbf_iq benches (``benches/bbf_bench.inc``).
   * - F4
     - Breaking one side of a fully differential loop reads a blend of the differential and
       common-mode loop gains, so an unstable common-mode loop can pass.
     - Medium
     - Each loop broken on both halves at once and driven in differential and in common mode
       (Middlebrook's double injection), with the mixer and the output loads in place.
     - bbf_loop bench, row bbf_phase_margin (four loops) at every corner.
   * - F5
     - The model's agreement at the band edges in the model bench would need transistor
       references at three LO frequencies, and the model fault reruns it at six corners: over
       30 minutes on its own.
     - Medium
     - Row model_gain stays at 2.44 GHz; the band-edge agreement is the make target
       ``make model-band``; the filter's rows are ``.ac`` and ``.noise`` benches of seconds.
     - ``make model-band``, ``doc/model-band.md``; ``.ci/run`` wall time.
   * - W1
     - Starting from sleep with a tune pin low, varactor gates still at VDD see the start-up
       swing: over 1.98 V gate-to-channel.
     - High
     - Open.
     - None yet (``signoff/pending``, oxide_wake).
