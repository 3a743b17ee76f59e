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
| lo_core | the drawn core: cascoded reference diode, base source, 10-bit array of coarse units in which bits 5 to 9 have a cascode each and bit 4 and the fine bits share one, a switch and a dump for each coarse bit, fine bits of coarse units through a PMOS turn-around, 4:1 PMOS sum mirror, always-on charge source, cascoded discharge diode whose drain lo_sum_amp holds at the ladder's level tap, steered discharge source of twice the current, 2 pF cap_cmim in four parts | iref, code0..code9, chg, chgb, ramp, vbn, vcn, vdd, vss, sum, pgate, mirror_drain, discharge_gate |
| lo_sum_amp | two amplifiers with Miller capacitors: one holds lo_core's sum node at the level tap by driving the PMOS gate line, the other holds the mirror drain at the same tap by driving the discharge diode's gate; kept apart from the drawn core because they need no matching with the array, and simulated as their schematic | sum, mirror_drain, level, drive, pgate, hold, discharge_gate, vbn, vdd, vss |
| lo_ladder | rppd ladder on VREF with a cap_cmim on each tap: vh 0.8 V, vl 0.3 V and level 0.55 V | vref, vh, vl, level, vss |
| lo_comp_high | NMOS pair, cross-coupled PMOS load, output stage on vdd, two inverters on vloop | inp, inn, out, vbn, vloop, vdd, vss |
| lo_comp_low | PMOS pair in weak inversion, cross-coupled NMOS load, output stage and two inverters on vloop | inp, inn, out, vbp, vloop, vdd, vss |
| lo_bias | tail bias of lo_comp_low, mirrored from vbn | vbn, vcn, vbp, vdd, vss |
| lo_latch | NOR SR latch and the chg and chgb drivers, on vloop | s, r, q, qb, chg, chgb, vloop, vss |
| lo_reg | regulator for vloop (0.9 V from VREF), PMOS pass device, 39 pF of cap_cmim decoupling; the divider tap (feedback) and the amplifier gate (sense) are separate ports that lo_top joins | vref, vbn, vloop, feedback, sense, vdd, vss |
| lo_buffer | inverter chain on an RC-filtered rail (6 kΩ rppd, 73 pF cap_cmim), driving the 0.5 pF mixer port | in, lo, vdd, vss |
| lo_cal (`rtl/lo_cal.sv`) | calibration logic in SystemVerilog: a 3-bit Gray counter on lo, a two-flip-flop synchroniser into clk_ref, 2048-cycle windows, a successive-approximation search with a final choice of c or c + 1, and a dead-LO test on each window | clk_ref, rst_n, lo, start, target[12:0], code[9:0], busy, done, at_limit, lo_dead |
| lo_model (`model/lo_model.sv`) | real-number SystemVerilog model of lo_top for the logic benches and the calibration bench | enable, code[9:0], lo |

The comparator outputs are high when v(inp) > v(inn). In lo_top, lo_comp_low compares vl with the ramp and sets the latch (charge), and lo_comp_high compares the ramp with vh and resets it (discharge).

## Results

Every figure below comes from `.ci/run` on a clean clone of commit 55afccf with an empty HOME, which ran `signoff run` of `signoff/lo.toml` and `signoff/lo_core.toml` whole, with lo_core extracted from its drawn layout (capacitance only) and the other analog blocks as schematics with estimated wire loads, at the kit's corners tt (1.2 V, 27 °C), slow (ss, 1.08 V, −40 °C, wcs) and fast (ff, 1.32 V, 125 °C, bcs). Duty cycle and residual ran six fixed mismatch samples at each corner. The model rows come from the real-number model that the same run characterised at each corner and sample, the logic rows from lo_cal's RTL in Icarus, and the flow rows from lo_cal routed by the stock OpenROAD flow and timed by OpenSTA at its own slow and fast corners. Both configurations ended SIGNOFF PASS: every row of `signoff/lo.toml` was met (spec, 23 of 23) and each of the five planted faults was caught. signoff's own table of the run (`build/signoff/lo/spec/values.csv`) marks every analog figure "schematic", although each run's netlist holds lo_core as Magic extracted it.

