Design failures
===============

Each entry is a version that did not work, what caused it and what was changed.

Signal path
-----------

- **Section pair too small.** With a W=2 pair and 50 buffer tail units the buffers ran out of headroom at tt, 30 MHz. Stage gain fell to between -1.7 and -2.7 dB and the chain drew 4.7 mA. The pairs were widened to run in moderate inversion.
- **Standard-Vt PMOS mirror.** At ss, -40 C its Vsg reached 1.22 V and pushed the input pairs into triode, so odd and even stages alternated between -0.3 and -1.8 dB. The mirrors are low-Vt.
- **Equal floors in the tunable and load OTAs.** The gm ratio collapsed at 12 MHz, where the floor carries most of the current, and the stage gain spread by 0.36 dB. The floors now scale 5 to 4 like the tails.
- **Floor of Iref/4 per OTA.** With VCTRL at 0 V the chain lag reached 708 degrees at ss, 30 MHz, too close to the second lock point at two turns. The floor was doubled.
- **Tunable OTA 20% stronger than the load.** The stage gain sat near -0.3 dB. A 5 to 4 ratio (uq_ota_tune) centres it.
- **Repeated tail units.** The tails were first drawn as up to 36 separate TAIL UNIT instances, which made a whole-circuit lock take ten CPU-minutes. Parallel units are now fingers of one device and series floor stacks one long device, with the same total width and length.
- **Loads out of headroom hot at 1.71 V.** VCM came from 2 Iref through res_high_po and a diode, and rose with temperature and with low resistors: 1.15 V at ss, 85 C and 1.38 V with low passives, so the section and buffer PMOS loads, whose drains sit at VCM, kept 0.33 to 0.56 V at VDDA 1.71 V. At 85 C and 1.71 V the balance reached 1.95 dB and the rejection 22.2 to 24.2 dB at 30 MHz, and with low passives the loop slipped a cycle. First attempt: two low-Vt diodes (W=128) at 2 Iref, which fall with temperature; VCM rose to 1.10 V at ss, -40 C, where the rejection at 30 MHz fell to 28.5 dB (psr bench on the working tree before 2ab44ab). Second: two resistor units across the diodes, which take more of the current as the diodes' Vgs rises and flatten VCM over temperature; they also slowed the charge of the VCM node, and the timer, not the comparator, set VCMOK at ss (2.21 us). Switching them in at the comparator trip made VCM overshoot at the trip and sit 10.5 mV low at VCMOK at ss. Third, kept: 4 Iref into the diodes and resistors, always in (2ab44ab); its first cut drew the two resistor units as one instance with mult=2, which netlisted as one unit and put VCM at 1.057 V at ss, -40 C against 0.988, so the second unit is its own instance, R3. With W=256 diodes VCM sat at 0.99 V at ss, -40 C, where the stage gain spread rose to 0.149 dB against 0.15, since the spread falls steeply as VCM rises; W=192 (c16ddba) puts VCM between 0.82 V (ff, high passives, 85 C, 1.71 V) and 1.08 V (ss, low passives, -40 C) in uq_bias alone, and at 1.005 V at ss, -40 C. The lower VCM also took about 1 degree of phase margin from the buffers (59.6 degrees at tt, 30 MHz; 60.2 with VCM moved up to 1.05 V in a stab run, the cause not isolated), and the buffer tail is now eight times the load OTA tail instead of nine (de82915). The weaker buffers lose about 0.035 dB more a stage at ss, -40 C (stage_ac at the same VCM), so the balance there rose from 0.70 / 0.48 dB (clean-clone sign-off of 7a287a7) to 0.81 / 0.60 dB (sign-off run of a73797b) at 12 / 20 MHz, inside the 1.0 dB row and over the 0.5 dB stretch at both. Over mismatch the lower VCM costs about a degree of phase error at tt, 20 MHz (4.79 degrees mean plus 3 sigma in the sign-off run of a73797b, against 3.16 and 3.85 on two draws of the earlier design), which is not traced and stays on the pending list.

Reference and pump
------------------

