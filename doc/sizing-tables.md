# Sizing tables

The transistors of Foyvane are sized from gm/ID and delay tables made in ngspice 45 from the kit's own device models. The tables cover every MOS type and length used in `cells/`, the npn13G2 of the taps, Gilbert cells and bias, and the control driver against its load, at tt and at the two extreme corners, ss_hot and ff_cold. The device sizes in `cells/` were chosen before these tables existed, so no size in a cell cites them. The tables are for checking and resizing those devices.

## Making the tables

`make tables` runs `scripts/tables.py`, which runs the four decks in `benches/tables/` at each corner and writes the CSV tables into `build/tables/` and the plot `doc/sizing-tables.png`. It is not part of `make test` or CI. A whole run takes about 8 CPU seconds on one core.

The corners and the simulator options are read from `signoff/foyvane.toml` and the limits file that it includes. The script puts the corner's `.lib` sections, temperature and `vdd` after each deck's title line, as the sign-off command does, together with the kit's standard-cell SPICE and `cells/driver.spice`. ngspice loads the kit's OSDI models through the kit's own init file (`SPICE_USERINIT_DIR` set to `libs.tech/ngspice` of the PDK), and every deck sets `num_threads=1`.

| Corner | MOS sections | HBT section | vdd (V) | Temperature (C) |
|---|---|---|---|---|
| tt | mos_tt | hbt_typ | 1.2 | 27 |
| ss_hot | mos_ss | hbt_wcs | 1.08 | 125 |
| ff_cold | mos_ff | hbt_bcs | 1.32 | -40 |

The MOS sections come from `cornerMOSlv.lib` and `cornerMOShv.lib`, and the HBT section from `cornerHBT.lib`. Resistor and capacitor corners are not loaded, since no deck uses those devices.

The script stops with a non-zero exit and names the run on any ngspice error or failed measurement, a missing output file or vector, an unreadable line, a driver load left unmeasured, or a failed consistency check. Each run leaves its deck, data and `run.log` in `build/tables/runs/CORNER/DECK/`.

## Benches

| Deck | Devices | Bias | Method |
|---|---|---|---|
| mos_lv.sp | sg13_lv_nmos at L = 0.13 um, sg13_lv_pmos at 0.13 and 0.14 um | \|VDS\| = 0.6 V, \|VGS\| from 0 to 1.2 V in 5 mV | DC sweep with the operating-point outputs of the PSP model |
| mos_hv.sp | sg13_hv_nmos at 0.45, 0.5, 1, 2 and 10 um, sg13_hv_pmos at 0.45 and 1 um | \|VDS\| = 1.5 V, \|VGS\| from 0 to 3.3 V in 10 mV | as above |
| npn.sp | npn13G2, Nx = 1, selft = 0 | VCE = 1.0 V, VBE from 0.5 to 1.1 V in 5 mV | operating point and an AC run from 1 MHz to 1 THz at each bias |
| driver.sp | `driver` from `cells/driver.spice`, driven by sg13g2_buf_16 | loads of 50 to 400 fF, at the corner's `vdd` | transient with 1 ps steps, measured in ngspice |

Every MOS has five fingers of 1 um with source and bulk at 0 V, and uses the standard model (`rfmode=0`). The varactor and swap-quad devices run with `rfmode=1` as capacitors and switches, and are characterised by their own block benches, not by these tables. Each PMOS gate and drain sit at the negative of the NMOS ones, and PMOS voltages and currents are given as magnitudes.

MOS figures come from ngspice's operating-point outputs of each PSP103 instance over the DC sweep (`@n.xNAME.nMODEL[ids]`, `[gm]`, `[gds]` and `[fug]`). The transit frequency is the model's own `fug`, which is gm over 2 pi times the gate capacitance including overlap and fringe. For one point (sg13_lv_nmos, 0.13 um, VGS = VDS = 0.6 V, tt) `fug` was compared with an AC run of h21, and both gave 23.56 GHz. The script checks that gm/ID agrees within 2 % with the central difference of ln ID at every point above 1 nA/um. Below that current, leakage inside the model makes the two differ, and no circuit here is biased there. The gm/ID table inverts the curve above its peak, which must fall at every step.

The npn13G2 figures are small-signal differences taken from the AC run, with 1 V of AC on the base and the collector held by its DC source. gm is y21 at 1 MHz. fT is f |h21| at the frequency where |h21| falls closest to 20 dB a decade, and the slope there must lie within 5 % of that. This is the usual extrapolated fT. The frequency at which |h21| actually falls to 1 is higher, by about a fifth near the peak at tt in a trial run at VBE of 0.9 and 1.0 V.

The driver bench copies the source of the `driver` block bench: a 50 ps edge through 1 kohm into the kit's sg13g2_buf_16 (the logic's output buffer), 10 fF of wire, then the driver. Its load is a plain capacitor, set to each load in turn with `alterparam`. The delays run from 50 % at the driver input to 50 % at its output, and the edges are the 10 to 90 % times at the output. The driver inverts, so a falling output follows a rising input.