| Row | Limit | tt | slow | fast | Margin | From |
|---|---|---|---|---|---|---|
| lo_typical | ≥ 9 and ≤ 10.16 MHz | 9.39 |  |  | 0.39 | extracted core with schematic blocks |
| lo_every_corner | ≥ 7 and ≤ 13 MHz | 9.39 | 8.931 | 9.655 | 1.931 | extracted core with schematic blocks |
| startup (first full LO swing) | ≤ 10 µs | 3.989 | 4.497 | 1.979 | 5.503 | extracted core with schematic blocks |
| trim_low | ≤ 9 MHz | 7.003 | 6.751 | 7.004 | 1.996 | extracted core |
| trim_high | ≥ 10.16 MHz | 11.67 | 11.02 | 12.17 | 0.86 | extracted core |
| residual | ≤ 10 kHz | 3.165 to 3.651 | 2.945 to 4.043 | 3.308 to 4.143 | 5.857 | model (cal bench) |
| pushing | ≤ 1 %/V | 0.782 | 0.524 | 0.620 | 0.218 | extracted core with schematic blocks |
| supply_ripple | ≤ −40 dBc | −42.01 |  |  | 2.01 | extracted core with schematic blocks |
| duty_cycle | ≥ 47 and ≤ 53 % | 48.46 to 49.98 | 48.4 to 50.18 | 48.44 to 49.68 | 1.404 | extracted core with schematic blocks |
| supply_current | ≤ 600 µA | 555.8 |  |  | 44.21 | extracted core with schematic blocks |
| phase_noise (stretch) | ≤ −60 dBc/Hz | −72.14 | −73.54 | −70.11 | 10.11 | extracted core with schematic blocks |
| model_agreement | ≤ 1 % | 0.0471 | 0.0422 | 0.0448 | 0.953 | model and extracted core (model bench) |
| logic_bench | ≤ 0 | 0 |  |  | 0 | RTL in Icarus, at no corner |
| logic_reset | ≤ 0 | 0 |  |  | 0 | RTL in Icarus, at no corner |
| flow_routing | ≤ 0 | 0 |  |  | 0 | routed lo_cal in OpenSTA with its own slow and fast Liberty, at no corner |
| flow_derate | ≥ 5 % | 5 |  |  | 0 | routed lo_cal in OpenSTA with its own slow and fast Liberty, at no corner |
| flow_setup_slow | ≥ 0 ns | 20.32 |  |  | 20.32 | routed lo_cal in OpenSTA with its own slow and fast Liberty, at no corner |
| flow_hold_slow | ≥ 0 ns | 0.305 |  |  | 0.305 | routed lo_cal in OpenSTA with its own slow and fast Liberty, at no corner |
| flow_setup_fast | ≥ 0 ns | 20.94 |  |  | 20.94 | routed lo_cal in OpenSTA with its own slow and fast Liberty, at no corner |
| flow_hold_fast | ≥ 0 ns | 0.099 |  |  | 0.099 | routed lo_cal in OpenSTA with its own slow and fast Liberty, at no corner |
| loop_rail_stability | ≥ 45 ° | 81.63 | 82.98 | 81.26 | 36.26 | extracted core with schematic blocks |
| core_loop_stability | ≥ 45 ° | 70.53 | 75.6 | 63.16 | 18.16 | extracted core with schematic blocks |
| model_dnl | ≥ −0.5 and ≤ 2.5 LSB | 0.641 | 0.723 | 0.387 | 0.887 | model (carry bench, DC runs) |
| model_carries | ≤ 0.5 LSB | 0.006 | 0.0033 | 0.0053 | 0.494 | model and extracted core (carry bench, DC runs) |

| Row of `signoff/lo_core.toml` | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| core_trim_ratio, ramp current at code 1023 over code 0 | ≥ 1.65, extracted core | 1.75 | 1.71 | 1.84 | met |
| drc, lvs | no violation, match | | | | passed |