- **Start-up held the core at 0.6 V.** The kick transistor tied PB to NB. It now pulls the core mirror gate to VSSA.
- **Bad model bin at ss.** A W=0.42 L=20 start-up pull-up stopped the simulator. It is two W=0.42 L=8 devices in series.
- **VCM rejection of 16 to 26 dB.** The first core had the K=4 side near triode because the PB unit needs about 1.4 V. The core was rebuilt with a cascoded low-Vt mirror and a separate PB output, and VCM got a lower cascode gate and an 800 kohm, 2 pF output filter.
- **Slow VCM after power-down.** A weak kick took over 1 us and a strong one overshot by 100 mV. The filter is now bypassed by a low-Vt switch for about 1 us after PD falls, and the VCM branch current was doubled.
- **Power-down leakage.** Short-channel PMOS logic in the bias leaked 81 nA each at ff, 85 C, and low-Vt pump mirrors 93 nA each with the gate at VDDA. The logic uses L=0.5 and the pump standard-Vt PMOS.
- **Pump switches too small.** W=0.5 and 1 um switches starved the 120 uA up current at VCTRL 1.1 V (37% mismatch at ss). They are 1 and 2 um.
- **VPRE 5 to 8 mV low.** The replica TAIL UNIT sat at a Vds of 1.4 V. A diode-connected device in series brings its Vds to about its Vgs.
- **Preset multiple of 1.2 Iref per TAIL UNIT.** VPRE came out at 0.73 V at tt against a 20 MHz lock point of 0.63 V, which put the preset point near 40 MHz. The preset current is now Iref/4 per TAIL UNIT, from a stack of four PB units.

- **Power-down current read low.** The wake bench averaged the samples of the last third of a 1.5 us power-down. The simulator's dense steps at the PD_N edge fell inside that window, and the mean of unevenly spaced samples under 7 uA of IF ripple read 0.33 uA at ff where the time average was 0.41, and -0.002 uA at ss. The current is now a time average over the last microsecond of a 3.5 us power-down, ending 1 ns before the edge, with a test on unevenly sampled ripple.
- **Pump mirror floating in power-down.** Only VCTRL and NB were pulled to their rails, so the diode-connected mirror PMOS charged the large mirror gates through its own subthreshold current, and the mirrors copied it eight times: 0.83 uA 1 us after PD at ff, 85 C, still falling. A PMOS on a local PD inverter now holds the diode node at VDDA, and the pump draws 9 nA there.
- **Standard-Vt logic PMOS leaked at the fast corner.** A minimum-length standard-Vt PMOS leaks 31 nA when off at ff, 85 C, and about 30 gates with their PMOS off in power-down added 0.9 uA. Those PMOS are high-Vt, 1.5 times wider in the PFD, so that its window stays within 0.01 ns. The macro draws 0.35 uA over the last microsecond of a 3.5 us power-down at ff, 85 C, still falling by about 4% each 0.5 us (wake, commit cae1160 with the measurement below).

Preset
------

- **Preset at the edge of the capture range.** A fixed fraction of Iref in a standard-Vt replica tail put the chain lag at the preset point between 194 and 537 degrees. The preset is now a servo that sets four replicas of the load OTA to gm = Is / (4 Iref Rd), so only R times C and the frequency range remain.
- **Servo rested at the rail.** The first servo pulled Is out of the replica. With VCTRL near VDDA the replica's mirror left saturation, its output fell and read as too little gm, so the operating point stayed at VDDA. Is is now pushed into the replica output, so a starved or over-driven replica reads as too much gm.
- **Servo oscillated near 1 MHz.** The replicas give a loop gain of about 0.7 from VSERVO to their output, and with a 0.5 pF Miller capacitor and no zero resistor the feedforward held the loop gain at +7 dB up to 60 MHz. The Miller capacitor is 2.5 pF with a 20 kohm zero resistor, and 40 kohm of degeneration in the servo pair puts the crossover near 2 MHz with about 100 degrees of margin.
- **Preset follower starved at ss cold.** The W=32, L=1 low-Vt follower pair needed 0.91 V of Vsg at 120 uA, which left the PB tail 0.14 V of headroom, so VCTRL came down from VDDA at 50 uA and took 280 ns. The pair is W=64, L=0.5 and the tail fourteen PB units.
- **Follower offset moved the preset.** The standard-Vt NMOS mirror of the follower sat 0.2 V above VPRE and gave 6 to 13 mV of systematic offset, about 20 degrees of chain lag at ff. Closing the servo around the follower removed the offset but let the 10 pF pull on the servo, and the preset then settled in 830 ns at ss. The follower stays outside the loop with a low-Vt mirror, which leaves -0.4 to 4 mV.

