# Swap quad layout

The swap quad is drawn by `scripts/draw_core.py` as four identical rows, one a device. Each row is one strip of 10 sg13_lv_nmos fingers of 3 um at L = 0.13 um, on the 0.51 um pitch of the kit's nmos PCell, so the five 6 um units of a device share their end diffusions. The rows face each other in pairs, so that every bus between two rows serves both. From bottom to top the stack is: `bp` bus, xsp, `ap` bus, xcp, `bn` bus, xsn, `an` bus, xcn, `bp` bus.

Drains are contacted in the upper part of each finger and sources in the lower part, so the drain and source Metal1 stubs run side by side over 0.3 um only. Every stub carries its own column of Via1 cuts over its diffusion (five on a drain, four on a source) and goes on as a Metal2 stub to its bus. Each bus is 2 um wide, as long as the row (5.4 um), and drawn on Metal2 and Metal3 joined by 44 Via2 cuts. The `ap`, `an` and `bn` pins sit on Metal3 in the middle of their buses. The two outer `bp` buses meet on a 4 um wide Metal3 track at the right, with the `bp` pin in the middle of that track. A substrate tie runs under the track to the `vss` pin.

The gate fingers of a row are joined by a poly strip between the drain landings and the drain bus, and contacted to a Metal1 strap that the drain stubs cross on Metal2. The straps run out to the left, where 20 rppd resistors of 0.5 um by 18 um (the kit's PCell, straight) stand in one column, five a row, so that each device's gate is fed through 9.3 kohm a unit as in the schematic (8.5 kohm with fast resistors at 125 C). The gate ends of a group are joined on a Metal2 bar, and the control ends on a Metal1 bar that reaches the `swap` or `swap_b` track. The column is shifted off centre by as little as keeps every strap clear of the other groups' head links.

Every row is drawn alike. Each path holds one device with both buses shared (xcp in the crossed path, xsn in the straight one) and one with its source on an outer `bp` bus (xsp and xcn), so the straight and crossed paths carry the same wiring.

| Port | Layer | Place |
|---|---|---|
| ap, an, bn | Metal3 | middle of their buses |
| bp | Metal3 | middle of the track on the right |
| swap, swap_b | Metal3 | two tracks on the far left |
| vss | Metal1 | substrate tie under the `bp` track, bottom end |

The cell measures 32.0 um by 29.4 um (939 um²), most of it the resistors.

![swap quad](swap_quad.png)

## Wiring resistance

Magic extracts capacitance only. The series resistance of every RF path is computed by `scripts/draw_core.py` from the drawing's cut counts and squares with the kit's typical values (contact 17 ohm, Via1 and Via2 9 ohm a cut, Metal1 0.110 ohm/sq, Metal2 and Metal3 0.088 ohm/sq), and `scripts/merge_fingers.py` puts it in series with the merged devices. A bus fed in its middle counts a twelfth of its end-to-end resistance, and one fed from an end a third, since the fingers tap it evenly.

| Path | Contacts | Via1 | Metal2 stubs | Via2 | Bus | Track | Total (ohm) |
|---|---|---|---|---|---|---|---|
| drain of any device | 0.68 | 0.36 | 0.23 | 0.21 | 0.01 | | 1.52 |
| source on `bn` (xcp, xsn) | 0.71 | 0.38 | 0.12 | 0.21 | 0.01 | | 1.45 |
| source on `bp` (xsp, xcn) | 0.71 | 0.38 | 0.12 | 0.21 | 0.04 | 0.29 | 1.77 |

The totals include 0.04 ohm of Metal1 between the contacts and the vias. A device's on-resistance is 21.8 ohm at tt and 27.9 ohm at ss_hot, from a scratch ngspice run of one merged device (10 fingers of 3 um, junctions as extracted, `rfmode=1`, `pre_layout=0`) with its gate at `vdd` through 940 ohm and 1 mA into the drain. The wiring adds 2.97 ohm (13.6 %) to xcp and xsn and 3.29 ohm (15.1 %) to xsp and xcn at tt.

This is more than the 10 % aimed at, and stands on the pending list with the quad's budget. The quad of 30 fingers of 1 um on the same buses met it (8.3 to 9.5 %) but lost 0.7 dB more, because each finger carries the RF card's charge-width offset (note Drawn swap quad loss).

As a check outside CI, the quad with its earlier 4.7 kohm gate feeds (rppd of 0.5 um by 9 um) was extracted again with Magic's resistance extraction (`parasitics = "rc"` in a scratch copy of its configuration, 278 resistors, every finger its own device) and run on the `swap_quad` bench: 3.56 dB at tt and 4.37 dB at ss_hot in the worse path, against 3.49 and 4.33 dB from the merged netlist with the computed resistance, so the computed resistance is about 0.05 dB optimistic. Magic's netlist also shows 0.08 to 0.10 degree between the paths, where the merged one shows none. The check was not repeated with the 18 um feeds, which leave every device, bus and gate strap as it was.

## Extracted netlist

Magic extracts 40 fingers and 20 resistors, which `scripts/merge_fingers.py` reduces to 4 transistors and the 20 resistors. The wiring adds these capacitances:

| Wiring, Magic | Capacitance |
|---|---|
| drain to source, xcp and xsn | 0.98 fF |
| drain to source, xsp and xcn | 1.45 fF |
| ap, an to vss | 1.05 fF |
| bn, bp to vss | 1.13, 5.49 fF |
| each gate to vss | 2.4 fF |
| each gate to its drain, to its source | 0.8 to 1.1, 0.6 to 0.7 fF |

The drain-to-source capacitance of xsp and xcn is the larger, since the ends of the `ap` and `an` buses face the `bp` track.

## Against the previous drawing

The previous drawing had one row of 30 fingers of 1 um a device, 12 um apart, with each drain bus fed through one Via2 cut and each source bus through one Via1 and Via2 stack, on 0.5 um Metal3 tracks. Its wiring was counted in the same way from its geometry (scratch netlist): 12.7 ohm on each drain path and 23.2 to 23.5 ohm on each source path, 151 to 152 % of its device's on-resistance (23.8 ohm at tt, from the same scratch run with 30 fingers of 1 um). Figures are the worse path of the `swap_quad` bench, on the merged extraction with and without the wiring resistance:

| Drawing | Wiring a device (ohm) | tt, without (dB) | tt, with (dB) | ss_hot, without (dB) | ss_hot, with (dB) |
|---|---|---|---|---|---|
| previous, 30 x 1 um | 36 | 4.00 | 6.33 | 4.92 | 7.18 |
| shared buses, 30 x 1 um | 1.97 to 2.25 | 4.05 | 4.19 | 4.97 | 5.11 |
| shared buses, 10 x 3 um | 2.97 to 3.29 | 3.28 | 3.49 | 4.12 | 4.33 |

With 1 um fingers the shared-bus drawing keeps its wiring at 8.3 to 9.5 % of the device's on-resistance, and the wiring costs 0.14 dB. The 3 um fingers have fewer contacts and cuts, so their wiring is larger, but the RF model adds about 0.48 um of charge width to every finger, and a third of the fingers loses 0.7 dB less. The attempts are recorded in the note Drawn swap quad loss.

## Sign-off

`signoff run signoff/swap_quad.toml` (CLEANRUN, the wiring resistance at each corner's temperature) judges the worse of the two paths' loss on the `swap_quad` bench against 3.2 dB at every corner, on the merged extraction with the wiring resistance. The matching lines in that bench are the schematic `line` cell (110 pH, 4 fF), included by the bench as a fixture. DRC and LVS are clean.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Loss (dB) | 3.41 | 3.59 | 4.33 | 2.97 | 3.64 |
| Return loss (dB) | 15.4 | 15.4 | 15.1 | 15.5 | 15.5 |
| Path error (degree) | < 1e-5 | < 1e-5 | < 1e-5 | < 1e-5 | < 1e-5 |

The straight and crossed losses agree within 1e-6 dB. The row misses at four corners and stands on the pending list. At the crossings of `benches/crossings.toml` the loss is 2.94 dB (fast MOS, slow passives) to 4.35 dB (slow MOS, fast passives), from `signoff sim benches/crossings.toml sparams swap_quad` on commit 8545388.
