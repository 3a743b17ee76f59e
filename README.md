# gairel LO: self-calibrating relaxation-oscillator local oscillator

This IP is the local oscillator of an automotive AM tuner. It covers 9.0 to 10.16 MHz, so that AM channels up-convert to a 10.7 MHz IF, and a start-up frequency search lands it within 10 kHz of the programmed channel. It is built at transistor level in IHP SG13G2 with sg13_lv devices, cap_cmim and rppd, for a 1.08 to 1.32 V supply shared with switching logic and −40 to 125 °C.

A 2 pF cap_cmim is charged by an always-on cascoded PMOS source and discharged by a steered NMOS source of twice its current, and two continuous-time comparators turn the ramp around at 0.3 V and 0.8 V. A NOR SR latch holds the direction and an inverter chain on a filtered rail drives the mixer. The ramp current is a fixed base current plus a 10-bit binary array, all mirrored from the bench reference current, so a 10-bit code sets the frequency. The loop's CMOS stages run on a regulated 0.9 V rail (vloop), so that their delay does not follow the supply.

```
 IREF ─► lo_core: reference ─► base + 10-bit array ─► PMOS sum mirror ÷4 ─► charge source ──┐
         code[9:0] ─► bit switches and dumps    lo_sum_amp ┘    └──► discharge source ×2 ─┤
         chg / chgb ◄──────────────────────────────────┐                                 ▼ ramp, 2 pF
 VREF ─► lo_ladder ── vh 0.8 V ─► lo_comp_high (NMOS pair) ── r ─► lo_latch ── q ─► lo_buffer ─► lo
                  └── vl 0.3 V ─► lo_comp_low  (PMOS pair) ── s ─┘  (drivers)     (filtered rail)
 lo_bias: tail bias of lo_comp_low          lo_reg: vloop = 0.9 V from VREF
 lo_cal (SystemVerilog): clk_ref, target, lo ─► code[9:0]
```

## Blocks

Each analog block is one hand-written SPICE subcircuit in `circuits/`. `lo_top` only connects the leaves and the estimated wire loads between them, and every bench of the LO includes it. lo_core is drawn by `scripts/draw_core.py` (see `doc/lo_core_layout.md`), and every row runs on its extracted netlist; the other blocks are simulated as their schematics with estimated wire loads.

| Cell | Contents | Ports |
|---|---|---|
| lo_core | the drawn core: cascoded reference diode, base source, 10-bit array of coarse units with one switch and one dump a bit behind one shared cascode, a cap_cmim from each coarse code line to vbn, fine bits of coarse units through a PMOS turn-around, 4:1 PMOS sum mirror, always-on charge source, steered discharge source of twice the current, 2 pF cap_cmim in four parts | iref, code0..code9, chg, chgb, ramp, vbn, vcn, vdd, vss, sum, pgate, mirror_drain |
| lo_sum_amp | five-transistor amplifier with a Miller capacitor that holds lo_core's sum node at the mirror drain by driving the PMOS gate line; kept apart from the drawn core because it needs no matching with the array, and simulated as its schematic | sum, mirror_drain, drive, pgate, vbn, vdd, vss |
| lo_ladder | rppd ladder on VREF with a cap_cmim on each tap | vref, vh, vl, vss |
| lo_comp_high | NMOS pair, cross-coupled PMOS load, output stage on vdd, two inverters on vloop | inp, inn, out, vbn, vloop, vdd, vss |
| lo_comp_low | PMOS pair in weak inversion, cross-coupled NMOS load, output stage and two inverters on vloop | inp, inn, out, vbp, vloop, vdd, vss |
| lo_bias | tail bias of lo_comp_low, mirrored from vbn | vbn, vcn, vbp, vdd, vss |
| lo_latch | NOR SR latch and the chg and chgb drivers, on vloop | s, r, q, qb, chg, chgb, vloop, vss |
| lo_reg | regulator for vloop (0.9 V from VREF), PMOS pass device, 39 pF of cap_cmim decoupling; the divider tap (feedback) and the amplifier gate (sense) are separate ports that lo_top joins | vref, vbn, vloop, feedback, sense, vdd, vss |
| lo_buffer | inverter chain on an RC-filtered rail (6 kΩ rppd, 73 pF cap_cmim), driving the 0.5 pF mixer port | in, lo, vdd, vss |