- **Every retry repeated the same preset.** A part whose preset lay outside the capture range timed out after 256 cycles and was preset to the same point again, for ever. The sequencer now counts its timeouts and trims Rd on each retry: nominal, then Rd/1.75 (lower lag), then 2.15 Rd (higher lag), and round again. A first trim of 1.5 times each way moved the lag at ff, 12 MHz only 39 and 41 degrees, because the lag is least sensitive to gm where the sections lag least.
- **Preset not settled after a trim step.** The step to the lower-lag point took up to 640 ns to settle at ss, against 12 cycles of PRESET (400 ns at 30 MHz). A 1 or 2 pF capacitor on VIN against the switches' charge did not shorten it, since the slow part is the servo's own tail. A retry holds PRESET for 32 cycles.
- **Retry went the wrong way at the low end.** The retry cycled nominal, lower lag, higher lag whatever had failed. At ff, 12 MHz a release below the capture edge ran VCTRL to the top rail, and the first retry then preset lower still, so only the third attempt, about 50 us after PD_N, presets on the right side. uq_rail now flags VCTRL at its top rail and at its floor, and the sequencer retries after 8 cycles at a rail, one trim step toward more lag from the top rail and toward less lag from the floor. The retry record at ff, 12 MHz released at 116 degrees and reached READY on the second attempt, from the higher-lag trim, 7.9 us after PD_N (commit 6bba5e7).
- **Preset spread over mismatch, first attempt.** The preset lag had a sigma of 23.5 degrees over 30 samples at ss, 30 MHz. Four times the area in Rd (two parallel branches of two segments) gave 24.6, so Rd is not the cause (runs on commit 6bba5e7). A regression of the lag on the servo's error and the follower's offset over the samples gave 4.1 degrees per mV of servo error (4.3 mV sigma) and 3.1 degrees per mV of follower offset (2.8 mV sigma).
- **Preset spread, second attempt.** A servo mirror in strong inversion (W=2, L=16) took the servo's Vsg above its headroom at ss, -40 C, and the servo rested at the rail with VCTRL at 0.17 V.
- **Preset spread, third attempt.** The servo mirror at four times its area (W=16, L=8), the servo pair and its degeneration at four times, the Iref copies twice as long and wide, and the follower pair and mirror at four times (L=1 and L=4) brought the sigma at ss, 30 MHz to 15.3 degrees (476 to 538 over 30 samples) with the nominal point 2.4 degrees lower (commit 796f8f0). At ff, 12 MHz the sigma is 6.2 degrees around a nominal 190.9 degrees, so 14 of 30 samples fall under 190. What remains is mostly the replica load OTAs' own offset and tail mismatch against the chain, which more copies would cut only at a cost in current that the power row does not leave. Both preset rows over mismatch stay open, and a release outside the capture range is retried from the rail that VCTRL reaches.
- **Servo overshot after power-down.** With the larger servo mirror and follower gates of the third attempt, the 20 kohm zero resistor left the servo underdamped, VPRE overshot after PD and settled 1.8 us after it at ss, and some wake-up samples were released with VPRE still moving (sample 10 at ss, 30 MHz read 0.749 V at release and 0.735 V 0.1 us later). The zero resistor is 30 kohm, which settles VPRE 1.5 us after PD at ss and a trim step within 0.83 us at every corner (commit 133f4ca).
- **Trim lost through a loss of signal.** In the retry record at ff, 12 MHz on e07d3e5 the swing of VCTRL from the top rail to the new preset stopped REF for over 200 ns, LOS reset the sequencer and with it the trim, and the second release came from the nominal preset again (196.3 degrees, READY at 6.45 us). A sequencer that cleared the trim on PD_N alone hung in PRESET in the lock bench, because the co-simulation gives PD_N no edge at time zero, so the register that PD_N alone resets never saw a reset. It was withdrawn (commit f27fb86), so a retry can still repeat the nominal preset after a loss of signal.
- **False READY after a release past the capture edge.** The retry record at ss, 30 MHz, released at 580.6 degrees on c864b48, ran toward a lock near 720 degrees instead of to the floor, and READY rose with tap 4 15.3 degrees off. Near that point the section gm is low and the taps shrink to 24 to 37 mV. LOCK_ERR stayed low for 8 cycles while VCTRL was still moving, and why it did was not traced. On 6bba5e7 the same record reached the floor flag and retried. The tail floor from NB was meant to keep such a part off a second lock, and it does not keep READY off this one. Not fixed. A check of a middle tap's sign at the REF edge (TAP3 is high there at a true lock and near its crossing at 720 degrees) would tell the two apart.
- **Retry record at ff, 10 MHz never reached READY.** The retry acquired from 197 degrees, but the lock range ends near 10 MHz at the fast corner and the error crept to -4 degrees with VCTRL near 0.37 V. The record at ff runs at 11 MHz.

Bias and READY
--------------

