# duragc

duragc is a 1.8 V fully differential switched-capacitor sample-and-hold for SKY130 with a programmable gain of N = k + 1 (k = 0 to 15) and a discrete-time level detector. It samples the output of a microphone preamplifier at 100 kS/s, holds N times each sample for the second half of the period, and flags every held sample that exceeds a threshold, so that a gain-code controller can set k.

```
            clk ─► clkgen ─► p1 p1e p2 strobe (and complements)
 vinp ─1k─► bootsw ─► busp ─┐                       ┌─► voutp ─► 1 pF
                            array ─ sump/sumn ─► ota ┤   (cmfb on the outputs)
 vinn ─1k─► bootsw ─► busn ─┘                       └─► voutn ─► 1 pF
 k[3:0] ─► dec (registered at p1) ─► sel[15:1]          voutp/n, vthp/n ─► cmp ─► trip
 ibias ─► bias ─► ota, cmfb
```

In the sampling phase p1 the opamp is in unity gain with each output on the summing node that it controls, so its offset is stored on the summing nodes while the bottom plates of the N selected 200 fF units track the input through a bootstrapped switch. The early phase p1e opens the autozero switches first (bottom-plate sampling). In the hold phase p2 the two input buses are shorted together, the differential charge moves onto the 200 fF feedback unit, and the output holds N times the sample until p2 ends. A StrongARM comparator fires in the gap after p2 and latches trip = 1 when voutp - voutn exceeds vthp - vthn. Detection is half-wave.

## Results

Figures of the first cut from the whole `signoff run` on the schematic netlists (xschem leaf cells with estimated wire loads), at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C) and ff_hot (ff, 1.98 V, 85 C). The mismatch rows are 30 fixed-seed samples at tt. The limits are the specification's, and every row not yet met or not yet built stands in [signoff/pending](signoff/pending).

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Held or detector errors at code 8 | 0 | 0 | 0 | 0 | main |
| Power | 500 uW | 192 uW | 163 uW | 222 uW | main |
| Gain error, worst of 16 codes | 2 % | 0.15 % | 0.15 % | 0.16 % | gain |
| Settling error, 1 V step at code 16 | 1 mV | 0.004 mV | 0.008 mV | 0.30 mV | settle |
| SFDR, 1 Vpp at code 1 | 66 dB (stretch 72) | 91.3 dB | 87.6 dB | 93.8 dB | sfdr |
| Input-referred noise at code 16 (estimate) | 120 uV | 74.8 uV | 57.7 uV | 92.6 uV | noise |
| Phase margin, worst loop | 60 deg | 84.7 deg | 71.2 deg | 85.2 deg | stab |
| Samples from the supply ramp to a valid output | 10 | 2 | 2 | 2 | startup |
| Offset, mean plus and minus 3 sigma | 2 mV (stretch 1) | -0.115 to 0.113 mV | | | gain, 30 samples |
| Gain ratio sigma, worst code (code 1) | 0.3 % | 0.116 % | | | gain, 30 samples |
| Largest VGS, VGD or VDS above vdd | 5 % (own row) | | | 25 % (missed) | stress |

At ff_hot the samples held for 50 us are 0.30 mV smaller than the normal ones in both polarities, so that settling figure measures droop during the long reference hold rather than settling. The cause of the droop has not been looked into yet. The stress row is missed because the comparator's boosted tail goes 0.5 V below vss during the strobe (doc/failures/comparator-common-mode.rst). The Python model, the gain-code controller and the drawn array are not built yet.

## Commands

| Command | Does |
|---|---|
| `make sim` | runs the main bench at typical and prints its figures |
| `make check` | builds the netlists from the xschem sources, runs pytest and the whole sign-off, and prints signoff/pending (this is what CI runs) |

## Tools

The project needs the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice, GNU make, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`. The sign-off command judges every row of the specification from the project's benches. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| netlist/ | the channel, hand-written SPICE above the leaves |
| benches/ | ngspice decks and their post scripts |
| model/ | measurement code shared by the post scripts |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| tests/ | pytest for the measurement code, with cases/ and faults/ |
| doc/ | design review table and failure notes |
