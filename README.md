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

The table is from the runs that the sign-off made in a .ci/run on a clean clone of commit cdbd63f on 2026-12-25 (`signoff run signoff/uluquad.toml`, empty HOME, ../shared beside it); `signoff run` on a73797b, whose circuit is the same, gave the same figures. That run ended SIGNOFF OPEN for uluquad, with every failing row on the pending list, and SIGNOFF PASS for the drawn chain, exit 0. It took 36.9 minutes of wall time on 8 cores (AMD EPYC): the README's lock run 350 s, the sign-off of uluquad 1861 s and 235 CPU-minutes, that of the chain 186 s beside it. The rows at 85 C and 1.71 V add nine lock runs and nine core runs, and the 25-minute aim is not held (listed in `signoff/pending`). The all-pass chain is simulated extracted from its drawn layout in every whole-circuit and core bench; the other blocks are schematic transistors with estimated wire loads. Rows still open are listed in `signoff/pending`.

| Row | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| tap 4 from 360 deg, against T0, 12 / 20 / 30 MHz | lock | 0.72 / 0.35 / 0.35 | 1.78 / 0.70 / 0.08 | 0.25 / 0.22 / 0.48 | 5 deg |
| adjacent-tap phase error, 12 / 20 / 30 MHz | lock | 0.60 / 0.24 / 0.25 | 1.15 / 0.37 / 0.16 | 0.11 / 0.27 / 0.42 | 3 deg (stretch 1.5) |
| amplitude balance, 12 / 20 / 30 MHz | lock | 0.26 / 0.10 / 0.13 | 0.81 / 0.60 / 0.38 | 0.11 / 0.20 / 0.39 | 1.0 dB (stretch 0.5, missed at ss, 12 and 20 MHz) |
| amplitude balance at 85 C, VDDA = VDDD = 1.71 V, 12 / 20 / 30 MHz | lock | 0.36 / 0.20 / 0.04 | 0.62 / 0.41 / 0.35 | 0.05 / 0.09 / 0.25 | 1.0 dB |
| phase error with mismatch, mean + 3 sigma, 20 MHz | mc, 20 samples | 4.79 | | | 3 deg, open |
| PD_N to READY, 20 MHz | wake | 2.60 | 3.35 | 2.60 | 4 us |
| supply power, 20 MHz | lock | 3.72 | | | 4.0 mW |
| power-down current, last 1 us of 3.5 us | wake | 0.094 | 0.073 | 0.516 | 2 uA |
| supply rejection, worst tap at 1 MHz, 12 / 30 MHz lock point | psr | 36.1 / 36.6 | 34.7 / 33.3 | 36.8 / 37.5 | 30 dB |
| supply rejection at 85 C, VDDA = VDDD = 1.71 V, 12 / 20 / 30 MHz lock point | psr | 35.8 / 35.9 / 34.6 | 35.7 / 35.6 / 32.6 | 35.9 / 35.9 / 34.9 | 30 dB |
| buffer phase margin | stab | 60.6 | 62.1 | 61.3 | 60 deg |
| stage gain spread, 12 to 30 MHz | stage_ac | 0.133 | 0.135 | 0.100 | 0.15 dB |
| chain lag at the preset point, 12 / 30 MHz | preset | 239 / 458 | 294 / 512 | 191.5 / 400 | 190 to 530 deg |
| lock time from PD_N, 12 / 20 / 30 MHz | lock | 3.96 / 2.68 / 2.66 | 4.38 / 3.48 / 3.22 | 3.37 / 2.53 / 2.25 | none |
| lock time from PD_N at 85 C, 1.71 V, 12 / 20 / 30 MHz | lock | 4.21 / 3.08 / 3.19 | 4.71 / 3.83 / 3.69 | 3.79 / 2.98 / 2.72 | none |
| PD to VCMOK, uq_bias alone | vcmok | 1.08 (30 samples 1.05 to 1.11) | 1.72 (30 samples 1.55 to 1.96) | 0.84 | 2.1 us |
| supply monitor, VDDA falling / rising | supmon | 1.609 / 1.665 | 1.596 / 1.649 | 1.624 / 1.675 | 1.55 (ff 1.60) to 1.71 V |
| lock window, 12 / 30 MHz, smaller / larger side | pfd_skew | 3.98 / | / 3.67 | 4.30 / 4.14 | at least 3 / at most 5 deg |
| lock window at 20 MHz, smaller / larger side | pfd_skew | 0.488 / 0.510 | 0.510 / 0.575 | 0.532 / 0.575 | at least 0.35 / at most 0.69 ns |
| LOCK_ERR in the last 8 cycles, 12 MHz | mc, 10 samples | none | | | none in any |
| detector settling after release | zcd | 253 | 304 | 252 | 500 ns |