- **VCM crawled after the bypass.** The fixed 1 us bypass ended with Iref at 94% at ff, because NB carried about 5 pF of tail gates on the reference's own diode and the core settled slowly. T0 then drifted 7.8 mV over the measured cycles at ff, 12 MHz, and the loop chased it. NB and PB are now output diodes fed from the core at four times Iref, the bypass ends when VCM comes within 10 mV of a replica target, and the sequencer is held in reset until then. The drift fell to 1.3 mV and tap 4 from 1.4 to 0.2 degrees.
- **READY followed a fast VDDD ramp.** With READY gated by PD_N in a NAND the output inverter still rose to 50 to 80% of VDDD below 0.5 V of a 0.2 us ramp, through junction coupling that no subthreshold device could overcome. The output stage has a low-Vt NMOS and a 200 kohm pull-down.

- **VCM-ok hold waited for ever.** The comparator's threshold sat only Iref times R81, about 10 mV, below the VCM target, with lvt W=4, L=1 devices of several mV offset, so over 30 mismatch samples 2 at tt and 6 at ss never set VCMOK and held the sequencer in reset. The threshold is now 43 to 85 mV below the target (R81 at L=6.4), the pair and mirror are W=16 (L=2 and L=4) with a trip spread of 1.5 mV sigma, and an RC timer sets VCMOK 1.6 to 2.3 us after PD if the comparator never trips. A delay of 0.65 to 0.92 us after the trip keeps the bypass on while VCM settles.
- **VCM boost copy kicked the reference.** A copy of the VCM branch at twice its current, switched onto VCMG until the trip, kicked PBU and NB by 40 mV through its cascode drains, VCM overshot, and the error at VCMOK grew to -22 to -49 mV. It was dropped, so the hold still leaves VCM 5.6 to 8.3 mV short of its final value, which the vcm_at_vcmok row keeps open.
- **Threshold too close at the cold slow corner.** R81 at L=5.4 gave 50 mV at tt but only 29.5 mV at ss, -40 C, because Iref times R falls there. L=6.4 gives 43 mV at ss.
- **Slow charging tail in power-down.** The larger comparator mirror's 1 pF gate node charged slowly from VDDA after PD and raised the wake bench's power-down current at ss. A PMOS now holds it at VDDA in power-down.
- **Supply monitor starved into "good".** With the comparator's mirror diode on the low-supply side, the diode took the headroom below about 1.2 V and the stage read the supply as good. The diode is on the other side, so a starved stage reads "low".
- **Supply monitor drew 32 uA in power-down.** The divider switch was at the bottom, so the comparator inputs floated to the supply and the pair stayed on. The switch is at the top and the inputs fall to 0 V.
- **UV at 25 to 45% of VDDA in a 0.2 us ramp.** The monitor's gate levels were set by coupling rather than by DC logic. MIM capacitors on the good nodes and 130 fF from VDDA to UV hold UV high. Low-Vt pull-ups also worked but leaked 3 uA at ff.
- **UV glitch near VDDA 1.2 V on slow ramps.** The second-stage load turned on with the bias and beat a still weak pull-up. The load is cascoded from two stacked diodes, so it is off below two Vgs.
- **Supply monitor threshold sigma of 19 mV.** The comparator had a low-Vt pair and mirror. Standard-Vt devices and a strong-inversion mirror give 14 mV.
- **Supply monitor start-up boost let a low supply through.** A 0.1 us boost of the comparator tails after PD released UV in 151 to 263 ns, but the tail step coupled a +30 mV good-sign transient into the slower input, which passed VDDD 30 mV below its threshold, and the hysteresis held it. The boost was withdrawn, UV is released 0.5 to 1.0 us after PD inside the VCM-ok hold, and the monitor bench now checks the hold 30 mV below each threshold.
- **UV lags after a short power-off.** The capacitor from VDDA to UV pushes UV to -0.36 V when VDDA falls, and after 0.5 us at 0 V the next 0.2 us ramp finds UV at 31% of VDDA at 0.6 V. This is not fixed.

Detectors, PFD and loss of signal
---------------------------------

