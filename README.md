# uluquad

uluquad is a SKY130 hard macro that feeds the image-reject mixer of a receiver. From a 12 to 30 MHz IF sine it returns four taps 90 degrees apart, with a power-down pin and a defined wake-up. Four first-order gm-C all-pass sections, each H(s) = (gm/C - s)/(gm/C + s), are tuned by a delay-locked loop until the fourth tap lags the input buffer's output by a whole turn. A constant-gm reference sets every bias, and a SystemVerilog sequencer runs the wake-up and lock detection.

```
IF_IN -Cin- INB -[B0]- T0 -[S1]- X1 -[B1]- T1 -[S2]- ... -[S4]- X4 -[B4]- T4 -[S5]-[B5]
                       |                   |                              |
                     ZCD (REF)          dummy ZCD                       ZCD (BACK)
                                        TAP3                             TAP4
REF, BACK -> PFD (TSPC, lock window) -> charge pump -> VCTRL (10 pF) -> every section tail
PD_N, REF, LOCK_ERR -> uq_seq -> PRESET, PFD_ARM, READY
```

The pins are numbered in lag order: TAP1 = T3, TAP2 = T2, TAP3 = T1, TAP4 = T4, so TAP(k+1) lags TAP(k) by 90 degrees and TAP4 lags T0, the input buffer's output, by 360 degrees; the IF_IN pin leads T0 by the input buffer's lag.

## Results

The table is from the runs that the sign-off made in a .ci/run on a clean clone of commit 7a287a7 on 2026-12-24 (`signoff run signoff/uluquad.toml`, empty HOME, ../shared beside it). That run ended SIGNOFF OPEN for uluquad, with every failing row on the pending list, and SIGNOFF PASS for the drawn chain, exit 0. It took 1500.6 s of wall time, 0.6 s over 25 minutes, on 8 cores (AMD EPYC): the README's lock run 237 s, the sign-off of uluquad 1263 s and 150 CPU-minutes, that of the chain 184 s beside it. A second clean-clone run, of 93bcb76, which only starts the rail bench earlier, gave the same figures in 28.8 minutes on the same kind of machine, whose single-thread lock run took 285 s there, 20% longer, so the 25-minute aim is not held with margin. The all-pass chain is simulated extracted from its drawn layout in every whole-circuit and core bench; the other blocks are schematic transistors with estimated wire loads. Rows still open are listed in `signoff/pending`.

| Row | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| tap 4 from 360 deg, against T0, 12 / 20 / 30 MHz | lock | 0.65 / 0.34 / 0.49 | 1.63 / 0.69 / 0.06 | 0.40 / 0.18 / 0.61 | 5 deg |
| adjacent-tap phase error, 12 / 20 / 30 MHz | lock | 0.56 / 0.26 / 0.36 | 1.08 / 0.39 / 0.07 | 0.19 / 0.22 / 0.49 | 3 deg (stretch 1.5) |
| amplitude balance, 12 / 20 / 30 MHz | lock | 0.21 / 0.04 / 0.14 | 0.70 / 0.48 / 0.28 | 0.16 / 0.22 / 0.30 | 1.0 dB (stretch 0.5, missed at ss, 12 MHz) |
| phase error with mismatch, mean + 3 sigma, 20 MHz | mc, 20 samples | 3.85 | | | 3 deg, open |
| PD_N to READY, 20 MHz | wake | 2.70 | 3.60 | 2.50 | 4 us |
| supply power, 20 MHz | lock | 3.83 | | | 4.0 mW |
| power-down current, last 1 us of 3.5 us | wake | 0.095 | 0.076 | 0.448 | 2 uA |
| supply rejection, worst tap at 1 MHz, 12 / 30 MHz lock point | psr | 34.4 / 33.9 | 34.7 / 32.6 | 33.2 / 31.1 | 30 dB |
| buffer phase margin | stab | 60.6 | 61.5 | 60.8 | 60 deg |
| stage gain spread, 12 to 30 MHz | stage_ac | 0.122 | 0.127 | 0.049 | 0.15 dB |
| chain lag at the preset point, 12 / 30 MHz | preset | 239 / 458 | 292 / 510 | 191 / 398 | 190 to 530 deg |
| lock time from PD_N, 12 / 20 / 30 MHz | lock | 4.04 / 2.73 / 2.62 | 4.46 / 3.53 / 3.16 | 3.70 / 2.63 / 2.19 | none |
| PD to VCMOK, uq_bias alone | vcmok | 1.47 (30 samples 1.41 to 1.54) | 1.90 (30 samples to 2.02) | 1.18 | 2.1 us |
| supply monitor, VDDA falling / rising | supmon | 1.609 / 1.665 | 1.596 / 1.650 | 1.624 / 1.675 | 1.55 (ff 1.60) to 1.71 V |
| lock window, 12 / 30 MHz, smaller / larger side | pfd_skew | 4.14 / | / 3.67 | 4.45 / 3.98 | at least 3 / at most 5 deg |
| lock window at 20 MHz, smaller / larger side | pfd_skew | 0.510 / 0.553 | 0.510 / 0.597 | 0.575 / 0.597 | at least 0.35 / at most 0.69 ns |
| LOCK_ERR in the last 8 cycles, 12 MHz | mc, 10 samples | none | | | none in any |
| detector settling after release | zcd | 253 | 304 | 252 | 500 ns |

