Design review
=============

The plan was broken before any circuit was drawn by working concrete cases through it at the worst corner. Each case below failed on the plan as first written. The table gives the fix that was adopted and the bench or run that now covers it. Runs that are not part of the sign-off are recorded in the results section with their outcome.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The next section loads each tap buffer with a real admittance of about wC at lock. A fixed-current five-transistor follower then loses 0.5 to 1.3 dB a stage from 12 to 30 MHz, three times over on TAP4-TAP1.
     - serious
     - Buffer tails are a scaled replica of the section tails on VCTRL, so the loss is one fixed number, which the tunable OTA cancels by being stronger than the load OTA (uq_ota_tune).
     - ``stage_ac`` bench (gain spread 12 to 30 MHz); ``lock.balance_db`` at 12 and 30 MHz.
   * - 2
     - Lock at 30 MHz at ss, -40 C needs close to 300 uS of section gm. An OTA that stops at 260 uS rails VCTRL and never reaches READY.
     - serious
     - uq_ota covers 60 to 330 uS with its tail saturated at ss, -40 C, 1.71 V.
     - ``ota_gm`` bench (gm at the VCTRL ends, tail Vds minus Vdsat); ``make lock FREQ=30e6 CORNER=ss``.
   * - 3
     - Each section is (s - w0)/(s + w0), so each chain node leads the one before by 90 degrees. Pins in chain order rotate the wrong way and the mixer keeps the image.
     - serious
     - Pins are numbered in lag order (TAP1 = T3, TAP2 = T2, TAP3 = T1, TAP4 = T4).
     - ``lock`` prints each pin's signed lag against T0; measurement tests feed both rotations.
   * - 4
     - Slow process at 85 C with resistors and capacitors high moves the preset point far enough that the chain starts beyond 540 degrees at 30 MHz and the first edges pump the wrong way.
     - serious
     - Preset chosen from the lock equations so the lag at release stays between 190 and 530 degrees. The PFD is released by a transistor flop on a falling REF edge.
     - ``lock`` and ``wake`` print the lag at release (``release_lag_deg``).
   * - 5
     - A second lock exists two turns away at low gm, and PRESET may end before VCTRL reaches VPRE.
     - serious
     - Every tail has a floor from NB. VPRE is buffered to charge the loop capacitor within 0.2 us at the slow corner.
     - ``wake`` and ``lock`` print VPRE minus VCTRL at release (``release_vpre_error_mv``).
   * - 6
     - A lock window that samples UP or DN holds the PFD reset pulse at zero error, which leaves about 1 degree of window at ff, 85 C, 30 MHz.
     - serious
     - The window flop samples UP xor DN on UP or DN delayed by about 0.35 ns. LOCKED drops only after 4 consecutive out-of-window cycles.
     - ``pfd_skew`` bench at every corner.
   * - 7
     - A lost input after lock froze READY high, and a supply ramp with PD_N high started the sequencer in any state.
     - serious
     - uq_los holds the sequencer in reset after about 200 ns without a REF edge and from power-up until REF runs.
     - ``los`` bench; ``start`` bench with a slow ramp.
   * - 8
     - With a fixed pump current the correction per cycle spreads as 1/f^2 over frequency and corner and passes 1 at ff, 12 MHz.
     - serious
     - The pump current is mirrored from a tail replica on VCTRL.
     - ``cp_match`` bench; per-cycle correction from a lock run.
   * - 9
     - INB follows VCM only through Rb and Cin, so VCM ripple reaches T1 and T3 amplified, and the section OTAs inject supply ripple into each node.
     - serious
     - VCM is made from the reference current referred to VSSA with its own decoupling, and the OTA mirrors are long.
     - ``psr`` bench prints every tap at every corner.
   * - 10
     - Forty lock-length runs at four CPU-minutes each did not fit the CI budget.
     - serious
     - The mc and psr benches run uq_core from the lock point. Every deck runs on one thread.
     - CPU time of each bench is recorded in the results.
   * - 11
     - The sequencer sampled LOCK_ERR on the rising REF edge, a few hundred picoseconds after the window flop changes.
     - minor
     - LOCK_ERR is sampled on the falling REF edge.
     - Sequencer RTL; logic bench not built yet.

Second review
-------------

Two further cases were worked from the plan and the requirements alone.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A fixed 0.35 ns window is 1.5 degrees at 12 MHz. A die whose mismatch offset is still inside the phase rows can then hold LOCK_ERR high in perfect lock, so READY never rises and the sequencer keeps returning to PRESET. The mc bench ran only at 20 MHz and did not look at LOCK_ERR.
     - serious
     - The window's fast-corner minimum is kept above the loop offset with mismatch at 12 MHz, and its slow-corner maximum below 0.69 ns. Every mc sample also counts LOCK_ERR, at 12 and 20 MHz.
     - Project row ``mismatch_lock_window``; ``pfd_skew`` bench.
   * - 13
     - The phase and balance rows bind on extracted transistors, but the lock bench runs the schematic with estimated wire loads. An extra 100 fF on one chain node would move a stage by about 3 degrees with both rows still passing.
     - serious
     - The lock bench must run the extracted uq_chain for these two rows. Until the chain is drawn both rows stay on the pending list.
     - Pending list.