The whole LO has 229 MOS devices with fingers counted (printed by the trim bench from the netlist it ran, with the extracted core), against the plan's limit of 230. The five planted faults are caught: one of the four ramp capacitor parts left out of both the schematic and the layout, by lo_typical; one of bit 8's sixteen coarse units left out of both, by model_dnl, through the model that the carry bench builds from the faulty circuit; the synchronised Gray count decoded as binary in lo_cal, and lo_cal keeping the farther of its last two codes, both by logic_bench; and a bit-8 unit of the array wired to bit 9 in the layout script, by lvs of `signoff/lo_core.toml`. A sixth, the side ties of lo_core's centre band left out of the layout script, is found by `scripts/tie_distance.py` in pytest. `.ci/run` took 2659 s of wall time on 8 cores (2586 s for `signoff/lo.toml`, of which 2270 s for the rows and 315 s for the faults, and 33 s for `signoff/lo_core.toml`), 14.5 times the 184 s that `signoff sim signoff/lo.toml osc --corner tt` took alone on the same machine after it, against an aim of about ten (listed in `signoff/pending` as ci_time).

Records too long for CI were run as make targets or single benches on the same circuit and are kept in the design notes: duty over thirty seeds at each corner (`make duty-mismatch`: 3σ about the mean 48.27 to 51.19 % at slow, design note Duty cycle at 3σ), the settling after a code step and a supply step run to 41 µs (design note Ramp current settles slowly after a code change), and the ramp current over supply and the array's superposition at each carry (core_dc, design notes Unit drains moved with the code and PMOS stacks short of their saturation margins).

Three figures of the plan stay open and are listed in `signoff/pending`, with the supply-tracking re-trim that the specification names as later work and CI's time against its aim of 30 minutes; none is a row of the specification. The ramp-averaged current moves up to 0.087 % over supply at code 1023 against the plan's 0.05 %, because the bias that meets it better raises the LO's pushing over its row. The net discharge-to-charge ratio has a σ of 1.95 % at slow against 1.7 %, while the duty cycle keeps 1.27 % of margin at 3σ. After a 0.24 V supply step the LO at fast needs 8.7 µs, not 8 µs, to come within 0.02 %. The blocks other than lo_core are not drawn yet.

## Use

The project needs `signoff`, the sign-off command installed on the team's machines, with ngspice 45, Python 3 and the IHP SG13G2 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make run` | installs the Python packages, simulates the whole LO at tt and code 512, prints its frequency, duty cycle and supply current, and writes `doc/lo_wave.png` |
| `make layout` | draws lo_core into `build/gds/lo_core.gds` and redraws `doc/lo_core_layout.png` |
| `make test` | installs the Python packages, draws the layout, measures the largest distance from lo_core's N+ active to a p tie (`scripts/tie_distance.py`, the kit's rule LU.b), runs the measurement tests (pytest), then `signoff run` of `signoff/lo.toml` and `signoff/lo_core.toml` whole, and prints the pending list |
| `make bench BENCH=osc CORNER=slow` | one bench at one corner, while designing |
| `make review` | the block runs of the design review at tt, slow and fast, on the schematic |
| `make crossings` | each block's shortest bench and osc at the crossings of the specification's ranges, defined in `benches/crossings.toml`, on the schematic |
| `make trim-mismatch` | the trim bench at tt, slow and fast under the six fixed mismatch seeds (`benches/mismatch.toml`) |
| `make duty-mismatch` | the duty bench and core_dc at tt, slow and fast under thirty fixed mismatch seeds (`benches/duty_mismatch.toml`), with the duty cycle at 3σ and the σ of the net discharge-to-charge ratio |
| `make logic` | lo_cal's self-checking bench with the real-number model and its reset test in Icarus, and prints failures and unknown_outputs |
| `make flow` | lo_cal through the kit's stock OpenROAD flow with its own timing at slow and fast, and redraws `doc/lo_cal_layout.png` |
| `make datasheet` | redraws the datasheet's frequency and residual plots from the run folders of the last `signoff run signoff/lo.toml` |

`.ci/run` runs `make test` on a fresh clone and prints its wall time. It needs the tools of the machine image (ngspice, signoff, the kit, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in `FLOW_HOME`) and installs Debian's make, patch and python3-venv where they are missing; `make setup` makes a virtual environment under `build/venv` with the Python packages of `requirements.txt`, which every Python step uses, and each layout build runs in a temporary folder of its own.

## Verification

