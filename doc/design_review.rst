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

Review of the first circuit
---------------------------

The first whole circuit was reviewed on its netlists, benches and waveforms, with runs at conditions that the sign-off does not cover.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The README's main command stopped in iverilog, because make exported TEMP=-40 into the recipe and iverilog took it as its scratch folder. ``make test`` failed where pytest was not installed.
     - serious
     - The bench arguments are unexported. A set-up step (``build/setup.stamp``) installs the Python packages and both commands run it.
     - .ci/run runs both README commands first, on a clean clone.
   * - 15
     - The preset point sat at the edge of the capture range: 537 degrees at ss, 30 MHz and 194 to 201 at ff, 12 MHz, against 180 to 540.
     - serious
     - uq_preset servos four replicas of the load OTA to gm = Is / (4 Iref Rd), so the preset tracks the sections' gm and leaves only R times C and the frequency range.
     - Project rows ``preset_window`` (every corner, 12 and 30 MHz) and ``preset_window_mismatch`` (10 samples at tt); ``make crossings``.
   * - 16
     - The release-lag fit held the DC level constant while T4 moved 80 mV, and read up to 45 degrees off.
     - serious
     - The fit takes an offset, slope and curvature over the last cycle before release. ``correction_per_cycle`` fits each cycle the same way.
     - Measurement tests with a sine on a ramp and on a settling level.
   * - 17
     - VPRE could only source, so a VCTRL left at VDDA stayed there and every retry failed the same way.
     - serious
     - The preset buffer is a follower that sinks and sources 140 uA.
     - ``cp_match`` presets down from VDDA and up from 0 V; recorded run ``kick``.
   * - 18
     - Block benches ran on ideal 1.1 V and 10 uA, and the fixed 1 us VCM bypass ended before the reference had settled.
     - serious
     - The block benches instantiate uq_bias. NB and PB are buffered from the reference core, the bypass ends when VCM is within 10 mV of a replica target, and the sequencer is held in reset until then.
     - Project row ``t0_settled`` (T0's DC drift over the measured cycles, at most 5 mV).
   * - 19
     - The start bench compared each start-up with the same run's final current, so a reference that never started read 1.000.
     - serious
     - The bench runs uq_core with its real loads and compares with a forced-start operating point of the same deck. It adds VDDD-first and VDDA-first cases and prints a start time.
     - ``start`` bench (``bias_startup``).
   * - 20
     - Detector offset from mismatch was the largest term of mismatch_phase, and all of it landed on TAP3-TAP4.
     - serious
     - A second AC-coupled gain stage ahead of a matched threshold inverter; dummies copied up to the threshold inverter.
     - ``zcd_match`` (``detector_offset``, 30 samples); ``section`` bench with samples; ``mismatch_phase``. Both mismatch rows are still open.
   * - 21
     - The section OTAs and buffers injected VDDA on the odd taps, 25.7 to 26.5 dB at tt.
     - serious
     - Not fixed in the drawn chain. A native cascode met the row on the schematic but raised the amplitude balance to 0.85 dB.
     - ``section`` bench (injection per block); ``psr``. The row is open.
   * - 22
     - READY rose above VDDD/2 while VDDD ramped with PD_N low.
     - serious
     - READY comes from a NAND of the sequencer output, PD_N and LOS, into a low-Vt output stage with a 200 kohm pull-down.
     - Project rows ``ready_in_powerdown`` (lock) and ``ready_after_powerdown`` (wake), at most 10% of VDDD.
   * - 23
     - A 2-core machine would need over an hour for the sign-off alone.
     - serious
     - The extracted chain is simulated with its units merged into fingers, and the lock-point search takes 15 operating points instead of 28.
     - .ci/run prints the CPU and wall time of each sign-off run.
   * - 24
     - The lock-point search was copied in mc.sp and psr.sp.
     - minor
     - One control file, benches/lock_point.ctl, with the lag sum in benches/chain_lag.ctl.
     - —

Runs behind the table
---------------------

Figures named as from the sign-off run come from the .ci/run sign-off of commit 9791083. The others come from ``signoff sim`` runs of one bench at one corner, or from a hand run of the same deck with the corner's model files where that is named. All are on schematic transistors.

- Finding 1: in the sign-off run ``stage_ac`` gave a stage gain spread of 0.097 to 0.130 dB from 12 to 30 MHz over the three corners, and the lock runs a worst amplitude balance of 0.42 dB (ff, 30 MHz).
- Finding 2: ``ota_gm`` at tt reached 330 uS at VCTRL 0.75 V with the tail 230 mV above Vdsat, and peaked at 420 uS. Hand runs before the tail units were merged into fingers gave a peak of 404 uS at ss, -40 C, with the tail 240 mV above Vdsat at 330 uS, and 291 uS at ss and 85 C, a crossing, which still covers the 220 uS that a 30 MHz lock needs there.
- Finding 3: every lock run printed the signed lag of each pin against T0, with TAP(k+1) lagging TAP(k) by 88 to 93 degrees.
- Finding 4: in the sign-off run the lag at release ran from 201 degrees (ff, 12 MHz) to 492 (ss, 30 MHz), against the 190 to 530 degree window. The ff, 12 MHz case sits 11 degrees inside the window. The crossings were not run and remain open.
- Finding 5: VPRE minus VCTRL at release was under 0.04 mV in every lock and wake run, and ``cp_match`` gave a VPRE settle of 71 ns at tt. A lock started from VCTRL at 0.3 V was not run.
- Finding 6: ``pfd_skew`` gave a window of 0.51 and 0.53 ns at tt. Hand runs gave 0.68 and 0.71 ns at ss, 0.40 and 0.42 ns at ff and 0.36 ns at ff and -40 C, a crossing. The ss figure on the BACK-leading side is over 0.69 ns, and the row is open.
- Finding 7: ``los`` asserted LOS 196 ns after the last REF edge at tt, and a hand run gave 254 ns at ss. The run with the IF stopped for 2 us after READY and the start-up with PD_N high through a 100 us ramp were not run.
- Finding 8: the sign-off lock runs printed a correction of 0.23 to 0.33 a cycle over the three corners and frequencies. No case came near 1.
- Finding 9: ``psr`` printed every tap. In the sign-off run TAP1 and TAP3 rejected 23.9 to 26.6 dB against 30 dB at the 12 and 30 MHz lock points, and the row is open.
- Finding 10: a lock run at 20 MHz took 5 CPU-minutes at tt, a wake run about 10, an mc sample about 2 and a psr run 1.5. The whole sign-off run took 1803 s on 8 cores.
- Case 12: in the sign-off run, nine of ten mc samples at 12 MHz held LOCK_ERR low in all of the last 8 cycles. Sample 10 raised it on the last cycle, with tap 4 7.3 degrees from T0, and the row is open. Detector mismatch moves the taps without moving the PFD's view of the error, so most samples with several degrees at the taps still read as locked.
- Case 13: the quadrature rows are met on the schematic and stay on the pending list under ``extracted_quadrature``.