- **Detector offset of 5.6 degrees at 1 sigma.** The inverter amplifier had a gain of about 3 at the IF ahead of the threshold inverter, whose trip mismatch then read as millivolts on a 43 mV tap. A second, AC-coupled self-biased stage brought the loop offset to 0.38 degrees at 1 sigma (zcd_match, 30 samples). Twice the threshold-inverter area changed nothing after that, so the rest is bandwidth mismatch in the linear stages.
- **Output edge on the wrong side.** The second linear stage made five inversions, so REF came from the opposite input edge, 31 ns late. A third VDDD inverter restores the polarity, and the coupling node is parked low so that OUT stays high in power-down.
- **Open-loop stage slow to settle.** With 6 Mohm of self-bias feedback and a clipping output, the DC error decayed with about 160 ns and settling took 1057 ns. The feedback is 1 Mohm.
- **First stage slow after release.** With 3 Mohm of feedback and a 40 ns release ramp, settling took 554 ns at tt and 656 ns at ss. The feedback is 1.6 Mohm and the ramp 20 ns, which gives 254 and 256 ns.
- **RC window delay spread as much as the gates.** Tripling R92 added 0.28 ns to the window at ff and over 0.53 ns at ss. R92 was shortened instead, which centres the window at 0.38 ns (ff) to 0.66 ns (ss).
- **Detector edge moved with tap amplitude.** The self-biased second stage clipped at 43 mV but only partly at 20 mV, and it centres its input on the mean of its output, so the edge moved by 1.0 ns at ss, 30 MHz (zcd_amp). This is what put the capture edge near 520 degrees there. A 19 fF capacitor across the stage kept it linear and brought the shift to 0.16 to 0.17 ns and the capture edge to between 535 and 540 degrees (records/capture.toml), but raised the detector offset from 0.33 to 0.47 degrees at 1 sigma, so it was not adopted. A third self-biased stage made the shift worse (-0.7 to -1.0 ns at tt), and a lighter threshold fixed ss only (-0.4 ns at tt, -0.86 at ff). A duty-cycle servo or a differential limiter is the next thing to try.
- **Second stage rang inside the IF band.** The second stage had no feedback capacitor and was self-biased by a 1 Mohm line from f back to e. The line into e made a pole near 0.9 MHz, and the output node a second one a few MHz up, so the bias loop crossed unity at 15 to 21 MHz with 7 to 29 degrees of margin (loop broken at e). An .ac run of one detector showed f peaking by 10 to 20 dB at 15 MHz (ss), 18 MHz (tt) and 22 MHz (ff), with a dip of 7 to 10 dB at b. The dummies on T1 to T3 carried the same feature into the tap load, which put a bump near 15 MHz into the stage gain at ss (stage_ac, 0.161 dB of spread against 0.15). The lumped 2 x 500 um line of the real detector hid part of it, with 22 degrees of margin where the 100 um segments give 10. A capacitor at the middle of the line only moved the peak lower (0.2 pF gave 6.7 MHz). A diode-connected low-Vt inverter at 1/8 of the stage's W/L on f lowers the loop gain from 37 to 17 dB, and the loop now crosses at 5.5 to 7 MHz with 82 to 87 degrees of margin. Both lines in both cells are drawn as 100 um segments. The edge shift between 43 and 20 mV fell from 1.01 to 0.38 ns at ss (zcd_amp), and the capture record at ss, 30 MHz now locks from 535 degrees (it stayed at 541 from 530 before). The stage gain at the IF fell from about 22 to 13 dB, and the detector offset rose from 0.98 to 1.07 degrees at 3 sigma on the schematic (branch helper/zcd2).
- **Diode load took the power over the row.** The diode load conducts hard while f swings to the rails, which adds about 21 uA a detector at tt. With five detectors and the cascode chain the tt, 20 MHz power would have been about 4.07 mW against 4.0. The dummies keep only their input capacitor, first stage, start-up switches and C5, and the rest of the second stage is replaced by 27 fF and two 100 kohm segments to VSSA. Each dummy draws 34 uA at tt instead of 79, and the power is 3.80 mW. The admittance at IN matches the real detector within 1.9% and 0.8 degrees at tt and ff but only within 2.7% and 1.1 degrees at ss, because the real second stage's Miller conductance falls with frequency, which no resistor and capacitor network does. Biasing e back from b kept almost no current in the line and gave 5.4% at tt, and MOS capacitors biased from VDDA took the M30 gate 0.74 V above VDDA at release.
- **Detector headers leaked.** Wider headers raised the VDDA leakage to about 115 nA per detector at ff. They are high-Vt, at about 7 nA.

- **Detector rang for 1 us.** A 4 Mohm feedback resistor drawn as if res_high_po had 2 kohm a square was a 4 mm line, and its own capacitance added a second pole to the bias loop. The feedback is 3 Mohm with a 43 fF MIM across the amplifier, for a 1.1 MHz corner.
- **Pseudo-resistor feedback kept an offset.** The kick when the start-up switch opened left a few millivolts on the amplifier input against a swing of 2 mV. The feedback is back to poly, which forgets the kick in about 150 ns.
- **No detector edges for 360 ns after power-down.** The start-up switch was driven by a slow ramp and stayed weakly on. The ramp is buffered by two inverters into a complementary switch.
- **UP never rose.** An inner node named "up" was the port UP, because SPICE names ignore case. The node was renamed.
- **Window clock never fired.** The RC delay filtered out the 0.4 ns OR pulse. The pulse is stretched by a slow-falling stage ahead of the RC.
- **Spurious UP and DN pulses 16 ns after a reset.** The precharged node between the two series PMOS shared its charge onto node x while REF was high. The clock PMOS is next to x, and x and y have weak keepers.
- **UP stuck at ss.** The new keeper on x overpowered the series precharge. The keeper is L=4 and the precharge PMOS W=1.68.
- **LOS never went low.** The edge-pulse XNOR had its inputs paired wrongly.

