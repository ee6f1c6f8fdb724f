# Sizing tables

The gm/ID, switch and driver-delay tables that osapa24's cells are sized from. They are
**generated**: `scripts/tables.py` runs ngspice on the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2` at every corner in `signoff/osapa24.limits.toml`. Do not edit
them by hand; regenerate them instead.

## Regenerate

    python3 scripts/tables.py            # needs $PDK_ROOT, ngspice, Python >= 3.11
    python3 scripts/tables.py --jobs 2   # fewer ngspice runs at once (1 to 4, default 4)
    python3 scripts/tables.py --keep     # keep the work folder (decks, logs) and print its path

It runs 20 single-threaded ngspice jobs (four devices and one delay deck at each of the
four corners) in a temporary folder, with the kit's `.spiceinit` copied beside each deck
and `PDK=ihp-sg13g2`. It writes only `tables/*.csv`, and only after every run has passed
the checks below. About 5 s wall and 9 s CPU in all.

The script stops with a message and a non-zero exit status, writes nothing, and keeps
the work folder when:
- ngspice exits non-zero, or prints a line with error, fail, abort, singular, warning,
  "no such" or "too small" (this includes a failed `meas`);
- a value is missing, is not a number, is not finite, or does not have the expected sign
  (currents, gm, gds, capacitances, Ron, delays and edges are all positive);
- gm or gds from the AC analysis differs by more than 1% from the PSP instance's own
  operating-point value (`@n.xa0.nsg13_lv_nmos[gm]`, `[gds]`);
- an inverter output did not finish its edge within the transient;
- a corner's process, res or cap names a section that the kit's corner library lacks.

Before each analysis the deck destroys all earlier plots, so a failed analysis leaves no
stale vector behind that could be printed in its place.

## Corners

Read from `signoff/osapa24.limits.toml` (never copied). Each corner loads
`cornerMOSlv.lib` and `cornerMOShv.lib` at `mos_<process>`, `cornerCAP.lib` at
`cap_<cap>` and `cornerRES.lib` at `res_<res>` (typ when the corner has no `res` or
`cap` key), and sets `.temp` to the corner's temperature:

| corner | MOS | cap, res | temp | VDD |
|---|---|---|---|---|
| tt | mos_tt | typ | 27 C | 1.20 V |
| ss_cold | mos_ss | wcs | -40 C | 1.08 V |
| ss_hot | mos_ss | wcs | 85 C | 1.08 V |
| ff_hot | mos_ff | bcs | 85 C | 1.32 V |

Each CSV's header comment lists the kit files with a short sha256, the ngspice
version and these corners, so a stale table can be spotted.

## Files and columns

Lines starting with `#` are comments (for example `numpy.genfromtxt(..., comments="#")`,
`pandas.read_csv(..., comment="#")`). Numbers have four significant digits.

### Devices

Every table device is **w = 10u, ng = 4** (fingers of 2.5 um, so the drain diffusions are
shared), bulk tied to source, as/ad/ps/pd left to the kit's subcircuit. All values are per
um of total width. The pmos devices are simulated with source and bulk at 0 and negative
gate and drain; their tables give **magnitudes** (VGS_V = |VGS| = VSG, VDS_V = |VDS|).

### `<device>.csv`: gm/ID table (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos)

One row per corner, length and gate voltage. Lengths: lv 0.13, 0.25, 0.5, 1 um;
hv 0.45, 0.6, 1 um. VGS every 50 mV: lv 0.10 to 1.30 V, hv 0.10 to 1.65 V.
Drain voltage: lv VDS = VDD/2 of the corner (0.60 V tt, 0.54 V ss, 0.66 V ff);
hv VDS = 0.9 V at every corner (the middle of the VDDPA range, 0.85 to 0.95 V, which is
where the design's hv devices sit when they are not the class-E switch).

| column | unit | meaning, how obtained |
|---|---|---|
| corner | | corner name |
| L_um | um | drawn length |
| VDS_V | V | drain-source voltage (magnitude) |
| VGS_V | V | gate-source voltage (magnitude) |
| ID_per_W_uA_um | uA/um | drain current from the operating point (`op`), divided by W |
| gm_ID_per_V | 1/V | gm / ID; gm is Re(Id)/Vg of a 1 MHz AC analysis at that point, gate driven, drain AC-grounded |
| fT_GHz | GHz | gm / (2 pi Cgg): intrinsic, overlap and fringe capacitance of the device, no wiring |
| gm_gds | | gm / gds; gds is Re(Id)/Vd of the AC analysis with the drain driven, gate AC-grounded |
| Cgg_fF_um | fF/um | total gate capacitance, Im(Ig)/(omega Vg) at 1 MHz, drain, source and bulk AC-grounded (intrinsic + overlap + gate-bulk) |
| Cdd_fF_um | fF/um | total drain capacitance at that bias, Im(Id)/(omega Vd) at 1 MHz, gate, source and bulk AC-grounded (Cdg + Cds + Cdb, junction included) |

Each length has two copies of the device in the deck, one probed at the gate and one at
the drain, each with its own sources, so one `op` and one `ac` give all columns of a row.

### `<device>_switch.csv`: switch table

One row per corner and length.

| column | unit | meaning, how obtained |
|---|---|---|
| Ron_W_ohm_um_vgX | ohm*um | VDS / ID * W at VDS = 50 mV and VGS = X V, from `op`. Gate drives: lv 1.08, 1.2, 1.32 V (the three VDD values); hv also 1.35, 1.5, 1.65 V (the class-E switch gate peaks). The columns are the same at every corner: read the one for the gate drive that the corner gives. |
| Vleak_V | V | drain voltage of the leakage column: lv the corner's VDD, hv 0.95 V (the highest VDDPA) |
| Ioff_pA_um | pA/um | drain current at VGS = 0, VDS = Vleak_V, from `op`: channel leakage, drain junction and GIDL, gate current excluded (it flows in the gate source) |
| Cdd_fF_um_vdX | fF/um | drain capacitance to AC ground (gate, source, bulk) at VGS = 0 and VDS = X V, 1 MHz AC: the off-switch output capacitance that the class-E tank sees. lv at 0, 0.5, 1 V; hv at 0, 0.5, 1, 2, 3 V. |

### `driver_delay.csv`: driver-stage delay

A CMOS inverter of sg13_lv devices at L = 0.13 um, size x1 (nmos w=1u, pmos w=2u, ng=1)
and x4 (nmos w=4u, pmos w=8u, ng=4: four fingers of the x1 devices), pmos bulk at VDD,
at the corner's VDD and temperature, driving an ideal capacitor of 10, 20, 50, 100 or
200 fF. The input is an ideal source with a linear 50 ps ramp from 0 to VDD (0 to 100%),
held 3 ns, and a 50 ps ramp back. Transient with 1 ps maximum step; figures from `meas`.
The inverter's own drain capacitance is included; no wiring.

| column | unit | meaning |
|---|---|---|
| corner, size, load_fF | | corner, x1 or x4, load capacitance |
| tpd_rise_ps | ps | 50% of the falling input to 50% of the rising output |
| tpd_fall_ps | ps | 50% of the rising input to 50% of the falling output |
| edge_rise_ps | ps | 10% to 90% of the rising output |
| edge_fall_ps | ps | 90% to 10% of the falling output |

## How to cite a row in a size comment

Name the file, the corner, the row's key columns and the figure used, for example

    * M1: w=90u l=0.45u  gm/ID = 11 at 0.4 mA: tables/sg13_hv_nmos.csv, tt, L=0.45, VGS=0.75 (gm/ID 10.99, ID/W 4.38 uA/um)
    * MSW: w=400u l=0.45u  Ron = 17 ohm at ss_hot: tables/sg13_hv_nmos_switch.csv, ss_hot, L=0.45, Ron*W 6740 ohm*um at 1.2 V
    * XINV: x4          drives 50 fF in 58 ps: tables/driver_delay.csv, ss_hot, x4, 50 fF, tpd_fall 58.2 ps

Quote the value as the table prints it, so a later regeneration can be checked against
the comment. Between rows, interpolate linearly in VGS and say so.

## Checks against hand-run figures (tt, 27 C)

| figure | hand-run | table |
|---|---|---|
| sg13_hv_nmos L=0.45, Ron*W at VGS 1.2 V | 4.7 kohm*um | 4566 ohm*um |
| sg13_hv_nmos L=0.45, Ron*W at VGS 1.4 V | 3.5 kohm*um | 3641 at 1.35 V, 3065 at 1.5 V (about 3450 at 1.4 V) |
| sg13_hv_nmos L=0.45, Cdd at VGS 0, VDS 0 / 1 V | 0.45 / 0.39 fF/um | 0.483 / 0.417 fF/um |
| sg13_hv_nmos L=0.45, Cgg at VGS 0 / 1.2 V | 0.9 / 2.2 fF/um | 1.06 (VGS 0.1) / 1.95 fF/um at VDS 0.9 V |
| sg13_lv_nmos L=0.13, Ron*W at VGS 1.2 V | 0.65 kohm*um | 679 ohm*um |

Ron agrees within 5%. The table's Cdd is 7% above the hand-run figure because of the
finger count: per um, the drain capacitance falls as the fingers are split. A hand check
(tt, sg13_hv_nmos w=10u l=0.45u, VGS = VDS = 0) gave 0.73 fF/um at ng=1, 0.51 at ng=2,
0.48 at ng=4, 0.47 at ng=8 and 0.46 at ng=20. So the hand-run figure matches a
many-finger device, and a wide class-E switch with many fingers will sit about 4% below
this table. An odd ng leaves a drain at the end of the device, not shared, and puts
Cdd far higher. Cgg depends on VDS: at VDS = 0 the same device gives 1.13 fF/um at
VGS 0 and 2.29 fF/um at VGS 1.2 V (the 2.2 figure). The 0.9 fF/um hand figure at VGS 0
is 20% below what the AC analysis gives. The AC value is within 5% of the sum of the
PSP instance's intrinsic cgg and its overlap capacitances cgsol and cgdol (1.07 fF/um at
VGS 0, 2.24 at 1.2 V). The AC value is about 0.05 fF/um higher, a part that the
operating-point listing does not itemise. Use the table's value: it is the
capacitance a driver really charges.

## Things these tables show that sizing should know

- sg13_lv_nmos has a reverse short-channel effect: its threshold is *higher* at
  L = 0.13 um than at long L. So its off leakage grows with length (tt, VDS = VDD:
  35 pA/um at 0.13 um, 349 pA/um at 1 um; ff_hot: 2.3 nA/um at 0.13 um, 13 to 14 nA/um
  at 0.5 to 1 um). Power-down footers should use minimum length or sg13_hv devices
  (sg13_hv_nmos: 9 pA/um at ff_hot, L = 0.45, VDS = 0.95 V).
- Per-um values hold for even finger counts near those of the table device; see the
  finger-count note above for Cdd.
- fT here has no wiring and no gate resistance; it is an upper bound for a drawn device.