The comparator outputs are high when v(inp) > v(inn). In lo_top, lo_comp_low compares vl with the ramp and sets the latch (charge), and lo_comp_high compares the ramp with vh and resets it (discharge).

## Results

Every figure below comes from the run of `signoff run signoff/lo.toml` that `.ci/run` made on a clean clone of this commit's circuits, with lo_core extracted from its drawn layout (capacitance only) and the other blocks as schematics with estimated wire loads, at the kit's corners tt (1.2 V, 27 °C), slow (ss, 1.08 V, −40 °C, wcs) and fast (ff, 1.32 V, 125 °C, bcs). Duty cycle ran six fixed mismatch samples at each corner. The same run printed SIGNOFF OPEN, with every unmet or unbuilt row in `signoff/pending`, and `signoff run signoff/lo_core.toml` printed SIGNOFF PASS.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| lo_typical, frequency at code 512 | 9.0 to 10.16 MHz at tt | 9.69 | | | met |
| lo_every_corner, frequency at code 512 | 7 to 13 MHz | 9.69 | 9.07 | 10.27 | met |
| startup, to the first full swing | ≤ 10 µs | 3.85 | 4.50 | 1.82 | met |
| trim_low, frequency at code 0 | ≤ 9.0 MHz, extracted core | 7.29 | 6.90 | 7.57 | met |
| trim_high, frequency at code 1023 | ≥ 10.16 MHz, extracted core | 11.95 | 11.07 | 12.78 | met |
| pushing, 1.08 to 1.32 V at code 512 | ≤ 1 %/V | 0.80 | 0.50 | 0.82 | met |
| supply_ripple, largest spur | ≤ −40 dBc at tt | −43.4 (f0 + 2 MHz) | | | met |
| duty_cycle, under mismatch | 47 to 53 % | 48.5 to 50.0 | 48.1 to 49.5 | 49.4 to 50.8 | met |
| supply_current at code 512, with IREF | ≤ 600 µA at tt | 543 | | | met |
| loop_rail_stability, lo_reg phase margin | ≥ 45° | 81.6 | 83.0 | 81.3 | met |
| core_loop_stability, sum-node loop phase margin | ≥ 45° | 71.1 | 69.8 | 58.5 | met |
| phase_noise at 10 kHz (stretch, estimate from .noise) | ≤ −60 dBc/Hz | −71.7 | −73.2 | −69.5 | met |
| residual, model_agreement, logic and flow rows | | | | | not built |

| Row of `signoff/lo_core.toml` | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| core_trim_ratio, ramp current at code 1023 over code 0 | ≥ 1.65, extracted core | 1.73 | 1.73 | 1.80 | met |
| drc, lvs | no violation, match | | | | passed |

The whole LO has 217 MOS devices with fingers counted (printed by the trim bench from the netlist it ran, with the extracted core), against the plan's limit of 230. That CI run took 2422 s (40 minutes) of wall time on 8 cores while other simulations shared the machine; the longest bench is push (three transients of 3 µs at each corner). Two planted faults are caught: one of the four ramp capacitor parts left out of both the schematic and the layout, by lo_typical (12.22 MHz at tt), and a bit-8 unit of the array wired to bit 9 in the layout script, by lvs of `signoff/lo_core.toml`.

core_loop_stability comes from `signoff sim signoff/lo.toml core_stab --corner tt,slow,fast` on the extracted core, run after that bench's bias loads became the real lo_comp_high and lo_bias (the CI run, with three stand-in tails, gave 71.1, 69.8 and 58.6°).

Three rows hold with less margin than the plan aimed at. supply_ripple keeps 3.4 dB, because lo_sum_amp's 1 pF Miller capacitor, which its stability at fast and code 0 needs, holds the PMOS gate line to the ground-referred sum node. pushing reads 0.80 and 0.82 %/V at tt and fast against an aim of 0.5 %/V, set now by lo_comp_high's delay over supply. supply_current is 543 of 600 µA, since the comparators draw about 265 µA for their offsets. signoff's own table of that run (`build/signoff/lo/spec/values.csv`) marks every figure "schematic", although each run's netlist holds lo_core as Magic extracted it, with its 668 wiring capacitors; the blocks other than lo_core are schematics.