- **Fixed-time lock window too narrow at 12 MHz.** The RC delay of the window clock did not follow the period, so the window was 1.6 degrees at ff, 12 MHz. The window clock is now a ramp charged by a copy of a section tail current on VCTRL and NB, and the window is 3.2 to 4.7 degrees from 12 to 30 MHz at every corner.
- **Tail copy switched at its drain dumped channel charge.** About 250 fF of triode channel in the VCTRL and floor devices shared onto the ramp. The copy now stays on a steady diode and the mirror output drives the ramp.
- **NMOS pass switch stalled the ramp near 0.9 V.** Body effect nearly turned it off and the current halved. The switch is gone, and a reset NMOS takes the current while the ramp is idle.
- **Low-Vt PMOS with three fingers.** pfet_01v8_lvt at nf=3 gave 8.0 uA where nf=2 gave 9.9 uA at the same width per finger. The window mirror uses one or an even number of fingers.
- **Window clock rose 0.2 ns late.** The L=8 gate of the weak pull-down loaded its own driver. It is buffered through two inverters.
- **False LOCK_ERR from the transient step.** At 12 MHz the benches' step of a hundredth of a period (0.83 ns) let the window flop's latches pass through each other on one time point, and LOCK_ERR read 1.8 V with REF and BACK in phase in a test of the PFD alone; at 0.5 ns and below it stayed under 0.1 mV. The whole-circuit benches now hold the step at 0.4 ns at most. The mc bench at 12 MHz still read one lone LOCK_ERR cycle in a clean lock (sample 8) until its truncation error was tightened (trtol=1), which gave none in eight samples, as a 0.2 ns step did.

Supply rejection of the chain
-----------------------------

The attempts at the 30 dB supply rejection row are recorded here. The last one, the native cascode, is in the drawn chain now. The first-cut OTAs gave 26.9 dB at tt, 30 MHz, extracted.