The crossings are not part of the sign-off; `make crossings` ran them on c16ddba, whose circuit is that of a73797b. Tap 4 from 360 deg / adjacent-tap phase error / balance, at 12 and then 30 MHz: ss at 85 C 0.95 / 0.65 / 0.62 and 0.05 / 0.12 / 0.35; ff at -40 C 0.07 / 0.29 / 0.06 and 0.38 / 0.33 / 0.33; ff with VDDA = VDDD = 1.71 V (85 C) 0.14 / 0.33 / 0.05 and 0.51 / 0.40 / 0.25; ss with VDDD at 1.89 V 1.76 / 1.14 / 0.81 and 0.04 / 0.13 / 0.41; ff with VDDD at 1.71 V 0.22 / 0.13 / 0.11 and 0.49 / 0.43 / 0.39; ss with low resistors and capacitors at 85 C, 1.71 V (ss_lowrc) 0.22 / 0.36 / 0.14 and 0.17 / 0.14 / 0.08, with READY 4.37 and 2.96 us after PD_N and a VDDA rejection of 33.5 and 30.6 dB. The preset point lay between 190.7 deg (ff, -40 C, 12 MHz) and 511.8 deg (ss with VDDD at 1.89 V, 30 MHz), and the buffer margin was 60.9 deg at ss, 85 C and 62.1 deg at ff, -40 C.

![Lock at ss, 30 MHz](doc/lock_ss_30MHz.png)

The plot shows the ss, 30 MHz lock run of the clean-clone sign-off of 2868edb, drawn by `python3 -m uluquad.plots` from the run's lock.txt, before the changes of this table. VCTRL is preset to VPRE from the servo, the loop is released at 520 degrees of chain lag and READY rises once.

![Drawn chain](doc/uq_chain.png)

The drawn chain (`make layout`, picture by `make picture`) is 552 by 559 um: the input buffer on top, then one section-and-buffer stage a row, all identical and in the same orientation, with each tap leaving its row where the stage ends and entering the next from the left. The section OTAs and buffers carry native thick-oxide cascodes inside their rows. The tap loads and the three detector dummies sit at the row ends, and VCM runs below each row between two VSSA shields. It has no DRC error in Magic's rules and the PDK's KLayout deck and matches its schematic (`signoff run signoff/uq_chain.toml`).

## Wake-up and READY

After PD_N rises the sequencer is held in reset until the supply monitor sees both supplies above about 1.65 V, the VCM-ok hold has ended (0.84 to 1.96 us after PD at the three corners and over 30 samples at tt and ss in the vcmok runs of the CI of cdbd63f, bounded by a timer) and REF has edges. It then presets VCTRL for 12 REF cycles, releases the loop and raises READY after 8 cycles inside the lock window. The window scales with the period, 3.2 to 4.7 degrees from 12 to 30 MHz. A release outside the capture range runs VCTRL to a rail, and after 8 cycles there the sequencer presets again one trim step toward the lock point, for 32 cycles. This is known to fail above the capture edge at ss, 30 MHz: a part held to a release at 581 degrees crept toward a lock near 720 degrees and raised READY with tap 4 15 degrees off (retry record, listed in `signoff/pending`). Over 10 samples at 50 to 200 mVpp the lag at release there reached 547 degrees, and every sample locked correctly, but at 3 sigma it reaches 595. A supply falling below about 1.60 V clears the hold and drops READY. In the dip record (`make supply-records`, tt, 20 MHz, VDDA at 1.2 V for 2 us after lock) READY fell 74 ns into the dip and rose once, 2.36 us after VDDA was back. In a 100 us ramp of both supplies with PD_N high, READY rises once, with VDDD at 1.70 V. The retry, wake-up, dip, ramp and IF-gap records of this section and the next were made on earlier commits, before the VCM branch of c16ddba, and were not re-run on it.

A short loss of the IF is not a fault. With a 120 ns gap after lock, READY fell 103 to 167 ns after the gap and rose again 0.73 to 1.42 us later at the same lock point, at tt, 20 MHz, ss, 30 MHz and ff, 12 MHz (runs on 7346db8; at ss, 30 MHz on 3591aee it fell 103 ns after the gap and rose 0.90 us later, design review, section "Review of the drawn chain"). During that recovery the taps can be tens of degrees off, and READY stays high for 2 to 3 cycles after the gap. A loss of REF edges for about 200 ns holds the sequencer in reset, and READY is low until the loop has locked again.

## Use

Set-up and the main job, one bench at one corner:

    make lock FREQ=20e6 CORNER=ss TEMP=-40

Tests:

    make test

`make wake`, `make psr`, `make mc`, `make preset`, `make stab` and `make start` run the other benches with the same arguments, on the extracted chain. `make layout lvs pex` draws the chain, matches it and extracts it. `make crossings` runs stab, preset and lock at the corner crossings and supply splits, and lock, preset and psr at ss with low resistors and capacitors, 85 C, 1.71 V (the corner ss_lowrc of `records/records.toml`). `make records` runs the recorded runs that are too long for the sign-off: the wake-up over 10 mismatch samples at tt and ss, 20 MHz and at ss, 30 MHz, a retry after a release below the capture range (ff, 12 MHz) and above it (ss, 30 MHz), the 100 us supply ramp and a 2 us dip of VDDA to 1.2 V with PD_N high, and a 120 ns loss of the IF at ss, 30 MHz. `signoff sim records/records.toml kick --corner tt --at freq=20e6` holds VCTRL at VDDA (or `--at v_kick=0.3`) into PRESET, and `signoff sim records/capture.toml capture --corner ss --at freq=30e6 --at lag_start=530` closes the loop from a chosen chain lag. `make signoff` runs the whole sign-off.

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
