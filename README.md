# gairel LO: self-calibrating relaxation-oscillator local oscillator

This IP is the local oscillator of an automotive AM tuner. It covers 9.0 to 10.16 MHz, so that AM channels up-convert to a 10.7 MHz IF, and a start-up frequency search lands it within 10 kHz of the programmed channel. It is built at transistor level in IHP SG13G2 with sg13_lv devices, cap_cmim and rppd, for a 1.08 to 1.32 V supply shared with switching logic and −40 to 125 °C.

A 2 pF cap_cmim is charged and discharged by two matched, cascoded current sources, and two continuous-time comparators turn the ramp around at 0.3 V and 0.8 V. A NOR SR latch holds the direction and an inverter chain on a filtered rail drives the mixer. The ramp current is a fixed base current plus a 10-bit binary array, all mirrored from the bench reference current, so a 10-bit code sets the frequency. The loop's CMOS stages run on a regulated 0.9 V rail (vloop), so that their delay does not follow the supply.

```
 IREF ─► lo_core: reference ─► base + 10-bit array ─► PMOS sum mirror ÷4 ─► charge source ──┐
         code[9:0] ─► bit switches                              └──► discharge source ──┤
         chg / chgb ◄──────────────────────────────────┐                                 ▼ ramp, 2 pF
 VREF ─► lo_ladder ── vh 0.8 V ─► lo_comp_high (NMOS pair) ── r ─► lo_latch ── q ─► lo_buffer ─► lo
                  └── vl 0.3 V ─► lo_comp_low  (PMOS pair) ── s ─┘  (drivers)     (filtered rail)
 lo_bias: tail bias of lo_comp_low          lo_reg: vloop = 0.9 V from VREF
 lo_cal (SystemVerilog, not built yet): clk_ref, target ─► code[9:0]
```

## Blocks

Each analog block is one hand-written SPICE subcircuit in `circuits/`. `lo_top` only connects the leaves and the estimated wire loads between them, and every bench includes it.

| Cell | Contents | Ports |
|---|---|---|
| lo_core | cascoded reference diode, base source, 10-bit array of coarse units with one switch and one dump a bit behind one shared cascode, fine bits of coarse units through a PMOS turn-around, 4:1 PMOS sum mirror, steered charge and discharge sources, 2 pF cap_cmim in four parts | iref, code0..code9, chg, chgb, ramp, vbn, vcn, vdd, vss, sum, pgate, mirror_drain |
| lo_sum_amp | five-transistor amplifier with a Miller capacitor that holds lo_core's sum node at the mirror drain by driving the PMOS gate line | sum, mirror_drain, drive, pgate, vbn, vdd, vss |
| lo_ladder | rppd ladder on VREF with a cap_cmim on each tap | vref, vh, vl, vss |
| lo_comp_high | NMOS pair, cross-coupled PMOS load, output stage on vdd, two inverters on vloop | inp, inn, out, vbn, vloop, vdd, vss |
| lo_comp_low | PMOS pair in weak inversion, cross-coupled NMOS load, output stage and two inverters on vloop | inp, inn, out, vbp, vloop, vdd, vss |
| lo_bias | tail bias of lo_comp_low, mirrored from vbn | vbn, vcn, vbp, vdd, vss |
| lo_latch | NOR SR latch and the chg and chgb drivers, on vloop | s, r, q, qb, chg, chgb, vloop, vss |
| lo_reg | regulator for vloop (0.9 V from VREF), PMOS pass device, decoupled | vref, vbn, vloop, vdd, vss |
| lo_buffer | inverter chain on an RC-filtered rail, driving the 0.5 pF mixer port | in, lo, vdd, vss |

The comparator outputs are high when v(inp) > v(inn). In lo_top, lo_comp_low compares vl with the ramp and sets the latch (charge), and lo_comp_high compares the ramp with vh and resets it (discharge).

## Results