- **Longer pair and mirror channels.** The NMOS low-Vt intrinsic gain stayed near 90 to 115 in weak inversion, and the wider pairs coupled VDDA into VCM through the pair's gate-drain overlap, because M1 has VCM on its gate and the mirror node on its drain. The worst tap fell to 22.8 dB.
- **Mirror L=1.5 and a standard-Vt mirror.** The section injection improved to -38 dB, but together with the other changes the stage gain rose to 0.8 dB at ff, three times over on one tap pair.
- **Native cascode on the pair.** A nfet_03v3_nvt cascode between M1 and the mirror, gate on the section node, took VCM ripple from -43 to -51 dB and gave 32.5 to 34.7 dB on the worst tap at every corner. Its output resistance raised the stage gain to +0.28 dB in the lock bench, so the worst tap pair read 0.85 dB at tt against 1.0, and the thick-oxide devices would need a new drawn chain. A cascode gate on the buffer's output cut its phase margin to 60.6 degrees, so there the gate went on the input.
- **A 10 pF VCM capacitor.** Five times the VCM capacitance took the worst tap at tt, 30 MHz from 24.6 to 27.2 dB on the schematic, which is not enough alone, and it was not kept because it slows the VCM settle at wake-up.
- **Native cascode with the tune ratio trimmed again.** On the section bench (schematic, commit c14b58e with the cells of the cascode trial, the tunable OTA's tail at W=17 and its floor at L=9) each section injected -32.6 to -34.9 dB and each buffer -39.5 to -41.5 dB at the 12 and 30 MHz lock points over the three corners. The stage gain was -0.25 to +0.17 dB, flat within 0.04 to 0.15 dB from 12 to 30 MHz, against -0.13 to +0.20 dB for the drawn OTAs, and the stage error 0.68 degrees at 1 sigma (30 samples, tt). It is not adopted yet, because its native devices are thick-oxide and the layout script does not draw them, and supply_rejection was not run on the whole circuit with it.
- **Native cascode drawn.** The trimmed cascode cells were drawn with their thick-oxide devices (branch helper/casc, commit d718af4): the chain passed DRC and LVS with chain_phase at most 0.24 degrees, and psr on the extracted chain gave 31.3 to 35.2 dB at every corner at 12 and 30 MHz. It is not merged yet: the tt, 20 MHz power rose from 3.52 to 3.92 mW against 4.0, the buffer phase margin fell to 60.1 degrees at ff, and preset_window_mismatch missed at ff, 12 MHz and ss, 30 MHz (172.9 to 537.6 degrees), so the preset must be re-centred and the whole sign-off run on it first.
- **Preset off-centre with the cascode.** The cascode chain moved the preset lag to 193.6 degrees at ff, 12 MHz and 515.1 at ss, 30 MHz. Rd was cut by 2.5% in all three segments, which keeps the retry ratios and gives 190.9 to 511.5 degrees over the corners (sign-off of 72a26c3). Holding ss, 30 MHz at 505 degrees would need 7% less Rd and put ff, 12 MHz near 186, because the ratio of the two ends is set by the chain and the frequency range, not by Rd. At 511.5 degrees the ss, 30 MHz lock releases at 520 degrees and locks once. That sign-off met supply_rejection (31.3 to 35.2 dB), preset_window and stage_flatness (0.131 dB at ss), with power at 3.925 mW against 4.0 and the buffer phase margin at 60.1 degrees at ff, and the ss, 12 MHz lock has the worst tap pair at 0.70 dB, inside the 1.0 dB row but over the 0.5 dB stretch.

Mismatch of the sections
------------------------

- **Larger devices for section matching.** The section bench gave a stage error of 0.62 degrees at 1 sigma (30 samples, tt, 20 MHz, schematic, commit c14b58e, with the OTA netlists edited for each trial). Four times the tail area gave 0.54, four times the pair area 0.60, four times the mirror width 0.67 and four times the mirror area, with W and L doubled, 0.41. The stage error follows the OTA's own gain more than the threshold mismatch of any one pair. The longer mirror raised the stage gain by 0.9 dB, and a weaker tunable OTA (tail W=15 in place of 20, floor L=10 as in the load) brought it back, but the slower mirror pole spread the stage gain from 12 to 30 MHz by 0.44 dB at tt, against 0.15 dB in stage_flatness. The mirrors stay at L=1.

Drawn chain
-----------

- **Regenerated devices.** Calling the generator with an instance name that existed rebuilt that instance and corrupted earlier devices. Each device has its own name.
- **Width per finger.** The generator's w is per finger, so the nf=36 tail extracted at 5184 um. The script passes W/nf.
- **Shared ring sides.** Abutted guard rings misaligned their contact arrays (349 licon.2 errors). The rings sit 0.32 um apart, so that the wells still merge.
- **INB shorted to T0.** In the lone input buffer the interleaved input and output units shared the tap track. The input has its own track with a metal 3 jog.
- **VCTRL coupled to VDDA.** A 2.1 mm adjacent run put 180 fF between them. A VSSA track between them brings it under 10 fF.
- **Extracted lock runs three times slower.** Magic extracts each common-centroid unit and dummy as its own device, 786 in all, and psr took 3.9 CPU-minutes against 1.1 on the schematic. layout/merge_units.py merges parallel units into fingers for the whole-circuit benches (1.8 CPU-minutes, same figures to 0.1 mdB).
- **Capture edge moved in by the two-stage detectors.** At ss, 30 MHz a release at 524 degrees pumped the wrong way and READY never rose. Off lock, tap 4 carried only 24 mV against 43 mV on T0, and the slower edge of the BACK detector on the smaller input read as extra lag. Rd is now 6 um, which releases the loop at 510 degrees there and at 190 degrees at ff, 12 MHz, and leaves the preset row 8 degrees short at ff, 12 MHz.
- **Preset off-centre on the extracted chain.** The extracted section nodes carry about 118 fF, and the chain lag at the preset point rose by about 20 degrees, to 542 degrees at ss, 30 MHz. Rd was shortened from 8.6 to 7.2 um.

- **IF ripple on VCM from the drawn chain.** chain_phase read 1.03 degrees at ff on the extracted chain against 0.30 on the schematic, while the five section nodes extracted alike at 117.7 fF. Every tap and section drop crossed the VCM track, and the dummy section, the input buffer and the high-gain inner nodes of the three dummy detectors put IF ripple on VCM that the four sections do not cancel. VCM now runs below the lanes between two VSSA shields, and the dummy section takes its reference through 200 kohm and 0.5 pF. A 1.8 pF filter gave 0.19 degrees at ff but lengthened the tt, 20 MHz lock from 2.58 to 2.93 us, so 0.5 pF was kept.
- **Tap across the dummy detector.** Each tap ran the full width of its dummy detector, which fed amplified inner nodes back onto the tap (0.41 degrees at ss). The tap now stops at the dummy's input capacitor and leaves its row where the stage ends. With one stage a row and equal tap turns, chain_phase is 0.14, 0.07 and 0.30 degrees at tt, ss and ff, and the chain is 480 by 572 um.
- **MIM wider than the generator draws.** A 31.6 um filter capacitor was drawn at the generator's 30 um limit and LVS failed on its area. Capacitors are kept within 30 um a side.
- **Via enclosure at the tap turns.** Where a tap left a row with no continuing line, the via2 landings broke the enclosure rules. Every via there has full metal-2 and metal-3 pads.

Integration
-----------

- **Taps 3 dB apart in the first lock.** Rb (res_high_po, about 320 ohm a square, not 2 kohm) was 19 kohm from INB to VCM and carried the IF current into VCM, which every section OTA takes as its reference. At 4 kohm of VCM impedance at 20 MHz the stages ran 11 to 14 degrees off and 2.7 dB apart. INB is now biased through two 110 kohm sections with 2 pF between them, and the .ac stage errors fell below 0.5 degrees.
- **No READY at ff.** With INB biased through 220 kohm and 4 pF the input buffer's DC level took several microseconds to settle, the chain's gm drifted with it and the loop chased a moving lock point. PRESET was made to short both RC sections to VCM through transmission gates, so INB started at VCM when the loop was released. The next entry narrows that.
- **Release lag unreadable.** The first precharge also shorted INB to VCM, so the chain had almost no input while VCTRL was preset and the lag printed at release was meaningless (840 degrees at ff, 12 MHz). Only the second section is shorted now, and INB settles through its own 110 kohm in 0.22 us.
- **Slow acquisition at ss.** With the pump current equal to one TAIL UNIT's current the correction was 0.12 to 0.15 a cycle and the ss lock at 20 MHz took 3.98 us. The pump mirrors are now two to one.

- **A well-centred preset voided a lock run.** At tt, 20 MHz the loop was released 7 degrees from lock, the correction-per-cycle measurement found no cycle with 10 degrees of error and stopped the post-processing, and every row of that run went unmeasured. That figure is now left out, with a message, when there is no acquisition to measure.
- **Release lag read up to 45 degrees off.** The sine fit held the DC level constant while T4 still moved 80 mV in the four fitted cycles. The fit now takes an offset, slope and curvature over the last cycle before release, and a ramp and a settling level are in the measurement tests.
- **Sequencer never ran.** The d_cosim model named the compiled sequencer through $ROOT inside an included subcircuit file, where the path was not expanded, and Icarus started with no ports. The model is now given by each testbench.
- **Lock-point search ran away.** The search loop used ``dowhile`` to fold each stage's phase, which runs its body once even when the phase is already in range. It uses ``while``. A loop variable named ``v`` also clashed with the ``v()`` function.
- **Loop offset of 2.5 degrees at ff.** The pump's down branch idled on a PMOS diode near 1 V while VCTRL sat near 0.5 V, so each time DN turned on the charge on the sink node went into the loop capacitor: 9.8 fC a cycle at ff, 5.3 fC at tt. The down dump is now an NMOS diode at the TAIL UNIT density fed by a mirror of twice the pump current, so it idles at VCTRL. The charge error fell to 0.3 to 0.4 fC at every corner and the tap 4 error at tt, 20 MHz from 1.5 to under 1 degree.
- **184 uA in power-down at ff.** The detector's second stage lost its supply through the power-down header and its output floated, so every VDDD gate behind it conducted. A PMOS now parks that node high in power-down, and the detector draws 47 nA from VDDD there.
- **PFD window bench stopped under a 20 ps step limit.** To save run time the bench's transient was given a 20 ps maximum step, which gave the same windows on the first PFD. With the high-Vt PFD the tt run stopped on a time step too small at 85 ns, and the sign-off of 2019a40 had no window figures. The bench is back to its 7 ps step.
- **PFD window bench stopped at a source corner.** In the clean-clone sign-offs of b3f3eb3 (tt, 20 MHz, trapezoidal) and c76d2de (ff, 20 MHz, Gear) a window transient stopped on a time step too small at the instant REF and BACK finished falling. A run of steps at the limit through a quiet stretch ended a fraction of a femtosecond short of the PWL corner, and the forced step onto the corner never converged. REF, BACK and ARM are now behavioural sources built from 100 ps ramps, which set no breakpoints. The transients also no longer carry the chain: a first deck finds the lock point with the chain's .ac, and the window deck holds only the bias and the PFD at that VCTRL, at a 14 ps step that gives the 7 ps windows at all seven points. The seven runs take 12 CPU-minutes in place of 56.