![Lock at ss, 30 MHz](doc/lock_ss_30MHz.png)

The plot shows the ss, 30 MHz lock run of the clean-clone sign-off of 2868edb, drawn by `python3 -m uluquad.plots` from the run's lock.txt, before the changes of this table. VCTRL is preset to VPRE from the servo, the loop is released at 520 degrees of chain lag and READY rises once.

![Drawn chain](doc/uq_chain.png)

The drawn chain (`make layout`, picture by `make picture`) is 558 by 559 um: the input buffer on top, then one section-and-buffer stage a row, all identical and in the same orientation, with each tap leaving its row where the stage ends and entering the next from the left. The section OTAs and buffers carry native thick-oxide cascodes inside their rows. The tap loads and the three detector dummies sit at the row ends, and VCM runs below each row between two VSSA shields. It has no DRC error in Magic's rules and the PDK's KLayout deck and matches its schematic (`signoff run signoff/uq_chain.toml`).

## Wake-up and READY

After PD_N rises the sequencer is held in reset until the supply monitor sees both supplies above about 1.65 V, the VCM-ok hold has ended (1.2 to 2.0 us after PD at the three corners, bounded by a timer) and REF has edges. It then presets VCTRL for 12 REF cycles, releases the loop and raises READY after 8 cycles inside the lock window. The window scales with the period, 3.2 to 4.7 degrees from 12 to 30 MHz. A release outside the capture range runs VCTRL to a rail, and after 8 cycles there the sequencer presets again one trim step toward the lock point, for 32 cycles. This is known to fail above the capture edge at ss, 30 MHz: a part held to a release at 581 degrees crept toward a lock near 720 degrees and raised READY with tap 4 15 degrees off (retry record, listed in `signoff/pending`). Over 10 samples at 50 to 200 mVpp the lag at release there reached 547 degrees, and every sample locked correctly, but at 3 sigma it reaches 595. A supply falling below about 1.60 V clears the hold and drops READY. In the dip record (`make supply-records`, tt, 20 MHz, VDDA at 1.2 V for 2 us after lock) READY fell 74 ns into the dip and rose once, 2.36 us after VDDA was back. In a 100 us ramp of both supplies with PD_N high, READY rises once, with VDDD at 1.70 V.

A short loss of the IF is not a fault. With a 120 ns gap after lock, READY fell 103 to 167 ns after the gap and rose again 0.73 to 1.42 us later at the same lock point, at tt, 20 MHz, ss, 30 MHz and ff, 12 MHz (runs on 7346db8; at ss, 30 MHz on 3591aee it fell 103 ns after the gap and rose 0.90 us later, design review, section "Review of the drawn chain"). During that recovery the taps can be tens of degrees off, and READY stays high for 2 to 3 cycles after the gap. A loss of REF edges for about 200 ns holds the sequencer in reset, and READY is low until the loop has locked again.

## Use

Set-up and the main job, one bench at one corner:

    make lock FREQ=20e6 CORNER=ss TEMP=-40

Tests:

    make test

`make wake`, `make psr`, `make mc`, `make preset`, `make stab` and `make start` run the other benches with the same arguments, on the extracted chain. `make layout lvs pex` draws the chain, matches it and extracts it. `make crossings` runs stab, preset and lock at the corner crossings and supply splits. `make records` runs the recorded runs that are too long for the sign-off: the wake-up over 10 mismatch samples at tt and ss, 20 MHz and at ss, 30 MHz, a retry after a release below the capture range (ff, 12 MHz) and above it (ss, 30 MHz), the 100 us supply ramp and a 2 us dip of VDDA to 1.2 V with PD_N high, and a 120 ns loss of the IF at ss, 30 MHz. `signoff sim records/records.toml kick --corner tt --at freq=20e6` holds VCTRL at VDDA (or `--at v_kick=0.3`) into PRESET, and `signoff sim records/capture.toml capture --corner ss --at freq=30e6 --at lag_start=530` closes the loop from a chosen chain lag. `make signoff` runs the whole sign-off.

The project needs `signoff`, the sign-off command of this machine, as well as ngspice with XSPICE and d_cosim, xschem, Icarus Verilog, Magic, Netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` means that the design is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols |
| spice/ | hand-written levels: uq_section, uq_chain, uq_preset, uq_core, uluquad, glue gates |
| rtl/ | uq_seq, the wake-up sequencer |
| benches/ | ngspice testbenches |
| records/ | testbenches of the recorded runs and their configuration |
| layout/ | the Magic script of the drawn chain, its picture and the unit merger for simulation |
| uluquad/ | measurement code (Python) |
| tests/ | pytest tests and their cases |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review, design failures, plots |
