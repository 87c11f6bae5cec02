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

The table is from the sign-off run that .ci/run made on a clean clone of commit 77756b1 on 2026-12-23 (`signoff run signoff/uluquad.toml`, SIGNOFF FAIL). The run failed because the post-processing of the tt, 20 MHz lock stopped when the loop was released within 10 degrees of lock, where the correction per cycle has nothing to measure; that figure is now left out in that case, and the tt, 20 MHz lock figures below come from the same run's waveform processed again with the corrected code. Every other failing row was on the pending list, and the drawn chain's own sign-off ended SIGNOFF OPEN. The all-pass chain is simulated extracted from its drawn layout in every whole-circuit and core bench, with its unit transistors merged into fingers; the other blocks are schematic transistors with estimated wire loads. Rows still open are listed in `signoff/pending`.

| Row | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| tap 4 from 360 deg, 12 / 20 / 30 MHz | lock | 0.10 / 0.13 / 0.66 | 0.37 / 0.22 / 0.42 | 1.21 / 0.05 / 0.63 | 5 deg |
| adjacent-tap phase error, 12 / 20 / 30 MHz | lock | 0.30 / 0.43 / 0.39 | 0.38 / 0.43 / 0.47 | 1.00 / 0.49 / 0.40 | 3 deg (stretch 1.5) |
| amplitude balance, 12 / 20 / 30 MHz | lock | 0.15 / 0.36 / 0.40 | 0.16 / 0.12 / 0.22 | 0.38 / 0.52 / 0.46 | 1.0 dB (stretch 0.5) |
| phase error with mismatch, mean + 3 sigma, 20 MHz | mc, 20 samples | 5.89 | | | 3 deg, open |
| PD_N to READY, 20 MHz | wake | 2.43 | 3.53 | 2.43 | 4 us |
| tap 4 at READY after wake-up, 20 MHz | wake | 0.13 | 0.32 | 0.05 | 5 deg |
| supply power, 20 MHz | lock | 3.52 | | | 4.0 mW |
| power-down current | wake | 0.86 | 0.81 | 2.03 | 2 uA, open |
| supply rejection, worst tap at 1 MHz, 12 / 30 MHz lock point | psr | 23.4 / 22.7 | 23.9 / 23.2 | 22.4 / 21.2 | 30 dB, open |
| buffer phase margin | stab | 72.6 | 72.4 | 71.6 | 60 deg |
| load OTA phase margin | stab | 94.0 | 94.4 | 93.7 | 60 deg |
| reference current after start-up events | start | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 |
| chain lag at the preset point, 12 / 30 MHz | preset | 231 / 445 | 288 / 503 | 182 / 382 | 190 to 530 deg, open |
| chain lag at release in the lock run, 12 / 20 / 30 MHz | lock | 241 / 353 / 451 | 300 / 416 / 510 | 190 / 291 / 387 | none |
| T0 drift over the measured cycles, 12 / 20 / 30 MHz | lock | 1.3 / 0.9 / 0.7 | 1.6 / 1.0 / 0.8 | 1.4 / 0.9 / 0.7 | 5 mV |
| lock time from PD_N, 12 / 20 / 30 MHz | lock | 3.54 / 2.38 / 2.32 | 4.54 / 3.48 / 3.12 | 3.54 / 2.23 / 1.86 | none |
| detector offset from mismatch, 3 sigma | zcd_match, 30 samples | 1.11 | | | 0.5 deg, open |
| worst stage of the drawn chain alone, 20 MHz | chain_ac | 0.99 | 0.85 | 1.03 | 1.0 deg, open at ff |

The model agreement, the loop correction from the model and the logic and flow rows are not measured, because the model, the logic bench and the flow are not built yet.

CI on 8 cores took 34 minutes of wall time on 77756b1. The README's lock run took 4.9 CPU-minutes, the sign-off of uluquad 172 CPU-minutes (1545 s wall) and that of the drawn chain 5.8 CPU-minutes (153 s wall), 183 CPU-minutes of simulation in all, over the 150 that CI must fit. .ci/run on a clean clone of the next commit with the same circuits, 440c053, ended SIGNOFF OPEN for both configurations and exited 0 in 30 minutes: the README's lock run took 6.3 CPU-minutes, the sign-off of uluquad 143 (1184 s wall) and that of the chain 5.8, 155 CPU-minutes in all, still 5 over the budget. The figures it printed for the open rows match the table except the detector offset (1.09 deg); its other figures were not compared.

![Lock at ss, 30 MHz](doc/lock_ss_30MHz.png)

The plot shows the ss, 30 MHz lock run of the same sign-off, drawn by `python3 -m uluquad.plots` from the run's lock.txt. VCTRL is preset to VPRE from the servo, the loop is released at 510 degrees of chain lag and READY rises once.

![Drawn chain](doc/uq_chain.png)

The drawn chain (`make layout`, picture by `make picture`) is 480 by 572 um: the input buffer on top, then one section-and-buffer stage a row, all identical and in the same orientation, with each tap leaving its row where the stage ends and entering the next from the left. The tap loads and the three detector dummies sit at the row ends, and VCM runs below each row between two VSSA shields. It has no DRC error in Magic's rules and the PDK's KLayout deck and matches its schematic (`signoff run signoff/uq_chain.toml`).

## Use

Set-up and the main job, one bench at one corner:

    make lock FREQ=20e6 CORNER=ss TEMP=-40

Tests:

    make test

`make wake`, `make psr`, `make mc`, `make preset`, `make stab` and `make start` run the other benches with the same arguments, on the extracted chain. `make layout lvs pex` draws the chain, matches it and extracts it. `make crossings` runs the preset and lock benches at the corner crossings and supply splits, and `signoff sim records/records.toml kick|ifgap|ramp|retry --corner tt --at freq=20e6` the recorded runs (VCTRL held at VDDA or at `--at v_kick=0.3` into PRESET, a lost IF, a 100 us supply ramp, a retry after a failed acquisition), and `signoff sim records/capture.toml capture --corner ss --at freq=30e6 --at lag_start=530` closes the loop from a chosen chain lag. `make signoff` runs the whole sign-off.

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