## Tables

| File | Rows | Columns |
|---|---|---|
| mos_vgs.csv | every device, length, corner and sweep point | corner, device, l_um, vgs_v, id_a, id_per_w_ua_um, gm_s, gm_id_s_a, gds_s, gain, ft_ghz |
| mos_gmid.csv | every device, length and corner, gm/ID from 4 to 30 S/A in steps of 1 where the device reaches it | corner, device, l_um, gm_id_s_a, vgs_v, id_per_w_ua_um, ft_ghz, gain |
| npn13g2.csv | every bias point with IC from 0.1 uA to 20 mA, for each corner | corner, vbe_v, ic_a, beta, gm_s, gm_ic_s_a, ft_ghz |
| driver.csv | every load and corner | corner, load_ff, fall_delay_ps, rise_delay_ps, fall_edge_ps, rise_edge_ps |

| Column | Meaning |
|---|---|
| id_per_w_ua_um | drain current over the total width (5 um), in uA/um |
| gm_id_s_a, gm_ic_s_a | gm over the drain or collector current, in S/A |
| gain | intrinsic gain gm/gds |
| ft_ghz | transit frequency, `fug` for MOS and extrapolated from h21 for npn13G2 |
| beta | DC current gain IC/IB |
| fall_delay_ps, rise_delay_ps | 50 % to 50 % delay from the driver input to its output, for a falling and a rising output |
| fall_edge_ps, rise_edge_ps | 10 to 90 % time of the output |

## Read-off values

Every value below comes from one run of `make tables` on this design. The MOS and npn13G2 values are single kit devices, and the driver values are the schematic of `cells/driver.spice` into a plain capacitor, not the drawn driver. None comes from the project's scikit-rf model.

MOS at tt:

| Device | L (um) | ID/W at gm/ID 10 (uA/um) | fT at gm/ID 10 (GHz) | gm/gds at gm/ID 10 | ID/W at gm/ID 15 (uA/um) | fT at gm/ID 15 (GHz) | gm/gds at gm/ID 15 |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | 0.13 | 20.5 | 25.2 | 17.6 | 5.29 | 10.8 | 16.7 |
| sg13_lv_pmos | 0.13 | 10.4 | 13.8 | 17.3 | 3.39 | 7.13 | 20.0 |
| sg13_lv_pmos | 0.14 | 9.34 | 11.5 | 20.2 | 3.05 | 6.01 | 23.7 |
| sg13_hv_nmos | 0.45 | 5.36 | 5.57 | 40.8 | 1.93 | 3.31 | 43.0 |
| sg13_hv_nmos | 0.5 | 4.70 | 4.46 | 47.4 | 1.69 | 2.66 | 50.2 |
| sg13_hv_nmos | 1 | 2.03 | 1.07 | 102 | 0.733 | 0.644 | 116 |
| sg13_hv_nmos | 2 | 0.736 | 0.206 | 195 | 0.245 | 0.115 | 231 |
| sg13_hv_nmos | 10 | 0.110 | 0.00648 | 910 | 0.0335 | 0.00337 | 1140 |
| sg13_hv_pmos | 0.45 | 1.11 | 1.10 | 148 | 0.333 | 0.549 | 154 |
| sg13_hv_pmos | 1 | 0.471 | 0.228 | 804 | 0.143 | 0.117 | 910 |

npn13G2 (Nx = 1, VCE = 1.0 V):

| Corner | Peak fT (GHz) | IC at the peak (mA) | gm/IC at the peak (S/A) |
|---|---|---|---|
| tt | 355 | 2.69 | 8.55 |
| ss_hot | 250 | 2.44 | 7.50 |
| ff_cold | 496 | 2.71 | 10.7 |

At tt gm/IC is 37.8 S/A at low current and falls to half that at about 0.73 mA.

Driver into 285 fF (the two varactor banks and the control wire of one section before the ladder sections, as the `drivers` bench then estimated them):

| Corner | Delay, falling output (ps) | Delay, rising output (ps) | Fall time (ps) | Rise time (ps) |
|---|---|---|---|---|
| tt | 47.2 | 41.0 | 51.3 | 51.7 |
| ss_hot | 74.2 | 65.0 | 81.0 | 79.1 |
| ff_cold | 31.6 | 26.9 | 35.9 | 34.8 |

At ss_hot the plain capacitor gives the same edges as the `driver` block bench into the schematic varactors and their well diodes (81.0 and 81.3 ps in the driver layout note), and at tt it gives 3 to 5 ps less, so the table can be used to resize the driver for another load.

![Sizing tables at tt: MOS current density and fT against gm/ID, npn13G2 fT against collector current and the driver edge against load at the three corners](sizing-tables.png)

The plot is drawn by the same run of `make tables`. Its MOS panels are at tt, with NMOS solid and PMOS dashed.
