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
     - ``wake`` and ``lock`` print VPRE minus VCTRL at release (``release_vpre_error_mv``). The retry record at ss, 30 MHz, held to a release at 580.6 degrees on c864b48, is the case of a start near two turns, and it fails: READY rose with tap 4 15.3 degrees off (finding 34, open).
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
     - The preset buffer is a follower that sinks and sources 140 uA. Each retry after a timeout trims Rd, so that successive attempts preset at the nominal point, about 55 to 100 degrees lower in chain lag, then 59 to 93 degrees higher.
     - ``cp_match`` presets down from VDDA and up from 0 V; bench ``preset_trim`` prints the three preset points; recorded runs ``kick`` and ``retry``.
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
     - A native thick-oxide cascode between each input pair device and its mirror in the section OTAs and buffers, drawn in the chain, with the tunable OTA trimmed again and the preset resistor re-centred.
     - ``section`` bench (injection per block); ``psr``.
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

Figures named as from the sign-off run come from the .ci/run sign-off of commit 77756b1 on a clean clone, with the all-pass chain extracted from its layout. Figures named as from the first circuit come from the sign-off of commit 9791083 on schematic transistors. The others come from ``signoff sim`` runs of one bench at one corner, named with their commit.

- Finding 1: in the sign-off run ``stage_ac`` gave a stage gain spread of 0.04 to 0.12 dB over the three corners, and the lock runs a worst amplitude balance of 0.52 dB (ff, 20 MHz).
- Finding 2: in the sign-off run ``ota_gm`` reached 366 to 462 uS with the tail 165 to 339 mV above Vdsat at 330 uS, biased from uq_bias.
- Finding 3: every lock run printed the signed lag of each pin against T0, with TAP(k+1) lagging TAP(k) by 89 to 91 degrees.
- Findings 4 and 15: in the sign-off of bcd3c94 (native cascode, Rd 2.5% shorter) the preset bench gave 191.0 to 512.6 degrees over the corners at 12 and 30 MHz, and 230.5 to 254.4 (12 MHz) and 447.0 to 474.4 (30 MHz) over 10 mismatch samples at tt, so both preset rows are met. In the sign-off of 77756b1 it gave 182 to 503 over the corners, with ff, 12 MHz below the row on purpose, and the lock runs released the loop at 190 (ff, 12 MHz) to 510 degrees (ss, 30 MHz) and locked at every corner and frequency. The crossings ran again on commit 1efa208 with the chain extracted. The preset lag was 283 and 500 degrees at ss, 85 C, 182 and 382 at ff, -40 C, 287 and 502 with VDDD 0.18 V above VDDA at ss, and 182 and 382 with VDDD 0.18 V below VDDA at ff, at 12 and 30 MHz. All eight lock runs reached READY after releasing the loop at 190 to 509 degrees, with tap 4 within 1.18 degrees, the worst pair within 1.33 degrees and the balance within 0.73 dB. The capture record (``records/capture.toml``, ss, 30 MHz, loop closed from a chosen lag) locked from 520 degrees, stayed at 541 degrees from 530 with LOCK_ERR high (commit 2019a40), and ran to the floor from 540, because the detectors' edge moves by 1.0 ns between a 43 and a 20 mV input at ss (``zcd_amp``).
- Findings 5 and 17: ``cp_match`` in the sign-off run gave a preset settle of 48 to 176 ns, up from 0 V and down from VDDA. The recorded run ``kick`` (commit c14b58e, ss, 30 MHz, chain extracted) held VCTRL at VDDA until 0.3 us into PRESET and locked in 3.02 us with tap 4 at 0.31 degrees. Held at 0.3 V (``--at v_kick=0.3``) it locked in the same 3.02 us with tap 4 at 0.31 degrees. The recorded run ``retry`` at ff, 11 MHz (commit 9eaca39, schematic chain) released the nominal preset at 162 degrees, below the capture range; the loop ran to VDDA, timed out, and READY rose on the second attempt 29.3 us after PD_N, 3.6 us after the retry's release at 108 degrees, which locked by slipping a cycle. With the higher-lag trim first, an earlier run of the same record (commit 96213dc) released the retry at 214 degrees and locked inside the capture range. At ss, 32 MHz (commit cae1160) the nominal preset released at 502 degrees and locked on the first attempt.
- Finding 6: ``pfd_skew`` in the sign-off run gave a window of 0.38 ns (ff) to 0.66 ns (ss). The ff, -40 C crossing gave 0.342 ns, under the 0.35 ns of the fast-corner row, which that crossing does not sign.
- Finding 7: ``los`` asserted LOS 152 to 253 ns after the last REF edge. The recorded run ``ifgap`` (commit dc77e2c, tt, 20 MHz) stopped the IF for 2 us after READY: READY fell 196 ns later and rose again 1.53 us after the IF returned, with tap 4 at 0.02 degrees. The 100 us supply ramp with PD_N high (``ramp``, commit 1efa208, tt, 20 MHz) ended locked, with tap 4 at 0.02 degrees, the worst pair at 0.23 degrees and the balance at 0.25 dB. On the way READY first rose at 66.5 us with VDDD at 1.20 V, fell 1.4 us later as the supplies kept rising, and rose for good at 81.0 us with VDDD at 1.46 V, 18 us before the supplies reached 99%. The co-simulated sequencer left reset near 22 us, with VDDD at about 0.4 V, and timed out twice before the preset had the headroom to work. Nothing holds the sequencer in reset below the operating supply range.
- Finding 8: the lock runs of the sign-off printed a correction of 0.21 to 0.33 a cycle wherever the loop was released more than 10 degrees from lock.
- Findings 9 and 21: with the native cascode, ``psr`` in the sign-off of bcd3c94 gave 31.2 (ff, 30 MHz) to 35.1 dB on the worst tap against 30, on the extracted chain. Before it the sign-off of e56029d gave 23.7 to 26.1 dB, and the ``section`` bench at tt, 20 MHz (commit 5e9f80d) printed -27.7 dB of VDDA injection from each section and -34.5 dB from each buffer.
- Findings 10 and 23: the sign-off of uluquad took 172 CPU-minutes (1545 s on 8 cores) and that of the drawn chain 5.8, with 4.9 more for the README's lock run, 183 in all against 150. The extracted chain costs about 1.7 times the schematic's CPU time in a psr run after merging its units, and 3.5 times before.
- Finding 14: .ci/run ran ``make lock FREQ=20e6 CORNER=ss TEMP=-40`` and ``make test`` first, on a clean clone with an empty HOME, and both passed.
- Finding 16: the measurement tests recover a 127.7 degree phase on an 80 mV ramp and an 85 degree phase on an exponentially settling level to within 1 degree, and show the constant-offset fit off by more than 5 degrees.
- Finding 18: ``t0_settled`` in the sign-off run gave 0.7 to 1.6 mV of T0 drift over the measured cycles. Before the bypass change it was 7.8 mV at ff, 12 MHz (commit a68f1f4).
- Finding 19: ``start`` gave a reference current within 0.2% of the forced start after every event at every corner, with start times of 0.08 to 1.08 us (commit dc77e2c). With the start-up kick tied off by hand, the bench stopped with no start-up inside the 5% band, so the row could not pass.
- Finding 20: ``zcd_match`` gave 1.11 degrees at 3 sigma over 30 samples against 16.7 with the first detector, and 1.07 in the sign-off of bcd3c94 with the damped second stage. ``mc`` in that sign-off gave 3.96 degrees mean plus 3 sigma against 6.97 in that of e56029d, the gain coming from the native cascode. Both rows are open. In those mc samples tap 4 had a sigma of 0.84 degrees from 360, against 0.40 from the detector pair alone, so part of the loop offset still has no known source.
- Finding 22: ``ready_in_powerdown`` and ``ready_after_powerdown`` gave at most 1.4% of VDDD. Before the output stage change READY reached 82% of VDDD at 0.3 V of the ramp (commit 3f80a55, ff).
- Case 12: in the sign-off of bcd3c94 one of 10 mc samples at 12 MHz raised LOCK_ERR in its last 8 cycles (5 of 10 in that of 77756b1), and the row is open.
- Case 13: the quadrature rows are now judged on the extracted chain and are met at every corner.

