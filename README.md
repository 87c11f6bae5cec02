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

The table is from the sign-off run that .ci/run made on a clean clone of commit {COMMIT} on 2026-12-23 (`signoff run signoff/uluquad.toml`, {VERDICT}). The all-pass chain is simulated extracted from its drawn layout in every whole-circuit and core bench, with its unit transistors merged into fingers; the other blocks are schematic transistors with estimated wire loads. Rows still open are listed in `signoff/pending`.

{TABLE}

The model agreement, the loop correction from the model and the logic and flow rows are not measured, because the model, the logic bench and the flow are not built yet.

CI on 8 cores took {CIWALL} of wall time. The README's lock run took {LOCKCPU} CPU-minutes, the sign-off of uluquad {UQCPU} CPU-minutes ({UQWALL} s wall) and that of the drawn chain {CHCPU} CPU-minutes ({CHWALL} s wall), {TOTALCPU} CPU-minutes of simulation in all.

![Lock at ss, 30 MHz](doc/lock_ss_30MHz.png)

The plot shows the ss, 30 MHz lock run of the same sign-off, drawn by `python3 -m uluquad.plots` from the run's lock.txt. VCTRL is preset to VPRE from the servo, the loop is released at 510 degrees of chain lag and READY rises once.

![Drawn chain](doc/uq_chain.png)

The drawn chain (`make layout`, picture by `make picture`) is one row of 2.1 mm: the input buffer, five identical section-and-buffer stages in the same orientation, the tap loads and the three detector dummies, whose 500 um bias resistors stand up from the row. It has no DRC error in Magic's rules and the PDK's KLayout deck and matches its schematic (`signoff run signoff/uq_chain.toml`).

## Use

Set-up and the main job, one bench at one corner:

    make lock FREQ=20e6 CORNER=ss TEMP=-40

Tests:

    make test

`make wake`, `make psr`, `make mc`, `make preset`, `make stab` and `make start` run the other benches with the same arguments, on the extracted chain. `make layout lvs pex` draws the chain, matches it and extracts it. `make crossings` runs the preset and lock benches at the corner crossings and supply splits, and `signoff sim records/records.toml kick|ifgap|ramp --corner tt --at freq=20e6` the recorded runs (a railed VCTRL, a lost IF, a 100 us supply ramp). `make signoff` runs the whole sign-off.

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
