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

RESULTS_TABLE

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