Found on the drawn circuit
--------------------------

- The detectors' second stage rang inside the IF band. Its self-bias loop had two poles and 37 dB of gain, and crossed unity at 15 to 21 MHz with 7 to 29 degrees of margin, so an .ac run of one detector peaked by 10 to 20 dB at 15 (ss), 18 (tt) and 22 MHz (ff). The dummies carried it into the tap load, where it showed as stage_flatness at 0.161 dB at ss. A diode-connected inverter at 1/8 size on the stage output now gives 82 to 87 degrees, and the dummies keep only their first stage with a passive load for the rest, to hold the power at 3.80 mW (sign-off of bcd3c94). The capture record at ss, 30 MHz on bcd3c94 locks from 535 and 540 degrees and goes to a false lock near 699 degrees from 550 and 560. Before the change it stayed at 541 degrees from 530.


Review of the drawn chain
-------------------------

The circuit with the native-cascode chain drawn and extracted was reviewed with runs that the sign-off does not make: block benches over mismatch, whole-circuit wake-ups over mismatch, a supply ramp and a retry. Findings 25 to 29, 32 and 33 changed the bias, the preset, the lock window and the sequencer. Finding 30 is the loop offset, which stays open with mismatch_phase.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The VCM-ok comparator's threshold sat about 10 mV below the VCM target, within a few of its own offsets. Over 30 samples of uq_bias alone, 2 at tt and 6 at ss never set VCMOK, and LOS then held the sequencer in reset for ever.
     - serious
     - A threshold 43 to 85 mV below the target with a W=16 pair and mirror (trip spread 1.5 mV sigma), a settling delay after the trip, and an RC timer that sets VCMOK if the comparator never trips.
     - ``vcmok`` bench, rows ``vcmok_time`` and ``vcmok_time_mismatch`` (30 samples at tt and ss, a sample that never sets reads as the stop time), ``vcm_at_vcmok`` (open).
   * - 26
     - Nothing held the sequencer below the supply range. In a 100 us ramp READY rose at VDDD 1.20 V, fell and rose again.
     - serious
     - uq_supmon watches VDDA and VDDD against a bandgap-style reference with hysteresis, is off in power-down, and clears the VCM-ok latch, which holds LOS, while either supply is low.
     - ``supmon`` bench and its threshold, hold, release, chatter, dip and current rows at every corner and over 30 samples; the ramp and dip records.
   * - 27
     - READY's behaviour on a short loss of the IF was not documented.
     - minor
     - The IF gap record takes the gap length as a parameter, and the README states READY's latency and recovery.
     - ``make ifgap-record`` (120 ns at ss, 30 MHz).
   * - 28
     - A release below the capture edge at ff, 12 MHz was retried lower still, and only the third attempt, about 50 us after PD_N, presets on the right side.
     - serious
     - uq_rail flags VCTRL at its top rail and at its floor. After 8 cycles at a rail the sequencer retries one trim step toward more lag from the top rail and toward less lag from the floor. A loss of signal during the retry still resets the trim.
     - ``rail`` bench (flags against the lock points at 12 and 30 MHz), ``rail_match`` (30 samples at tt and ss), ``make retry-records``.
   * - 29
     - A fixed-time lock window was 1.6 degrees at ff, 12 MHz, under the loop offset's 3 sigma, so about one part in ten never collected 8 clean cycles.
     - serious
     - The window clock is a ramp charged by a copy of a section tail current on VCTRL, so the window follows the period: 3.2 to 4.7 degrees from 12 to 30 MHz at every corner.
     - ``pfd_skew`` rows ``window_12mhz``, ``window_30mhz``, ``window_slow`` and ``window_fast``; ``mismatch_lock_window``.
   * - 30
     - Most of the loop offset under mismatch has no known source, and the wrap pair carries three quarters of it.
     - serious
     - Not fixed here. The loop-offset budget from block runs comes with the model.
     - ``mismatch_phase`` and ``detector_offset``, both open.
   * - 31
     - Little power margin: 3.80 mW of 4.0 at tt, 20 MHz, 4.01 mW at 200 mVpp.
     - minor
     - The monitor, the rail flags and the window current add about 0.03 mW. Nothing else was added.
     - ``power`` at tt, 20 MHz.
   * - 32
     - The buffer phase margin was not run at the crossings, and the retry trim comment gave 2.05 Rd.
     - minor
     - ``make crossings`` runs stab at the two temperature crossings; the comment gives the kit's 2.15 Rd.
     - ``make crossings``.
   * - 33
     - Over mismatch, parts never woke at tt and half the parts at ss missed the 4 us wake-up row.
     - serious
     - The bounded VCM-ok hold (finding 25), a preset servo and follower sized for matching, and the rail-triggered retry (finding 28).
     - ``make wake-records``; rows ``preset_window_mismatch_slow`` and ``preset_window_mismatch_fast`` (both open).
   * - 34
     - The case of findings 5 and 33 seen again on the final circuit. A release at 580.6 degrees at ss, 30 MHz (retry record) crept toward a lock near 720 degrees, and READY rose with tap 4 15.3 degrees off and VCTRL still above the floor flag. Parts at ss, 30 MHz release up to 595 degrees at 3 sigma.
     - serious
     - Not fixed. A check of a middle tap's sign at the REF edge would tell a lock near 720 degrees from one at 360.
     - ``make retry-records``; listed in signoff/pending.
   * - 35
     - At 85 C, 1.71 V, VCM up to 1.38 V starved the loads: balance 1.95 dB.
     - serious
     - VCM from two low-Vt diodes and resistors; buffer tail eight times the load's.
     - Hot low-supply rows; ``make crossings``.

