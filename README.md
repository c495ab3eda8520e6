# ARELA

ARELA is a duty-cycled neural recording channel, built as a hard macro on IHP SG13G2 with sg13_lv devices. It records extracellular potentials of microvolts to millivolts with 60 dB of midband gain, a production-trimmed 7.5 kHz low-pass corner and a wake-up from power-down in 150 us, from 1.08 to 1.32 V and 0 to 70 C.

A capacitively coupled preamplifier gives 40 dB. Its feedback pseudo-resistors are an NMOS and a PMOS in parallel, each gate-biased from a replica, and a complementary, dummy-compensated settle switch across each of them resets the input nodes at every wake-up. A non-inverting gain stage gives another 20 dB, and its Miller bandwidth, set by a 5-bit trimmed bias current, is the low-pass corner.

```
                Cin 40p                Cf 400f, pseudo-R (NMOS || PMOS), settle switch
 inp ──Re─Ce──||──┬──────────────────||──┬───────────┐
                  └──(−)┐                │           │
                        OTA ─────────────┴── pre ──(+)┐
                  ┌──(+)┘  folded cascode          gain ×10 ── out ── 1 pF
 inr ──Re─Ce──||──┴──||── vref                       (−)┘  R2 = 9 R1, R1 to vref

 iref ── bias: mirror, 5-bit DAC ──┬── ipre  ──▶ OTA
 en ──▶ enable inverter (enb)      ├── ipr   ──▶ pseudo-resistor replicas
 t4..t0 ──▶ DAC                    └── igain ──▶ gain stage first-stage tail
```

## Results

RESULTS_TABLE

## Set-up

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command of this machine. `signoff` judges every figure against the specification's limits; only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on the items listed in signoff/pending.

    make signoff      # build, then sign off every configuration in signoff/
    make test         # the project's own tests (pytest)

`make` alone builds the gm/ID tables under build/tables. While designing, one bench at one corner runs with `signoff sim signoff/arela.toml BENCH --corner tt`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file: arela_ota, arela_fb, arela_preamp, arela_gain, arela_bias, arela_channel |
| benches/ | channel decks, their harness and the post-processing of their data |
| benches/blocks/ | block benches used for sizing, with their own configurations |
| sizing/ | gm/ID table generator and the sizing notes of each block |
| trim/ | production trim and its bench |
| signoff/ | configuration, the copy of the locked limits, the pending list |
| tests/ | pytest |
| doc/ | design review, design notes |
