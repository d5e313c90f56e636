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

Figures of the first cut, from the schematic netlists (xschem leaf cells with estimated wire loads) at the typical corner (tt, 1.8 V, 27 C). The limits are the specification's. The three corners and the mismatch runs are in the sign-off report, and figures not yet met stand in [signoff/pending](signoff/pending).

| Figure | Limit | tt | Bench, netlist |
|---|---|---|---|
| Main function, held or detector errors at code 8 | 0 | 0 | main, schematic |
| Power | 500 uW | 192 uW | main, schematic |
| Gain error, worst code | 2 % | see below | gain, schematic |
| Settling error, 1 V step at code 16 | 1 mV | 0.005 mV | settle, schematic |
| Samples from the supply ramp to a valid output | 10 | 2 | startup, schematic |
| Phase margin, worst of the p1, p2 and CMFB loops | 60 deg | 83 deg | stab, schematic |
| Input-referred noise, code 16 (estimate) | 120 uV | 62 uV | noise, schematic |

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
