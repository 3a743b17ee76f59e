# lo_core layout

lo_core is drawn by `scripts/draw_core.py`, a klayout.db script that places the kit's PCells (library SG13_dev) one device at a time and draws the metal straps by hand-planned rules. `make layout` writes `build/gds/lo_core.gds` (top cell lo_core) and the plot `doc/lo_core_layout.png`. The device sizes and nets stand in the table DEVICES at the top of the script, the unit array in the map ARRAY with its legend UNIT_NETS, and the order of the other devices in CENTRE and PERIPHERY. Every schematic device is one PCell with one gate finger; a device of several fingers is several PCells, so that the charge and mirror sources sit between the sum mirror's fingers.

## Floorplan

The rows run from the bottom of the cell to its top.

| Region | Devices | Arrangement |
|---|---|---|
| unit array | the 63 coarse units of bits 4 to 9, the fine feed unit and the 13 fine units (10 µm × 84 µm each) | 4 columns by 20 rows about the centre band; bits 5 to 9, the fine diode and bit 3 lie in pairs mirrored through the centre (bits 6 to 9 and the fine diode also in both axes), the single units of bit 4, bit 2 and the feed sit in the six rows next to the centre with the two series chains, and three places stay empty |
| centre band | reference diode (39 µm × 34 µm), bias sink (40 µm × 34 µm), the two base fingers (116 µm × 34 µm) | at the centroid of the array, between its 10th and 11th rows |
| dummy ring | floating GatPoly, 0.5 µm wide, 0.6 µm beside the outer units' diffusion | round the array; it crosses no diffusion and forms no transistor |
| switch rows | the ten bit switches, the dumps of bits 4 to 9 | one NMOS row, and one PMOS row in a vdd well |
| cascodes | the cascodes of bits 9 to 5, the array cascode of bit 4 and the fine bits, the base, reference and feed cascodes | one NMOS row |
| discharge | the discharge diode between the two discharge sources, its cascode and the discharge bias diode; then the steering pair and the two cascodes (two fingers each, the dump cascode between the ramp cascode's) | two NMOS rows |
| resistors | gate, bias and discharge bias rppd | one row |
| PMOS | bias diode, discharge bias source and the turn-around; the sum mirror sources as S S C S M S S M S C S S (S sum, C charge, M mirror, each a 20 µm by 1 µm finger), then the cascodes as S C S S M S | three rows, each in its own vdd well |
| code line capacitor | the cap_cmim from code4 to vbn | one row |
| ramp capacitor | four 18.26 µm cap_cmim parts | one row at the top, the right two mirrored, so the four are symmetric about the row's centre |

## Wiring

Each device's source, drain and gate rise on Metal2 from a Via1 to a channel of Metal3 tracks above its row, one track for each net of the row. In the array and centre rows the gate lines (vbn, fine_gate) take the top tracks with the vss track below them, so that no unit drain track runs beside a gate line. A net that has tracks in more than one channel, and every port, runs on a Metal4 spine in the column at the left edge, which the tracks reach through Via3. A gate is contacted above the diffusion: in the middle of the poly where L is at least 0.5 µm, and beyond the drain through a poly tab for shorter gates, so that the three Metal2 rises keep their spacing. Each capacitor brings its top plate out on a TopMetal1 tab to a Metal5 island on one side and its bottom plate on a Metal5 tab on the other, and both go down to Metal2 through stacked vias.

Every NMOS row has a ptap1 strip below it on vss, and every PMOS row has ntap1 strips below and above it on its well's net. The switch, cascode and discharge rows and the centre band hold NMOS fingers up to 116 µm tall, so a 1 µm ptap1 also runs up each end of those rows and up each side of the reference, bias sink and base fingers, 0.8 µm from their diffusion, and rises on Metal2 to the row's vss track. Every part of the N+ active then lies within 18.14 µm of a p tie, against the 20 µm of the kit's rule LU.b.

## Ports

Every port of the schematic is labelled in the top cell on its Metal4 spine (text and pin on 50/2): iref, code0 to code9, chg, chgb, ramp, vbn, vcn, vdd, vss, sum, pgate, mirror_drain and discharge_gate.

## Results

The figures below come from `signoff run signoff/lo_core.toml` on this layout, extracted with capacitance only (SIGNOFF PASS); core_trim_ratio is the core_range bench on the extracted lo_core at tt, slow and fast without mismatch samples, with lo_sum_amp and lo_ladder as schematics. The LU.b row comes from `scripts/tie_distance.py` on the same GDS, which `make test` runs: the kit's deck, which signoff's drc runs, flags an N+ diffusion under LU.b only when all of it lies more than 20 µm from a p tie, so the script measures each part of it.

| Item | Result |
|---|---|
| DRC, kit deck (density and antenna rules not run) | no violation |
| LU.b, each part of the N+ active to a p tie (`scripts/tie_distance.py`) | at most 18.14 µm, limit 20 µm |
| LVS | 132 devices and 22 ports match |
| size | 404.1 µm × 928.0 µm |
| lo_core.area_um2 | 374 965 |
| lo_core.wiring_fF | 12 398 |
| planted fault array_unit_wrong_bit | caught by LVS (bit 9 W = 330 µm against 320 µm) |
| planted fault centre_side_ties_missing (pytest) | found by `scripts/tie_distance.py`: 4 parts of the centre fingers beyond 20 µm |

| core_range, extracted | tt | slow | fast |
|---|---|---|---|
| ramp current at code 0 | 17.81 µA | 18.71 µA | 16.26 µA |
| ramp current at code 1023 | 31.20 µA | 31.99 µA | 29.89 µA |
| current_ratio (core_trim_ratio, at least 1.65) | 1.752 | 1.710 | 1.838 |

Coupling to vbn in the extracted netlist, from the nets that move when a code changes or the supply steps: unit4 below 1 fF, code4 2.4 fF (beside its 4 fF cap_cmim), the cascoded bit nodes bit5 to bit9 0.1 fF each, vcp 22.6 fF. The unit drains of bits 5 to 9 couple 145 fF (unit9) down to 1.6 fF (unit5) to vbn, but their cascodes hold them still; before the gate lines took the top tracks, unit9 coupled 457 fF and unit8 223 fF.

Most of the wiring capacitance is not wiring. The kit's Magic extraction counts the poly area of every gate as poly-to-substrate capacitance (87 aF/µm², transistors included), so the 84 µm gates put 6.99 pF between vbn and vss and 1.30 pF between fine_gate and vss into the extracted netlist, on top of the gate capacitance that the device models already carry. Both are bias lines that sit at DC.

## Changing the layout

A new size goes into DEVICES; a new unit kind into UNIT_NETS and a letter of ARRAY; a new device into DEVICES and one row of CENTRE or PERIPHERY. Rows, channels, spines and labels follow from these tables, and `signoff run signoff/lo_core.toml` then checks DRC, LVS and the core_range row.
