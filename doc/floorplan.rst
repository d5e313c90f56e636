duragc_array floorplan
======================

.. image:: duragc_array.png

The array is drawn by ``layout/duragc_array.tcl``, which places the kit's generated cells (cap_mim_m3_1 at w = l = 9.85 um, the low-VT switches and the select inverters) and wires them on a fixed grid. ``make layout`` writes ``build/layout/duragc_array.gds``, and ``make picture`` renders the image above from it.

The capacitors sit on an 8 by 8 grid with a pitch of 13.0 um across and 14.0 um up. The outer ring holds 28 dummy units, and the 6 by 6 interior holds the 34 units of both sides and 2 more dummies. A dummy has both plates tied to vss, so LVS drops it. The p and n units alternate as on a chessboard, and every n unit is the mirror image of its p unit about the vertical centre line. The feedback units and unit 0 of both sides fill the centre four sites. Units 1 to 14 follow in pairs, nearest first, and each pair takes the four sites (r, c), (5 - r, 5 - c), (r, 5 - c) and (5 - r, c), so the two p units of a pair have their centroid at the centre, as do the two n units. Unit 15 and the two inner dummies take the corner quad. A gradient from bottom to top therefore reaches both sides alike. A gradient from left to right reaches them with opposite sign, in proportion to how far a code's units lie across from its feedback unit: one pitch at codes 1, 2 and 4 (unit 0 sits diagonally next to its feedback unit) and 0.3 to 0.7 pitch from code 5 up.

Interior sites, row 5 at the top (F is a feedback unit, D a dummy):

===== ===== ===== ===== ===== ===== =====
Row   Col 0 Col 1 Col 2 Col 3 Col 4 Col 5
===== ===== ===== ===== ===== ===== =====
5     D     p12   n8    p8    n12   D
4     p14   n6    p2    n2    p6    n14
3     n10   p4    n0    p0    n4    p10
2     p9    n3    F p   F n   p3    n9
1     n13   p5    n1    p1    n5    p13
0     p15   n11   p7    n7    p11   n15
===== ===== ===== ===== ===== ===== =====

Top plates stay on metal 4. A strip 1 um wide runs along each of the seven gaps between rows, sump in the even gaps (counted from the bottom ring) and sumn in the odd ones, and each unit drops a 2 um stub from its top plate into the strip of its side. Every unit's bottom plate therefore has one sump strip along one edge and one sumn strip along the other, and these couplings cancel in differential operation. The sump strips end at a metal 4 spine left of the array and the sumn strips at one on the right, and nothing but bottom plates and dummies lies next to them. Because sump has four strips and sumn three, the sumn spine continues above the array to a 43 um metal 4 plate over the dummy ring's metal 3, which gives both summing nodes 61.0 fF to vss. The bus common mode steps by about 0.2 V into the hold phase, so the two nodes' ground capacitance must match (doc/failures/array-summing-ground.rst).

Each bottom plate goes down through a via 2 in its contact margin to its own metal 2 drop, which runs under the plates of the same column to a channel of 34 metal 3 tracks below the array, one per net. A metal 4 rise takes each track down to the switch band. The band is one row of transmission gates (low-VT nfet above, pfet below), each between two metal 2 straps, in this order from the left:

============================== ================================================================
Group                          Straps
============================== ================================================================
p feedback and autozero        fbp, outp, sump, outp, fbp, vcm
pairs 0 to 7                   busp, bp, vcm, bn, busn (every second pair mirrored, bus straps shared)
bus short, four gates          busp, busn, busp, busn, busp
pairs 8 to 15                  as pairs 0 to 7
n feedback and autozero        vcm, fbn, outn, sumn, outn, fbn
============================== ================================================================

The gates rated nW 2 / pW 4 (feedback to output, autozero) are two gates in parallel and the bus short is four. One of the two autozero PMOS fingers of each side is standard-VT, mirrored between the sides, because two low-VT fingers leak too much in the hold phase at ff_hot (doc/failures/autozero-leakage.rst). Each pair of units 1 to 15 has its select inverter below the gates, and the gate lines of a pair meet on two short metal 3 jumpers. Unit 0's gates are tied to the tap rails. The clock lines run on metal 3 along the bottom, and busp, busn and vcm on metal 3 along the top of the band.

Each feedback plate reaches 10 um along the other side's summing strip on metal 3. In differential operation this coupling cancels that of the autozero gates, whose drawn source and drain lie next to each other (doc/failures/array-feedback-coupling.rst). The trim is sized on the extracted netlist at tt.

The array bench (``benches/array.sp``, run by ``signoff run signoff/duragc_array.toml``) simulates the extracted array alone. In the hold configuration it steps outp and outn by +0.25 V and -0.25 V, and in the sampling configuration with autozero open it steps busp and busn the same way with units 0 to k selected. Both summing nodes are held at vcm through 100 Ohm, and the charge each one takes is integrated on 1 pF in the simulator. A code's ratio is its charge over that of the feedback step.

======================================== ========= ========= ========= =========
Figure                                    Limit     tt        ss_cold   ff_hot
======================================== ========= ========= ========= =========
Ratio error, worst code and side          0.3 %     0.041 %   0.036 %   0.046 %
p against n, worst code                   0.1 %     0.035 %   0.032 %   0.037 %
Feedback unit, p side                               208.96 fF 236.21 fF 183.59 fF
======================================== ========= ========= ========= =========

The figures are from the array bench on the extracted layout (Magic, capacitance only). The area is 19,602 um2 (duragc_array.area_um2), and the extraction holds 1,429 fF of wiring capacitance (duragc_array.wiring_fF). Most of it is the top plates' metal 4 over the plate margins (about 9.5 fF a unit, the same for every unit and for the feedback units) and the summing nodes to vss.