Every figure below comes from the schematic (no layout is drawn yet), from the run of `signoff run signoff/lo.toml` that `.ci/run` made on a clean clone of this commit's circuits, with the kit's corners tt (1.2 V, 27 °C), slow (ss, 1.08 V, −40 °C, wcs) and fast (ff, 1.32 V, 125 °C, bcs). Duty cycle ran six fixed mismatch samples at each corner. The same run printed SIGNOFF OPEN, with every unmet or unbuilt row in `signoff/pending`.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| lo_typical, frequency at code 512 | 9.0 to 10.16 MHz at tt | 9.67 | | | met |
| lo_every_corner, frequency at code 512 | 7 to 13 MHz | 9.67 | 8.93 | 10.36 | met |
| startup, to the first full swing | ≤ 10 µs | 2.60 | 4.71 | 3.78 | met |
| trim_low, frequency at code 0 | ≤ 9.0 MHz, extracted core | 7.05 | 6.59 | 7.33 | met on the schematic; the core is not drawn |
| trim_high, frequency at code 1023 | ≥ 10.16 MHz, extracted core | 12.19 | 11.16 | 13.26 | met on the schematic; the core is not drawn |
| pushing, 1.08 to 1.32 V at code 512 | ≤ 1 %/V | 0.55 | 0.19 | 1.84 | missed at fast |
| supply_ripple, largest spur | ≤ −40 dBc at tt | −50.7 (f0 + 2 MHz) | | | met |
| duty_cycle, under mismatch | 47 to 53 % | 49.4 to 50.3 | 49.2 to 50.2 | 49.9 to 50.7 | met |
| supply_current at code 512, with IREF | ≤ 600 µA at tt | 314 | | | met |
| loop_rail_stability, lo_reg phase margin | ≥ 45° | 80.9 to 90.7 | 83.8 to 92.3 | 78.9 to 89.2 | met |
| phase_noise at 10 kHz (stretch, estimate from .noise) | ≤ −60 dBc/Hz | −67.1 | −68.3 | −65.3 | met |
| residual, model_agreement, logic and flow rows | | | | | not built |

The whole LO has 199 MOS devices with fingers counted (printed by the trim bench from the netlist it ran), against the plan's limit of 200 (184 planned). That CI run took 1283 s (21 minutes) of wall time on 8 cores, and an earlier `signoff run` of the same circuits took 102 CPU-minutes; the longest bench is push (three transients of 3 µs at each corner). The plan's budgets are 200 MOS and 240 CPU-minutes for all of CI. The planted fault (one of the four ramp capacitor parts left out) was caught by lo_typical at 12.34 MHz.

## Use

The project needs `signoff`, the sign-off command installed on the team's machines, with ngspice 45, Python 3 and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | installs the Python packages, simulates the whole LO at tt and code 512, prints its frequency, duty cycle and supply current, and writes `doc/lo_wave.png` |
| `make test` | installs the Python packages, runs the measurement tests (pytest), then `signoff run signoff/lo.toml` whole, and prints the pending list |
| `make bench BENCH=osc CORNER=slow` | one bench at one corner, while designing |
| `make review` | the block runs of the design review at tt, slow and fast |

`.ci/run` runs `make test` on a fresh clone. No Debian package is needed beyond what the machine image carries (ngspice, signoff and the kit); the Python packages are in `requirements.txt`.

## Verification

The benches are plain ngspice decks on lo_top in `benches/`. The supply comes through 0.5 Ω, VREF through 100 Ω, the code bits through 1 kΩ from drivers on vdd, and the LO drives 0.5 pF. Transients start from `.ic` on the ramp and the latch, except the start-up bench. Junction areas come from the SG13G2 MOS models, which compute them when they are left at zero. The measurements that `.meas` can't make (duty cycle, the spur search with a Blackman-Harris window, the MOS count) are in `scripts/lo_measure.py`, with tests in `tests/`.

| Bench | Figure | Method |
|---|---|---|
| osc | freq_mhz | code 512, 20 periods after the first four, once vloop has settled |
| startup | time_us | supply, IREF and VREF ramp up in 1 µs; time to the end of the first LO swing from below 20 % to above 80 % of vdd |
| trim | freq_code0_mhz, freq_code1023_mhz, mos_count | 8 periods after three at each code; the MOS count of the netlist that ran, fingers counted |
| push | pushing_pct_per_v | code 512 at 1.08, 1.2 and 1.32 V at the corner's process and temperature, largest \|Δf\|/f/ΔV of the two steps, 12 periods after nine |
| ripple | spur_dbc | 20 mV of 2 MHz on the supply, spectrum of lo over 0.5 to 4.5 µs, largest line other than the carrier and its harmonics |
| duty | duty_pct | code 512, mean over 5 periods, under mismatch |
| idd | current_ua | mean supply current over 5 periods of a transient, including IREF |
| noise | pn_10k_dbc_hz | estimate: `.noise` of each comparator at its trip point, referred to jitter through the ramp slope |
| stab | phase_margin_deg | loop gain of lo_reg at its lightest and heaviest load |
| core_stab | phase_margin_deg | loop gain of the sum-node loop (lo_sum_amp and lo_core) at codes 0 and 1023, broken between the amplifier output and the PMOS gate line, from a voltage and a current injection |

The model, the calibration logic and the drawn core are not built yet; their rows stand in `signoff/pending`. The block runs of the design review and their results are in `doc/design_review.rst`, the ports and characteristics in `doc/datasheet.md`, and each design failure met so far, with its cause and fix, in `doc/notes/`.
