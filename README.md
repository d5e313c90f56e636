# duragc

duragc is a 1.8 V fully differential switched-capacitor sample-and-hold for SKY130 with a programmable gain of N = k + 1 (k = 0 to 15) and a discrete-time level detector. It samples the output of a microphone preamplifier at 100 kS/s, holds N times each sample for the second half of the period, and flags every held sample that exceeds a threshold, so that a gain-code controller can set k. The capacitor array with its unit switches is drawn and extracted, and every channel bench simulates the extracted array.

```
            clk ─► clkgen ─► p1 p1e p2 p2e pth strobe (and complements)
 vinp ─1k─► bootsw ─► busp ─┐                       ┌─► voutp ─► 1 pF
                            array ─ sump/sumn ─► ota ┤   (cmfb on the outputs)
 vinn ─1k─► bootsw ─► busn ─┘                       └─► voutn ─► 1 pF
 k[3:0] ─► dec (registered at p1) ─► sel[15:1]          voutp/n, vthp/n ─► cmp ─► trip
 ibias ─► bias ─► ota, cmfb
```

## Key parameters

KEYTABLE

## Operation

In the sampling phase p1 the opamp is in unity gain with each output on the summing node that it controls, so its offset is stored on the summing nodes while the bottom plates of the N selected 200 fF units track the input through a bootstrapped switch. The early phase p1e opens the autozero switches first (bottom-plate sampling). In the hold phase p2 the two input buses are shorted together, the differential charge moves onto the 200 fF feedback unit, and the output holds N times the sample until p2 ends.

The comparator samples the held output onto its own two 200 fF capacitors during p2, with their latch-side plates on vcm until p2e falls just before p2. After p2 the phase pth drives the output-side plates to vthp and vthn, so that each latch-side node moves by about 0.6 (vth - vout), and the StrongARM fires with the strobe one delay stage later, early in p1. An SR latch holds trip until the next strobe. trip is 1 when voutp - voutn exceeds vthp - vthn. Detection is half-wave.

The code k is registered on the rising edge of p1 and decoded to 15 thermometer select lines. It must be stable from 20 ns before that edge to 5 ns after it.

## Layout

![duragc_array](doc/duragc_array.png)

duragc_array is drawn by `layout/duragc_array.tcl` on an 8 by 8 grid of MIM units, the outer ring dummies. The p and n units alternate as on a chessboard, the feedback units and unit 0 of both sides fill the centre, and each code's units are added in pairs placed symmetrically about the centre. The summing nodes run on metal 4 strips between the rows, away from every bus and select wire, and the switch band lies below the array. The area is AREA um2. doc/floorplan.rst gives the placement, and `make picture` renders the image from the built GDS.

## Benches

BENCHTABLE

CPU is the user time of one run at tt taken from the last whole CI run, in which eight runs shared eight cores. The cost of a channel period, and what was done to cut it, is in doc/cpu.rst.

## Commands

| Command | Does |
|---|---|
| `make sim` | runs the main bench at typical and prints its figures |
| `make check` | builds the netlists from the xschem sources and the array's GDS, runs pytest and the whole sign-off of both configurations, and prints signoff/pending (this is what CI runs) |
| `make layout`, `make picture` | build the array's GDS into build/layout, and render doc/duragc_array.png from it |
| `make profile` | runs six channel periods at tt and prints the cost of a period |
| `make sfdr-reltol`, `make crossings`, `make mismatch-corners` | the records made outside CI, written under doc/ |

## Tools

The project needs the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice, Magic, Netgen, KLayout, GNU make, Python 3 with numpy, scipy, pytest and matplotlib (`$PYTHON_EXE` with the klayout module for the picture), and `signoff`. The sign-off command judges every row of the specification from the project's benches and the drawn array. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics |
| netlist/ | the channel, hand-written SPICE above the leaves |
| layout/ | the Magic script that draws duragc_array, and the script that renders its picture |
| benches/ | ngspice decks and their post scripts |
| model/ | measurement code shared by the post scripts |
| sweeps/ | configurations and decks of the runs made outside CI |
| signoff/ | the two configurations, the copies of the locked limits, the pending list |
| tests/ | pytest for the measurement code, with cases/ and faults/ |
| doc/ | design review table, floorplan, simulation cost, records and failure notes |
