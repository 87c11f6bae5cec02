# uluquad

uluquad is a SKY130 hard macro that feeds the image-reject mixer of a receiver. From a 12 to 30 MHz IF sine it returns four taps 90 degrees apart, with a power-down pin and a defined wake-up. Four first-order gm-C all-pass sections, each H(s) = (gm/C - s)/(gm/C + s), are tuned by a delay-locked loop until the fourth tap lags the input by a whole turn. A constant-gm reference sets every bias, and a SystemVerilog sequencer runs the wake-up and lock detection.

```
IF_IN -Cin- INB -[B0]- T0 -[S1]- X1 -[B1]- T1 -[S2]- ... -[S4]- X4 -[B4]- T4 -[S5]-[B5]
                       |                   |                              |
                     ZCD (REF)          dummy ZCD                       ZCD (BACK)
                                        TAP3                             TAP4
REF, BACK -> PFD (TSPC, lock window) -> charge pump -> VCTRL (10 pF) -> every section tail
PD_N, REF, LOCK_ERR -> uq_seq -> PRESET, PFD_ARM, READY
```

The pins are numbered in lag order: TAP1 = T3, TAP2 = T2, TAP3 = T1, TAP4 = T4, so TAP(k+1) lags TAP(k) by 90 degrees and TAP4 lags the input by 360 degrees.

## Results

The table is from the sign-off run that .ci/run made on a clean clone of commit 2868edb on 2026-12-23 (`signoff run signoff/uluquad.toml`), which ended SIGNOFF OPEN: everything that failed is on the pending list. The all-pass chain is simulated extracted from its drawn layout in every whole-circuit and core bench, with its unit transistors merged into fingers; the other blocks are schematic transistors with estimated wire loads. Rows still open are listed in `signoff/pending`.

| Row | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| tap 4 from 360 deg, 12 / 20 / 30 MHz | lock | 0.66 / 0.34 / 0.36 | 1.62 / 0.61 / 0.17 | 0.37 / 0.25 / 0.47 | 5 deg |
| adjacent-tap phase error, 12 / 20 / 30 MHz | lock | 0.59 / 0.27 / 0.26 | 1.08 / 0.33 / 0.21 | 0.17 / 0.29 / 0.39 | 3 deg (stretch 1.5) |
| amplitude balance, 12 / 20 / 30 MHz | lock | 0.21 / 0.03 / 0.14 | 0.70 / 0.48 / 0.29 | 0.16 / 0.23 / 0.30 | 1.0 dB (stretch 0.5, missed at ss, 12 MHz) |
| phase error with mismatch, mean + 3 sigma, 20 MHz | mc, 20 samples | 3.96 | | | 3 deg, open |
| PD_N to READY, 20 MHz | wake | 2.53 | 3.53 | 2.48 | 4 us |
| tap 4 at READY after wake-up, 20 MHz | wake | 0.45 | 0.76 | 0.21 | 5 deg |
| supply power, 20 MHz | lock | 3.80 | | | 4.0 mW |
| power-down current, last 1 us of 3.5 us | wake | 0.080 | 0.062 | 0.404 | 2 uA |
| supply rejection, worst tap at 1 MHz, 12 / 30 MHz lock point | psr | 34.9 / 34.1 | 35.1 / 32.5 | 33.6 / 31.2 | 30 dB |
| buffer phase margin | stab | 60.6 | 61.5 | 60.8 | 60 deg |
| load OTA phase margin | stab | 90.4 | 91.2 | 89.8 | 60 deg |
| stage gain spread, 12 to 30 MHz | stage_ac | 0.123 | 0.127 | 0.049 | 0.15 dB |
| chain lag at the preset point, 12 / 30 MHz | preset | 240 / 459 | 295 / 513 | 191 / 399 | 190 to 530 deg |
| chain lag at the preset point over 10 mismatch samples, 12 / 30 MHz | preset | 230 to 254 / 447 to 474 | | | 190 to 530 deg |
| chain lag at release in the lock run, 12 / 20 / 30 MHz | lock | 247 / 364 / 465 | 305 / 425 / 520 | 196 / 303 / 402 | none |
| T0 drift over the measured cycles, 12 / 20 / 30 MHz | lock | 1.2 / 0.8 / 0.6 | 1.5 / 1.0 / 0.7 | 1.3 / 0.9 / 0.7 | 5 mV |
| lock time from PD_N, 12 / 20 / 30 MHz | lock | 3.71 / 2.38 / 2.42 | 4.38 / 3.58 / 3.16 | 3.62 / 2.43 / 2.02 | none |
| detector offset from mismatch, 3 sigma | zcd_match, 30 samples | 1.07 | | | 0.5 deg, open |
| detector settling after release | zcd | 253 | 304 | 252 | 500 ns |
| LOCK_ERR in the last 8 cycles, 12 MHz | mc, 10 samples | 1 of 10 samples | | | none in any, open |