The benches are plain ngspice decks on lo_top in `benches/`. The supply comes through 0.5 Ω, VREF through 100 Ω, the code bits through 1 kΩ from drivers on vdd, and the LO drives 0.5 pF. Transients start from `.ic` on the ramp and the latch, except the start-up bench. Junction areas come from the SG13G2 MOS models, which compute them when they are left at zero. The measurements that `.meas` can't make (duty cycle, the spur search with a Blackman-Harris window, the MOS count, the settling time after a code step and the time constant of its tail) are in `scripts/lo_measure.py`, and the phase noise estimate in `scripts/phase_noise.py`, with tests in `tests/`.

| Bench | Figure | Method |
|---|---|---|
| osc | freq_mhz | code 512, 20 periods after the first four, once vloop has settled |
| startup | time_us | supply, IREF and VREF ramp up in 1 µs; time to the end of the first LO swing from below 20 % to above 80 % of vdd, in a 12 µs run |
| trim | freq_code0_mhz, freq_code1023_mhz, mos_count | 8 periods after three at each code; the MOS count of the netlist that ran, fingers counted |
| push | pushing_pct_per_v | code 512 at 1.08, 1.2 and 1.32 V at the corner's process and temperature, largest \|Δf\|/f/ΔV of the two steps, 12 periods after three |
| ripple | spur_dbc | 20 mV of 2 MHz on the supply, spectrum of lo over 0.5 to 4.5 µs, largest line other than the carrier and its harmonics |
| duty | duty_pct | code 512, mean over 5 periods after 0.3 µs, under mismatch; the 1.1 µs run covers down to 7.5 MHz |
| idd | current_ua | mean supply current over 5 periods of a transient, including IREF |
| noise | pn_10k_dbc_hz | estimate, a command bench: a transient of the whole LO gives f0 and the ramp slope before each threshold; `.noise` of each comparator at its trip point from a DC sweep, referred to jitter through its own slope |
| stab | phase_margin_deg | loop gain of lo_reg at no load, the mean and the peak load, broken between the divider tap and the amplifier gate; printed only when all three loads cross 0 dB |
| core_stab | phase_margin_deg | loop gain of the sum-node loop (lo_sum_amp and lo_core) at codes 0 and 1023, broken between the amplifier output and the PMOS gate line, from a voltage and a current injection |
| model | error_pct | a command bench: the characterisation (below), then the model in Icarus against transistor transients at codes 0, 512, 768 and 1023, where the model was not fitted; the worst, with each code's error printed beside it |
| cal | residual_khz | a command bench: the characterisation, then lo_cal and the model in Icarus for 60 targets evenly spread over the band with both edges and the middles of the ten widest gaps between neighbouring code frequencies of that corner and sample; the worst \|f − target\| |
| carry | dnl_lsb, carry_error_lsb | a command bench of DC runs only: the characterisation's DC deck, the model's code-to-code step farthest from one LSB over all 1023 steps, and the model's step against the transistors' DC step at the carries 383/384, 639/640, 767/768 and 895/896, which the model was not fitted at |
| logic | failures, unknown_outputs | lo_cal's self-checking bench around the model and its reset test, in Icarus, at no corner |
| flow | route_violations, derate_pct, setup and hold slack at slow and fast | lo_cal through the stock OpenROAD flow, then OpenSTA one corner at a time with a 5 % derate, at no corner |

The characterisation (`scripts/characterise.py`) writes the model's parameters at the run's corner and seed, on the netlist that signoff gives the run: DC sweeps of lo_top with the ramp and the steering held give the comparators' trip points and, in both directions, the current at code 0, at each bit alone, at each carry pair 2^b − 1 and 2^b and at three totals above bit 9, from which each direction's current is fitted as a function of the array total; two transients at codes 128 and 960 give C·ΔV, the overshoot and the loop delay. Each bench that needs the parameters runs it itself. `doc/lo_cal.md` describes lo_cal, the model and the logic benches, and `doc/lo_cal_flow.md` the flow.

`signoff/lo_core.toml` judges the drawn core alone: DRC, LVS, its extraction and the row core_trim_ratio (ramp current at code 1023 over code 0, at least 1.65, from the DC bench core_range). The block runs of the design review and their results are in `doc/design_review.rst`, the ports and characteristics in `doc/datasheet.md`, and each design failure met so far, with its cause and fix, in `doc/notes/`.
