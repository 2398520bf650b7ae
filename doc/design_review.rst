=====================
pudu-rx design review
=====================

The plan was reviewed before any circuit existed, by reading it against the requirements and
working concrete cases through it. Findings R1 to R10 came from the first round and were folded
into the plan. S1 and S2 came from a second reading of the plan and the specification and are
handled in the benches and measurements. Results of the tests and runs named here are kept in
``doc/review.md``.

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