Runs behind the review of the drawn chain
-----------------------------------------

Each figure names the commit it ran on. Records are the make targets of the README; a record that was not rerun on the final commit says so.

- Finding 25: ``vcmok`` (a0336c8) set VCMOK 1.47 us (tt), 1.90 us (ss) and 1.18 us (ff) after PD, and 1.41 to 1.54 us (tt) and 1.79 to 2.02 us (ss) over 30 samples, with no sample that failed to set it. With the comparator held off, the timer set VCMOK 2.22 us after PD at ss. VCM at VCMOK was 5.6 to 8.3 mV below its final value, which the ``vcm_at_vcmok`` row keeps open; the lock runs' T0 drift over the measured cycles stayed at 0.34 to 1.44 mV.
- Finding 26: ``supmon`` (10ee862) put the VDDA thresholds at 1.609 / 1.665 V (tt), 1.596 / 1.650 (ss) and 1.624 / 1.675 (ff), falling / rising, and 1.560 to 1.690 V over 30 samples at tt and ss. The lowest supply at which the whole circuit locked was 1.55 V at tt, 20 MHz and at ss, 12 and 30 MHz (7346db8), and 1.60 V at ff with the monitor held off (at 1.55 V, ff, 12 MHz, tap 4 sat 5.5 degrees from 360). The 100 us ramp record (e07d3e5, tt, 20 MHz) released PRESET once, at 93.8 us with VDDD at 1.689 V, and READY rose once, at 94.3 us with VDDD at 1.697 V, and stayed under 0.4 mV before that. UV falls 0.54 to 1.03 us after PD, inside the VCM-ok hold. After a power-off of 0.5 us UV reaches only 31% of VDDA at 0.6 V of the next 0.2 us ramp; this is open. In the dip record (3591aee, tt, 20 MHz, VDDA down to 1.2 V for 2 us after lock, PD_N high) READY fell 74 ns after VDDA crossed the middle of the dip and rose again, once, 2.36 us after VDDA came back, with tap 4 0.29 degrees from 360 and the worst adjacent pair 0.19 degrees off over the last 8 cycles.
- Finding 27: the IF gap record at ss, 30 MHz with a 120 ns gap (3591aee) dropped READY 223 ns after the IF stopped, which is 103 ns after it came back, and READY rose again 0.90 us after that, with tap 4 0.22 degrees from 360 and the worst adjacent pair 0.25 degrees off. The runs at tt, 20 MHz and ff, 12 MHz were made on 7346db8 only.
- Finding 28: ``rail`` put the top flag 0.92 to 1.07 V and the floor flag 0.43 to 0.55 V over the corners, at least 80 mV from the lock points (6bba5e7). The retry record at ff, 12 MHz released at 116 degrees, ran VCTRL to its top rail and retried from the higher-lag trim. On 6bba5e7 that retry released at 260.9 degrees and READY rose 7.87 us after PD_N. On e07d3e5, with the monitor and the new hold, VCTRL's swing from the rail back to the preset stopped REF long enough for LOS, which reset the sequencer and its trim, so the second release came from the nominal preset at 196.3 degrees; it locked and READY rose 6.45 us after PD_N. The retry record at ss, 30 MHz (6bba5e7) released at 580.9 degrees, ran VCTRL to its floor, retried from the lower-lag trim at 432.2 degrees, and READY rose 8.12 us after PD_N. On c864b48 the retry record at ss, 30 MHz, held to a release at 580.6 degrees, did not reach the floor: the loop crept toward a lock a whole turn too many, near 720 degrees, and READY rose 4.66 us after PD_N with tap 4 15.3 degrees off, the taps at 24 to 37 mV and VCTRL still falling from 0.57 V to 0.49 V by 9.9 us, above the floor flag. This repeats the false lock of findings 5 and 33, so the tail floor alone does not keep READY off it. No check tells a lock near 720 degrees from one at 360, and the wake-up records put the lag at release of ss, 30 MHz parts up to 595 degrees at 3 sigma. It is listed in signoff/pending. On c864b48 the retry record at ff, 12 MHz again released first at 116.3 degrees and, after the loss of signal during the swing from the rail, a second time from the nominal preset at 196.3 degrees, and READY rose 6.62 us after PD_N. A trim that outlives LOS was tried on e9cdef0 and withdrawn, because the sequencer then waited on a reset edge of PD_N that the co-simulation does not deliver at time zero.
- Finding 29: ``pfd_skew`` (46fb18b) gave a window of 4.2 to 4.7 degrees at 12 MHz and 3.2 to 4.0 degrees at 30 MHz at the three corners. ``mc`` at 12 MHz gave no LOCK_ERR in the last 8 cycles of 10 samples (97cfbad). A step of 0.83 ns in the transient had given false LOCK_ERR cycles in clean locks (samples 3, 6 and 8 on 46fb18b and 6b6165d).
- Finding 31: the lock run at tt, 20 MHz drew 3.83 mW (4ad9c22, CI lock bench), against 3.80 before.
- Finding 32: ``stab`` at ss, 85 C gave a buffer margin of 62.5 degrees and at ff, -40 C 61.2 degrees (6bba5e7). The preset bench at the four crossings gave 189.9 (ff, -40 C, 12 MHz) to 514.7 degrees (ss, 85 C, 30 MHz) (796f8f0).
- CI time: the clean-clone .ci/run of 7a287a7 took 1500.6 s on 8 cores, 0.6 s over 25 minutes (README lock run 237 s, uluquad sign-off 1263 s and 150 CPU-minutes, the chain's 184 s beside it), against 47 minutes for b3f3eb3. The lock and wake benches end 10 cycles after READY and the wake bench powers down 10 cycles after its first READY, the PFD window transients no longer carry the chain, the lock-point search solves each point once and brackets by a secant, and the mc runs take their cycles after 1 us. A second run, of 93bcb76, gave the same figures in 28.8 minutes, with every run about 20% slower.
- Finding 33: the wake-up records over 10 samples (``make wake-records``) released PRESET once in every sample and every sample reached READY.

  .. list-table::
     :header-rows: 1

     * - Case (commit)
       - Wake-up, us
       - Mean + 3 sigma, us
       - Lag at release, deg
     * - tt, 20 MHz (845993f)
       - 2.63 to 2.93
       - 3.04
       - 353.7 to 381.9 (sigma 10.1)
     * - ss, 20 MHz (845993f)
       - 3.23 to 3.73
       - 3.92
       - 382.6 to 439.7 (sigma 21.3)
     * - ss, 30 MHz (af02587)
       - 2.99 to 3.46
       - 3.62
       - 456.7 to 532.3 (sigma 25.0)

  With 50 and 200 mVpp in (``make amplitude-records``), every sample again released once and reached READY:

  .. list-table::
     :header-rows: 1

     * - Case (commit)
       - Wake-up, us
       - Lag at release, deg
       - Mean -/+ 3 sigma, deg
     * - ss, 30 MHz, 50 mVpp (af02587)
       - 3.06 to 3.42
       - 458.9 to 528.7 (sigma 24.4)
       - 428.4 / 574.6
     * - ss, 30 MHz, 200 mVpp (af02587)
       - 3.02 to 4.19
       - 475.4 to 547.0 (sigma 24.9)
       - 446.0 / 595.2
     * - ff, 12 MHz, 50 mVpp (c864b48)
       - 3.45 to 3.70
       - 188.4 to 198.7 (sigma 4.1)
       - 181.5 / 205.9
     * - ff, 12 MHz, 200 mVpp (c864b48)
       - 3.21 to 3.62
       - 189.3 to 226.1 (sigma 10.1)
       - 181.1 / 241.7

  At ff, 12 MHz the lag stays above 180 degrees at 3 sigma at both amplitudes. At ss, 30 MHz the upper 3 sigma is 575 to 595 degrees, past the capture edge near 540, so this part of the finding stays open. The three samples that released at 546 to 547 degrees with 200 mVpp still locked on their first release, 3.76 to 4.19 us after PD_N.

  The earlier record on e07d3e5, with the 20 kohm servo zero, gave a mean plus 3 sigma of 4.04 us at ss, 20 MHz and a lag at release of 355.7 to 528.6 degrees at ss, 30 MHz, with VPRE still settling in some samples. The zero is 30 kohm since 133f4ca. At ss, 30 MHz the lag's mean plus 3 sigma is 580 degrees, past the capture edge near 540, although the three samples released at 531 to 532 degrees locked on their first release. The preset bench over 30 samples gave a sigma of 15.3 degrees at ss, 30 MHz and 6.2 degrees at ff, 12 MHz (177.6 to 200.8), so the release lag does not stay inside the capture range at 3 sigma, and a part outside it is retried from the rail.
