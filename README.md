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

The table is from the sign-off run that .ci/run made on a clean clone of commit 9791083 on 2026-12-23 (`signoff run signoff/uluquad.toml`, SIGNOFF OPEN, 1803 s on 8 cores). Every figure is on schematic transistors with estimated wire loads. Rows still open are listed in `signoff/pending`.

| Row | Bench | tt | ss | ff | Limit |
|---|---|---|---|---|---|
| tap 4 from 360 deg, 12 / 20 / 30 MHz | lock | 1.15 / 0.94 / 0.79 | 1.68 / 1.31 / 0.96 | 0.98 / 1.35 / 1.23 | 5 deg |
| adjacent-tap phase error, 12 / 20 / 30 MHz | lock | 1.13 / 0.69 / 0.42 | 1.40 / 0.94 / 0.58 | 1.38 / 1.20 / 0.85 | 3 deg (stretch 1.5) |
| amplitude balance, 12 / 20 / 30 MHz | lock | 0.04 / 0.19 / 0.28 | 0.31 / 0.06 / 0.08 | 0.25 / 0.39 / 0.42 | 1.0 dB (stretch 0.5) |
| phase error with mismatch, mean + 3 sigma, 20 MHz | mc, 20 samples | 6.1 | | | 3 deg, open |
| PD_N to READY, 20 MHz | wake | 2.63 | 2.83 | 2.43 | 4 us |
| tap 4 at READY after wake-up, 20 MHz | wake | 1.16 | 1.58 | 1.98 | 5 deg |
| supply power, 20 MHz | lock | 2.32 | | | 4.0 mW |
| power-down current | wake | 0.82 | 0.77 | 2.25 | 2 uA, open |
| supply rejection, worst tap at 1 MHz, 12 / 30 MHz lock point | psr | 25.9 / 24.9 | 25.7 / 25.0 | 25.4 / 23.9 | 30 dB, open |
| buffer phase margin | stab | 76.9 | 75.0 | 77.3 | 60 deg |
| load OTA phase margin | stab | 94.4 | 94.9 | 93.8 | 60 deg |
| reference current after start-up events | start | 1.000 | 1.000 | 1.000 | 0.95 to 1.05 |
| lock time from PD_N, 12 / 20 / 30 MHz | lock | 3.72 / 2.63 / 2.32 | 3.55 / 2.88 / 2.62 | 4.55 / 2.43 / 1.89 | none |

The loop correction, the model agreement and the logic and flow rows are not measured, because the model, the logic bench and the flow are not built yet.

![Lock at ss, 12 MHz](doc/lock_ss_12MHz.png)

The plot shows the ss, 12 MHz lock run of the same sign-off (the earlier clean-clone run of commit 6f54ccd, whose circuits and figures are the same), drawn by `python3 -m uluquad.plots` from the run's lock.txt. READY shows a 0.5 V glitch while VDDD ramps through 0.9 V with PD_N low, before the sequencer's output buffers have a supply.

## Use

Set-up and the main job, one bench at one corner:

    make lock FREQ=20e6 CORNER=ss TEMP=-40

Tests:

    make test

`make wake`, `make psr`, `make mc`, `make stab` and `make start` run the other benches with the same arguments. `make signoff` runs the whole sign-off.

The project needs `signoff`, the sign-off command of this machine, as well as ngspice with XSPICE and d_cosim, xschem, Icarus Verilog and the SKY130 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` means that the design is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and their symbols |
| spice/ | hand-written levels: uq_section, uq_chain, uq_core, uluquad, glue gates |
| rtl/ | uq_seq, the wake-up sequencer |
| benches/ | ngspice testbenches |
| uluquad/ | measurement code (Python) |
| tests/ | pytest tests and their cases |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review, design failures |