The drawn chain's own sign-off (`signoff run signoff/uq_chain.toml`) ended SIGNOFF PASS in the same CI run: zero DRC errors, an LVS match, chain_phase met at every corner and the planted probe pad caught. The model agreement, the loop correction from the model and the logic and flow rows are not measured, because the model, the logic bench and the flow are not built yet.

CI on 8 cores took 20 minutes of wall time on 2868edb. The README's lock run took 3.3 CPU-minutes, the sign-off of uluquad 108 CPU-minutes (853 s wall) and that of the drawn chain 4.8 CPU-minutes (125 s wall), 117 CPU-minutes of simulation in all against the budget of 150. The sign-off of uluquad took 89 CPU-minutes on e56029d, before the native-cascode chain.

![Lock at ss, 30 MHz](doc/lock_ss_30MHz.png)

The plot shows the ss, 30 MHz lock run of the same CI sign-off, drawn by `python3 -m uluquad.plots` from the run's lock.txt. VCTRL is preset to VPRE from the servo, the loop is released at 520 degrees of chain lag and READY rises once.

![Drawn chain](doc/uq_chain.png)

The drawn chain (`make layout`, picture by `make picture`) is 558 by 559 um: the input buffer on top, then one section-and-buffer stage a row, all identical and in the same orientation, with each tap leaving its row where the stage ends and entering the next from the left. The section OTAs and buffers carry native thick-oxide cascodes inside their rows. The tap loads and the three detector dummies sit at the row ends, and VCM runs below each row between two VSSA shields. It has no DRC error in Magic's rules and the PDK's KLayout deck and matches its schematic (`signoff run signoff/uq_chain.toml`).

## Wake-up and READY

After PD_N rises the sequencer is held in reset until the supply monitor sees both supplies above about 1.65 V, the VCM-ok hold has ended (1.2 to 2.0 us after PD at the three corners, bounded by a timer) and REF has edges. It then presets VCTRL for 12 REF cycles, releases the loop and raises READY after 8 cycles inside the lock window. The window scales with the period, 3.2 to 4.7 degrees from 12 to 30 MHz. A release outside the capture range runs VCTRL to a rail, and after 8 cycles there the sequencer presets again one trim step toward the lock point, for 32 cycles. A supply falling below about 1.60 V clears the hold and drops READY. In a 100 us ramp of both supplies with PD_N high, READY rises once, with VDDD at 1.70 V.

A short loss of the IF is not a fault. With a 120 ns gap after lock, READY fell 103 to 167 ns after the gap and rose again 0.73 to 1.42 us later at the same lock point, at tt, 20 MHz, ss, 30 MHz and ff, 12 MHz (runs on 7346db8 in the design review, section "Review of the drawn chain"). During that recovery the taps can be tens of degrees off, and READY stays high for 2 to 3 cycles after the gap. A loss of REF edges for about 200 ns holds the sequencer in reset, and READY is low until the loop has locked again.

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