## Use

The project needs `signoff`, the sign-off command installed on the team's machines, with ngspice 45, Python 3 and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | installs the Python packages, simulates the whole LO at tt and code 512, prints its frequency, duty cycle and supply current, and writes `doc/lo_wave.png` |
| `make layout` | draws lo_core into `build/gds/lo_core.gds` and redraws `doc/lo_core_layout.png` |
| `make test` | installs the Python packages, draws the layout, runs the measurement tests (pytest), then `signoff run` of `signoff/lo.toml` and `signoff/lo_core.toml` whole, and prints the pending list |
| `make bench BENCH=osc CORNER=slow` | one bench at one corner, while designing |
| `make review` | the block runs of the design review at tt, slow and fast, on the schematic |
| `make crossings` | each block's shortest bench and osc at the crossings of the specification's ranges, defined in `benches/crossings.toml`, on the schematic |
| `make trim-mismatch` | the trim bench at tt, slow and fast under the six fixed mismatch seeds (`benches/mismatch.toml`) |
| `make logic` | lo_cal's self-checking bench with the real-number model and its reset test in Icarus, and prints failures and unknown_outputs |

`.ci/run` runs `make test` on a fresh clone. No Debian package is needed beyond what the machine image carries (ngspice, signoff, the kit and a Python with the klayout module in `PYTHON_EXE`); the Python packages are in `requirements.txt`.

## Verification

The benches are plain ngspice decks on lo_top in `benches/`. The supply comes through 0.5 Ω, VREF through 100 Ω, the code bits through 1 kΩ from drivers on vdd, and the LO drives 0.5 pF. Transients start from `.ic` on the ramp and the latch, except the start-up bench. Junction areas come from the SG13G2 MOS models, which compute them when they are left at zero. The measurements that `.meas` can't make (duty cycle, the spur search with a Blackman-Harris window, the MOS count, the settling time after a code step and the time constant of its tail) are in `scripts/lo_measure.py`, and the phase noise estimate in `scripts/phase_noise.py`, with tests in `tests/`.

| Bench | Figure | Method |
|---|---|---|
| osc | freq_mhz | code 512, 20 periods after the first four, once vloop has settled |
| startup | time_us | supply, IREF and VREF ramp up in 1 µs; time to the end of the first LO swing from below 20 % to above 80 % of vdd, in a 12 µs run |
| trim | freq_code0_mhz, freq_code1023_mhz, mos_count | 8 periods after three at each code; the MOS count of the netlist that ran, fingers counted |
| push | pushing_pct_per_v | code 512 at 1.08, 1.2 and 1.32 V at the corner's process and temperature, largest \|Δf\|/f/ΔV of the two steps, 12 periods after nine |
| ripple | spur_dbc | 20 mV of 2 MHz on the supply, spectrum of lo over 0.5 to 4.5 µs, largest line other than the carrier and its harmonics |
| duty | duty_pct | code 512, mean over 5 periods after 0.3 µs, under mismatch; the 1.5 µs run covers down to 6 MHz |
| idd | current_ua | mean supply current over 5 periods of a transient, including IREF |
| noise | pn_10k_dbc_hz | estimate, a command bench: a transient of the whole LO gives f0 and the ramp slope before each threshold; `.noise` of each comparator at its trip point from a DC sweep, referred to jitter through its own slope |
| stab | phase_margin_deg | loop gain of lo_reg at no load, the mean and the peak load, broken between the divider tap and the amplifier gate; printed only when all three loads cross 0 dB |
| core_stab | phase_margin_deg | loop gain of the sum-node loop (lo_sum_amp and lo_core) at codes 0 and 1023, broken between the amplifier output and the PMOS gate line, from a voltage and a current injection |

`signoff/lo_core.toml` judges the drawn core alone: DRC, LVS, its extraction and the row core_trim_ratio (ramp current at code 1023 over code 0, at least 1.65, from the DC bench core_range). The model and the calibration logic are not built yet; their rows stand in `signoff/pending`. The block runs of the design review and their results are in `doc/design_review.rst`, the ports and characteristics in `doc/datasheet.md`, and each design failure met so far, with its cause and fix, in `doc/notes/`.
